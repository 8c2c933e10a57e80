#!/usr/bin/env python3
import subprocess
import sys

from pll_bench import (REFERENCE_PERIOD, ROOT, STANDARD_CELLS, bench_environment, core_instance,
                       RING_PUSH, fail, figures_in, header, line_sources, measure, need,
                       place_band, run_bench, run_ngspice)

COSIM = ROOT / "build" / "cosim" / "controller.vvp"
RTL = ROOT / "rtl"
RTL_SOURCES = ["controller_cosim.sv", "reset_sync.sv", "register_file.sv", "sequencer.sv",
               "loop_filter.sv", "gear_control.sv", "fine_decoder.sv", "controller.sv"]

TARGET_MHZ = 800.0
DIVIDE = 20
PHASE_STEP = 500e-12             # reference moves late, so the feedback edge is early
LOCK_LIMIT_PS = 100.0

# REGISTERS
CTRL, BAND, FINE, GEAR0 = 0, 1, 2, 3
CTRL_ENABLE = 0x0001
CTRL_N20 = 0x0004
CTRL_START_GEAR0 = 0x0040
CTRL_BIAS_WAIT_SHIFT = 8
GAIN_SHIFTS = [(6, 6), (4, 4), (2, 2), (0, 0)]    # beta, alpha in quarter LSB
RIPPLE_THRESHOLD = 4
FIRST_WRITE_CYCLE = 4

# TUNING WINDOWS
TUNE_BANDS = [0, 16, 31]
SLOPE_BAND = 16
GAIN_OFFSET = 64                 # codes either side of the preset
GAIN_ATTEMPTS = 2
RING_START_WAIT = 30e-9

TUNE_SETTLE = 5e-9
TUNE_MEASURE = 10e-9
GAIN_MEASURE = 15e-9
SYNC_START = 3e-9
SYNC_LENGTH = 10e-9

# SETTLING RUN
SETTLE_GEAR_WINDOWS = [16, 8, 8, 8]
SETTLE_BIAS_WAIT = 2             # the phase model has no bias to wait for
SETTLE_STEP_CYCLE = 6
SETTLE_TRACKING_CYCLES = 150
EDGE_SHARPNESS = 80              # tanh gain on sin(2 pi phase), about 80 ps edges

# TRANSISTOR RUN
# Gear 0 is held by a window longer than the run.
TRANSISTOR_WINDOW = 64
TRANSISTOR_RESET_RELEASE = 2e-9
TRANSISTOR_STEP_CYCLE = 2
TRANSISTOR_TRACKING_CYCLES = 12

# ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices. Here that rejected 30 % of
# the time points and made the ring period no more accurate, since its error follows the step
# bound. The transistor decks therefore set trtol back with xtrtol and bound the step instead.
TRANSISTOR_MAX_STEP = 1 / (TARGET_MHZ * 1e6) / 80    # 80 points a ring period

# WHOLE LOOP (make loop)
WHOLE_GEAR_WINDOWS = [16, 8, 8, 8]
WHOLE_BIAS_WAIT = 96             # 2.4 us, over the ring settling to 0.2 % at tt
WHOLE_STEP_CYCLE = 6
WHOLE_TRACKING_CYCLES = 85


# REGISTER BUS
def gear_word(beta_shift, alpha_shift, window):
    return RIPPLE_THRESHOLD << 12 | (window - 1) << 6 | alpha_shift << 3 | beta_shift


def bus_row(time, reset_n, write, address, data):
    bits = [reset_n, write]
    bits += [(address >> bit) & 1 for bit in range(3, -1, -1)]
    bits += [(data >> bit) & 1 for bit in range(15, -1, -1)]
    return "%.6e " % time + " ".join("%ds" % bit for bit in bits)


def bus_vectors(band, fine, windows, bias_wait):
    """Register writes of a gear-0 start; returns the rows and the cycle of the CTRL write."""
    writes = [(FINE, fine), (BAND, band)]
    writes += [(GEAR0 + gear, gear_word(beta, alpha, window))
               for gear, ((beta, alpha), window) in enumerate(zip(GAIN_SHIFTS, windows))]
    writes.append((CTRL, CTRL_ENABLE | CTRL_N20 | CTRL_START_GEAR0
                   | bias_wait << CTRL_BIAS_WAIT_SHIFT))
    rows = [bus_row(0.0, 0, 0, 0, 0), bus_row(2.5 * REFERENCE_PERIOD, 1, 0, 0, 0)]
    cycle = FIRST_WRITE_CYCLE
    for address, data in writes:
        rows.append(bus_row((cycle + 0.5) * REFERENCE_PERIOD, 1, 1, address, data))
        cycle += 1
    rows.append(bus_row((cycle + 0.5) * REFERENCE_PERIOD, 1, 0, 0, 0))
    return rows, cycle - 1


def release_time(ctrl_cycle, bias_wait):
    """Falling reference edge on which div_sync falls after a CTRL write.

    The write is taken at the rising edge that ends its cycle. The sequencer then spends a
    cycle in IDLE and at least one in BIAS_WAIT, and div_sync rises on the falling edge of the
    SYNC cycle and falls one cycle later.
    """
    rising = (ctrl_cycle + 3 + max(bias_wait, 1)) * REFERENCE_PERIOD + 1e-9
    return rising + REFERENCE_PERIOD / 2


# REFERENCE
def reference_source(supply, stop, step_time, shift):
    """40 MHz reference with 100 ps edges through 50 ohm, moved by shift from step_time on."""
    points = ["0 0"]
    edge = 100e-12
    cycle = 0
    while cycle * REFERENCE_PERIOD < stop:
        rise = cycle * REFERENCE_PERIOD + 1e-9
        fall = rise + REFERENCE_PERIOD / 2
        if rise > step_time:
            rise += shift
        if fall > step_time:
            fall += shift
        points.append("%.5e 0 %.5e %g" % (rise, rise + edge, supply))
        points.append("%.5e %g %.5e 0" % (fall, supply, fall + edge))
        cycle += 1
    return "vref ref_src 0 pwl(%s)\nrref ref_src ref_in 50" % " ".join(points)


# TUNING RUN
def tuning_deck(environment, workdir, name, supply, windows, stop, sync=None):
    """Ring, DAC and bias at fixed codes, started at the operating point with the bias settled.

    The divider's dynamic nodes have no DC path at the operating point, which then converges
    only with 1 Gohm from every node to ground (rshunt, a few nA a node).
    """
    sync_line = ""
    if sync is not None:
        start, length = sync
        sync_line = ("vdiv_sync_override div_sync_source 0 pwl(0 0 %.4e 0 %.4e %g %.4e %g %.4e 0)"
                     % (start, start + 50e-12, supply, start + length, supply,
                        start + length + 50e-12))
    lines = line_sources(windows, supply)
    if sync_line:
        lines = "\n".join(line for line in lines.splitlines()
                          if not line.startswith("vdiv_sync ")) + "\n" + sync_line
    deck = workdir / (name + ".sp")
    deck.write_text("""Buttress-Gear open-loop tuning at the loop's corner
%s
.options method=trap rshunt=1e9 klu
vdd vdd 0 %g
vref ref_in 0 0
%s
%s
%s
.control
set num_threads=1
save v(clk_out) v(xcore.fb) v(div_sync)
tran 25p %.4e
set wr_singlescale
set wr_vecnames
wrdata %s_wave.txt v(clk_out) v(xcore.fb) v(div_sync)
.endc
.end
""" % (header(environment), supply, lines, core_instance(), RING_PUSH, stop, name))
    return deck


def tune_windows(plan, measure_time):
    """Windows of the code lines and the schedule that measures each."""
    windows = []
    schedule = []
    start = RING_START_WAIT
    for band, fine in plan:
        windows.append((start, band, fine, 1))
        schedule.append("%.4e %.4e %d %d" % (start + TUNE_SETTLE, start + TUNE_SETTLE + measure_time,
                                            band, fine))
        start += TUNE_SETTLE + measure_time
    windows[0] = (0.0,) + windows[0][1:]
    return windows, schedule, start


def read_table(workdir, name, schedule):
    (workdir / (name + "_schedule.txt")).write_text("\n".join(schedule) + "\n")
    table = {}
    for line in measure("freq", workdir / (name + "_wave.txt"), "v(clk_out)",
                        workdir / (name + "_schedule.txt")).splitlines():
        fields = line.split()
        if len(fields) != 3:
            fail("unexpected tuning line: %s" % line)
        table[(int(fields[0]), int(fields[1]))] = float(fields[2])
    return table


def fine_fit(table, band, codes):
    """Centre code, MHz there, and MHz per code below and above it, from three codes."""
    (x0, x1, x2) = codes
    (y0, y1, y2) = (table[(band, code)] for code in codes)
    slope_low = (y1 - y0) / (x1 - x0)
    slope_high = (y2 - y1) / (x2 - x1)
    if slope_low <= 0 or slope_high <= 0:
        fail("fine code does not raise the frequency near code %d in band %d" % (x1, band))
    return x1, y1, slope_low, slope_high


def run_tuning(environment, workdir, supply):
    plan = [(band, 512) for band in TUNE_BANDS] + [(SLOPE_BAND, 0), (SLOPE_BAND, 1023)]
    windows, schedule, stop = tune_windows(plan, TUNE_MEASURE)
    _, seconds = run_ngspice(tuning_deck(environment, workdir, "tune", supply, windows, stop),
                             workdir)
    band, fine = place_band(read_table(workdir, "tune", schedule), TARGET_MHZ, tuple(TUNE_BANDS),
                             SLOPE_BAND)

    # FINE GAIN AND DIVIDER DELAY
    # Three codes around the preset give the fine gain where the loop will sit, and the run is
    # repeated once about a new centre if the preset moves out of that span. div_sync is
    # pulsed in the last window, and the first feedback edge after its release gives the
    # divider's delay beyond N/2 ring periods.
    for attempt in range(GAIN_ATTEMPTS):
        centre = min(max(fine, GAIN_OFFSET), 1023 - GAIN_OFFSET)
        codes = (centre - GAIN_OFFSET, centre, centre + GAIN_OFFSET)
        windows, schedule, stop = tune_windows([(band, code) for code in codes], GAIN_MEASURE)
        sync_start = stop + SYNC_START
        stop = sync_start + SYNC_LENGTH + REFERENCE_PERIOD
        name = "gain%d" % attempt
        _, gain_seconds = run_ngspice(tuning_deck(environment, workdir, name, supply, windows,
                                                  stop, sync=(sync_start, SYNC_LENGTH)), workdir)
        seconds += gain_seconds
        table = read_table(workdir, name, schedule)
        centre, centre_mhz, slope_low, slope_high = fine_fit(table, band, codes)
        slope_mhz = slope_low if TARGET_MHZ < centre_mhz else slope_high
        fine = int(round(centre + (TARGET_MHZ - centre_mhz) / slope_mhz))
        if abs(fine - centre) <= GAIN_OFFSET:
            break
    if not 0 <= fine <= 1023 or abs(fine - centre) > 2 * GAIN_OFFSET:
        fail("band %d does not reach %.0f MHz near code %d" % (band, TARGET_MHZ, centre))

    released = sync_start + SYNC_LENGTH + 25e-12
    first_edge = first_feedback_edge(workdir / (name + "_wave.txt"), released, supply / 2)
    ring_mhz = table[(band, codes[2])]
    delay = first_edge - released - (DIVIDE / 2) / (ring_mhz * 1e6)
    return {"band": band, "fine": fine, "centre": centre, "centre_mhz": centre_mhz,
            "slope_low": slope_low, "slope_high": slope_high,
            "slope_mhz": (slope_low + slope_high) / 2, "divider_delay": delay,
            "cpu_s": seconds}


def first_feedback_edge(path, after, half_swing):
    """Interpolated first rising crossing of fb at half its swing after a time."""
    with open(path) as wave:
        names = wave.readline().split()
        time_column = 0
        fb_column = names.index("v(xcore.fb)")
        previous = None
        for line in wave:
            fields = line.split()
            time, level = float(fields[time_column]), float(fields[fb_column])
            if previous and previous[0] > after:
                if previous[1] < half_swing < level:
                    fraction = (half_swing - previous[1]) / (level - previous[1])
                    return previous[0] + fraction * (time - previous[0])
            previous = (time, level)
    fail("no feedback edge after div_sync release at %.2f ns" % (after * 1e9))


# CONTROLLER LINES
def controller_ports():
    inputs = (["rst_n", "ref_clk_d", "early_d", "reg_write"]
              + ["reg_addr%d" % bit for bit in range(3, -1, -1)]
              + ["reg_wdata%d" % bit for bit in range(15, -1, -1)])
    outputs = (["bias_en_d", "ring_en_d"] + ["band%d_d" % bit for bit in range(4, -1, -1)]
               + ["t%d_d" % line for line in range(30, -1, -1)]
               + ["b%d_d" % bit for bit in range(4, -1, -1)]
               + ["sel1_d", "sel0_d", "div_sync_d", "lock_d", "loss_of_lock_d", "cal_fail_d",
                  "gear1_d", "gear0_d"] + ["fine%d_d" % bit for bit in range(9, -1, -1)]
               + ["rdata%d" % bit for bit in range(15, -1, -1)])
    return inputs, outputs


def bus_source():
    bus = " ".join(["rst_n", "reg_write"] + ["reg_addr%d" % bit for bit in range(3, -1, -1)]
                   + ["reg_wdata%d" % bit for bit in range(15, -1, -1)])
    return ('.model register_bus d_source input_file="register_bus.vec"\n'
            "abus [%s] register_bus" % bus)


def fine_code_sum():
    return " + ".join("%d*v(fine%d)" % (1 << bit, bit) for bit in range(10))


def code_trace(supply):
    return ("let code = (%s) / %g\nlet gear = (v(gear0) + 2*v(gear1)) / %g"
            % (fine_code_sum(), supply, supply))


# SETTLING RUN
def settling_deck(environment, workdir, supply, tuned, stop, step_time):
    """Detector, reference buffer and controller around a phase model of ring and dividers.

    The phase node counts feedback cycles. fb is high in the first half of each, so a
    rising edge falls on every whole cycle. While div_sync is high the phase is held at
    the start of the low half, less the divider delay, as the real counter is.
    """
    inputs, outputs = controller_ports()
    monitors = ["div_sync", "lock", "gear1", "gear0"] + ["fine%d" % bit for bit in range(9, -1, -1)]
    offset = "(v(code) - %.3f)" % tuned["centre"]
    ring_hz = "1e6 * (%.6f + (%s < 0 ? %.6e : %.6e) * %s)" % (
        tuned["centre_mhz"], offset, tuned["slope_low"], tuned["slope_high"], offset)
    hold = 0.5 - tuned["divider_delay"] * TARGET_MHZ * 1e6 / DIVIDE
    deck = workdir / "settle.sp"
    deck.write_text("""Buttress-Gear settling run with the ring and dividers as a phase model
.include %(signoff_header)s
.include %(signoff_netlist)s
.include %(cells)s
.options method=trap minbreak=0.1p
vdd vdd 0 %(supply)g
%(reference)s
%(bus)s

* CONTROLLER
ainput [ref_clk early] [ref_clk_d early_d] link_input
acontroller [%(inputs)s]
+ [%(outputs)s] controller_model
amonitor [%(monitor_digital)s] [%(monitor_analog)s] link_output
.model link_input adc_bridge in_low=%(half)g in_high=%(half)g rise_delay=1p fall_delay=1p
.model link_output dac_bridge out_low=0 out_high=%(supply)g t_rise=100p t_fall=100p
.model controller_model d_cosim simulation="ivlng" sim_args=["build/cosim/controller.vvp"] delay=300p

* PHASE MODEL
bcode code 0 v = (%(fine_code)s) / %(supply)g
bsync sync 0 v = min(max(v(div_sync) / %(supply)g, 0), 1)
bphase 0 phase i = 1n * ((1 - v(sync)) * %(ring_hz)s / %(divide)d + v(sync) * 1e10 * (%(hold).6f - v(phase)))
cphase phase 0 1n
rphase phase 0 1T
bfb fb_drive 0 v = %(supply)g * 0.5 * (1 + tanh(%(sharpness)d * sin(2 * pi * v(phase))))
bfbb fbb_drive 0 v = %(supply)g * 0.5 * (1 - tanh(%(sharpness)d * sin(2 * pi * v(phase))))
rfb fb_drive fb 500
rfbb fbb_drive fbb 500
.ic v(phase)=%(hold).6f

* DETECTOR
xref_buffer vdd 0 ref_in ref_clk ref_buffer
xdetector vdd 0 ref_clk fb fbb early_raw late strongarm_bbpd
xearly_driver early_raw 0 0 vdd vdd early sky130_fd_sc_hd__buf_2
cw_fb fb 0 3f
cw_fbb fbb 0 3f
cw_ref_clk ref_clk 0 10f
cw_early early 0 10f

.control
set num_threads=1
save v(ref_clk) v(fb) v(early) v(lock) v(gear0) v(gear1) v(div_sync) %(fine_saves)s
tran 25p %(stop).5e 0 100p
let points = length(time)
echo "time_points = $&points"
meas tran release when v(div_sync)=%(half)g fall=1
%(code_trace)s
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref_clk) v(fb) v(lock) v(div_sync) code gear
.endc
.end
""" % {"signoff_header": environment["SIGNOFF_HEADER"], "signoff_netlist": environment["SIGNOFF_NETLIST"],
       "cells": STANDARD_CELLS,
       "supply": supply, "half": supply / 2,
       "reference": reference_source(supply, stop, step_time, PHASE_STEP), "bus": bus_source(),
       "inputs": " ".join(inputs), "outputs": " ".join(outputs),
       "monitor_digital": " ".join(name + "_d" for name in monitors),
       "monitor_analog": " ".join(monitors), "fine_code": fine_code_sum(), "ring_hz": ring_hz,
       "divide": DIVIDE, "hold": hold, "sharpness": EDGE_SHARPNESS,
       "fine_saves": " ".join("v(fine%d)" % bit for bit in range(10)),
       "stop": stop, "code_trace": code_trace(supply)})
    return deck


def register_start(workdir, tuned, windows, bias_wait, step_cycle, tracking_cycles):
    """Bus vectors of a gear-0 start; returns the divider restart, the step and the stop."""
    rows, ctrl_cycle = bus_vectors(tuned["band"], tuned["fine"], windows, bias_wait)
    (workdir / "register_bus.vec").write_text("\n".join(rows) + "\n")
    release = release_time(ctrl_cycle, bias_wait)
    step_time = release + (step_cycle + 0.25) * REFERENCE_PERIOD
    return release, step_time, release + tracking_cycles * REFERENCE_PERIOD


def lock_run(workdir, name, fb, supply, figures, seconds, release, stop):
    lock = figures_in(measure("lock", workdir / (name + ".txt"), "v(ref_clk)", fb, "v(lock)",
                              "--limit-ps", LOCK_LIMIT_PS, "--lock-threshold", supply / 2,
                              "--trace", workdir / (name + "_trace.csv")))
    return {"figures": figures, "lock": lock, "gears": gear_entries(workdir / (name + ".txt"), release),
            "cpu_s": seconds, "release": release, "stop": stop}


def run_settling(environment, workdir, supply, tuned):
    release, step_time, stop = register_start(workdir, tuned, SETTLE_GEAR_WINDOWS,
                                              SETTLE_BIAS_WAIT, SETTLE_STEP_CYCLE,
                                              SETTLE_TRACKING_CYCLES)
    figures, seconds = run_ngspice(settling_deck(environment, workdir, supply, tuned, stop,
                                                 step_time), workdir)
    check_release(figures, release)
    return lock_run(workdir, "settle", "v(fb)", supply, figures, seconds, release, stop)


def check_release(figures, release):
    if abs(need(figures, "release") - release) > 2e-9:
        fail("div_sync fell at %.2f ns, not at %.2f ns" % (need(figures, "release") * 1e9,
                                                          release * 1e9))


def gear_entries(path, release):
    """Reference cycle after the release at which each gear is first entered."""
    entries = {}
    with open(path) as wave:
        names = wave.readline().split()
        gear_column = names.index("gear")
        for line in wave:
            fields = line.split()
            time = float(fields[0])
            gear = int(round(float(fields[gear_column])))
            if time > release and gear not in entries:
                entries[gear] = (time - release) / REFERENCE_PERIOD
    return entries


# TRANSISTOR DECKS
def preset_image(workdir, band, fine):
    """Controller image that resets into a gear-0 start from the preset codes."""
    ctrl = CTRL_ENABLE | CTRL_N20 | CTRL_START_GEAR0
    beta, alpha = GAIN_SHIFTS[0]
    overrides = {"START_AT_RESET": 1, "CTRL_RESET": ctrl, "BAND_RESET": band,
                 "FINE_RESET": fine, "GEAR0_RESET": gear_word(beta, alpha, TRANSISTOR_WINDOW)}
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "controller_cosim", "-o", "preset.vvp"]
    for name, value in overrides.items():
        command += ["-P", "controller_cosim.%s=%d" % (name, value)]
    command += [str(RTL / source) for source in RTL_SOURCES]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        fail("iverilog failed on the preset controller: %s" % result.stderr.strip())
    return "preset.vvp"


def link_with_image(workdir, image):
    """Copy of the controller link that loads another controller image."""
    text = (ROOT / "benches" / "controller_link.spice").read_text()
    if text.count("build/cosim/controller.vvp") != 1:
        fail("controller_link.spice does not name build/cosim/controller.vvp once")
    link = workdir / "controller_link.spice"
    link.write_text(text.replace("build/cosim/controller.vvp", image))
    return link


def transistor_deck(environment, workdir, name, supply, link, stop, step_time, start_running):
    """Every analog block on transistors and the controller in d_cosim through kit buffers."""
    ports = " ".join(["ref_clk", "early", "rst_n", "reg_write"]
                     + ["reg_addr%d" % bit for bit in range(4)]
                     + ["reg_wdata%d" % bit for bit in range(16)]
                     + ["bias_en", "ring_en"] + ["band%d" % bit for bit in range(5)]
                     + ["t%d" % line for line in range(31)] + ["b%d" % bit for bit in range(5)]
                     + ["sel0", "sel1", "div_sync", "lock", "loss_of_lock", "cal_fail", "gear0",
                        "gear1"] + ["fine%d" % bit for bit in range(10)])
    fine_bits = " ".join("v(fine%d)" % bit for bit in range(10))
    start = ""
    if start_running:
        # d_cosim gives its outputs only after the first input event, so at the operating point
        # every controller line is low. The enables are therefore tied high by the bench, and
        # the controller's own enables go to monitor nodes that must be high after reset.
        ports = ports.replace("bias_en ring_en", "bias_en_controller ring_en_controller")
        start = "\n".join(["vtie tie 0 %g" % supply,
                           "xbias_en_tie tie 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
                           "xring_en_tie tie 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2"])
        fine_bits += " v(bias_en_controller) v(ring_en_controller)"
    deck = workdir / (name + ".sp")
    deck.write_text("""Buttress-Gear transistor loop
%s
.include %s
.options method=trap minbreak=0.1p rshunt=1e9 klu
vdd vdd 0 %g
%s
%s
xcontroller vdd 0 %s
+ controller_link supply=%g
%s
%s
%s
.control
set num_threads=1
set xtrtol=7
save v(ref_clk) v(xcore.fb) v(clk_out) v(early) v(lock) v(gear0) v(gear1) v(div_sync) v(bias_en) %s
tran 25p %.5e 0 %.4e
let points = length(time)
echo "time_points = $&points"
meas tran release when v(div_sync)=%g fall=1
%s
%s
set wr_singlescale
set wr_vecnames
wrdata %s.txt v(ref_clk) v(xcore.fb) v(clk_out) v(early) v(lock) v(div_sync) code gear
.endc
.end
""" % (header(environment), link, supply, reference_source(supply, stop, step_time, PHASE_STEP),
       bus_source(), ports, supply, core_instance(), RING_PUSH if start_running else "", start,
       fine_bits, stop, TRANSISTOR_MAX_STEP, supply / 2,
       code_trace(supply), enable_check(start_running, supply), name))
    return deck


def enable_check(start_running, supply):
    if not start_running:
        return ""
    lines = []
    for name in ("bias_en", "ring_en"):
        lines.append("meas tran %s_min min v(%s_controller) from=10n" % (name, name))
        lines.append('echo "%s_least = $&%s_min"' % (name, name))
    return "\n".join(lines)


def run_transistor(environment, workdir, supply, tuned):
    """Ten and more reference cycles on transistors, started at the tuned operating point.

    Reset is released at once. The reset synchroniser takes two rising edges, div_sync then
    rises on a falling edge and falls one cycle later, so tracking starts on the fourth
    falling edge.
    """
    link = link_with_image(workdir, preset_image(workdir, tuned["band"], tuned["fine"]))
    rows = [bus_row(0.0, 0, 0, 0, 0), bus_row(TRANSISTOR_RESET_RELEASE, 1, 0, 0, 0)]
    (workdir / "register_bus.vec").write_text("\n".join(rows) + "\n")
    release = 3.5 * REFERENCE_PERIOD + 1e-9
    step_time = release + (TRANSISTOR_STEP_CYCLE + 0.25) * REFERENCE_PERIOD
    stop = release + (TRANSISTOR_TRACKING_CYCLES + 0.75) * REFERENCE_PERIOD
    deck = transistor_deck(environment, workdir, "transistor", supply, link, stop, step_time, True)
    figures, seconds = run_ngspice(deck, workdir)
    check_release(figures, release)
    for name in ("bias_en", "ring_en"):
        if need(figures, name + "_least") < supply / 2:
            fail("the controller's %s is not held high through the transistor run" % name)

    wave = workdir / "transistor.txt"
    counted = figures_in(measure("count", wave, "v(clk_out)", "v(xcore.fb)", "--expect", DIVIDE,
                                 "--from", release))
    judged = figures_in(measure("corrections", wave, "v(ref_clk)", "v(early)", "code",
                                "v(clk_out)", "--from", release,
                                "--trace", workdir / "transistor_corrections.csv"))
    phases = measure("phase", wave, "v(ref_clk)", "v(xcore.fb)", "--from", step_time)
    return {"figures": figures, "count": counted, "corrections": judged, "phases": phases,
            "cpu_s": seconds, "release": release, "stop": stop}


def run_whole(environment, workdir, supply, tuned):
    """The whole loop from a cold start through the gears to lock (make loop)."""
    release, step_time, stop = register_start(workdir, tuned, WHOLE_GEAR_WINDOWS, WHOLE_BIAS_WAIT,
                                              WHOLE_STEP_CYCLE, WHOLE_TRACKING_CYCLES)
    link = link_with_image(workdir, "build/cosim/controller.vvp")
    deck = transistor_deck(environment, workdir, "whole", supply, link, stop, step_time, False)
    figures, seconds = run_ngspice(deck, workdir)
    check_release(figures, release)
    return lock_run(workdir, "whole", "v(xcore.fb)", supply, figures, seconds, release, stop)


def report_lock(prefix, run):
    print("%sref_cycles = %d" % (prefix, need(run["lock"], "ref_cycles")))
    print("locked_cycles = %d" % need(run["lock"], "locked_cycles"))
    print("%slock_cycle = %d" % (prefix, need(run["lock"], "lock_cycle")))
    for gear in (1, 2, 3):
        if gear in run["gears"]:
            print("%sgear%d_cycle = %.1f" % (prefix, gear, run["gears"][gear]))
    print("%stime_points = %d" % (prefix, need(run["figures"], "time_points")))
    print("%scpu_s = %.1f" % (prefix, run["cpu_s"]))


def main():
    environment, workdir, supply = bench_environment()
    if not COSIM.is_file():
        fail("%s is missing" % COSIM)
    whole = "--whole" in sys.argv[1:]

    tuned = run_tuning(environment, workdir, supply)
    print("band = %d" % tuned["band"])
    print("fine_preset = %d" % tuned["fine"])
    print("fine_gain_ppm = %.1f" % (1e6 * tuned["slope_mhz"] / tuned["centre_mhz"]))
    print("divider_delay_ps = %.1f" % (tuned["divider_delay"] * 1e12))
    print("tuning_cpu_s = %.1f" % tuned["cpu_s"])
    total = tuned["cpu_s"]

    if whole:
        run = run_whole(environment, workdir, supply, tuned)
        report_lock("whole_", run)
        ring_periods = (run["stop"] - run["release"]) * TARGET_MHZ * 1e6
        print("points_per_ring_period = %.1f"
              % (points_after(workdir / "whole.txt", run["release"]) / ring_periods))
        print("cpu_s = %.1f" % (total + run["cpu_s"]))
        return 0

    settled = run_settling(environment, workdir, supply, tuned)
    report_lock("settle_", settled)
    total += settled["cpu_s"]

    transistor = run_transistor(environment, workdir, supply, tuned)
    judged = transistor["corrections"]
    print("transistor_cycles = %d" % need(judged, "decisions"))
    print("count_errors = %d" % need(transistor["count"], "count_errors"))
    print("count_min = %d" % need(transistor["count"], "count_min"))
    print("count_max = %d" % need(transistor["count"], "count_max"))
    print("wrong_corrections = %d" % need(judged, "wrong_corrections"))
    print("wrong_code_steps = %d" % need(judged, "wrong_code_steps"))
    print("wrong_period_steps = %d" % need(judged, "wrong_period_steps"))
    print("unchanged_decisions = %d" % need(judged, "unchanged"))
    print("transistor_time_points = %d" % need(transistor["figures"], "time_points"))
    ring_periods = (transistor["stop"] - transistor["release"]) * TARGET_MHZ * 1e6
    print("points_per_ring_period = %.1f"
          % (points_after(workdir / "transistor.txt", transistor["release"]) / ring_periods))
    print("transistor_cpu_s = %.1f" % transistor["cpu_s"])
    (workdir / "transistor_step_phase.txt").write_text(transistor["phases"])
    total += transistor["cpu_s"]
    print("cpu_s = %.1f" % total)
    return 0


def points_after(path, start):
    count = 0
    with open(path) as wave:
        wave.readline()
        for line in wave:
            if float(line.split(None, 1)[0]) > start:
                count += 1
    return count


if __name__ == "__main__":
    sys.exit(run_bench(main))

#!/usr/bin/env python3
import math
import subprocess
import sys
from pathlib import Path

import numpy

from pll_bench import (REFERENCE_PERIOD, ROOT, STANDARD_CELLS, bench_environment, code_lines,
                       core_instance, RING_PUSH, fail, figures_in, header, line_sources, measure,
                       need, place_band, run_bench, run_ngspice, window_frequencies,
                       write_ring_core)

COSIM = ROOT / "build" / "cosim" / "controller.vvp"
RTL = ROOT / "rtl"
RTL_SOURCES = ["controller_cosim.sv", "reset_sync.sv", "feedback_counter.sv",
               "feedback_sampler.sv", "slip_detector.sv", "register_file.sv", "band_search.sv",
               "sequencer.sv", "loop_filter.sv", "gear_control.sv", "fine_decoder.sv",
               "controller.sv"]

TARGET_MHZ = 800.0
DIVIDE = 20
PHASE_STEP = 500e-12             # reference moves late, so the feedback edge is early
LOCK_LIMIT_PS = 100.0
PHASE_LIMIT_PS = 50

# REGISTERS
CTRL, BAND, FINE, GEAR0 = 0, 1, 2, 3
GEAR_SELECT = 9
CTRL_ENABLE = 0x0001
CTRL_N20 = 0x0004
CTRL_START_GEAR0 = 0x0040
CTRL_START_FINAL = 0x0060
CTRL_BIAS_WAIT_SHIFT = 8
GAIN_SHIFTS = [(6, 6), (4, 4), (2, 2), (0, 0)]    # beta, alpha in quarter LSB
RIPPLE_THRESHOLD = 4
FIRST_WRITE_CYCLE = 4

# TUNING WINDOWS
TUNE_BANDS = [0, 16, 31]
SLOPE_BAND = 16
RING_START_WAIT = 30e-9
TUNE_SETTLE = 5e-9
TUNE_MEASURE = 10e-9

# RING START
# The stalled ring at the operating point holds vring about 90 mV above its running level.
# Its fall at the start pulls the filtered header gate down through the header's overlap
# capacitance, and the ring then drifts for microseconds (-5 ppm a ns at tt). Every deck
# therefore presets vring to its running level, as the bias wait leaves it on silicon.
RING_SUPPLY = "xcore.vring"

# FINE CURVE, DRIFT AND TAIL
# The ring starts at the band's estimated preset, steps up by TAIL_STEP codes and then
# walks the table down, so the drift from the operating point and the slow tail of a code
# step are fitted together with the curve. The tail step is large because a few percent of
# a small step is lost in the reading noise within 100 ns. Every table code is a multiple
# of 32, the first code of a thermometer segment.
DRIFT_START = 30e-9              # after the quick rise that follows the lines' switch
DRIFT_TIME = 80e-9
TAIL_TIME = 100e-9
TAIL_STEP = 160
CURVE_SPAN = 192
CURVE_SETTLE = 4e-9
CURVE_MEASURE = 8e-9
SAMPLE_WINDOW = 10e-9
# A few hundred ns of record cannot tell a slow time constant from a longer one, so the grid
# stops at 2 us, about twice the header filter's own.
TAU_GRID = numpy.geomspace(100e-9, 2e-6, 31)
QUICK_TAU_GRID = [2e-9, 4e-9, 8e-9, 16e-9]

# SETTLING RUN
SETTLE_GEAR_WINDOWS = [16, 8, 8, 8]
SETTLE_STEP_CYCLE = 6
SETTLE_TRACKING_CYCLES = 150
EDGE_SHARPNESS = 80              # tanh gain on sin(2 pi phase), about 80 ps edges

# TRANSISTOR RUN
# Reset is released at once and the controller leaves reset in SYNC, so div_sync falls
# on the fourth falling edge and the first decision is taken at the next rising edge.
TRANSISTOR_RESET_RELEASE = 2e-9
TRANSISTOR_RELEASE = 3.5 * REFERENCE_PERIOD + 1e-9
FINAL_DECISIONS = 6
STEP_DECISIONS = 12
HOLD_WINDOW = 64                 # longer than the run, so no gear changes by itself
PLACEMENT_END = 4e-9             # after the first feedback edge
LINE_DROP = 10e-12               # preset lines fall to the controller's idle outputs
LINE_SWITCH = 1.5e-9             # and come back when d_cosim gives its first outputs
# The first feedback edge is placed this late, so the final-gear decisions see more than
# PHASE_LIMIT_PS and are judged against the phase, not only by the code steps that follow.
START_PHASE_ERROR = 85e-12
FIRST_EDGE_LIMIT = 100e-12
# A new preset moves the first feedback edge by a few ps a code, so the placement is moved by
# the fitted ring and run again only for a larger move.
PLACEMENT_MOVE_LIMIT = 50e-12

# ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices. Here that rejected 30 % of
# the time points and made the ring period no more accurate, since its error follows the step
# bound. The transistor decks therefore set trtol back with xtrtol and bound the step instead.
# The curve deck has no XSPICE device and runs at the same bound, so the curve and the
# transistor run read the period equally long (about 0.1 % at 64 points a ring period).
TRANSISTOR_MAX_STEP = 1 / (TARGET_MHZ * 1e6) / 64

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

    The write is taken at the rising edge that ends its cycle. The sequencer, on the falling
    edge, then spends a cycle in IDLE, at least one in BIAS_WAIT and the 8 cycles of the ring
    check, which passes at once on a running ring. div_sync rises on the falling edge that
    ends the SYNC cycle and falls one cycle later.
    """
    rising = (ctrl_cycle + 11 + max(bias_wait, 1)) * REFERENCE_PERIOD + 1e-9
    return rising + REFERENCE_PERIOD / 2


# REFERENCE
def reference_source(supply, stop, shifts):
    """40 MHz reference with 100 ps edges through 50 ohm.

    shifts holds (time, shift) pairs in time order, and every edge after a pair's time moves by
    its shift.
    """
    points = ["0 0"]
    edge = 100e-12
    cycle = 0

    def moved(time):
        shift = 0.0
        for start, amount in shifts:
            if time > start:
                shift = amount
        return time + shift

    while cycle * REFERENCE_PERIOD < stop:
        rise = moved(cycle * REFERENCE_PERIOD + 1e-9)
        fall = moved(cycle * REFERENCE_PERIOD + 1e-9 + REFERENCE_PERIOD / 2)
        points.append("%.6e 0 %.6e %g" % (rise, rise + edge, supply))
        points.append("%.6e %g %.6e 0" % (fall, supply, fall + edge))
        cycle += 1
    return "vref ref_src 0 pwl(%s)\nrref ref_src ref_in 50" % " ".join(points)


# TUNING DECKS
def tuning_deck(environment, workdir, name, supply, windows, stop, max_step=None,
                ring_supply=None):
    """Ring, DAC and bias of ring_core at fixed codes, started with stage 0 pushed apart.

    The operating point converges only with 1 Gohm from every node to ground (rshunt, a few
    nA a node), because the ports left open by the divider and detector have no DC path.
    """
    core = write_ring_core(workdir)
    bound = "" if max_step is None else " 0 %.4e" % max_step
    start = RING_PUSH if ring_supply is None else running_start(ring_supply)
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
save v(clk_out) v(%s)
tran 25p %.4e%s
let points = length(time)
echo "time_points = $&points"
set wr_singlescale
set wr_vecnames
wrdata %s_wave.txt v(clk_out) v(%s)
.endc
.end
""" % (header(environment, core=core), supply, line_sources(windows, supply),
       core_instance("ring_core"), start, RING_SUPPLY, stop, bound, name, RING_SUPPLY))
    return deck


def running_start(ring_supply):
    """Stage 0 pushed apart, with vring at its running level."""
    return RING_PUSH + "\n.ic v(%s)=%.5f" % (RING_SUPPLY, ring_supply)


def window_means(path, name, windows):
    """Mean of a wave column over each (start, stop) window."""
    sums = [[0.0, 0] for _ in windows]
    for time, level in wave_columns(path, [name]):
        for index, (start, stop) in enumerate(windows):
            if start <= time < stop:
                sums[index][0] += level
                sums[index][1] += 1
    if any(count == 0 for _, count in sums):
        fail("a window of %s holds no point of %s" % (Path(path).name, name))
    return [total / count for total, count in sums]


def ring_supply_estimate(tune_means, band, fine):
    """vring of the running ring at a band and code, from the tuning windows."""
    def at_band(code_band):
        value = 0.0
        for index, node in enumerate(TUNE_BANDS):
            weight = 1.0
            for other in TUNE_BANDS[:index] + TUNE_BANDS[index + 1:]:
                weight *= (code_band - other) / (node - other)
            value += weight * tune_means[(node, 512)]
        return value

    slope = (tune_means[(SLOPE_BAND, 1023)] - tune_means[(SLOPE_BAND, 0)]) / 1023
    return at_band(band) + slope * (fine - 512)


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


# CURVE FIT
def window_mean_decay(start, stop, origin, tau):
    """Mean of exp(-(t - origin) / tau) over a window that starts after the origin."""
    return tau * (math.exp(-(start - origin) / tau) - math.exp(-(stop - origin) / tau)) / (stop - start)


def fit_curve(samples, steps, reference_time):
    """Fine curve, drift and the tails of a code step from windowed frequencies.

    samples holds (start, stop, code, MHz). steps holds (time, code) from time 0 on. The
    model is F(code) + B (exp(-t / tau) - exp(-t0 / tau)) + sum_k dF_k (a (1 - exp(-(t - t_k) / tau))
    + q (1 - exp(-(t - t_k) / tau_q))), one value of F for each code, the drift B from the
    operating point, and a slow tail a and a quick one q of every code step dF_k. Drift and
    slow tail share one time constant. F is the curve at the reference time t0 inside the
    record, because its value after the drift has died out is poorly known from a few
    hundred ns. The step sizes dF_k are taken from the previous pass, which makes each pass
    linear.
    """
    codes = sorted({code for _, _, code, _ in samples})
    column = {code: index for index, code in enumerate(codes)}
    measured = numpy.array([mhz for _, _, _, mhz in samples])
    curve = {code: numpy.mean([mhz for _, _, c, mhz in samples if c == code]) for code in codes}
    if len(samples) < len(codes) + 4:
        fail("%d windows cannot fit %d codes, drift and tails" % (len(samples), len(codes)))

    def tail_column(start, stop, tau):
        tail = 0.0
        for index in range(1, len(steps)):
            time, new = steps[index]
            if time >= start:
                break
            step = curve[new] - curve[steps[index - 1][1]]
            tail += step * (1.0 - window_mean_decay(start, stop, time, tau))
        return tail

    best = None
    for _ in range(3):
        best = None
        for tau in TAU_GRID:
            for quick in QUICK_TAU_GRID:
                rows = []
                for start, stop, code, _ in samples:
                    row = [0.0] * (len(codes) + 3)
                    row[column[code]] = 1.0
                    row[-3] = (window_mean_decay(start, stop, 0.0, tau)
                               - math.exp(-reference_time / tau))
                    row[-2] = tail_column(start, stop, tau)
                    row[-1] = tail_column(start, stop, quick)
                    rows.append(row)
                matrix = numpy.array(rows)
                solution, _, rank, _ = numpy.linalg.lstsq(matrix, measured, rcond=None)
                if rank < matrix.shape[1]:
                    continue
                residual = float(numpy.sqrt(numpy.mean((matrix @ solution - measured) ** 2)))
                if best is None or residual < best["rms"]:
                    best = {"tau": float(tau), "quick_tau": float(quick), "rms": residual,
                            "drift": float(solution[-3]), "tail": float(solution[-2]),
                            "quick": float(solution[-1]), "reference_time": reference_time,
                            "origin": steps[0][1],
                            "curve": {code: float(solution[column[code]]) for code in codes}}
        if best is None:
            fail("the curve fit is singular at every time constant")
        curve = best["curve"]
    return best


def settled_curve(fit, code):
    """MHz at the reference time of a ring started at the code, tails settled there."""
    origin = fit["curve"][fit["origin"]]
    value = curve_at(fit["curve"], code)
    return value + (fit["tail"] + fit["quick"]) * (value - origin)


def curve_at(curve, code):
    """Linear interpolation of the fitted curve, extended along the end segments."""
    codes = sorted(curve)
    if code <= codes[0]:
        low, high = codes[0], codes[1]
    elif code >= codes[-1]:
        low, high = codes[-2], codes[-1]
    else:
        high = next(c for c in codes if c >= code)
        low = codes[codes.index(high) - 1]
    return curve[low] + (curve[high] - curve[low]) * (code - low) / (high - low)


def code_for(fit, target):
    """Fine code whose settled frequency is nearest the target, inside the table."""
    codes = sorted(fit["curve"])
    best = min(range(codes[0], codes[-1] + 1),
               key=lambda code: abs(settled_curve(fit, code) - target))
    if best in (codes[0], codes[-1]):
        fail("%.1f MHz lies outside the fitted codes %d to %d" % (target, codes[0], codes[-1]))
    return best


def curve_plan(start_code):
    """Code steps and measurement windows of the curve deck."""
    low = max(0, (start_code - CURVE_SPAN) // 32 * 32)
    high = min(1023, (start_code + CURVE_SPAN) // 32 * 32 + 32)
    table = sorted(set(range(low, high + 1, 32)) | {start_code}, reverse=True)
    steps = [(0.0, start_code), (DRIFT_TIME, start_code + TAIL_STEP)]
    samples = []
    time = DRIFT_START
    while time + SAMPLE_WINDOW <= DRIFT_TIME:
        samples.append((time, time + SAMPLE_WINDOW, start_code))
        time += SAMPLE_WINDOW
    time = DRIFT_TIME + CURVE_SETTLE
    while time + SAMPLE_WINDOW <= DRIFT_TIME + TAIL_TIME:
        samples.append((time, time + SAMPLE_WINDOW, start_code + TAIL_STEP))
        time += SAMPLE_WINDOW
    time = DRIFT_TIME + TAIL_TIME
    for code in table:
        steps.append((time, code))
        samples.append((time + CURVE_SETTLE, time + CURVE_SETTLE + CURVE_MEASURE, code))
        time += CURVE_SETTLE + CURVE_MEASURE
    return steps, samples, time


def run_tuning(environment, workdir, supply):
    plan = [(band, 512) for band in TUNE_BANDS] + [(SLOPE_BAND, 0), (SLOPE_BAND, 1023)]
    windows, schedule, stop = tune_windows(plan, TUNE_MEASURE)
    figures, seconds = run_ngspice(tuning_deck(environment, workdir, "tune", supply, windows, stop),
                                   workdir)
    points = need(figures, "time_points")
    band, estimate = place_band(read_table(workdir, "tune", schedule), TARGET_MHZ,
                                tuple(TUNE_BANDS), SLOPE_BAND)
    spans = [tuple(float(field) for field in row.split()[:2]) for row in schedule]
    tune_means = dict(zip(plan, window_means(workdir / "tune_wave.txt", "v(%s)" % RING_SUPPLY,
                                             spans)))

    # FINE CURVE
    # The curve deck runs at the transistor run's step bound, because a 25 ps step reads the
    # period about 0.2 % long. Its operating point is at the start code with vring at its
    # running level, and its lines drop to band 0 and code 0 until LINE_SWITCH, as the
    # controller's do in the transistor run.
    estimate = min(max(estimate, CURVE_SPAN), 1023 - TAIL_STEP)
    start_supply = ring_supply_estimate(tune_means, band, estimate)
    steps, samples, stop = curve_plan(estimate)
    windows = [(0.0, band, estimate, 1), (LINE_DROP, 0, 0, 1)]
    windows += [(max(time, LINE_SWITCH), band, code, 1) for time, code in steps]
    schedule = ["%.4e %.4e %d %d" % (start, end, band, code) for start, end, code in samples]
    (workdir / "curve_schedule.txt").write_text("\n".join(schedule) + "\n")
    figures, curve_seconds = run_ngspice(tuning_deck(environment, workdir, "curve", supply, windows,
                                                     stop, TRANSISTOR_MAX_STEP, start_supply),
                                         workdir)
    seconds += curve_seconds
    points += need(figures, "time_points")
    ring_supply = window_means(workdir / "curve_wave.txt", "v(%s)" % RING_SUPPLY,
                               [(DRIFT_START, DRIFT_TIME)])[0]
    frequencies = window_frequencies(workdir / "curve_wave.txt", workdir / "curve_schedule.txt",
                                     len(samples))
    middle = TRANSISTOR_RELEASE + (FINAL_DECISIONS / 2 + 1) * REFERENCE_PERIOD
    fit = fit_curve([sample + (mhz,) for sample, mhz in zip(samples, frequencies)], steps, middle)
    with open(workdir / "curve_fit.csv", "w") as table:
        table.write("code,mhz\n")
        for code in sorted(fit["curve"]):
            table.write("%d,%.4f\n" % (code, fit["curve"][code]))

    # LOCK CODE
    # The curve is taken in the middle of the transistor run's final-gear cycles, so the
    # preset is where the drifting ring reads the target then.
    fine = code_for(fit, TARGET_MHZ)
    slope = (curve_at(fit["curve"], fine + 16) - curve_at(fit["curve"], fine - 16)) / 32
    if slope <= 0:
        fail("the fine code does not raise the frequency near code %d in band %d" % (fine, band))
    return {"band": band, "fine": fine, "estimate": estimate, "fit": fit, "slope_mhz": slope,
            "cpu_s": seconds, "time_points": points, "start_supply": start_supply,
            "ring_supply": ring_supply}


# CONTROLLER IMAGE
def controller_image(workdir, name, overrides):
    """Controller compiled by Icarus in the run folder, with reset values overridden."""
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "controller_cosim", "-o", name]
    for parameter, value in overrides.items():
        command += ["-P", "controller_cosim.%s=%d" % (parameter, value)]
    command += [str(RTL / source) for source in RTL_SOURCES]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        fail("iverilog failed on %s: %s" % (name, result.stderr.strip()))
    return name


def preset_image(workdir, name, band, fine, start, gear_words):
    ctrl = CTRL_ENABLE | CTRL_N20 | start
    overrides = {"START_AT_RESET": 1, "CTRL_RESET": ctrl, "BAND_RESET": band, "FINE_RESET": fine}
    for gear, word in enumerate(gear_words):
        overrides["GEAR%d_RESET" % gear] = word
    return controller_image(workdir, name, overrides)


def link_with_image(workdir, image):
    """Copy of the controller link that loads another controller image."""
    text = (ROOT / "benches" / "controller_link.spice").read_text()
    if text.count("build/cosim/controller.vvp") != 1:
        fail("controller_link.spice does not name build/cosim/controller.vvp once")
    link = workdir / ("link_%s.spice" % Path(image).stem)
    link.write_text(text.replace("build/cosim/controller.vvp", image))
    return link


# CONTROLLER LINES
def controller_ports():
    inputs = (["rst_n", "ref_clk_d", "early_d", "fb_d", "reg_write"]
              + ["reg_addr%d" % bit for bit in range(3, -1, -1)]
              + ["reg_wdata%d" % bit for bit in range(15, -1, -1)])
    outputs = (["bias_en_d", "ring_en_d"] + ["band%d_d" % bit for bit in range(4, -1, -1)]
               + ["t%d_d" % line for line in range(30, -1, -1)]
               + ["b%d_d" % bit for bit in range(4, -1, -1)]
               + ["sel1_d", "sel0_d", "div_sync_d", "lock_d", "loss_of_lock_d", "cal_fail_d",
                  "gear1_d", "gear0_d"] + ["fine%d_d" % bit for bit in range(9, -1, -1)]
               + ["rdata%d" % bit for bit in range(15, -1, -1)]
               + ["integral%d_d" % bit for bit in range(11, -1, -1)]
               + ["window%d_d" % bit for bit in range(5, -1, -1)]
               + ["state%d_d" % bit for bit in range(3, -1, -1)]
               + ["band_step%d_d" % bit for bit in range(6, -1, -1)])
    return inputs, outputs


def bus_source():
    bus = " ".join(["rst_n", "reg_write"] + ["reg_addr%d" % bit for bit in range(3, -1, -1)]
                   + ["reg_wdata%d" % bit for bit in range(15, -1, -1)])
    return ('.model register_bus d_source input_file="register_bus.vec"\n'
            "abus [%s] register_bus" % bus)


def bit_sum(name, bits):
    return " + ".join("%d*v(%s%d)" % (1 << bit, name, bit) for bit in range(bits))


def fine_code_sum():
    return bit_sum("fine", 10)


def code_trace(supply):
    return ("let code = (%s) / %g\nlet gear = (v(gear0) + 2*v(gear1)) / %g"
            % (fine_code_sum(), supply, supply))


def state_trace(supply):
    return ("let integral = (%s) / %g\nlet window = (%s) / %g"
            % (bit_sum("integral", 12), supply, bit_sum("window", 6), supply))


# DETECTOR PATH
DETECTOR_PATH = ("xref_buffer", "xdetector", "xearly_driver")


def detector_path(workdir):
    """The reference buffer, detector and early driver as pll_core places and loads them.

    The statements are copied from pll_core, with the wire loads of every net they touch, into
    a subcircuit whose ports are the nets that the settling deck drives or reads.
    """
    statements = []
    text = (ROOT / "analog" / "pll_core.spice").read_text()
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])

    def words(statement):
        return " ".join(line.lstrip("+") for line in statement).split()

    kept = [statement for statement in statements
            if words(statement) and words(statement)[0].lower() in DETECTOR_PATH]
    if len(kept) != len(DETECTOR_PATH):
        fail("pll_core.spice holds %d of the %d detector path instances"
             % (len(kept), len(DETECTOR_PATH)))
    nets = set()
    for statement in kept:
        nets.update(words(statement)[1:-1])
    loads = [statement for statement in statements
             if words(statement) and words(statement)[0].lower().startswith("cw_")
             and words(statement)[1] in nets]
    ports = ["vdd", "vss", "ref_in", "fb", "fbb", "ref_clk", "early"]
    for port in ports:
        if port not in nets:
            fail("the detector path in pll_core.spice does not use %s" % port)
    body = "\n".join(line for statement in kept + loads for line in statement)
    path = workdir / "detector_path.spice"
    path.write_text(".subckt detector_path %s\n%s\n.ends detector_path\n" % (" ".join(ports), body))
    return path


# SETTLING RUN
def settling_deck(environment, workdir, supply, tuned, link, image, stop, step_time):
    """Detector path and controller around a phase model of ring, DAC, bias and dividers.

    The phase node counts feedback cycles. fb is high in the first half of each, so a
    rising edge falls on every whole cycle. While div_sync is high the phase is held at
    the start of the low half, less the divider delay, as the real counter is. The ring
    frequency is the fitted curve at the code, the tail of every code step through a node
    that follows the curve with the fitted time constant, and the drift from the operating
    point.
    """
    inputs, outputs = controller_ports()
    monitors = ["div_sync", "lock", "gear1", "gear0"] + ["fine%d" % bit for bit in range(9, -1, -1)]
    fit = tuned["fit"]
    points = ", ".join("%d, %.5f" % (code, fit["curve"][code] - TARGET_MHZ)
                       for code in sorted(fit["curve"]))
    start_offset = curve_at(fit["curve"], tuned["fine"]) - TARGET_MHZ
    origin_offset = fit["curve"][fit["origin"]] - TARGET_MHZ
    ring_hz = ("%.7e * (%g + v(fast) + %.6f * (v(slow) - %.5f) + %.6f * (v(quick) - %.5f)"
               " + %.5f * (exp(-time / %.5e) - %.6f))"
               % (1e6 * tuned["scale"], TARGET_MHZ, fit["tail"], origin_offset, fit["quick"],
                  origin_offset, fit["drift"], fit["tau"],
                  math.exp(-fit["reference_time"] / fit["tau"])))
    hold = 0.5 - tuned["divider_delay"] * TARGET_MHZ * 1e6 / DIVIDE
    deck = workdir / "settle.sp"
    deck.write_text("""Buttress-Gear settling run with the ring and dividers as a phase model
.include %(signoff_header)s
.include %(signoff_netlist)s
.include %(cells)s
.include %(detector)s
.include %(link)s
.options method=trap minbreak=0.1p
vdd vdd 0 %(supply)g
%(reference)s
%(bus)s

* CONTROLLER
xinputs vdd 0 ref_clk early fb ref_clk_cell early_cell fb_cell controller_inputs
ainput [ref_clk_cell early_cell fb_cell] [ref_clk_d early_d fb_d] link_input
acontroller [%(inputs)s]
+ [%(outputs)s] controller_model
amonitor [%(monitor_digital)s] [%(monitor_analog)s] link_output
.model link_input adc_bridge in_low=%(half)g in_high=%(half)g rise_delay=1p fall_delay=1p
.model link_output dac_bridge out_low=0 out_high=%(supply)g t_rise=100p t_fall=100p
.model controller_model d_cosim simulation="ivlng" sim_args=["%(image)s"] delay=300p

* PHASE MODEL
bcode code 0 v = (%(fine_code)s) / %(supply)g
bfast fast 0 v = pwl(v(code), %(points)s)
bslow 0 slow i = 1n * (v(fast) - v(slow)) / %(tau).5e
cslow slow 0 1n
rslow slow 0 1T
bquick 0 quick i = 1n * (v(fast) - v(quick)) / %(quick_tau).5e
cquick quick 0 1n
rquick quick 0 1T
bsync sync 0 v = min(max(v(div_sync) / %(supply)g, 0), 1)
bphase 0 phase i = 1n * ((1 - v(sync)) * %(ring_hz)s / %(divide)d + v(sync) * 1e10 * (%(hold).6f - v(phase)))
cphase phase 0 1n
rphase phase 0 1T
bfb fb_drive 0 v = %(supply)g * 0.5 * (1 + tanh(%(sharpness)d * sin(2 * pi * v(phase))))
bfbb fbb_drive 0 v = %(supply)g * 0.5 * (1 - tanh(%(sharpness)d * sin(2 * pi * v(phase))))
rfb fb_drive fb 500
rfbb fbb_drive fbb 500
.ic v(phase)=%(hold).6f v(slow)=%(start_offset).5f v(quick)=%(start_offset).5f

* DETECTOR
xdetector_path vdd 0 ref_in fb fbb ref_clk early detector_path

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
       "cells": STANDARD_CELLS, "detector": detector_path(workdir), "link": link,
       "supply": supply, "half": supply / 2,
       "reference": reference_source(supply, stop, [(step_time, PHASE_STEP)]), "bus": bus_source(),
       "inputs": " ".join(inputs), "outputs": " ".join(outputs), "image": image,
       "monitor_digital": " ".join(name + "_d" for name in monitors),
       "monitor_analog": " ".join(monitors), "fine_code": fine_code_sum(), "points": points,
       "tau": fit["tau"], "quick_tau": fit["quick_tau"], "ring_hz": ring_hz,
       "start_offset": start_offset,
       "divide": DIVIDE, "hold": hold, "sharpness": EDGE_SHARPNESS,
       "fine_saves": " ".join("v(fine%d)" % bit for bit in range(10)),
       "stop": stop, "code_trace": code_trace(supply)})
    return deck


def reset_vectors(workdir, writes=()):
    """Bus rows that release reset at once and then make the given (time, address, data) writes."""
    rows = [bus_row(0.0, 0, 0, 0, 0), bus_row(TRANSISTOR_RESET_RELEASE, 1, 0, 0, 0)]
    for time, address, data in writes:
        rows.append(bus_row(time, 1, 1, address, data))
        rows.append(bus_row(time + REFERENCE_PERIOD, 1, 0, 0, 0))
    (workdir / "register_bus.vec").write_text("\n".join(rows) + "\n")


def run_settling(environment, workdir, supply, tuned):
    words = [gear_word(beta, alpha, window)
             for (beta, alpha), window in zip(GAIN_SHIFTS, SETTLE_GEAR_WINDOWS)]
    image = preset_image(workdir, "settle.vvp", tuned["band"], tuned["fine"], CTRL_START_GEAR0, words)
    link = link_with_image(workdir, image)
    reset_vectors(workdir)
    release = TRANSISTOR_RELEASE
    step_time = release + (SETTLE_STEP_CYCLE + 0.25) * REFERENCE_PERIOD
    stop = release + SETTLE_TRACKING_CYCLES * REFERENCE_PERIOD
    figures, seconds = run_ngspice(settling_deck(environment, workdir, supply, tuned, link, image,
                                                 stop, step_time), workdir)
    check_release(figures, release)
    run = lock_run(workdir, "settle", "v(fb)", supply, figures, seconds, release, stop)
    run["lock_flag"] = first_rise(workdir / "settle.txt", "v(lock)", release, supply / 2)
    run["codes"] = code_range(workdir / "settle.txt", release)
    return run


def check_release(figures, release):
    if abs(need(figures, "release") - release) > 2e-9:
        fail("div_sync fell at %.2f ns, not at %.2f ns" % (need(figures, "release") * 1e9,
                                                          release * 1e9))


def wave_columns(path, names):
    """Rows of the named columns of a wrdata file, time first."""
    with open(path) as wave:
        header_names = wave.readline().split()
        columns = [0] + [header_names.index(name) for name in names]
        for line in wave:
            fields = line.split()
            yield [float(fields[column]) for column in columns]


def gear_entries(path, release):
    """Reference cycle after the release at which each gear is first entered."""
    entries = {}
    for time, gear in wave_columns(path, ["gear"]):
        gear = int(round(gear))
        if time > release and gear not in entries:
            entries[gear] = (time - release) / REFERENCE_PERIOD
    return entries


def first_rise(path, name, after, threshold):
    """Reference cycles from a time to the first rise of a signal through a threshold."""
    previous = None
    for time, level in wave_columns(path, [name]):
        if time > after and previous is not None and previous < threshold <= level:
            return (time - after) / REFERENCE_PERIOD
        previous = level
    return None


def code_range(path, after):
    codes = [code for time, code in wave_columns(path, ["code"]) if time > after]
    if not codes:
        fail("no fine code after the release in %s" % path.name)
    return min(codes), max(codes)


def state_at(path, time):
    for row in wave_columns(path, ["integral", "gear", "window"]):
        if row[0] >= time:
            return {"integral": row[1], "gear": row[2], "window": row[3]}
    fail("no controller state at %.2f ns" % (time * 1e9))


# TRANSISTOR DECKS
def preset_lines(band, fine, supply):
    """Operating point of the controller's lines at the preset codes.

    d_cosim gives its outputs only after its first input event, so without this the operating
    point has band 0 and code 0, and the ring starts from a vring far from the preset vring.
    """
    levels = code_lines(band, fine)
    names = ["band%d" % bit for bit in range(5)] + ["t%d" % line for line in range(31)]
    names += ["b%d" % bit for bit in range(5)] + ["sel0", "sel1"]
    return ".ic " + " ".join("v(%s)=%g" % (name, levels[name] * supply) for name in names)


def transistor_deck(environment, workdir, name, supply, link, stop, step_time, start_running,
                    placement=0.0, placement_time=0.0, preset=None):
    """Every analog block on transistors and the controller in d_cosim through kit buffers."""
    ports = " ".join(["ref_clk", "early", "fb", "rst_n", "reg_write"]
                     + ["reg_addr%d" % bit for bit in range(4)]
                     + ["reg_wdata%d" % bit for bit in range(16)]
                     + ["bias_en", "ring_en"] + ["band%d" % bit for bit in range(5)]
                     + ["t%d" % line for line in range(31)] + ["b%d" % bit for bit in range(5)]
                     + ["sel0", "sel1", "div_sync", "lock", "loss_of_lock", "cal_fail", "gear0",
                        "gear1"] + ["fine%d" % bit for bit in range(10)]
                     + ["integral%d" % bit for bit in range(12)]
                     + ["window%d" % bit for bit in range(6)]
                     + ["state%d" % bit for bit in range(4)]
                     + ["band_step%d" % bit for bit in range(7)])
    saves = " ".join(["v(fine%d)" % bit for bit in range(10)]
                     + ["v(integral%d)" % bit for bit in range(12)]
                     + ["v(window%d)" % bit for bit in range(6)])
    start = ""
    if start_running:
        # d_cosim gives its outputs only after the first input event, so at the operating point
        # every controller line is low. The enables are therefore tied high by the bench, and
        # the controller's own enables go to monitor nodes that must be high after reset.
        ports = ports.replace("bias_en ring_en", "bias_en_controller ring_en_controller")
        start = "\n".join(["vtie tie 0 %g" % supply,
                           "xbias_en_tie tie 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
                           "xring_en_tie tie 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2"])
        saves += " v(bias_en_controller) v(ring_en_controller)"
        if preset is not None:
            start += "\n" + preset_lines(*preset[:2], supply)
            start += "\n.ic v(%s)=%.5f" % (RING_SUPPLY, preset[2])
    shifts = [(placement_time, placement), (step_time, placement + PHASE_STEP)]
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
save v(ref_clk) v(fb) v(clk_out) v(early) v(lock) v(gear0) v(gear1) v(div_sync) v(bias_en) %s
tran 25p %.5e 0 %.4e
let points = length(time)
echo "time_points = $&points"
meas tran release when v(div_sync)=%g fall=1
%s
%s
%s
set wr_singlescale
set wr_vecnames
wrdata %s.txt v(ref_clk) v(fb) v(clk_out) v(early) v(lock) v(div_sync) code gear integral window
.endc
.end
""" % (header(environment), link, supply, reference_source(supply, stop, shifts),
       bus_source(), ports, supply, core_instance(), RING_PUSH if start_running else "", start,
       saves, stop, TRANSISTOR_MAX_STEP, supply / 2,
       code_trace(supply), state_trace(supply), enable_check(start_running, supply), name))
    return deck


def enable_check(start_running, supply):
    if not start_running:
        return ""
    lines = []
    for name in ("bias_en", "ring_en"):
        lines.append("meas tran %s_min min v(%s_controller) from=10n" % (name, name))
        lines.append('echo "%s_least = $&%s_min"' % (name, name))
    return "\n".join(lines)


def check_enables(figures, supply):
    for name in ("bias_en", "ring_en"):
        if need(figures, name + "_least") < supply / 2:
            fail("the controller's %s is not held high through the transistor run" % name)


def transistor_words():
    words = [gear_word(beta, alpha, HOLD_WINDOW) for beta, alpha in GAIN_SHIFTS]
    words[3] = gear_word(0, 0, 32)
    return words


def run_placement(environment, workdir, supply, tuned):
    """The transistor run's start alone, up to its first feedback edge, on an unmoved reference.

    The deck is the transistor deck itself, so the ring's phase at the release and the
    divider's delay are those of the transistor run. The first feedback edge and the first
    reference edge after the release give the shift that places the reference, and the ring
    frequency before the release gives the divider delay beyond N/2 ring periods.
    """
    image = preset_image(workdir, "transistor.vvp", tuned["band"], tuned["fine"],
                         CTRL_START_FINAL, transistor_words())
    link = link_with_image(workdir, image)
    reset_vectors(workdir)
    stop = TRANSISTOR_RELEASE + REFERENCE_PERIOD / 2 + PLACEMENT_END
    deck = transistor_deck(environment, workdir, "placement", supply, link, stop, 1.0, True,
                           preset=(tuned["band"], tuned["fine"], tuned["ring_supply"]))
    figures, seconds = run_ngspice(deck, workdir)
    check_release(figures, TRANSISTOR_RELEASE)
    check_enables(figures, supply)
    release = need(figures, "release")
    wave = workdir / "placement.txt"
    feedback = first_rise_time(wave, "v(fb)", release, supply / 2)
    reference = first_rise_time(wave, "v(ref_clk)", release, supply / 2)
    schedule = workdir / "placement_schedule.txt"
    schedule.write_text("%.4e %.4e %d %d\n" % (RING_START_WAIT, release, tuned["band"], tuned["fine"]))
    ring_mhz = window_frequencies(wave, schedule, 1)[0]
    return {"placement": feedback - reference, "release": release,
            "feedback_after_release": feedback - release,
            "divider_delay": feedback - release - (DIVIDE / 2) / (ring_mhz * 1e6),
            "ring_mhz": ring_mhz, "window": (RING_START_WAIT, release), "cpu_s": seconds,
            "time_points": need(figures, "time_points")}


def model_frequency(fit, code, start, stop, scale=1.0):
    """Mean MHz of the fitted ring started at a code, over a window of the run."""
    drift = fit["drift"] * (window_mean_decay(start, stop, 0.0, fit["tau"])
                            - math.exp(-fit["reference_time"] / fit["tau"]))
    return scale * (settled_curve(fit, code) + drift)


def place(environment, workdir, supply, tuned):
    """Placement at the preset, and once more if the whole core moves the preset.

    The curve comes from ring_core, while the placement deck runs the whole core with the
    controller. Its ring reading before the release scales the curve, and the preset is
    taken again from the scaled curve. A new preset moves the ring's phase at the release,
    so the placement is then moved, or run again where the move is large.
    """
    fit = tuned["fit"]
    placed = run_placement(environment, workdir, supply, tuned)
    seconds = placed["cpu_s"]
    scale = placed["ring_mhz"] / model_frequency(fit, tuned["fine"], *placed["window"])
    fine = min(range(min(fit["curve"]), max(fit["curve"]) + 1),
               key=lambda code: abs(scale * settled_curve(fit, code) - TARGET_MHZ))
    runs = 1
    if fine != tuned["fine"]:
        tuned["first_fine"] = tuned["fine"]
        moved = moved_placement(placed, fit, tuned["fine"], fine)
        tuned["fine"] = fine
        if moved is None:
            placed = run_placement(environment, workdir, supply, tuned)
            seconds += placed["cpu_s"]
            runs = 2
        else:
            placed = moved
    tuned["scale"] = scale
    placed.update({"cpu_s": seconds, "runs": runs, "scale": scale,
                   "predicted_mhz": model_frequency(fit, fine, *placed["window"], scale)})
    return placed


def moved_placement(placed, fit, old, new):
    """Placement at a new preset from the old one, or None where it must be run again.

    The ring runs from time 0 at the new code, so every ring edge up to the first feedback edge
    moves in proportion to its time. The divider counts the same edges unless one of them
    crosses its restart, which a small move makes unlikely and the transistor run's first-edge
    check would show.
    """
    ratio = model_frequency(fit, new, *placed["window"]) / model_frequency(fit, old, *placed["window"])
    feedback = placed["release"] + placed["feedback_after_release"]
    shift = feedback * (1 / ratio - 1)
    if abs(shift) > PLACEMENT_MOVE_LIMIT:
        return None
    moved = dict(placed)
    moved["placement"] = placed["placement"] + shift
    moved["ring_mhz"] = placed["ring_mhz"] * ratio
    moved["divider_delay"] = (placed["feedback_after_release"] + shift
                              - (DIVIDE / 2) / (moved["ring_mhz"] * 1e6))
    moved["moved_ps"] = shift * 1e12
    return moved


def first_rise_time(path, name, after, threshold):
    """Interpolated first rising crossing of a signal after a time."""
    previous = None
    for time, level in wave_columns(path, [name]):
        if previous is not None and previous[0] > after and previous[1] < threshold <= level:
            return previous[0] + (threshold - previous[1]) / (level - previous[1]) * (time - previous[0])
        previous = (time, level)
    fail("no rising edge of %s after %.2f ns" % (name, after * 1e9))


def run_transistor(environment, workdir, supply, tuned, placed):
    """The transistor run from lock in the final gear, then gear 0 and the 500 ps step.

    The gear-select write is taken at the rising edge that follows it, and the gear logic
    takes it on the next falling edge, after which the reference steps.
    """
    image = preset_image(workdir, "transistor.vvp", tuned["band"], tuned["fine"],
                         CTRL_START_FINAL, transistor_words())
    link = link_with_image(workdir, image)
    release = TRANSISTOR_RELEASE
    select_fall = release + FINAL_DECISIONS * REFERENCE_PERIOD
    write_time = select_fall - REFERENCE_PERIOD + 3e-9 + placed["placement"]
    reset_vectors(workdir, [(write_time, GEAR_SELECT, 0)])
    step_time = select_fall + 3e-9 + placed["placement"]
    stop = select_fall + placed["placement"] + (STEP_DECISIONS + 0.5) * REFERENCE_PERIOD + 2e-9
    deck = transistor_deck(environment, workdir, "transistor", supply, link, stop, step_time, True,
                           placed["placement"] - START_PHASE_ERROR, release + 1e-9,
                           (tuned["band"], tuned["fine"], tuned["ring_supply"]))
    figures, seconds = run_ngspice(deck, workdir)
    check_release(figures, release)
    check_enables(figures, supply)

    wave = workdir / "transistor.txt"
    first_judged = release + REFERENCE_PERIOD / 4
    counted = figures_in(measure("count", wave, "v(clk_out)", "v(fb)", "--expect", DIVIDE,
                                 "--from", release))
    judged = figures_in(measure("corrections", wave, "v(ref_clk)", "v(early)", "code",
                                "v(clk_out)", "v(fb)", "--gear", "gear",
                                "--from", first_judged, "--phase-limit-ps", PHASE_LIMIT_PS,
                                "--trace", workdir / "transistor_corrections.csv"))
    step = figures_in(measure("step", wave, "v(ref_clk)", "v(fb)", "--step", step_time,
                              "--baseline-cycles", 5))
    phases = measure("phase", wave, "v(ref_clk)", "v(fb)", "--from", release)
    (workdir / "transistor_phase.txt").write_text(phases)
    first_line = phases.splitlines()[0].split() if phases.strip() else []
    if len(first_line) != 3 or first_line[2] == "slip":
        fail("no first feedback edge in the transistor run")
    if abs(float(first_line[2]) * 1e-12) > FIRST_EDGE_LIMIT:
        fail("the first feedback edge lands %s ps from its reference edge, so the transistor run "
             "does not start in lock" % first_line[2])
    return {"figures": figures, "count": counted, "corrections": judged, "step": step,
            "first_edge_ps": float(first_line[2]), "state": state_at(wave, step_time),
            "final_judged": final_gear_judged(workdir / "transistor_corrections.csv"),
            "cpu_s": seconds, "release": release, "stop": stop}


def final_gear_judged(path):
    """Decisions in the final gear that at least one test judged, from the corrections trace."""
    with open(path) as trace:
        names = trace.readline().strip().split(",")
        gear = names.index("gear")
        tests = [names.index(name) for name in ("phase_test", "code_test", "period_test")]
        count = 0
        for line in trace:
            fields = line.strip().split(",")
            if int(float(fields[gear])) == 3 and any(fields[test] != "none" for test in tests):
                count += 1
    return count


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


def run_whole(environment, workdir, supply, tuned):
    """The whole loop from a cold start through the gears to lock (make loop)."""
    release, step_time, stop = register_start(workdir, tuned, WHOLE_GEAR_WINDOWS, WHOLE_BIAS_WAIT,
                                              WHOLE_STEP_CYCLE, WHOLE_TRACKING_CYCLES)
    link = link_with_image(workdir, "build/cosim/controller.vvp")
    deck = transistor_deck(environment, workdir, "whole", supply, link, stop, step_time, False)
    figures, seconds = run_ngspice(deck, workdir)
    check_release(figures, release)
    return lock_run(workdir, "whole", "v(fb)", supply, figures, seconds, release, stop)


def report_lock(prefix, run):
    print("%sref_cycles = %d" % (prefix, need(run["lock"], "ref_cycles")))
    print("locked_cycles = %d" % need(run["lock"], "locked_cycles"))
    print("%slock_cycle = %d" % (prefix, need(run["lock"], "lock_cycle")))
    for gear in (1, 2, 3):
        if gear in run["gears"]:
            print("%sgear%d_cycle = %.1f" % (prefix, gear, run["gears"][gear]))
    print("%stime_points = %d" % (prefix, need(run["figures"], "time_points")))
    print("%scpu_s = %.1f" % (prefix, run["cpu_s"]))


def report_settle(run, inside):
    print("settle_ref_cycles = %d" % need(run["lock"], "ref_cycles"))
    if inside:
        print("locked_cycles = %d" % need(run["lock"], "locked_cycles"))
    if run["lock_flag"] is not None:
        print("settle_lock_flag_cycle = %.1f" % run["lock_flag"])
    for gear in (1, 2, 3):
        if gear in run["gears"]:
            print("settle_gear%d_cycle = %.1f" % (gear, run["gears"][gear]))
    print("settle_phase_final_ps = %.1f" % need(run["lock"], "phase_final_ps"))
    print("settle_code_min = %.0f" % run["codes"][0])
    print("settle_code_max = %.0f" % run["codes"][1])
    print("settle_time_points = %d" % need(run["figures"], "time_points"))
    print("settle_cpu_s = %.1f" % run["cpu_s"])


def report_tuning(tuned):
    fit = tuned["fit"]
    print("band = %d" % tuned["band"])
    print("fine_estimate = %d" % tuned["estimate"])
    print("fine_preset = %d" % tuned["fine"])
    print("fine_gain_ppm = %.1f" % (1e6 * tuned["slope_mhz"] / TARGET_MHZ))
    print("curve_codes = %d" % len(fit["curve"]))
    print("curve_rms_ppm = %.1f" % (1e6 * fit["rms"] / TARGET_MHZ))
    print("drift_ppm_per_ns = %.2f" % (-1e-3 * fit["drift"] / fit["tau"] / TARGET_MHZ))
    print("tail_pct = %.2f" % (100 * fit["tail"]))
    print("tail_tau_ns = %.0f" % (fit["tau"] * 1e9))
    print("quick_tail_pct = %.2f" % (100 * fit["quick"]))
    print("quick_tail_tau_ns = %.0f" % (fit["quick_tau"] * 1e9))
    print("ring_supply_estimate_v = %.4f" % tuned["start_supply"])
    print("ring_supply_v = %.4f" % tuned["ring_supply"])
    print("tuning_time_points = %d" % tuned["time_points"])
    print("tuning_cpu_s = %.1f" % tuned["cpu_s"])


def report_transistor(transistor, unjudged_gear0):
    judged = transistor["corrections"]
    if unjudged_gear0 == 0:
        print("transistor_cycles = %d" % need(judged, "judged"))
    print("transistor_decisions = %d" % need(judged, "decisions"))
    print("unjudged = %d" % need(judged, "unjudged"))
    print("final_gear_judged = %d" % transistor["final_judged"])
    print("unjudged_gear0 = %d" % unjudged_gear0)
    print("count_errors = %d" % need(transistor["count"], "count_errors"))
    print("count_min = %d" % need(transistor["count"], "count_min"))
    print("count_max = %d" % need(transistor["count"], "count_max"))
    for name in ("wrong_corrections", "wrong_phase_signs", "wrong_code_steps",
                 "wrong_period_steps"):
        print("%s = %d" % (name, need(judged, name)))
    print("first_edge_error_ps = %.1f" % transistor["first_edge_ps"])
    for name in ("baseline_ps", "baseline_spread_ps", "step_ps", "first_crossing_ns",
                 "undershoot_ps", "second_crossing_ns", "response_cycles"):
        print("transistor_%s = %g" % (name, need(transistor["step"], name)))
    state = transistor["state"]
    print("transistor_step_integral = %.2f" % (state["integral"] / 4))
    print("transistor_step_gear = %d" % round(state["gear"]))
    print("transistor_step_window = %d" % round(state["window"]))
    print("transistor_time_points = %d" % need(transistor["figures"], "time_points"))
    print("transistor_cpu_s = %.1f" % transistor["cpu_s"])


def main():
    environment, workdir, supply = bench_environment()
    whole = "--whole" in sys.argv[1:]
    if whole and not COSIM.is_file():
        fail("%s is missing" % COSIM)

    tuned = run_tuning(environment, workdir, supply)
    report_tuning(tuned)
    total = tuned["cpu_s"]

    if whole:
        run = run_whole(environment, workdir, supply, tuned)
        report_lock("whole_", run)
        ring_periods = (run["stop"] - run["release"]) * TARGET_MHZ * 1e6
        print("points_per_ring_period = %.1f"
              % (points_after(workdir / "whole.txt", run["release"]) / ring_periods))
        print("cpu_s = %.1f" % (total + run["cpu_s"]))
        return 0

    # PLACEMENT
    placed = place(environment, workdir, supply, tuned)
    tuned["divider_delay"] = placed["divider_delay"]
    print("fine_lock = %d" % tuned["fine"])
    print("curve_scale_ppm = %.0f" % (1e6 * (placed["scale"] - 1)))
    print("placement_runs = %d" % placed["runs"])
    if "moved_ps" in placed:
        print("placement_moved_ps = %.1f" % placed["moved_ps"])
    else:
        print("placement_model_error_ppm = %.0f"
              % (1e6 * (placed["predicted_mhz"] / placed["ring_mhz"] - 1)))
    print("divider_delay_ps = %.1f" % (placed["divider_delay"] * 1e12))
    print("reference_placement_ps = %.1f" % (placed["placement"] * 1e12))
    print("placement_ring_mhz = %.3f" % placed["ring_mhz"])
    print("placement_cpu_s = %.1f" % placed["cpu_s"])
    total += placed["cpu_s"]

    # SETTLING RUN
    # The phase model knows the ring only over the fitted codes, so a settling run that left
    # them gives no locked_cycles.
    settled = run_settling(environment, workdir, supply, tuned)
    table = sorted(tuned["fit"]["curve"])
    inside = table[0] <= settled["codes"][0] and settled["codes"][1] <= table[-1]
    report_settle(settled, inside)
    total += settled["cpu_s"]
    if not inside:
        print("loop: the settling run left the fitted codes %d to %d, so locked_cycles is not "
              "given" % (table[0], table[-1]), file=sys.stderr)

    # TRANSISTOR RUN
    transistor = run_transistor(environment, workdir, supply, tuned, placed)
    unjudged_gear0 = int(need(transistor["corrections"], "unjudged_gear0"))
    report_transistor(transistor, unjudged_gear0)
    ring_periods = (transistor["stop"] - transistor["release"]) * TARGET_MHZ * 1e6
    print("points_per_ring_period = %.1f"
          % (points_after(workdir / "transistor.txt", transistor["release"]) / ring_periods))
    total += transistor["cpu_s"]
    print("cpu_s = %.1f" % total)
    if unjudged_gear0:
        print("loop: %d decisions in gear 0 were judged by no test, so transistor_cycles is "
              "not given" % unjudged_gear0, file=sys.stderr)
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

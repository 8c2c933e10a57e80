#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "build" / "bin" / "bg_measure"
COSIM = ROOT / "build" / "cosim" / "controller.vvp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STANDARD_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

REFERENCE_PERIOD = 25e-9
TARGET_MHZ = 800.0
PHASE_STEP = -500e-12            # feedback edge early
STEP_CYCLE = 6
TRACKING_CYCLES = 85
GEAR_WINDOWS = [16, 8, 8, 8]
LOCK_LIMIT_PS = 100.0

# REGISTERS
CTRL, BAND, FINE, GEAR0 = 0, 1, 2, 3
CTRL_ENABLE = 0x0001
CTRL_N20 = 0x0004
CTRL_START_GEAR0 = 0x0040
GAIN_SHIFTS = [(6, 6), (4, 4), (2, 2), (0, 0)]    # beta, alpha in quarter LSB
RIPPLE_THRESHOLD = 4
BIAS_WAIT_CYCLES = 8
FIRST_WRITE_CYCLE = 4

# TUNING WINDOWS
TUNE_BANDS = [0, 16, 31]
SLOPE_BAND = 16
RING_START = 10e-9
START_WAIT = 120e-9
SETTLE = 10e-9
MEASURE_TIME = 15e-9


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# SIMULATION
def run_ngspice(deck, workdir):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.MULTILINE):
        fail("ngspice failed on %s, see %s" % (deck.name, deck.with_suffix(".log").name))
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures_in(log), seconds


def figures_in(text):
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def measure(*arguments):
    result = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        fail("bg_measure %s failed: %s" % (arguments[0], result.stderr.strip()))
    return result.stdout


def first_phase(text):
    """Phase of the first reference edge that has a feedback edge beside it."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and "=" not in line and fields[2] != "slip":
            return float(fields[2])
    fail("no reference edge in the window has a feedback edge beside it")


def points_after(path, start):
    count = 0
    with open(path) as wave:
        wave.readline()
        for line in wave:
            if float(line.split(None, 1)[0]) > start:
                count += 1
    return count


def need(figures, name):
    if name not in figures:
        fail("no figure %s was printed" % name)
    return figures[name]


def header(environment):
    lines = [".include %s" % environment["SIGNOFF_HEADER"],
             ".include %s" % environment["SIGNOFF_NETLIST"],
             ".include %s" % STANDARD_CELLS,
             ".include %s" % (ROOT / "analog" / "pll_core.spice")]
    return "\n".join(lines)


# CODE LINES
def code_lines(band, fine, ring_on=1):
    """Levels of the 43 lines that the controller drives."""
    levels = {"bias_en": 1, "ring_en": ring_on, "sel0": 0, "sel1": 1, "div_sync": 0}
    for bit in range(5):
        levels["band%d" % bit] = (band >> bit) & 1
        levels["b%d" % bit] = (fine >> bit) & 1
    for line in range(31):
        levels["t%d" % line] = 1 if line < fine >> 5 else 0
    return levels


def line_sources(windows, supply):
    """PWL sources and kit buffers that step every code line through the windows."""
    text = []
    for name in code_lines(0, 0):
        points = []
        level = None
        for start, band, fine, ring_on in windows:
            new = code_lines(band, fine, ring_on)[name] * supply
            if level is None:
                points.append("0 %g" % new)
            elif new != level:
                points.append("%.4e %g %.4e %g" % (start, level, start + 50e-12, new))
            level = new
        text.append("v%s %s_source 0 pwl(%s)" % (name, name, " ".join(points)))
        text.append("x%s_driver %s_source 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2" % (name, name, name))
    return "\n".join(text)


def core_instance():
    thermometer = " ".join("t%d" % line for line in range(31))
    binary = " ".join("b%d" % bit for bit in range(5))
    band = " ".join("band%d" % bit for bit in range(5))
    return ("xcore vdd 0 ref_in bias_en ring_en %s\n+ %s\n+ %s sel0 sel1 div_sync\n"
            "+ clk_out ref_clk early pll_core\ncload clk_out 0 100f" % (band, thermometer, binary))


def run_tuning(environment, workdir, supply):
    """Band and fine code nearest the target, from a few open-loop windows.

    1/f is close to linear in the band code, because the bank adds binary-weighted
    capacitance, so five bands at mid-code place the target band. The tracking gears
    absorb what the fit leaves.
    """
    plan = [(band, 512) for band in TUNE_BANDS] + [(SLOPE_BAND, 0), (SLOPE_BAND, 1023)]
    windows = [(0.0, plan[0][0], plan[0][1], 0)]
    schedule = []
    start = START_WAIT
    for band, fine in plan:
        windows.append((start, band, fine, 1))
        schedule.append("%.4e %.4e %d %d" % (start + SETTLE, start + SETTLE + MEASURE_TIME, band, fine))
        start += SETTLE + MEASURE_TIME
    windows[1] = (RING_START, plan[0][0], plan[0][1], 1)
    (workdir / "tune_schedule.txt").write_text("\n".join(schedule) + "\n")

    deck = workdir / "tune.sp"
    deck.write_text("""Buttress-Gear open-loop tuning at the loop's corner
%s
.options method=trap
vdd vdd 0 %g
vref ref_in 0 0
%s
%s
.control
set num_threads=1
save v(clk_out)
tran 25p %.4e
set wr_singlescale
set wr_vecnames
wrdata tune_wave.txt v(clk_out)
.endc
.end
""" % (header(environment), supply, line_sources(windows, supply), core_instance(), start))
    _, seconds = run_ngspice(deck, workdir)
    return seconds


def pick_codes(workdir):
    table = {}
    for line in measure("freq", workdir / "tune_wave.txt", "v(clk_out)",
                        workdir / "tune_schedule.txt").splitlines():
        fields = line.split()
        if len(fields) != 3:
            fail("unexpected tuning line: %s" % line)
        table[(int(fields[0]), int(fields[1]))] = float(fields[2])

    low, middle, high = (table[(SLOPE_BAND, fine)] for fine in (0, 512, 1023))
    slope = (high - low) / (1023.0 * middle)
    if slope <= 0:
        fail("fine code does not raise the frequency in band %d" % SLOPE_BAND)

    bands = [float(band) for band in TUNE_BANDS]
    periods = [1.0 / table[(band, 512)] for band in TUNE_BANDS]
    mean_band = sum(bands) / len(bands)
    mean_period = sum(periods) / len(periods)
    gain = (sum((b - mean_band) * (p - mean_period) for b, p in zip(bands, periods))
            / sum((b - mean_band) ** 2 for b in bands))

    def centre_mhz(band):
        return 1.0 / (mean_period + gain * (band - mean_band))

    def preset(band):
        return 512 + (TARGET_MHZ / centre_mhz(band) - 1.0) / slope

    band = min(range(32), key=lambda candidate: abs(preset(candidate) - 512))
    fine = int(round(preset(band)))
    if not 0 <= fine <= 1023:
        fail("no band reaches %.0f MHz (band %d needs fine code %d)" % (TARGET_MHZ, band, fine))
    return band, fine, centre_mhz(band) * (1 + slope * (fine - 512))


# REGISTER BUS
def gear_word(beta_shift, alpha_shift, window):
    return RIPPLE_THRESHOLD << 12 | (window - 1) << 6 | alpha_shift << 3 | beta_shift


def bus_row(time, reset_n, write, address, data):
    bits = [reset_n, write]
    bits += [(address >> bit) & 1 for bit in range(3, -1, -1)]
    bits += [(data >> bit) & 1 for bit in range(15, -1, -1)]
    return "%.6e " % time + " ".join("%ds" % bit for bit in bits)


def bus_vectors(band, fine):
    writes = [(FINE, fine), (BAND, band)]
    writes += [(GEAR0 + gear, gear_word(beta, alpha, window))
               for gear, ((beta, alpha), window) in enumerate(zip(GAIN_SHIFTS, GEAR_WINDOWS))]
    writes.append((CTRL, CTRL_ENABLE | CTRL_N20 | CTRL_START_GEAR0))
    rows = [bus_row(0.0, 0, 0, 0, 0), bus_row(2.5 * REFERENCE_PERIOD, 1, 0, 0, 0)]
    cycle = FIRST_WRITE_CYCLE
    for address, data in writes:
        rows.append(bus_row((cycle + 0.5) * REFERENCE_PERIOD, 1, 1, address, data))
        cycle += 1
    rows.append(bus_row((cycle + 0.5) * REFERENCE_PERIOD, 1, 0, 0, 0))
    return rows, cycle


# REFERENCE
def reference_source(supply, stop, step_time, shift):
    """40 MHz reference with 100 ps edges, moved by shift from step_time on."""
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


def loop_deck(environment, workdir, name, supply, stop, step_time, shift):
    bus = " ".join(["rst_n", "reg_write"] + ["reg_addr%d" % bit for bit in range(3, -1, -1)]
                   + ["reg_wdata%d" % bit for bit in range(15, -1, -1)])
    link = " ".join(["ref_clk", "early", "rst_n", "reg_write"]
                    + ["reg_addr%d" % bit for bit in range(4)]
                    + ["reg_wdata%d" % bit for bit in range(16)]
                    + ["bias_en", "ring_en"] + ["band%d" % bit for bit in range(5)]
                    + ["t%d" % line for line in range(31)] + ["b%d" % bit for bit in range(5)]
                    + ["sel0", "sel1", "div_sync", "lock", "loss_of_lock", "cal_fail", "gear0", "gear1"]
                    + ["fine%d" % bit for bit in range(10)])
    fine_bits = " ".join("v(fine%d)" % bit for bit in range(10))
    deck = workdir / (name + ".sp")
    deck.write_text("""Buttress-Gear transistor loop
%s
.include %s
.model register_bus d_source input_file="register_bus.vec"
.options method=trap minbreak=0.1p
vdd vdd 0 %g
%s
abus [%s] register_bus
xcontroller vdd 0 %s
+ controller_link supply=%g
%s
.control
set num_threads=1
save v(ref_clk) v(xcore.fb) v(lock) v(gear0) v(gear1) v(div_sync) %s
tran 25p %.5e
let points = length(time)
echo "time_points = $&points"
meas tran release when v(div_sync)=%g fall=1
set wr_singlescale
set wr_vecnames
wrdata %s.txt v(ref_clk) v(xcore.fb) v(lock) v(gear0) v(gear1) %s
.endc
.end
""" % (header(environment), ROOT / "benches" / "controller_link.spice", supply,
       reference_source(supply, stop, step_time, shift), bus, link, supply, core_instance(),
       fine_bits, stop, supply / 2, name, fine_bits))
    return deck


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not environment.get(name):
            fail("%s is not set" % name)
    for path in (MEASURE, COSIM, STANDARD_CELLS):
        if not path.is_file():
            fail("%s is missing" % path)
    workdir = Path(environment["SIGNOFF_DIR"])
    supply = float(environment["SIGNOFF_VDD"])
    build = workdir / "build"
    if not build.exists():
        build.symlink_to(ROOT / "build")

    tune_seconds = run_tuning(environment, workdir, supply)
    band, fine, preset_mhz = pick_codes(workdir)
    loop_seconds = close_loop(environment, workdir, supply, band, fine, preset_mhz)
    print("cpu_s = %.1f" % (tune_seconds + loop_seconds))
    return 0


def close_loop(environment, workdir, supply, band, fine, preset_mhz):
    rows, enable_cycle = bus_vectors(band, fine)
    (workdir / "register_bus.vec").write_text("\n".join(rows) + "\n")

    # LOOP
    # The divider restart lands within a prescaled period of zero phase. Gear 0
    # pulls that in, and the reference then steps by PHASE_STEP inside gear 0's
    # first window, so the step is settled by the highest tracking gear.
    release = (enable_cycle + BIAS_WAIT_CYCLES + 2.5) * REFERENCE_PERIOD + 1e-9
    step_time = release + (STEP_CYCLE + 0.25) * REFERENCE_PERIOD
    stop = release + TRACKING_CYCLES * REFERENCE_PERIOD
    deck = loop_deck(environment, workdir, "loop", supply, stop, step_time, -PHASE_STEP)
    figures, loop_seconds = run_ngspice(deck, workdir)
    if abs(need(figures, "release") - release) > 2e-9:
        fail("div_sync fell at %.2f ns, not at %.2f ns" % (need(figures, "release") * 1e9, release * 1e9))
    points = need(figures, "time_points")
    lock = figures_in(measure("lock", workdir / "loop.txt", "v(ref_clk)", "v(xcore.fb)", "v(lock)",
                              "--limit-ps", LOCK_LIMIT_PS, "--lock-threshold", supply / 2,
                              "--trace", workdir / "loop_trace.csv"))
    initial = first_phase(measure("phase", workdir / "loop.txt", "v(ref_clk)", "v(xcore.fb)",
                                  "--from", release))
    stepped = first_phase(measure("phase", workdir / "loop.txt", "v(ref_clk)", "v(xcore.fb)",
                                  "--from", step_time))
    tracking_points = points_after(workdir / "loop.txt", release)

    ring_periods = (stop - release) * TARGET_MHZ * 1e6
    print("band = %d" % band)
    print("fine_preset = %d" % fine)
    print("preset_mhz = %.2f" % preset_mhz)
    print("initial_phase_ps = %.1f" % initial)
    print("step_phase_ps = %.1f" % stepped)
    print("ref_cycles = %d" % need(lock, "ref_cycles"))
    print("locked_cycles = %d" % need(lock, "locked_cycles"))
    print("lock_cycle = %d" % need(lock, "lock_cycle"))
    print("time_points = %d" % points)
    print("points_per_ring_period = %.1f" % (tracking_points / ring_periods))
    print("loop_cpu_s = %.1f" % loop_seconds)
    return loop_seconds


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as error:
        print("loop bench: %s" % error, file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

import dco
import loop
import phase_noise as noise
import pll_bench as bench
import ring_noise

MODEL = bench.ROOT / "build" / "bin" / "bg_model"
PLANT = "plant.txt"
SCENARIOS = ("lock", "noise", "gains", "bandstep", "drift")
BOLTZMANN = 1.380649e-23

# DCO TABLE
BANDS = 32
MID_CODE = 512
FINE_CODES = (0, 256, 512, 768, 1023)
CURVE_BANDS = (0, 16, 31)
# One code at a time over the curve bands, so the DAC settles once for each code and the
# bands step around it. Each group is (code, band order).
CURVE_GROUPS = ((768, (31, 16, 0)), (1023, (0, 16, 31)), (256, (31, 16, 0)), (0, (0, 16, 31)))
PERIOD_SLOPE = 0.1               # of the band-0 period a band, above every corner's 0.06 to 0.085
LOW_CODE_SLOWDOWN = 1.2

# SENSITIVITY
# Read at fine 512 in the band nearest 640 MHz, the frequency of the model's noise run
LOCK_MHZ = 640.0
SUPPLY_SHIFT = 0.09              # V, toward the middle of 1.71 to 1.89 V
COLD = -40.0
HOT = 125.0

# CODE STEP
# The code steps up and back down by STEP_CODES. The step down repeats the step up with the
# other sign, so a drift of the ring that the fit misses moves the two delays apart.
STEP_CODES = 256
STEP_LOW = MID_CODE - STEP_CODES // 2
STEP_TIMES = (40e-9, 160e-9)
STEP_STOP = 280e-9
STEP_WINDOW = 10e-9
STEP_SETTLE = 4e-9
STEP_FIRST = 10e-9
# The phase either side of a step is fitted as a parabola and both are taken to the step time,
# which leaves out the first PHASE_CLEAR after the step while the DAC and vring move.
PHASE_BEFORE = 40e-9
PHASE_CLEAR = 20e-9
PHASE_AFTER = 40e-9
DELAY_AGREEMENT = 0.5e-9         # between the step up and the step down

# DIVIDER AND DETECTOR EDGES
DIVIDER_TARGET_MHZ = 800.0
DIVIDER_RATIO = (0, 0)           # sel0, sel1 for N = 12, the shortest fb period
SYNC_RELEASE = 6e-9
DIVIDER_STOP = 31e-9
DIVIDER_STEP = 25e-12
CAPACITANCE_HZ = 1e9
REFERENCE_NODES = ("xcore.xref_buffer.first", "xcore.xref_buffer.second",
                   "xcore.xref_buffer.third", "ref_clk")
FEEDBACK_NODES = ("xcore.xcounter.state", "xcore.xcounter.state_n", "fb", "xcore.fbb")


class Run:
    """Run folder, supply and CPU seconds of the bench."""

    def __init__(self, environment, workdir, supply):
        self.environment = environment
        self.workdir = workdir
        self.supply = supply
        self.temperature = float(environment.get("SIGNOFF_TEMP", "27"))
        self.seconds = {}

    def add(self, label, seconds):
        self.seconds[label] = self.seconds.get(label, 0.0) + seconds


# DCO TABLE
def table_codes():
    codes = [(band, MID_CODE) for band in range(BANDS)]
    for code, order in CURVE_GROUPS:
        codes += [(band, code) for band in order]
    return codes


def period_guess(band, fine, band0_period):
    slowdown = LOW_CODE_SLOWDOWN if fine < MID_CODE else 1.0
    return dco.ESTIMATE_MARGIN * band0_period * (1 + PERIOD_SLOPE * band) * slowdown


def table_plans(codes, band0_period):
    """Windows (band, fine, settle, length), cut into runs that each end within the bypass
    hold of their start."""
    runs = []
    used = dco.HOLD_BUDGET
    previous = None
    for band, fine in codes:
        if previous is None:
            settle = dco.END_SETTLE
        elif previous[1] != fine:
            settle = dco.CODE_SETTLE
        else:
            settle = dco.BAND_SETTLE
        length = dco.WINDOW_PERIODS * period_guess(band, fine, band0_period)
        if used + settle + length > dco.HOLD_BUDGET:
            if runs:
                settle = max(settle, dco.CODE_SETTLE)
            runs.append([])
            used = 0.0
        runs[-1].append((band, fine, settle, length))
        used += settle + length
        previous = (band, fine)
    return runs


def measure_table(run):
    """Frequency in MHz of every table code, read in chained settled runs."""
    codes = table_codes()
    first = codes[0]
    _, period, preset, seconds, _ = dco.start_state(run.environment, run.workdir, run.supply,
                                                    first[0], first[1], "table")
    run.add("table", seconds)
    waves = []
    for index, plan in enumerate(table_plans(codes, period)):
        wave, rows, stop, seconds, preset = table_run(run, plan, "table%d" % index, preset)
        run.add("table", seconds)
        waves.append((wave, rows, stop))
    joined, rows, _ = dco.joined_runs(run.workdir, waves, "table_wave.txt")
    readings = dco.read_rows(run.workdir, joined, rows, "table_schedule")
    return dict(zip(codes, readings))


def poly_lines(steps, supply):
    """Stepped code lines, each behind about 1 kohm of poly in place of a kit buffer.

    The 43 buffers cost about a fifth of each time point, and the table reads only settled
    windows, so the shape of a line's edge does not matter.
    """
    text, count = re.subn(r"^x(\w+)_driver (\w+) 0 0 vdd vdd (\w+) sky130_fd_sc_hd__buf_2$",
                          r"x\1_line \2 \3 0 sky130_fd_pr__res_high_po_0p35 l=0.5",
                          bench.line_sources(steps, supply), flags=re.MULTILINE)
    if count != len(bench.code_lines(0, 0)):
        bench.fail("%d of the %d code lines got a poly resistor" % (count, len(bench.code_lines(0, 0))))
    return text


def table_run(run, plan, name, preset):
    """One settled table run from a preset; its wave, rows, stop, CPU seconds and last state."""
    steps, rows, stop = dco.timeline(plan)
    nodes = dco.preset_nodes(run.environment)
    deck = dco.write_ring_deck(run.environment, run.workdir, run.supply,
                               "Buttress-Gear DCO table for the loop model",
                               poly_lines(steps, run.supply), stop, name, None, dco.BAND_TIME_STEP,
                               preset, " ".join("v(%s)" % node for node in nodes),
                               [dco.state_lines(nodes)], [])
    log, seconds = bench.run_ngspice(deck, run.workdir)
    dco.check_bias(log, run.supply)
    bench.check_bypass(log, run.supply)
    return (run.workdir / (name + "_wave.txt"), rows, stop, seconds,
            dco.last_state(log, len(nodes)))


def band_table(readings):
    """band_mhz, and the fine curve of each curve band as ratios to its code-512 reading."""
    for band in range(BANDS):
        if (band, MID_CODE) not in readings:
            bench.fail("no reading of band %d at fine %d" % (band, MID_CODE))
    bands = [readings[(band, MID_CODE)] for band in range(BANDS)]
    if any(not value > 0 for value in bands):
        bench.fail("a band reads no frequency")
    for band in range(1, BANDS):
        if not bands[band] < bands[band - 1]:
            bench.fail("band %d reads %.2f MHz, not below band %d at %.2f MHz"
                       % (band, bands[band], band - 1, bands[band - 1]))
    curves = {}
    for band in CURVE_BANDS:
        curve = []
        for code in FINE_CODES:
            if (band, code) not in readings:
                bench.fail("no reading of band %d at fine %d" % (band, code))
            curve.append(readings[(band, code)] / bands[band])
        if any(later <= earlier for earlier, later in zip(curve, curve[1:])):
            bench.fail("the fine curve of band %d does not rise with the code: %s"
                       % (band, " ".join("%.5f" % value for value in curve)))
        curves[band] = curve
    return bands, curves


def curve_ratio(curves, band, code):
    """f(band, code) / f(band, 512), linear in the code and in the band between curve bands."""
    def along(curve):
        for index in range(1, len(FINE_CODES)):
            if code <= FINE_CODES[index] or index == len(FINE_CODES) - 1:
                low, high = FINE_CODES[index - 1], FINE_CODES[index]
                return curve[index - 1] + (curve[index] - curve[index - 1]) * (code - low) / (high - low)

    for index in range(1, len(CURVE_BANDS)):
        if band <= CURVE_BANDS[index] or index == len(CURVE_BANDS) - 1:
            low, high = CURVE_BANDS[index - 1], CURVE_BANDS[index]
            weight = (band - low) / (high - low)
            return (1 - weight) * along(curves[low]) + weight * along(curves[high])


def place(bands, curves, target_mhz):
    """Band and fine code nearest a target: the band that needs the code nearest mid-range."""
    best = None
    for band in range(BANDS):
        low, high = 0, 1023
        if not bands[band] * curve_ratio(curves, band, low) <= target_mhz <= bands[band] * curve_ratio(curves, band, high):
            continue
        while high - low > 1:
            middle = (low + high) // 2
            if bands[band] * curve_ratio(curves, band, middle) < target_mhz:
                low = middle
            else:
                high = middle
        code = min((low, high), key=lambda value: abs(bands[band] * curve_ratio(curves, band, value) - target_mhz))
        if best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE):
            best = (band, code)
    if best is None:
        bench.fail("no band reaches %.1f MHz inside the fine range" % target_mhz)
    return best


# SENSITIVITY
def sensitivity_cases(temperature, supply):
    """Shifted temperature and supply, each toward the far side of its range."""
    other_temperature = COLD if temperature > 0.5 * (COLD + HOT) else HOT
    other_supply = supply - SUPPLY_SHIFT if supply > 1.8 else supply + SUPPLY_SHIFT
    return other_temperature, other_supply


def sensitivities(base, warmer, supplied, temperature_step, supply_step_v):
    """ppm per degree and ppm per mV from three readings at fixed codes."""
    for value in (base, warmer, supplied):
        if not value > 0:
            bench.fail("a sensitivity reading is %r MHz" % value)
    if temperature_step == 0 or supply_step_v == 0:
        bench.fail("a sensitivity step is zero")
    per_degree = 1e6 * (warmer / base - 1) / temperature_step
    per_millivolt = 1e6 * (supplied / base - 1) / (supply_step_v * 1e3)
    return per_degree, per_millivolt


def measure_sensitivity(run, band, base_mhz):
    """Sensitivities at a band at mid-code, from settled readings at the shifted temperature and
    supply against the table's reading at the corner."""
    other_temperature, other_supply = sensitivity_cases(run.temperature, run.supply)
    readings = []
    for index, (temperature, supply) in enumerate(((other_temperature, run.supply),
                                                    (run.temperature, other_supply))):
        models = bench.shifted_models(run.environment, run.workdir, temperature, supply)
        frequency, _, seconds, _ = dco.settled_end(run.environment, run.workdir, supply, band,
                                                   MID_CODE, "sensitivity%d" % index, models)
        run.add("sensitivity", seconds)
        readings.append(frequency)
    per_degree, per_millivolt = sensitivities(base_mhz, readings[0], readings[1],
                                              other_temperature - run.temperature,
                                              other_supply - run.supply)
    return {"temperature_ppm_per_c": per_degree, "supply_ppm_per_mv": per_millivolt,
            "shifted_temperature_mhz": readings[0], "shifted_supply_mhz": readings[1]}


def nearest_band(bands, target_mhz):
    return min(range(len(bands)), key=lambda band: abs(bands[band] - target_mhz))


# CODE STEP
def step_plan():
    """Code steps from time 0 and the windows that the curve fit reads."""
    high = STEP_LOW + STEP_CODES
    steps = [(0.0, STEP_LOW), (STEP_TIMES[0], high), (STEP_TIMES[1], STEP_LOW)]
    samples = []
    for index, (time, code) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else STEP_STOP
        start = time + (STEP_FIRST if index == 0 else STEP_SETTLE)
        while start + STEP_WINDOW <= end:
            samples.append((start, start + STEP_WINDOW, code))
            start += STEP_WINDOW
    return steps, samples


def fit_parabola(points):
    """Least-squares a + b x + c x^2 through (x, y) points, as [a, b, c]."""
    if len(points) < 4:
        bench.fail("%d edges cannot fit a phase parabola" % len(points))
    x = numpy.array([point[0] for point in points])
    y = numpy.array([point[1] for point in points])
    return list(numpy.polyfit(x, y, 2)[::-1])


def step_delay(edges, step_time):
    """Delay of a frequency step, read from the ring's rising edges around it.

    The phase in cycles is the edge count. A parabola before the step and one after it, past
    the DAC's settling, are taken to the step time. An ideal step delayed by d leaves the later
    phase behind by d times the frequency change, so a first-order lag reads as its time
    constant. The parabolas take up the slow tail and the drift.
    """
    before = [(1e9 * (time - step_time), index) for index, time in enumerate(edges)
              if step_time - PHASE_BEFORE <= time < step_time]
    after = [(1e9 * (time - step_time), index) for index, time in enumerate(edges)
             if step_time + PHASE_CLEAR <= time < step_time + PHASE_CLEAR + PHASE_AFTER]
    early = fit_parabola(before)
    late = fit_parabola(after)
    change = late[1] - early[1]
    if abs(change) < 1e-3:
        bench.fail("the code step at %.1f ns moved the ring by %.3f MHz"
                   % (step_time * 1e9, change * 1e3))
    return 1e-9 * (early[0] - late[0]) / change, 1e9 * change


def clock_edges(path, name, level):
    columns = noise.read_columns(path)
    if name not in columns:
        bench.fail("%s holds no %s" % (path.name, name))
    return noise.rising_crossings(columns["time"], [value - level for value in columns[name]])


def measure_step(run, band):
    """Code delay, slow tail and its time constant from a code step up and back down."""
    _, _, preset, seconds, _ = dco.start_state(run.environment, run.workdir, run.supply, band,
                                               STEP_LOW, "step")
    run.add("step", seconds)
    steps, samples = step_plan()
    windows = [(time, band, code, 1) for time, code in steps]
    deck = loop.tuning_deck(run.environment, run.workdir, "step", run.supply, windows, STEP_STOP,
                            ring_supply=preset[0])
    _, seconds = bench.run_ngspice(deck, run.workdir)
    run.add("step", seconds)
    wave = run.workdir / "step_wave.txt"
    schedule = run.workdir / "step_schedule.txt"
    schedule.write_text("".join("%.4e %.4e %d %d\n" % (start, stop, band, code)
                                for start, stop, code in samples))
    frequencies = bench.window_frequencies(wave, schedule, len(samples))
    fit = loop.fit_curve([sample + (mhz,) for sample, mhz in zip(samples, frequencies)], steps,
                         STEP_TIMES[1])

    # Line levels switch at the middle of the 50 ps ramp of line_sources.
    edges = clock_edges(wave, "v(clk_out)", run.supply / 2)
    delays = [step_delay(edges, time + 25e-12)[0] for time in STEP_TIMES[:2]]
    if abs(delays[0] - delays[1]) > DELAY_AGREEMENT:
        bench.fail("the code step up and down read delays of %.2f and %.2f ns"
                   % (delays[0] * 1e9, delays[1] * 1e9))
    return {"code_delay_ns": 1e9 * sum(delays) / 2, "code_delay_up_ns": delays[0] * 1e9,
            "code_delay_down_ns": delays[1] * 1e9, "tail_fraction": max(fit["tail"], 0.0),
            "tail_tau_ns": fit["tau"] * 1e9, "tail_fit_rms_ppm": 1e6 * fit["rms"] / frequencies[0],
            "quick_fraction": fit["quick"], "quick_tau_ns": fit["quick_tau"] * 1e9}


# DIVIDER
def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            found.append(times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1]))
    return found


def latest_before(times, limit):
    earlier = [time for time in times if time < limit]
    if not earlier:
        bench.fail("no edge before %.3f ns" % (limit * 1e9))
    return earlier[-1]


def divider_timing(columns, supply, release):
    """Divider delay, fb duty and the 20-80 % rise of fb after a sync release.

    A rising div_in edge toggles the prescaler, whose falling edge launches fb. Each fb rise
    is therefore traced back through the latest falling prescaled edge to the latest rising
    div_in edge before it.
    """
    times = columns["time"]
    half = supply / 2
    div_in = crossings(times, columns["v(xcore.div_in)"], half, True)
    prescaled = crossings(times, columns["v(xcore.prescaled)"], half, False)
    fb_rises = [time for time in crossings(times, columns["v(fb)"], half, True) if time > release]
    fb_falls = [time for time in crossings(times, columns["v(fb)"], half, False) if time > release]
    if len(fb_rises) < 2 or not fb_falls:
        bench.fail("fb rose %d times and fell %d times after the release"
                   % (len(fb_rises), len(fb_falls)))
    delays = [rise - latest_before(div_in, latest_before(prescaled, rise)) for rise in fb_rises]
    fall = [time for time in fb_falls if fb_rises[0] < time < fb_rises[1]]
    if len(fall) != 1:
        bench.fail("fb fell %d times between its first two rises" % len(fall))
    duty = (fall[0] - fb_rises[0]) / (fb_rises[1] - fb_rises[0])
    edge = max(rise_time(times, columns["v(fb)"], supply, rise) for rise in fb_rises)
    return {"divider_delay_ps": 1e12 * sum(delays) / len(delays),
            "divider_delay_spread_ps": 1e12 * (max(delays) - min(delays)),
            "fb_duty": duty, "fb_edge_ps": edge * 1e12,
            "fb_period_ns": 1e9 * (fb_rises[1] - fb_rises[0]),
            "sync_latency_ns": 1e9 * (fb_rises[0] - release)}


def rise_time(times, values, supply, near):
    """20-80 % time of the rising edge whose mid-crossing is nearest a time."""
    lows = crossings(times, values, 0.2 * supply, True)
    highs = crossings(times, values, 0.8 * supply, True)
    if not lows or not highs:
        bench.fail("an edge does not cross 20 and 80 %")
    low = min(lows, key=lambda time: abs(time - near))
    high = min(highs, key=lambda time: abs(time - near))
    if not low < near < high:
        bench.fail("the edge at %.3f ns is not a whole rising edge" % (near * 1e9))
    return high - low


def edge_noise(capacitance, slope, temperature):
    """rms timing noise of a switching node, sqrt(kT/C) over its slope (s)."""
    if not capacitance > 0 or not slope > 0:
        bench.fail("node capacitance %r F and slope %r V/s" % (capacitance, slope))
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance) / slope


def node_slope(times, values, supply):
    """Steepest slope through mid-supply over every crossing of a node (V/s)."""
    slopes = []
    half = supply / 2
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (low - half) * (high - half) < 0 and times[index] > times[index - 1]:
            slopes.append(abs(high - low) / (times[index] - times[index - 1]))
    if not slopes:
        bench.fail("a node never crosses mid-supply")
    return sum(slopes) / len(slopes)


def divider_deck(run, band, fine):
    nodes = REFERENCE_NODES + FEEDBACK_NODES
    lines = bench.static_lines(band, fine, run.supply)
    sync = "vdiv_sync div_sync_source 0 0"
    if lines.count(sync) != 1:
        bench.fail("the static lines hold no single div_sync source")
    for name, level in zip(("sel0", "sel1"), DIVIDER_RATIO):
        held = "v%s %s_source 0 %g" % (name, name, code_level(band, fine, name) * run.supply)
        if lines.count(held) != 1:
            bench.fail("the static lines hold no single %s source" % name)
        lines = lines.replace(held, "v%s %s_source 0 %g" % (name, name, level * run.supply))
    lines = lines.replace(sync, "vdiv_sync div_sync_source 0 pwl(0 %g %.4e %g %.4e 0)"
                          % (run.supply, SYNC_RELEASE, run.supply, SYNC_RELEASE + 50e-12))
    probes = ["iprobe%d 0 %s dc 0 ac 0" % (index, node) for index, node in enumerate(nodes)]
    # The operating point of a running core costs seconds and each ac run solves it again,
    # so the capacitances are read with the enables low, where it converges at once.
    capacitance = ["alter vbias_en dc=0", "alter vring_en dc=0"]
    for index, node in enumerate(nodes):
        capacitance += ["alter iprobe%d acmag=1" % index, "ac lin 1 %g %g" % (CAPACITANCE_HZ, CAPACITANCE_HZ),
                        "let node_c = imag(1 / v(%s)) / (2 * pi * %g)" % (node, CAPACITANCE_HZ),
                        'echo "capacitance_%d = $&node_c"' % index,
                        "alter iprobe%d acmag=0" % index, "destroy all"]
    saves = " ".join("v(%s)" % node for node in ("xcore.div_in", "xcore.prescaled", "div_sync") + nodes)
    deck = run.workdir / "divider.sp"
    deck.write_text("""Buttress-Gear divider and detector edges in the core
%s
.options method=trap rshunt=1e9 klu
vdd vdd 0 %g
%s
%s
%s
%s
%s
.include %s
xinputs vdd 0 ref_clk early fb ref_clk_cell early_cell fb_cell controller_inputs

.control
set num_threads=1
save %s
tran %g %.4e 0 %g
set wr_singlescale
set wr_vecnames
wrdata divider_wave.txt %s
destroy all
%s
.endc
.end
""" % (bench.header(run.environment), run.supply, loop.reference_source(run.supply, DIVIDER_STOP, []),
       lines, bench.core_instance(), "\n".join(probes), bench.SETTLED_START,
       bench.ROOT / "benches" / "controller_link.spice", saves, DIVIDER_STEP,
       DIVIDER_STOP, DIVIDER_STEP, saves, "\n".join(capacitance)))
    return deck, nodes


def code_level(band, fine, name):
    return bench.code_lines(band, fine)[name]


def measure_divider(run, band, fine):
    deck, nodes = divider_deck(run, band, fine)
    figures, seconds = bench.run_ngspice(deck, run.workdir)
    run.add("divider", seconds)
    columns = noise.read_columns(run.workdir / "divider_wave.txt")
    release = crossings(columns["time"], columns["v(div_sync)"], run.supply / 2, False)
    if len(release) != 1:
        bench.fail("div_sync fell %d times" % len(release))
    result = divider_timing(columns, run.supply, release[0])

    # EDGE NOISE
    sigma = {}
    for index, node in enumerate(nodes):
        slope = node_slope(columns["time"], columns["v(%s)" % node], run.supply)
        sigma[node] = edge_noise(bench.need(figures, "capacitance_%d" % index), slope, run.temperature)
    result.update(path_noise(sigma))
    return result


def path_noise(sigma):
    """rms timing noise of the detector path from the noise of each node at its crossing.

    The reference chain's nodes add to the clock edge of the latch. fb and fbb reach the latch
    as a difference, so their voltage noise adds while their slopes add too, and the state
    nodes behind them are counted once each.
    """
    for node in REFERENCE_NODES + FEEDBACK_NODES:
        if node not in sigma:
            bench.fail("no timing noise for %s" % node)
    reference = math.sqrt(sum(sigma[node] ** 2 for node in REFERENCE_NODES))
    inputs = math.sqrt(sigma["fb"] ** 2 + sigma["xcore.fbb"] ** 2) / 2
    states = math.sqrt(sum(sigma[node] ** 2 for node in FEEDBACK_NODES[:2]))
    feedback = math.sqrt(inputs ** 2 + states ** 2)
    return {"detector_noise_ps": 1e12 * math.sqrt(reference ** 2 + feedback ** 2),
            "reference_noise_ps": 1e12 * reference, "feedback_noise_ps": 1e12 * feedback}


# DETECTOR
# The bisection's points are fixed relative to the bracket, so where the flip falls between
# them can leave too few runs 2 to 32 ps away to fit the window. The bracket is then shifted
# and the deck run again.
BRACKETS = ((30, 45), (25, 50), (35, 40))


def detector_deck(run, bracket=BRACKETS[0], name="detector"):
    """The detector bench's deck on the corner's models and netlists.

    The deck's own model and block lines are dropped, as signoff drops them, and the corner's
    are included in their place. Its .param vdd comes after the header's, which wins.
    """
    text = (bench.ROOT / "benches" / "detector.sp").read_text()
    for edge, (old, new) in zip(("low", "high"), (("(advance - 30)", "(advance - %d)" % bracket[0]),
                                                  ("(advance + 45)", "(advance + %d)" % bracket[1]))):
        if text.count(old) != 1:
            bench.fail("detector.sp holds no single %s bracket end %s" % (edge, old))
        text = text.replace(old, new)
    text = text.splitlines()
    kept = [line for line in text[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)]
    if len(kept) > len(text) - 3:
        bench.fail("detector.sp holds no model and block lines to replace")
    lines = [text[0], ".include %s" % run.environment["SIGNOFF_HEADER"],
             ".include %s" % run.environment["SIGNOFF_NETLIST"], ".include %s" % bench.STANDARD_CELLS]
    deck = run.workdir / (name + ".sp")
    deck.write_text("\n".join(lines + kept) + "\n")
    return deck


def measure_detector(run):
    for index, bracket in enumerate(BRACKETS):
        figures, seconds = bench.run_ngspice(detector_deck(run, bracket, "detector%d" % index),
                                             run.workdir)
        run.add("detector", seconds)
        if index == 0:
            offset = bench.need(figures, "offset_ps")
        if "meta_window_ps" in figures:
            return {"detector_offset_ps": offset,
                    "detector_window_ps": bench.need(figures, "meta_window_ps"),
                    "detector_tau_ps": bench.need(figures, "tau_ps"), "detector_runs": index + 1}
    bench.fail("the detector deck fitted no metastability window with any of %d brackets"
               % len(BRACKETS))


# RING NOISE
def measure_ring(run):
    """L(1 MHz) of the ring at 800 MHz, and its white part alone.

    The ring-noise figures give the ring's own white noise at 1 MHz. The ring-current noise
    (header and DAC) is flicker at 1 MHz, and its white floor is read at the script's upper
    frequency and taken to 1 MHz as white FM, through the same supply ISF.
    """
    setup = ring_noise.signoff_setup(run.environment)
    block_text = Path(run.environment["SIGNOFF_NETLIST"]).read_text()
    figures = dict(ring_noise.measure_ring_noise(setup, block_text))
    for label, seconds in setup.seconds.items():
        run.add("ring_" + label, seconds)
    header = []
    for index in range(ring_noise.FROZEN_PHASES):
        path = setup.workdir / ("noise_%d_%s.raw" % (index, setup.assembly.vring))
        groups = ring_noise.vring_groups(path, setup.assembly)
        header.append(groups["header"][-1] + groups["dac"][-1])
    supply_isf = figures["gamma_supply_dc"] / (figures["qmax_fc"] * 1e-15)
    floor = noise.common_source(supply_isf, sum(header) / len(header), ring_noise.OFFSET_HZ)
    white = 10 ** (figures["l_white_1mhz_dbc"] / 10) + floor
    return {"ring_l1mhz_dbc": figures["l_1mhz_dbc"], "ring_noise_mhz": figures["ring_frequency_mhz"],
            "ring_white_dbc": min(noise.dbc(white), figures["l_1mhz_dbc"]),
            "ring_node_white_dbc": figures["l_white_1mhz_dbc"], "ring_current_floor_dbc": noise.dbc(floor)}


# PLANT FILE
def plant_text(first_line, values):
    """The plant file: one key a line, every key required, counts checked."""
    counts = {"corner": 1, "vdd_v": 1, "temp_c": 1, "band_mhz": BANDS, "fine_codes": len(FINE_CODES),
              "fine_band0": len(FINE_CODES), "fine_band16": len(FINE_CODES),
              "fine_band31": len(FINE_CODES), "supply_ppm_per_mv": 1, "temperature_ppm_per_c": 1,
              "code_delay_ns": 1, "tail_fraction": 1, "tail_tau_ns": 1, "divider_delay_ps": 1,
              "fb_duty": 1, "fb_edge_ps": 1, "detector_offset_ps": 1, "detector_window_ps": 1,
              "detector_noise_ps": 1, "ring_l1mhz_dbc": 1, "ring_noise_mhz": 1, "ring_white_dbc": 1}
    lines = ["# " + first_line]
    for key, count in counts.items():
        if key not in values:
            bench.fail("plant key %s has no value" % key)
        value = values[key]
        if key == "corner":
            if not re.fullmatch(r"\w+", str(value)):
                bench.fail("corner %r is not one word" % value)
            lines.append("corner = %s" % value)
            continue
        items = list(value) if isinstance(value, (list, tuple)) else [value]
        if len(items) != count:
            bench.fail("plant key %s has %d values, not %d" % (key, len(items), count))
        for item in items:
            if not isinstance(item, (int, float)) or not math.isfinite(item):
                bench.fail("plant key %s holds %r" % (key, item))
        lines.append("%s = %s" % (key, " ".join(number(item) for item in items)))
    unknown = set(values) - set(counts)
    if unknown:
        bench.fail("unknown plant keys: %s" % " ".join(sorted(unknown)))
    return "\n".join(lines) + "\n"


def number(value):
    return "%d" % value if isinstance(value, int) else "%.6g" % value


# MODEL RUNS
def run_model(plant, scenario):
    """Figures printed by one scenario of the loop model, and its CPU seconds."""
    if not MODEL.is_file():
        bench.fail("bg_model missing (%s)" % MODEL)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(MODEL), str(plant), scenario], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (plant.parent / ("model_%s.log" % scenario)).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        bench.fail("bg_model %s failed: %s" % (scenario, (result.stderr.strip() or result.stdout.strip())[-300:]))
    figures = model_figures(result.stdout)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures, seconds


def model_figures(text):
    """name = number lines of a model run; any other line with an equals sign is an error."""
    found = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            bench.fail("unreadable model line: %s" % line.strip()[:80])
        try:
            value = float(match.group(2))
        except ValueError:
            bench.fail("model figure %s is %r" % (match.group(1), match.group(2)))
        if not math.isfinite(value):
            bench.fail("model figure %s is %s" % (match.group(1), match.group(2)))
        found[match.group(1)] = value
    return found


# Figures of each scenario that the rows and the report read, as (figure, printed name).
ROW_FIGURES = {
    "lock": (("lock_us", "lock_us"), ("lock_us_median", "lock_us_median"),
             ("lock_cases", "lock_cases"), ("lock_failures", "lock_failures")),
    "noise": (("jitter_ps", "jitter_ps"), ("spur_dbc", "spur_dbc"),
              ("detector_sigma_ps", "detector_sigma_ps"), ("final_bw_mhz", "final_bw_mhz"),
              ("slips", "noise_slips"), ("lock_lost", "noise_lock_lost"),
              ("quiet_lock_lost", "spur_lock_lost")),
    "gains": (("acq_gain", "acq_gain"), ("gear_ratio_min", "gear_ratio_min"),
              ("loop_delay_cycles", "loop_delay_cycles")),
    "bandstep": (("band_step_phase_ps", "band_step_phase_ps"),
                 ("band_step_frequency_ppm", "band_step_frequency_ppm"),
                 ("lock_dropped", "band_step_lock_dropped")),
    "drift": (("lock_drops", "drift_lock_drops"), ("band_steps", "drift_band_steps"),
              ("worst_phase_ps", "drift_worst_phase_ps"), ("locked_at_start", "drift_locked_at_start")),
}


def report(name, value):
    if isinstance(value, int):
        print("%s = %d" % (name, value))
    else:
        print("%s = %.6g" % (name, value))


def main():
    environment, workdir, supply = bench.bench_environment()
    run = Run(environment, workdir, supply)
    corner = environment.get("SIGNOFF_CORNER", "corner")

    # BLOCK MEASUREMENTS
    bands, curves = band_table(measure_table(run))
    band = nearest_band(bands, LOCK_MHZ)
    sensitivity = measure_sensitivity(run, band, bands[band])
    step = measure_step(run, band)
    divider_band, divider_fine = place(bands, curves, DIVIDER_TARGET_MHZ)
    divider = measure_divider(run, divider_band, divider_fine)
    detector = measure_detector(run)
    ring = measure_ring(run)

    # PLANT
    values = {"corner": corner, "vdd_v": supply, "temp_c": run.temperature, "band_mhz": bands,
              "fine_codes": list(FINE_CODES)}
    for band_index in CURVE_BANDS:
        values["fine_band%d" % band_index] = curves[band_index]
    values.update({key: sensitivity[key] for key in ("supply_ppm_per_mv", "temperature_ppm_per_c")})
    values.update({key: step[key] for key in ("code_delay_ns", "tail_fraction", "tail_tau_ns")})
    values.update({key: divider[key] for key in ("divider_delay_ps", "fb_duty", "fb_edge_ps",
                                                 "detector_noise_ps")})
    values.update({key: detector[key] for key in ("detector_offset_ps", "detector_window_ps")})
    values.update({key: ring[key] for key in ("ring_l1mhz_dbc", "ring_noise_mhz", "ring_white_dbc")})
    plant = workdir / PLANT
    plant.write_text(plant_text("generated by the model bench (benches/model.py), run at corner %s, "
                                "%.2f V, %g C, schematic netlists" % (corner, supply, run.temperature),
                                values))

    # BLOCK FIGURES
    for key in ("supply_ppm_per_mv", "temperature_ppm_per_c", "code_delay_ns", "tail_fraction",
                "tail_tau_ns", "divider_delay_ps", "fb_duty", "fb_edge_ps", "detector_offset_ps",
                "detector_window_ps", "detector_noise_ps", "ring_white_dbc"):
        report(key, values[key])
    report("band0_mhz", bands[0])
    report("band31_mhz", bands[-1])
    report("l_1mhz_dbc", ring["ring_l1mhz_dbc"])
    report("ring_noise_mhz", ring["ring_noise_mhz"])
    for key in ("code_delay_up_ns", "code_delay_down_ns", "quick_fraction", "quick_tau_ns",
                "tail_fit_rms_ppm"):
        report(key, step[key])
    for key in ("divider_delay_spread_ps", "sync_latency_ns", "reference_noise_ps",
                "feedback_noise_ps"):
        report(key, divider[key])
    report("detector_tau_ps", detector["detector_tau_ps"])
    report("detector_decks", detector["detector_runs"])
    report("ring_node_white_dbc", ring["ring_node_white_dbc"])
    report("ring_current_floor_dbc", ring["ring_current_floor_dbc"])
    report("shifted_temperature_mhz", sensitivity["shifted_temperature_mhz"])
    report("shifted_supply_mhz", sensitivity["shifted_supply_mhz"])
    report("sensitivity_band", band)
    for label, seconds in sorted(run.seconds.items()):
        report("cpu_%s_s" % label, seconds)
    simulation = sum(run.seconds.values())

    # MODEL
    failed = []
    model_seconds = 0.0
    cycle_cost = []
    for scenario in SCENARIOS:
        try:
            figures, seconds = run_model(plant, scenario)
        except bench.BenchError as error:
            failed.append(str(error))
            continue
        model_seconds += seconds
        for name, printed in ROW_FIGURES[scenario]:
            if name == "final_bw_mhz" and figures.get("lock_lost", 0) > 0:
                # linearised at the sigma of a loop that slipped or never locked: no bandwidth,
                # so the row reads no value
                print("no final_bw_mhz: the noise record lost lock", file=sys.stderr)
                continue
            if name not in figures:
                failed.append("bg_model %s printed no %s" % (scenario, name))
            else:
                report(printed, figures[name])
        if "cpu_us_per_cycle" in figures:
            report("%s_cpu_us_per_cycle" % scenario, figures["cpu_us_per_cycle"])
            cycle_cost.append(figures["cpu_us_per_cycle"])
    if cycle_cost:
        report("cpu_us_per_cycle", max(cycle_cost))
    report("model_cpu_s", model_seconds)
    report("cpu_s", simulation + model_seconds + own_seconds())
    if failed:
        bench.fail("; ".join(failed))
    return 0


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def checked_main():
    try:
        return main()
    except noise.NoiseError as error:
        raise bench.BenchError(str(error))


if __name__ == "__main__":
    sys.exit(bench.run_bench(checked_main))

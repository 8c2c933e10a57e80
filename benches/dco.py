#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import pll_bench as bench

# A 25 ps step leaves each ring period about 0.3 ps of numerical noise, 60 ppm on a 20-period
# window and as much as the LSB on a pair, so the pairs run at 10 ps. There the noise is
# under 0.1 ps and repeats with the time grid, and a window of whole periods reads within
# about 5 ppm. With the default reltol the table run stopped at ff, -40 C on a time
# step too small at the band 1 to 2 step, so every deck tightens reltol to 5e-4.
TIME_STEP = 10e-12
RELATIVE_TOLERANCE = 5e-4
# At 25 ps the trapezoidal phase error reads the bands near 1 GHz 0.15 to 0.2 % slow against
# 10 ps, less at lower frequencies. That is well inside the margins of the band rows.
BAND_TIME_STEP = 25e-12

# SETTLING
HOLD_BUDGET = 380e-9             # the bypass timer nears its threshold 400 ns after the start at ff, 125 C
BAND_SETTLE = 2.5e-9
CODE_SETTLE = 20e-9
SWEEP_TO_END = 1500              # ppm between a sweep window and the settled band end
WINDOW_PERIODS = 3.2             # bg_measure needs three rising edges
PAIR_START_SETTLE = 150e-9
PAIR_SETTLE = 6e-9               # after a one-LSB step
PAIR_PERIODS = 14                # whole periods and room to slide
PAIR_AGREEMENT = 25              # ppm between the LSB of the two halves of a pair
BIAS_DRIFT_LIMIT = 0.01          # V on pbias over the whole run
BIAS_MINIMUM_VSG = 0.5           # V, below which the bias carries no current

LAST_BAND = 31
LAST_FINE = 1023
# Each pair of adjacent codes is read in the order A B B A B A A B at equal spacing, which
# cancels a drift of the ring that is linear or quadratic in time. Its halves (A B B A and
# B A A B) carry the quadratic part with opposite signs, so their agreement bounds what is left.
PAIR_CODES = [(512, 511)]        # the major carry
PAIR_ORDER = (0, 1, 1, 0, 1, 0, 0, 1)
PAIR_SEQUENCE = [codes[index] for codes in PAIR_CODES for index in PAIR_ORDER]

# PERIOD ESTIMATE
# The ends are read first, on their own, and the sweep's windows are sized from their
# periods. 1/f is close to linear in the band code, and fine 0 runs at most FINE_SLOWDOWN
# longer than fine 1023 at any corner, so the estimate is never short of the period.
FINE_SLOWDOWN = 1.2
ESTIMATE_MARGIN = 1.03
PERIOD_PER_BAND = 0.08           # rough slope for other benches, band 31 near 3.4 times band 0 at tt


def period_estimate(band, fine, ends):
    """Upper estimate of the period from the measured band ends (band 31 at fine 0, band 0 at
    fine 1023, both in seconds)."""
    slowest, fastest = ends
    band0 = fastest * (FINE_SLOWDOWN if fine < LAST_FINE else 1.0)
    return ESTIMATE_MARGIN * (band0 + (slowest - band0) * band / LAST_BAND)


# SCHEDULE
def sweep_plans(ends):
    """Band windows as (band, fine, settle, length), cut into runs that each end within
    HOLD_BUDGET of their start.

    The DAC output mirror settles slowly after a large code step, most of all at low codes,
    so the fine code changes as seldom as possible. Fine 0 is swept over every band, and
    band 31 at fine 512 and fine 1023 back down. The first run starts preset at its first
    code, and each later run from the last state of the run before, as if the sweep went on.
    That state meets the next code only at the operating point, where the nodes are held, so
    the first window of a later run waits CODE_SETTLE. After BAND_SETTLE alone, band 31 at
    fine 0 read 1735 ppm above its settled end (ff, -40 C, 1.89 V, high passives).
    """
    codes = [(band, 0) for band in range(LAST_BAND + 1)]
    codes += [(LAST_BAND, 512), (LAST_BAND, LAST_FINE)]
    codes += [(band, LAST_FINE) for band in range(LAST_BAND - 1, -1, -1)]
    runs = []
    used = HOLD_BUDGET
    for index, (band, fine) in enumerate(codes):
        length = WINDOW_PERIODS * period_estimate(band, fine, ends)
        if index == 0:
            settle = END_SETTLE
        else:
            settle = CODE_SETTLE if fine != codes[index - 1][1] else BAND_SETTLE
        if used + settle + length > HOLD_BUDGET:
            if runs:
                settle = max(settle, CODE_SETTLE)
            runs.append([])
            used = 0.0
        runs[-1].append((band, fine, settle, length))
        used += settle + length
    return runs


def pair_plan(band0_period):
    """Pair windows, in a run of their own from the settled start at the first code."""
    return [(0, fine, PAIR_SETTLE if index else PAIR_START_SETTLE, PAIR_PERIODS * band0_period)
            for index, fine in enumerate(PAIR_SEQUENCE)]


def timeline(windows):
    """Code steps for the line drivers, schedule rows for bg_measure, and the stop time."""
    steps = []
    rows = []
    start = 0.0
    for band, fine, settle, length in windows:
        steps.append((start, band, fine, 1))
        rows.append("%.4e %.4e %d %d" % (start + settle, start + settle + length, band, fine))
        start = round(start + settle + length, 12)
    return steps, rows, start


# PAIR WINDOWS
def whole_periods(wave, row):
    """Cut a pair's window to a whole number of ring periods plus half a period, slid by a
    fraction of a period until it holds exactly one edge more than periods. A window that
    ends part-way through a period misreads the mean by tens of ppm."""
    start, stop, band, fine = row.split()
    start, stop = float(start), float(stop)
    found = bench.figures_in(bench.measure("period", wave, "v(clk_out)", "--from", start, "--to", stop))
    period = 1e-6 / bench.need(found, "freq_mhz")
    cycles = int((stop - start - 1.25 * period) / period)
    if cycles < PAIR_PERIODS // 2:
        bench.fail("band %s fine %s: window too short, %d whole periods" % (band, fine, cycles))

    for shift in (0.0, 0.5, 0.25, 0.75):
        begin = start + shift * period
        end = begin + (cycles + 0.5) * period
        found = bench.figures_in(bench.measure("period", wave, "v(clk_out)", "--from", begin, "--to", end))
        if bench.need(found, "edges") == cycles + 1:
            return "%.6e %.6e %s %s" % (begin, end, band, fine)
    bench.fail("band %s fine %s: no window with %d whole periods" % (band, fine, cycles))


def pair_step(readings):
    """LSB and the spread of its two halves, both in ppm, of windows read as A B B A B A A B.

    A drift of a + b t + c t^2 over the window index t cancels in the whole sequence. Each
    half alone cancels the linear part, and the quadratic part reads as -2c in A B B A and
    +2c in B A A B.
    """
    if len(readings) != len(PAIR_ORDER):
        bench.fail("a pair needs %d windows, not %d" % (len(PAIR_ORDER), len(readings)))
    mean = sum(readings) / len(readings)

    def step(part):
        codes = PAIR_ORDER[part]
        values = readings[part]
        high = [value for code, value in zip(codes, values) if code == 1]
        low = [value for code, value in zip(codes, values) if code == 0]
        return sum(high) / len(high) - sum(low) / len(low)

    whole = step(slice(0, 8))
    first = step(slice(0, 4))
    second = step(slice(4, 8))
    return 1e6 * abs(whole) / mean, 1e6 * abs(first - second) / mean


# DECK
def write_ring_deck(environment, workdir, supply, title, lines, stop, name, models, time_step,
                    preset, saves, measures, writes):
    """ring_core from the settled start or, with preset given as the levels of the preset
    nodes, from a running ring."""
    deck = workdir / (name + ".sp")
    start = bench.SETTLED_START if preset is None else preset_lines(environment, preset)
    deck.write_text("""%s
%s
.options method=trap reltol=%g klu
vdd vdd 0 %g
vref ref_in 0 0
%s
%s
%s

.control
set num_threads=1
save v(clk_out) v(xcore.pbias) v(%s) %s
tran %g %.6e
let points = length(time)
echo "time_points = $&points"
meas tran pbias_start find v(xcore.pbias) at=0
meas tran pbias_stop find v(xcore.pbias) at=%.6e
%s
set wr_singlescale
set wr_vecnames
wrdata %s_wave.txt %s
.endc
.end
""" % (title, bench.header(environment, models, bench.write_ring_core(workdir)), RELATIVE_TOLERANCE,
       supply, lines, bench.core_instance("ring_core"), start, bench.BYPASS, saves, time_step,
       stop, stop - 1e-9, "\n".join([bench.bypass_measure(stop)] + measures), name,
       " ".join(["v(clk_out)"] + writes)))
    return deck


def write_deck(environment, workdir, supply, steps, stop, name, models=None,
               time_step=TIME_STEP, preset=None):
    nodes = preset_nodes(environment)
    return write_ring_deck(environment, workdir, supply,
                           "Buttress-Gear DCO tuning curves through the code line drivers",
                           bench.line_sources(steps, supply), stop, name, models, time_step,
                           preset, " ".join("v(%s)" % node for node in nodes),
                           [state_lines(nodes)], [])


def state_lines(nodes):
    """Control lines that print the last sample of each node as state_N."""
    lines = ["let last_point = length(time) - 1"]
    for index, node in enumerate(nodes):
        lines.append("let state_%d = v(%s)[last_point]" % (index, node))
        lines.append('echo "state_%d = $&state_%d"' % (index, index))
    return "\n".join(lines)


def last_state(log, count):
    return [bench.need(log, "state_%d" % index) for index in range(count)]


def run_deck(environment, workdir, supply, windows, name, models=None, time_step=TIME_STEP,
             preset=None):
    """Simulate a plan; return its wave, schedule rows, stop time, CPU seconds, points and
    last state."""
    steps, rows, stop = timeline(windows)
    deck = write_deck(environment, workdir, supply, steps, stop, name, models, time_step, preset)
    log, seconds = bench.run_ngspice(deck, workdir)
    check_bias(log, supply)
    bench.check_bypass(log, supply)
    state = last_state(log, len(preset_nodes(environment)))
    return (workdir / (name + "_wave.txt"), rows, stop, seconds, bench.need(log, "time_points"),
            state)


def check_bias(log, supply):
    """The beta multiplier also balances at zero current, with pbias at vdd. The operating
    point must have found the biased state, and pbias must hold through the run."""
    start = bench.need(log, "pbias_start")
    if supply - start < BIAS_MINIMUM_VSG:
        bench.fail("pbias starts at %.3f V, so the bias found its zero-current state" % start)
    drift = abs(bench.need(log, "pbias_stop") - start)
    if drift > BIAS_DRIFT_LIMIT:
        bench.fail("pbias moved %.1f mV during the run, so the bias was not settled" % (drift * 1e3))


def read_rows(workdir, wave, rows, name):
    schedule = workdir / (name + ".txt")
    schedule.write_text("\n".join(rows) + "\n")
    return bench.window_frequencies(wave, schedule, len(rows))


# BAND ENDS
# Each band end is read in two runs of its own with static code lines. The start run goes
# from the settled start, and its last state, with vring moved to its running level, presets
# the settled run, which reads two windows. Without the preset the header gate recovered from
# the jump of vring with a time constant near 40 ns, from a kick of up to 4 % in frequency
# (band 31 at fine 0, ss, -40 C, CTAT resistor halved), so windows 120 and 175 ns after the
# start still read 0.18 % apart.
END_CODES = ((LAST_BAND, 0), (0, LAST_FINE))
RING_NODES = ["xcore.r%d%s" % (stage, side) for stage in range(4) for side in "pn"]
# The header chain is left to the operating point, which is its settled state, and the timer
# starts at vss.
NOT_PRESET = ("header", "timer", "bypass")
START_RUN = 30e-9
FIT_FROM = 10e-9                 # the first periods follow the start of the ring, not the gate
END_SETTLE = 5e-9                # from the preset start to the first window
END_SPACING = 20e-9              # between the starts of the two windows
END_PERIODS = 4
END_WINDOW = 15e-9               # shortest window, for the edge noise of a 25 ps step
END_AGREEMENT = 300              # ppm between the two windows of a band end
END_RUNS = 2                     # settled runs, each preset from the one before


def running_level(text, supply, slope=None):
    """Running level of vring (V), its slope against the header gate, the ring period, and a
    preset: the last sample of vring moved by the slope to a settled gate, and of the further
    nodes.

    text is a wave of time, clk_out, vring, the header gate and any further nodes. Over each
    whole period from FIT_FROM on, the mean of vring is fitted as a line in the gate's offset
    from its value at the start, which is its settled value, since the filter passes no DC.
    The line at zero offset is the running level. With slope given, only the last period is
    used.
    """
    times, clock, vring, gate = [], [], [], []
    width = None
    for line in text.splitlines()[1:]:
        fields = line.split()
        if width is None:
            width = len(fields)
        if len(fields) < 4 or len(fields) != width:
            bench.fail("unexpected wave line: %s" % line.strip()[:60])
        for column, value in zip((times, clock, vring, gate), fields):
            column.append(float(value))
        last = [float(value) for value in fields[4:]]
    if len(times) < 2:
        bench.fail("the start run wrote no wave")
    level = supply / 2
    rises = [times[index - 1] + (times[index] - times[index - 1])
             * (level - clock[index - 1]) / (clock[index] - clock[index - 1])
             for index in range(1, len(times)) if clock[index - 1] < level <= clock[index]]
    rises = [rise for rise in rises if rise >= FIT_FROM]
    if len(rises) < 4:
        bench.fail("clk_out gave %d rising edges after %.0f ns, fewer than 4"
                   % (len(rises), FIT_FROM * 1e9))

    def mean(values, begin, end):
        area = 0.0
        for index in range(1, len(times)):
            low, high = max(times[index - 1], begin), min(times[index], end)
            if high > low:
                fraction = lambda time: (values[index - 1] + (values[index] - values[index - 1])
                                         * (time - times[index - 1]) / (times[index] - times[index - 1]))
                area += 0.5 * (fraction(low) + fraction(high)) * (high - low)
        return area / (end - begin)

    periods = list(zip(rises, rises[1:]))
    offsets = [mean(gate, begin, end) - gate[0] for begin, end in periods]
    levels = [mean(vring, begin, end) for begin, end in periods]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if slope is None:
        count = len(offsets)
        x_mean, y_mean = sum(offsets) / count, sum(levels) / count
        spread = sum((x - x_mean) ** 2 for x in offsets)
        if max(offsets) - min(offsets) < 1e-4:
            slope = 0.0
        else:
            slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(offsets, levels)) / spread
        level = y_mean - slope * x_mean
    else:
        level = levels[-1] - slope * offsets[-1]
    return level, slope, period, [vring[-1] - slope * (gate[-1] - gate[0])] + last


def preset_nodes(environment):
    """Nodes that a settled run starts at their running level: vring, the ring nodes, and the
    nets inside dco_core, above all the bottom plates of the open bank switches, which are
    pinned only within about 20 ns."""
    text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt\s+dco_core\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        bench.fail("the netlist holds no dco_core")
    statements = []
    for line in match.group(1).splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    ports = set(statements[0].split())
    nets = set()
    for statement in statements[1:]:
        words = [word for word in statement.split() if "=" not in word]
        nets.update(words[1:-1] if words[0][0].lower() == "x" else words[1:3])
    inside = sorted(net for net in nets - ports - {"0"} if not net.startswith(NOT_PRESET))
    if not any(net.startswith("bank") for net in inside):
        bench.fail("dco_core holds no bank nets to preset")
    return [bench.VRING] + RING_NODES + ["xcore.xdco.%s" % net for net in inside]


def preset_lines(environment, preset):
    nodes = preset_nodes(environment)
    if len(preset) != len(nodes):
        bench.fail("%d preset levels for %d nodes" % (len(preset), len(nodes)))
    return "\n".join([".ic v(%s)=0" % bench.BYPASS_TIMER]
                     + [".ic v(%s)=%.6f" % (node, value) for node, value in zip(nodes, preset)])


def end_plan(period):
    """Schedule rows of the two windows of a settled run, and its stop time."""
    length = max(END_PERIODS * period * ESTIMATE_MARGIN, END_WINDOW)
    spacing = max(END_SPACING, length + 5e-9)
    starts = (END_SETTLE, END_SETTLE + spacing)
    return [(start, start + length) for start in starts], starts[1] + length


def write_end_deck(environment, workdir, supply, band, fine, stop, name, models, preset=None):
    nodes = preset_nodes(environment)
    probes = " ".join("v(%s)" % node for node in [bench.VRING, bench.HEADER_GATE] + nodes[1:])
    return write_ring_deck(environment, workdir, supply, "Buttress-Gear DCO band end at static codes",
                           bench.static_lines(band, fine, supply), stop, name, models,
                           BAND_TIME_STEP, preset, probes, [], [probes])


def end_run(environment, workdir, supply, band, fine, stop, name, models, preset=None):
    """Simulate one band end; return its wave, CPU seconds and time points."""
    deck = write_end_deck(environment, workdir, supply, band, fine, stop, name, models, preset)
    log, seconds = bench.run_ngspice(deck, workdir)
    check_bias(log, supply)
    bench.check_bypass(log, supply)
    return workdir / (name + "_wave.txt"), seconds, bench.need(log, "time_points")


def start_state(environment, workdir, supply, band, fine, name, models=None):
    """Start run of a code: the slope of vring against the gate, the ring period, the preset
    levels, CPU seconds and points."""
    wave, seconds, points = end_run(environment, workdir, supply, band, fine, START_RUN,
                                    name + "_start", models)
    _, slope, period, preset = running_level(wave.read_text(), supply)
    return slope, period, preset, seconds, points


def settled_end(environment, workdir, supply, band, fine, name, models=None):
    """One band end in MHz, the spread of its two windows in ppm, CPU seconds and points."""
    slope, period, preset, seconds, points = start_state(environment, workdir, supply, band, fine,
                                                         name, models)
    for attempt in range(END_RUNS):
        windows, stop = end_plan(period)
        run_name = "%s_settled%d" % (name, attempt)
        wave, run_seconds, run_points = end_run(environment, workdir, supply, band, fine, stop,
                                                run_name, models, preset)
        seconds += run_seconds
        points += run_points
        rows = ["%.4e %.4e %d %d" % (start, end, band, fine) for start, end in windows]
        first, second = read_rows(workdir, wave, rows, run_name + "_schedule")
        what = "band %d at fine %d" % (band, fine)
        try:
            frequency, spread = bench.agreeing(first, second, END_AGREEMENT, what)
            return frequency, spread, seconds, points
        except bench.BenchError:
            if attempt == END_RUNS - 1:
                raise
        _, _, period, preset = running_level(wave.read_text(), supply, slope)


def settled_ends(environment, workdir, temperature, supply, models=None):
    """Band 31 at fine 0 and band 0 at fine 1023 in MHz, the larger spread of their two
    windows in ppm, and the CPU seconds of their runs."""
    readings = []
    seconds = 0.0
    for band, fine in END_CODES:
        name = "end%d_%g_%g" % (band, temperature, supply)
        frequency, spread, run_seconds, _ = settled_end(environment, workdir, supply, band, fine,
                                                        name, models)
        readings.append((frequency, spread))
        seconds += run_seconds
    (band31, spread31), (band0, spread0) = readings
    return band31, band0, max(spread31, spread0), seconds


def own_temperature(environment):
    return {"tt": 27.0, "ss": 125.0, "ff": -40.0}.get(environment.get("SIGNOFF_PROCESS", "").lower())


def shifted(row, offset):
    start, stop, band, fine = row.split()
    return "%.6e %.6e %s %s" % (float(start) + offset, float(stop) + offset, band, fine)


def joined_runs(workdir, runs, name):
    """One wave of several runs, each placed 10 ns after the one before, for bg_measure's
    single wave; runs holds (wave, schedule rows, stop time)."""
    lines = []
    rows = []
    offset = 0.0
    for wave, run_rows, stop in runs:
        text = wave.read_text().splitlines()
        if not lines:
            lines.append(text[0])
        for line in text[1:]:
            time, value = line.split()
            lines.append(" %.12e  %s" % (float(time) + offset, value))
        rows += [shifted(row, offset) for row in run_rows]
        offset += stop + 10e-9
    path = workdir / name
    path.write_text("\n".join(lines) + "\n")
    return path, rows, offset - 10e-9


# TUNING TABLE
def tuning_table(environment, workdir, supply):
    """Print the table's figures, then fail if a reading was not settled."""
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))
    unsettled = []

    def settled(first, second, limit, what):
        try:
            return bench.agreeing(first, second, limit, what)
        except bench.BenchError as error:
            unsettled.append(str(error))
            return second, 1e6 * abs(second - first) / second

    # SETTLED ENDS
    fmin, fmax, end_spread, seconds = settled_ends(environment, workdir, temperature, supply)
    points = 0
    ends = (1e-6 / fmin, 1e-6 / fmax)

    # BAND SWEEP
    plans = sweep_plans(ends)
    band, fine = plans[0][0][:2]
    _, _, preset, start_seconds, start_points = start_state(environment, workdir, supply, band,
                                                            fine, "dco_bands")
    seconds += start_seconds
    points += start_points
    waves = []
    rows = []
    for index, plan in enumerate(plans):
        wave, plan_rows, stop, run_seconds, run_points, preset = run_deck(
            environment, workdir, supply, plan, "dco_bands%d" % index, time_step=BAND_TIME_STEP,
            preset=preset)
        waves.append((wave, plan_rows, stop))
        seconds += run_seconds
        points += run_points
    wave, rows, band_stop = joined_runs(workdir, waves, "dco_bands_wave.txt")
    swept = dict(zip(((int(row.split()[2]), int(row.split()[3])) for row in rows),
                     read_rows(workdir, wave, rows, "dco_sweep")))
    sweep_to_end = 0.0
    for code, end in (((LAST_BAND, 0), fmin), ((0, LAST_FINE), fmax)):
        _, spread = settled(end, swept[code], SWEEP_TO_END,
                            "band %d at fine %d, sweep against its settled end" % code)
        sweep_to_end = max(sweep_to_end, spread)

    # PAIRS
    # The pair windows are sized from band 0 at fine 1023 and the slowest a mid code can be.
    band0_period = ESTIMATE_MARGIN * 0.5 * (1 + FINE_SLOWDOWN) * ends[1]
    pair_wave, pair_rows, _, pair_seconds, pair_points, _ = run_deck(
        environment, workdir, supply, pair_plan(band0_period), "dco_lsb")
    seconds += pair_seconds
    points += pair_points

    joined, all_rows, _ = joined_runs(workdir, [(wave, rows, band_stop),
                                                (pair_wave, pair_rows, 0.0)], "dco_wave.txt")
    pair_rows = [whole_periods(joined, row) for row in all_rows[len(rows):]]
    frequencies = read_rows(workdir, joined, pair_rows, "dco_pairs")
    length = len(PAIR_ORDER)
    steps = [pair_step(frequencies[index:index + length])
             for index in range(0, len(frequencies), length)]
    fine_lsb = max(step for step, spread in steps)
    pair_spread = max(spread for step, spread in steps)
    if pair_spread > PAIR_AGREEMENT:
        unsettled.append("the halves of a pair read LSBs %.1f ppm apart against %g ppm, so the "
                         "ring was not settled" % (pair_spread, PAIR_AGREEMENT))

    # TABLE
    # The sweep's band ends stay in the table for the overlap and the fine range, and the
    # first A and B window of each pair give its codes.
    table = rows + [row for index, row in enumerate(pair_rows) if index % length in (0, 1)]
    schedule = workdir / "dco_schedule.txt"
    schedule.write_text("\n".join(table) + "\n")
    result = bench.measure("dco", joined, "v(clk_out)", schedule)
    (workdir / "dco_table.txt").write_text(result)
    figures = bench.figures_in(result)
    print("fmin_mhz = %.4f" % fmin)
    print("fmax_mhz = %.4f" % fmax)
    for name in ("overlap_pct", "fine_range_ratio", "f_band0_mhz", "f_band31_mhz"):
        print("%s = %.4f" % (name, bench.need(figures, name)))
    print("fine_lsb_ppm = %.2f" % fine_lsb)
    print("pair_half_spread_ppm = %.2f" % pair_spread)
    print("end_spread_ppm = %.1f" % end_spread)
    print("sweep_to_end_ppm = %.1f" % sweep_to_end)
    print("cpu_s = %.1f" % seconds)
    print("time_points = %d" % points)
    if unsettled:
        bench.fail("; ".join(unsettled))


def main():
    environment, workdir, supply = bench.bench_environment()
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))

    # The rows held away from a corner's own temperature (band_high_cold, band_low_hot)
    # read only the two ends of the coarse range, so those runs skip the table.
    if own_temperature(environment) in (None, temperature):
        tuning_table(environment, workdir, supply)
        return 0
    fmin, fmax, spread, seconds = settled_ends(environment, workdir, temperature, supply)
    print("fmin_mhz = %.4f" % fmin)
    print("fmax_mhz = %.4f" % fmax)
    print("end_spread_ppm = %.1f" % spread)
    print("cpu_s = %.1f" % seconds)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

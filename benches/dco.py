#!/usr/bin/env python3
import sys

import pll_bench as bench

# A 25 ps step leaves each ring period about 0.3 ps of numerical noise, 60 ppm on a 20-period
# window and as much as the LSB on a pair, so the pairs run at 10 ps. There the noise is
# under 0.1 ps and repeats with the time grid, and a window of whole divider cycles reads
# within about 5 ppm. With the default reltol the table run stopped at ff, -40 C on a time
# step too small at the band 1 to 2 step, so every deck tightens reltol to 5e-4.
TIME_STEP = 10e-12
RELATIVE_TOLERANCE = 5e-4
ENDS_TIME_STEP = 25e-12          # the band ends need a few tenths of a percent, not the LSB
# At 25 ps the trapezoidal phase error reads the bands near 1 GHz 0.15 to 0.2 % slow against
# 10 ps, less at lower frequencies. That is well inside the margins of the band rows, and the
# band-end runs of the other benches read the same way.
BAND_TIME_STEP = ENDS_TIME_STEP
START_SETTLE = 30e-9
BAND_SETTLE = 2.5e-9
CODE_SETTLE = 20e-9
PAIR_SETTLE = 8e-9               # after a one-LSB step
STEP_SETTLE = 60e-9              # after the 32-code step between pairs
WINDOW_PERIODS = 3.2             # bg_measure needs three rising edges
PAIR_PERIODS = 24                # one divider cycle and room to slide
PAIR_CURVATURE_LIMIT = 25        # ppm of drift that the order of a pair's windows cannot cancel
BIAS_DRIFT_LIMIT = 0.01          # V on pbias over the whole run
BIAS_MINIMUM_VSG = 0.5           # V, below which the bias carries no current

LAST_BAND = 31
LAST_FINE = 1023
# Each pair of adjacent codes is read in the order A, B, B, A at equal spacing, which cancels
# a linear drift of the ring. The filtered header keeps the ring drifting by a few ppm a ns
# for microseconds after the start, far more than an LSB over a pair.
PAIR_CODES = [(512, 511), (480, 479)]  # major and minor carry
PAIR_SEQUENCE = [code for a, b in PAIR_CODES for code in (a, b, b, a)]
DIVIDE_RATIO = 20                # sel0 low, sel1 high

# PERIOD ESTIMATE
# Table windows and settling times are sized from an estimate of the ring period, fitted
# at tt and stretched for the corner, so that the slow bands get their three edges
# without making every window as long as the slowest one. A corner slower than the estimate
# fails in bg_measure with too few edges rather than giving a wrong figure.
BAND0_PERIOD = 1.04e-9
PERIOD_PER_BAND = 0.08           # band 31 at 3.4 times the period of band 0 at tt, and room
FINE_SPEEDUP = 0.08              # at fine 1023, against fine 0
PROCESS_SLOWDOWN = {"tt": 1.0, "ss": 1.3, "ff": 0.9}
PROCESS_TEMPERATURE = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
COLD_SLOWDOWN = 0.0025           # per degree below the corner's own temperature


def slowdown(environment, temperature=None):
    process = environment.get("SIGNOFF_PROCESS", "").lower()
    if temperature is None:
        temperature = float(environment.get("SIGNOFF_TEMP", "27"))
    if process not in PROCESS_SLOWDOWN:
        return 1.5 * (1 + COLD_SLOWDOWN * max(0.0, 27.0 - temperature))
    cold = max(0.0, PROCESS_TEMPERATURE[process] - temperature)
    return PROCESS_SLOWDOWN[process] * (1 + COLD_SLOWDOWN * cold)


def period_estimate(band, fine, stretch):
    return BAND0_PERIOD * (1 + PERIOD_PER_BAND * band) * (1 - FINE_SPEEDUP * fine / LAST_FINE) * stretch


def table_window(band, fine, stretch):
    return WINDOW_PERIODS * period_estimate(band, fine, stretch)


# SCHEDULE
def plan(stretch):
    """Band windows as (band, fine, settle, length), in the order they are simulated.

    The DAC output mirror settles slowly after a large code step, most of all at low codes,
    so the fine code changes as seldom as possible. Fine 0 is swept over every band from
    the operating point, and fine 1023 back down.
    """
    windows = [(0, 0, START_SETTLE * stretch, table_window(0, 0, stretch))]
    for band in range(1, LAST_BAND + 1):
        windows.append((band, 0, BAND_SETTLE * stretch, table_window(band, 0, stretch)))
    for fine in (512, LAST_FINE):
        windows.append((LAST_BAND, fine, CODE_SETTLE * stretch, table_window(LAST_BAND, fine, stretch)))
    for band in range(LAST_BAND - 1, -1, -1):
        windows.append((band, LAST_FINE, BAND_SETTLE * stretch, table_window(band, LAST_FINE, stretch)))
    return windows


def pair_plan(stretch, band0_period):
    """Pair windows, in a run of their own that starts from the operating point at the first
    code. A one-LSB step settles within PAIR_SETTLE, but after the 32-code step into the next
    pair the drift still bent by 31 ppm within the pair at ff after 18 ns, so the first window
    of each later pair waits STEP_SETTLE. Note that the first window, which gives
    f_band0_mhz, comes 30 ns after the start, and the ring there runs about 0.3 % faster than
    700 ns into a run."""
    windows = []
    for index, fine in enumerate(PAIR_SEQUENCE):
        if index == 0:
            settle = START_SETTLE
        elif index % 4 == 0:
            settle = STEP_SETTLE
        else:
            settle = PAIR_SETTLE
        windows.append((0, fine, settle * stretch, PAIR_PERIODS * band0_period))
    return windows


def ends_plan(stretch):
    """Band 31 at fine 0 and band 0 at fine 1023, the two ends of the coarse range, each as a
    run of its own from the operating point. After a step between them the filtered header
    moved the second by 1 to 2 % for longer than the run."""
    return [[(LAST_BAND, 0, START_SETTLE * stretch, table_window(LAST_BAND, 0, stretch))],
            [(0, LAST_FINE, START_SETTLE * stretch, table_window(0, LAST_FINE, stretch))]]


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
    """Cut a pair's window to whole divider cycles of the ring.

    The divider copy loads the ring in a pattern that repeats every DIVIDE_RATIO periods and
    moves single periods by about 0.1 %, so a window holding a part of that pattern misreads
    the mean period by tens of ppm. The window is trimmed to k divider cycles plus half a
    period and slid by a fraction of a period until it holds exactly one edge more than
    periods.
    """
    start, stop, band, fine = row.split()
    start, stop = float(start), float(stop)
    found = bench.figures_in(bench.measure("period", wave, "v(clk_out)", "--from", start, "--to", stop))
    period = 1e-6 / bench.need(found, "freq_mhz")
    cycles = DIVIDE_RATIO * int((stop - start - 1.25 * period) / (DIVIDE_RATIO * period))
    if cycles == 0:
        bench.fail("band %s fine %s: window too short for one divider cycle" % (band, fine))

    for shift in (0.0, 0.5, 0.25, 0.75):
        begin = start + shift * period
        end = begin + (cycles + 0.5) * period
        found = bench.figures_in(bench.measure("period", wave, "v(clk_out)", "--from", begin, "--to", end))
        if bench.need(found, "edges") == cycles + 1:
            return "%.6e %.6e %s %s" % (begin, end, band, fine)
    bench.fail("band %s fine %s: no window with %d whole periods" % (band, fine, cycles))


def pair_step(first, second, third, fourth):
    """LSB and leftover drift, both in ppm, of windows read as codes A, B, B, A.

    With a linear drift of d a window, the windows read A, B + d, B + 2d and A + 3d, so
    half the sum of the inner pair less the outer pair is B - A exactly. What is left of
    the drift after that, the curvature, is the inner difference less a third of the outer.
    """
    mean = (first + second + third + fourth) / 4
    step = (second + third - first - fourth) / 2
    curvature = (third - second) - (fourth - first) / 3
    return 1e6 * abs(step) / mean, 1e6 * abs(curvature) / mean


# DECK
def write_deck(environment, workdir, supply, steps, stop, name="dco", models=None,
               time_step=TIME_STEP):
    deck = workdir / (name + ".sp")
    deck.write_text("""Buttress-Gear DCO tuning curves through the code line drivers
%s
.options method=trap reltol=%g klu
vdd vdd 0 %g
vref ref_in 0 0
%s
%s
%s

.control
set num_threads=1
save v(clk_out) v(xcore.pbias)
tran %g %.6e
let points = length(time)
echo "time_points = $&points"
meas tran pbias_start find v(xcore.pbias) at=0
meas tran pbias_stop find v(xcore.pbias) at=%.6e
set wr_singlescale
set wr_vecnames
wrdata %s_wave.txt v(clk_out)
.endc
.end
""" % (bench.header(environment, models, bench.write_ring_core(workdir)), RELATIVE_TOLERANCE, supply,
       bench.line_sources(steps, supply), bench.core_instance("ring_core"), bench.RING_PUSH,
       time_step, stop,
       stop - 1e-9, name))
    return deck


def check_bias(log, supply):
    """The beta multiplier also balances at zero current, with pbias at vdd. The operating
    point must have found the biased state, and pbias must hold through the run."""
    start = bench.need(log, "pbias_start")
    if supply - start < BIAS_MINIMUM_VSG:
        bench.fail("pbias starts at %.3f V, so the bias found its zero-current state" % start)
    drift = abs(bench.need(log, "pbias_stop") - start)
    if drift > BIAS_DRIFT_LIMIT:
        bench.fail("pbias moved %.1f mV during the run, so the bias was not settled" % (drift * 1e3))


# BAND ENDS
def band_ends(environment, workdir, temperature, supply, models=None):
    """Band 31 at fine 0 and band 0 at fine 1023 in MHz, and the runs' CPU seconds."""
    found = []
    seconds = 0.0
    for windows in ends_plan(slowdown(environment, temperature)):
        band, fine = windows[0][:2]
        name = "ends_%g_%g_%d" % (temperature, supply, band)
        steps, rows, stop = timeline(windows)
        deck = write_deck(environment, workdir, supply, steps, stop, name, models, ENDS_TIME_STEP)
        log, run_seconds = bench.run_ngspice(deck, workdir)
        check_bias(log, supply)
        seconds += run_seconds
        schedule = workdir / (name + "_schedule.txt")
        schedule.write_text("\n".join(rows) + "\n")
        found += bench.window_frequencies(workdir / (name + "_wave.txt"), schedule, 1)
    return found[0], found[1], seconds


def own_temperature(environment):
    return PROCESS_TEMPERATURE.get(environment.get("SIGNOFF_PROCESS", "").lower())


def shifted(row, offset):
    start, stop, band, fine = row.split()
    return "%.6e %.6e %s %s" % (float(start) + offset, float(stop) + offset, band, fine)


def joined_wave(first, second, offset, path):
    """One wave of two runs, the second shifted by offset, for bg_measure's single wave."""
    lines = first.read_text().splitlines()
    for line in second.read_text().splitlines()[1:]:
        time, value = line.split()
        lines.append(" %.12e  %s" % (float(time) + offset, value))
    path.write_text("\n".join(lines) + "\n")


# TUNING TABLE
def tuning_table(environment, workdir, supply):
    stretch = slowdown(environment)

    # BAND SWEEP
    steps, rows, band_stop = timeline(plan(stretch))
    deck = write_deck(environment, workdir, supply, steps, band_stop, "dco_bands",
                      time_step=BAND_TIME_STEP)
    log, seconds = bench.run_ngspice(deck, workdir)
    check_bias(log, supply)
    points = bench.need(log, "time_points")

    # PAIRS
    # The pair windows are sized from band 0 at fine 0 in the sweep, because a corner with
    # its passives against its transistors (ff with high caps) runs far slower than the
    # estimate and left a window without a whole divider cycle.
    first = workdir / "dco_first.txt"
    first.write_text(rows[0] + "\n")
    band0_period = 1e-6 / bench.window_frequencies(workdir / "dco_bands_wave.txt", first, 1)[0]
    steps, pair_rows, pair_stop = timeline(pair_plan(stretch, band0_period))
    deck = write_deck(environment, workdir, supply, steps, pair_stop, "dco_lsb")
    log, pair_seconds = bench.run_ngspice(deck, workdir)
    check_bias(log, supply)
    seconds += pair_seconds
    points += bench.need(log, "time_points")

    # The pair run is placed 10 ns after the end of the band sweep.
    offset = band_stop + 10e-9
    wave = workdir / "dco_wave.txt"
    joined_wave(workdir / "dco_bands_wave.txt", workdir / "dco_lsb_wave.txt", offset, wave)
    rows += [shifted(row, offset) for row in pair_rows]

    pairs = len(PAIR_SEQUENCE)
    trimmed = [whole_periods(wave, row) for row in rows[-pairs:]]
    pair_schedule = workdir / "dco_pairs.txt"
    pair_schedule.write_text("\n".join(trimmed) + "\n")
    frequencies = bench.window_frequencies(wave, pair_schedule, pairs)

    # SETTLING CHECK
    # A drift that bends within a pair's windows is not cancelled, and reads into the LSB.
    steps = [pair_step(*frequencies[index:index + 4]) for index in range(0, pairs, 4)]
    fine_lsb = max(step for step, curvature in steps)
    curvature = max(curvature for step, curvature in steps)
    if curvature > PAIR_CURVATURE_LIMIT:
        bench.fail("a pair's drift bent by %.0f ppm, so the ring was not settled" % curvature)

    # The table keeps the first window of each code for the other figures.
    rows[-pairs:] = [row for index, row in enumerate(trimmed) if index % 4 in (0, 1)]
    schedule = workdir / "dco_schedule.txt"
    schedule.write_text("\n".join(rows) + "\n")
    result = bench.measure("dco", wave, "v(clk_out)", schedule)
    (workdir / "dco_table.txt").write_text(result)
    figures = bench.figures_in(result)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "fine_range_ratio", "f_band0_mhz",
                 "f_band31_mhz"):
        print("%s = %.4f" % (name, bench.need(figures, name)))
    print("fine_lsb_ppm = %.2f" % fine_lsb)
    print("pair_curvature_ppm = %.2f" % curvature)
    print("cpu_s = %.1f" % seconds)
    print("time_points = %d" % points)


def main():
    environment, workdir, supply = bench.bench_environment()
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))

    # The rows held away from a corner's own temperature (band_high_cold, band_low_hot)
    # read only the two ends of the coarse range, so those runs skip the table.
    if own_temperature(environment) in (None, temperature):
        tuning_table(environment, workdir, supply)
        return 0
    fmin, fmax, seconds = band_ends(environment, workdir, temperature, supply)
    print("fmin_mhz = %.4f" % fmin)
    print("fmax_mhz = %.4f" % fmax)
    print("cpu_s = %.1f" % seconds)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

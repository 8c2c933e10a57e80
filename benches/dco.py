#!/usr/bin/env python3
import sys

import pll_bench as bench

TIME_STEP = 25e-12
# Bias and ring are enabled at the operating point. An .ic pushing a stage apart stops the
# operating point from converging at ss, so the ring starts from the state the operating
# point leaves and settles over about 30 ns.
START_SETTLE = 30e-9
BAND_SETTLE = 2.5e-9
CODE_SETTLE = 20e-9
STEP_SETTLE = 30e-9              # after a step of half the fine range
WINDOW_PERIODS = 3.2             # bg_measure needs three rising edges
PAIR_PERIODS = 23                # one divider cycle and room to slide
BIAS_DRIFT_LIMIT = 0.01          # V on pbias over the whole run
BIAS_MINIMUM_VSG = 0.5           # V, below which the bias carries no current

LAST_BAND = 31
LAST_FINE = 1023
PAIR_CODES = [512, 511, 480, 479]  # major and minor carry
DIVIDE_RATIO = 20                # sel0 low, sel1 high

# PERIOD ESTIMATE
# Table windows and settling times are sized from an estimate of the ring period, fitted
# at tt and stretched for the corner, so that the slow bands get their three edges
# without making every window as long as the slowest one. A corner slower than the estimate
# fails in bg_measure with too few edges rather than giving a wrong figure.
BAND0_PERIOD = 1.04e-9
PERIOD_PER_BAND = 0.065
FINE_SPEEDUP = 0.08              # at fine 1023, against fine 0
PROCESS_SLOWDOWN = {"tt": 1.0, "ss": 1.3, "ff": 0.9}
PROCESS_TEMPERATURE = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
COLD_SLOWDOWN = 0.0025           # per degree below the corner's own temperature


def slowdown(environment):
    process = environment.get("SIGNOFF_PROCESS", "").lower()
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
    """Windows as (band, fine, settle, length), in the order they are simulated.

    The DAC output mirror settles slowly after a large code step, most of all at low codes,
    so the fine code changes as seldom as possible. Fine 0 is swept over every band from
    the operating point, fine 1023 back down, and the adjacent-code pairs close the run
    at mid-code, where the mirror is fastest.
    """
    windows = [(0, 0, START_SETTLE * stretch, table_window(0, 0, stretch))]
    for band in range(1, LAST_BAND + 1):
        windows.append((band, 0, BAND_SETTLE * stretch, table_window(band, 0, stretch)))
    for fine in (512, LAST_FINE):
        windows.append((LAST_BAND, fine, CODE_SETTLE * stretch, table_window(LAST_BAND, fine, stretch)))
    for band in range(LAST_BAND - 1, -1, -1):
        windows.append((band, LAST_FINE, BAND_SETTLE * stretch, table_window(band, LAST_FINE, stretch)))
    for index, fine in enumerate(PAIR_CODES):
        settle = STEP_SETTLE if index == 0 else CODE_SETTLE
        windows.append((0, fine, settle * stretch, PAIR_PERIODS * period_estimate(0, fine, stretch)))
    return windows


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


# DECK
def write_deck(environment, workdir, supply, steps, stop):
    deck = workdir / "dco.sp"
    deck.write_text("""Buttress-Gear DCO tuning curves through the code line drivers
%s
.options method=trap
vdd vdd 0 %g
vref ref_in 0 0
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
wrdata dco_wave.txt v(clk_out)
.endc
.end
""" % (bench.header(environment), supply, bench.line_sources(steps, supply),
       bench.core_instance(), TIME_STEP, stop, stop - 1e-9))
    return deck


def main():
    environment, workdir, supply = bench.bench_environment()
    steps, rows, stop = timeline(plan(slowdown(environment)))
    deck = write_deck(environment, workdir, supply, steps, stop)
    log, seconds = bench.run_ngspice(deck, workdir)

    # BIAS CHECK
    # The beta multiplier also balances at zero current, with pbias at vdd. The operating
    # point must have found the biased state, and pbias must hold through the run.
    start = bench.need(log, "pbias_start")
    if supply - start < BIAS_MINIMUM_VSG:
        bench.fail("pbias starts at %.3f V, so the bias found its zero-current state" % start)
    drift = abs(bench.need(log, "pbias_stop") - start)
    if drift > BIAS_DRIFT_LIMIT:
        bench.fail("pbias moved %.1f mV during the run, so the bias was not settled" % (drift * 1e3))

    wave = workdir / "dco_wave.txt"
    pairs = len(PAIR_CODES)
    rows[-pairs:] = [whole_periods(wave, row) for row in rows[-pairs:]]
    schedule = workdir / "dco_schedule.txt"
    schedule.write_text("\n".join(rows) + "\n")
    result = bench.measure("dco", wave, "v(clk_out)", schedule)
    (workdir / "dco_table.txt").write_text(result)
    figures = bench.figures_in(result)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "fine_lsb_ppm", "fine_range_ratio",
                 "f_band0_mhz", "f_band31_mhz"):
        print("%s = %.4f" % (name, bench.need(figures, name)))
    print("cpu_s = %.1f" % seconds)
    print("time_points = %d" % bench.need(log, "time_points"))
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

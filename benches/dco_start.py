#!/usr/bin/env python3
import sys

import pll_bench as bench

RELEASE = 2e-9                   # bias and ring enables rise together
START_LIMIT = 2e-6               # no start by then is a failure
RUN_ON = 80e-9                   # kept running after the first swing, to count edges
COUNTED = 60e-9                  # the last part of it, where edges are counted
TIME_STEP = 1e-9                 # the stalled ring needs no finer step, and an edge cuts it
SWING = 0.3                      # V between r0p and r0n that marks a start
MINIMUM_MHZ = 50.0               # the bias may still be rising, so this only tells running from stalled

# The start from the latched state is weakest at the lowest ring current and the largest
# bank, so the ring starts in band 31 at fine 0.
BAND = 31
FINE = 0


def write_deck(environment, workdir, supply):
    deck = workdir / "start.sp"
    windows = [(0.0, BAND, FINE, 0, 0), (RELEASE, BAND, FINE, 1, 1)]
    deck.write_text("""Buttress-Gear DCO start from the latched state
%s
.options method=trap
vdd vdd 0 %g
vref ref_in 0 0
%s
%s
bswing swing 0 v=v(xcore.r0p)-v(xcore.r0n)

.control
set num_threads=1
save v(clk_out) v(xcore.prescaled) v(xcore.r0p) v(xcore.r0n) v(swing)
stop when v(swing) > %g
tran %g %g
let swing_time = time[length(time) - 1]
echo "swing_time = $&swing_time"
let run_on = swing_time + %g
delete all
stop when time > $&run_on
resume
meas tran first_rise when v(clk_out)=%g rise=1 from=%g
let points = length(time)
echo "time_points = $&points"
set wr_singlescale
set wr_vecnames
wrdata start_wave.txt v(clk_out) v(xcore.prescaled)
.endc
.end
""" % (bench.header(environment), supply,
       bench.line_sources(windows, supply), bench.core_instance(), SWING, TIME_STEP, RELEASE + START_LIMIT, RUN_ON,
       supply / 2, RELEASE))
    return deck


def main():
    environment, workdir, supply = bench.bench_environment()
    deck = write_deck(environment, workdir, supply)
    log, seconds = bench.run_ngspice(deck, workdir)
    swing = bench.need(log, "swing_time")
    if swing >= RELEASE + START_LIMIT:
        bench.fail("no swing of %g V on r0p and r0n within %g us of the enables" % (SWING, START_LIMIT * 1e6))

    # The ring counts as started when clk_out keeps toggling to the end of the run.
    wave = workdir / "start_wave.txt"
    found = bench.figures_in(bench.measure("period", wave, "v(clk_out)",
                                           "--from", swing + RUN_ON - COUNTED))
    frequency = bench.need(found, "freq_mhz")
    if frequency < MINIMUM_MHZ:
        bench.fail("clk_out runs at %.1f MHz after the start" % frequency)

    # The prescaler wakes with the ring and must halve it.
    ratio = bench.figures_in(bench.measure("ratio", wave, "v(clk_out)", "v(xcore.prescaled)",
                                           "--from", swing + RUN_ON - COUNTED))
    if abs(bench.need(ratio, "ratio") - 2.0) > 0.01:
        bench.fail("the prescaler divides by %.3f after the start" % ratio["ratio"])
    print("start_ns = %.2f" % ((bench.need(log, "first_rise") - RELEASE) * 1e9))
    print("start_freq_mhz = %.3f" % frequency)
    print("cpu_s = %.1f" % seconds)
    print("time_points = %d" % bench.need(log, "time_points"))
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

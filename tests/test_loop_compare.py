#!/usr/bin/env python3
import math
import tempfile
from pathlib import Path

from checks import check, finish
import loop_compare
import pll_bench

NS = 1e-9
PS = 1e-12


def fails(function, *arguments):
    try:
        function(*arguments)
    except pll_bench.BenchError:
        return True
    return False


def ramp(times, levels):
    return list(zip(times, levels))


# CROSSINGS
rows = ramp([0, 1, 2, 3, 4], [0.0, 1.0, 0.0, 1.0, 0.0])
check(loop_compare.crossings(rows, 0.25) == [0.25, 2.25], "rising crossings interpolated")
check(loop_compare.crossings(rows, 0.25, rising=False) == [1.75, 3.75], "falling crossings")
check(loop_compare.crossings([], 0.5) == [], "no rows, no crossings")

# STEP DELAY
# Edges at 1250 ps, then 1228 ps (or 1272 ps) once the step arrives 1.4 ns after a switch at
# 80 ns, each edge where the phase reaches a whole cycle.
for period_after, name in ((1228e-12, "faster"), (1272e-12, "slower")):
    switch, delay = 80 * NS, 1.4 * NS
    arrival = switch + delay
    cycles = arrival / 1250e-12
    edges = [index * 1250e-12 if index <= cycles else arrival + (index - cycles) * period_after
             for index in range(150)]
    value = loop_compare.step_delay(edges, switch, 50 * NS, (40 * NS, 95 * NS))
    check(abs(value - delay) < 1 * PS, "%s step delay %.4f ns, 1.4 expected" % (name, value / NS))
check(fails(loop_compare.step_delay, [i * 1250e-12 for i in range(144)], 80 * NS, 50 * NS,
            (40 * NS, 95 * NS)), "a step that does not move the period fails")
check(fails(loop_compare.step_delay, [i * 1250e-12 for i in range(70)], 80 * NS, 50 * NS,
            (40 * NS, 95 * NS)), "no edges after the step fails")

# CODE CHANGES AND LATENCY
# Steady 454 until 12.5 ns + 0.45 ns, then a 100 ps ramp down to 373, and up to 489 a cycle later.
trace = [(t * 10 * PS, 454.0) for t in range(1290)]
trace += [(12.9 * NS + step * 20 * PS, 454.0 - 81.0 * step / 5) for step in range(1, 6)]
trace += [(13.0 * NS + t * 10 * PS, 373.0) for t in range(1, 2490)]
trace += [(37.9 * NS + step * 20 * PS, 373.0 + 116.0 * step / 5) for step in range(1, 6)]
trace += [(38.0 * NS + t * 10 * PS, 489.0) for t in range(1, 200)]
trace.sort()
changes = loop_compare.code_changes(trace)
check(len(changes) == 2, "two code changes (%d)" % len(changes))
check(abs(changes[0][0] - 12.95 * NS) < 1 * PS and changes[0][1:] == (454.0, 373.0),
      "falling code change at its midpoint (%.4f ns)" % (changes[0][0] / NS))
check(abs(changes[1][0] - 37.95 * NS) < 1 * PS and changes[1][2] == 489.0, "rising code change")
latency, count = loop_compare.code_latency([0.0, 25 * NS], changes, 0.0, 25 * NS)
check(abs(latency - 0.45 * NS) < 1 * PS and count == 2, "latency from the falling edge (%.3f ns)"
      % (latency / NS))
check(fails(loop_compare.code_latency, [0.0, 25 * NS], changes, 40 * NS, 25 * NS),
      "no code change after the release fails")
check(fails(loop_compare.code_latency, [13.5 * NS], changes, 0.0, 25 * NS),
      "a change before every reference edge fails")
check(fails(loop_compare.code_latency, [5 * NS, 30 * NS], changes, 0.0, 25 * NS),
      "a change before the falling edge fails")

# DIVIDER DELAY
# Ring rises every 1.25 ns, the prescaler falls 150 ps after every other one, fb 300 ps later.
ring = [index * 1.25 * NS for index in range(200)]
prescaled = [ring[index] + 150 * PS for index in range(1, 200, 2)]
fb = [prescaled[index] + 300 * PS for index in range(9, 100, 10)]
delay, spread = loop_compare.divider_delay(fb, prescaled, ring, 0.0)
check(abs(delay - 450 * PS) < 1e-3 * PS and spread < 1e-3 * PS,
      "divider delay through the prescaler (%.1f ps)" % (delay / PS))
check(fails(loop_compare.divider_delay, fb, [], ring, 0.0), "no prescaler edge fails")
check(fails(loop_compare.divider_delay, fb, prescaled, ring, 1.0),
      "no fb edge after the release fails")

# DUTY AND EDGE
check(abs(loop_compare.duty([0, 10, 20], [4, 14]) - 0.4) < 1e-12, "duty 40 %")
check(fails(loop_compare.duty, [0], [4]), "one edge gives no duty")
check(abs(loop_compare.edge_time([1.0, 11.0], [1.06, 11.08]) - 0.07) < 1e-12, "median edge time")

# DETECTOR OFFSET
decisions = [(-437.7, 1), (-41.6, 1), (85.9, -1), (21.8, -1), (-131.8, 1)]
offset, gap = loop_compare.detector_offset(decisions)
check(abs(offset + 9.9) < 1e-9 and abs(gap - 63.4) < 1e-9,
      "offset -9.9 ps, gap 63.4 ps (%.2f, %.2f)" % (offset, gap))
offset_reversed, _ = loop_compare.detector_offset(list(reversed(decisions)))
check(offset_reversed == offset, "offset in either order")
check(fails(loop_compare.detector_offset, [(-40.0, 1), (-50.0, -1)]),
      "an early decision above a late one fails")
check(fails(loop_compare.detector_offset, [(-40.0, 1), (-30.0, 1)]), "no late decision fails")
with tempfile.TemporaryDirectory() as folder:
    trace_file = Path(folder) / "corrections.csv"
    trace_file.write_text("cycle,early,phase_ps\n0,1,-40.5\n1,-1,60.0\n")
    check(loop_compare.read_decisions(trace_file) == [(-40.5, 1), (60.0, -1)], "decisions read")
    trace_file.write_text("cycle,early,phase_ps\n0,1\n")
    check(fails(loop_compare.read_decisions, trace_file), "a short row fails")
    trace_file.write_text("cycle,phase_ps\n0,-40.5\n")
    check(fails(loop_compare.read_decisions, trace_file), "a trace without decisions fails")

# BAND TABLE
# 1/f = 1/1000 MHz + band / 40,000 MHz is reproduced in every band
tuned = {band: 1 / (1 / 1000.0 + band / 40000.0) for band in (0, 16, 31)}
table = loop_compare.band_table(tuned)
check(len(table) == 32 and all(abs(table[band] - 1 / (1 / 1000.0 + band / 40000.0)) < 1e-9
                               for band in range(32)), "band table from three bands")
check(table[0] > table[31], "band 0 is the fastest")
check(fails(loop_compare.band_table, {0: 1000.0, 31: 400.0}), "two bands fail")

# FINE RATIOS
codes, ratios = loop_compare.fine_ratios({0: 760.0, 512: 800.0, 1023: 840.0})
check(codes == [0, 512, 1023] and abs(ratios[0] - 0.95) < 1e-12 and ratios[1] == 1.0,
      "ratios to code 512")
check(fails(loop_compare.fine_ratios, {0: 760.0, 1023: 840.0}), "a curve without 512 fails")
check(fails(loop_compare.fine_ratios, {0: 760.0, 512: 800.0, 700: 790.0, 1023: 840.0}),
      "a falling curve fails")

# PLANT TEXT
values = {key: 1.0 for key in loop_compare.PLANT_KEYS}
values.update({"corner": "tt", "fine_codes": [0, 512, 1023], "detector_offset_ps": -9.9})
text = loop_compare.plant_text(values, ["generated by a test"])
lines = text.splitlines()
check(lines[0] == "# generated by a test" and "corner = tt" in lines, "plant text")
check("fine_codes = 0 512 1023" in lines and "detector_offset_ps = -9.9" in lines, "plant values")
check(len(lines) == 1 + len(loop_compare.PLANT_KEYS), "one line a key")
missing = dict(values)
del missing["tail_fraction"]
check(fails(loop_compare.plant_text, missing, []), "a missing key fails")
check(fails(loop_compare.plant_text, dict(values, extra=1.0), []), "an unknown key fails")
check(fails(loop_compare.plant_text, dict(values, tail_fraction=math.nan), []), "a NaN fails")

# MODEL OUTPUT
output = ("# seed 1\n# time_ns phase_ps at each reference edge after the release\n# -40.500 75.8\n"
          "# -15.500 70.8\n# 10.000 -434.2\nsettle_ns = 78.5\nundershoot_ps = 203.1\n"
          "baseline_ps = 78.4\nstep_ps = -513.6\nstate_integral_lsb = 453.5\n")
check(loop_compare.model_decisions_before(output) == 2, "two decisions before the step")
check(fails(loop_compare.model_decisions_before, "settle_ns = 1\n"), "no phase trace fails")
figures = loop_compare.model_figures(output)
check(figures["settle_ns"] == 78.5 and figures["undershoot_ps"] == 203.1, "model figures")
check(fails(loop_compare.model_figures, output.replace("undershoot_ps", "overshoot")),
      "a missing undershoot fails")
check(fails(loop_compare.model_figures, output.replace("78.5", "slow")),
      "a garbled settling time fails")

# ERRORS
check(abs(loop_compare.error_pct(72.0, 80.0) - 10.0) < 1e-12, "10 % under")
check(abs(loop_compare.error_pct(88.0, 80.0) - 10.0) < 1e-12, "10 % over")
check(abs(loop_compare.error_pct(-100.0, 200.0) - 150.0) < 1e-12, "a swapped sign is 150 %")
check(abs(loop_compare.error_pct(160.0, 80.0) - 100.0) < 1e-12, "twice is 100 %")
check(fails(loop_compare.error_pct, 1.0, 0.0), "a zero transistor figure fails")
check(fails(loop_compare.error_pct, math.nan, 80.0), "a NaN fails")

finish()

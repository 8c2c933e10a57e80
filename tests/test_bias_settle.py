#!/usr/bin/env python3
import math
import tempfile
from pathlib import Path

from checks import check, finish
import bias
import pll_bench


def fails(action):
    try:
        action()
    except pll_bench.BenchError:
        return True
    return False


# WINDOW MEANS
# A ramp averages to its value at the window centre, and a square wave to its mean.
times = [index * 1e-9 for index in range(101)]
ramp = [time * 1e6 for time in times]
means = bias.window_means(times, ramp, 0.0, 100e-9, 20e-9)
check(len(means) == 5, "five windows (%d)" % len(means))
check(all(abs(value - centre * 1e6) < 1e-9 for centre, value in means), "ramp reads its centre")
square_times = []
square = []
for index in range(200):
    square_times += [index * 1e-9, (index + 1) * 1e-9 - 1e-15]
    square += [3.0, 3.0] if index % 2 else [1.0, 1.0]
means = bias.window_means(square_times, square, 10e-9, 190e-9, 20e-9)
check(all(abs(value - 2.0) < 1e-3 for _, value in means), "square wave reads its mean")
check(fails(lambda: bias.window_means(times, ramp, 50e-9, 150e-9, 20e-9)),
      "a window past the waveform fails")
check(fails(lambda: bias.window_means(times, ramp, 50e-9, 100.1e-9, 50.1e-9)),
      "a window 0.1 ns past the waveform fails")

# A final window found by subtraction from the stop time ends a rounding error past the last
# point (3.4 us less 0.6 us, plus 0.6 us), and still covers it.
tail_times = [index * 0.1e-6 for index in range(35)]
tail = bias.window_means(tail_times, [1.0] * 35, 3.4e-6 - 0.6e-6, 3.4e-6, 0.6e-6)
check(len(tail) == 1 and abs(tail[0][1] - 1.0) < 1e-12, "final window at the stop time")

# SETTLING
# 1 - exp(-t / tau) is within 2 % from tau ln 50 on, and within 4 % from tau ln 25.
tau = 1e-6
series = [(index * 50e-9 + 25e-9, 10.0 * (1 - math.exp(-(index * 50e-9 + 25e-9) / tau)))
          for index in range(200)]
time, final = bias.settling_time(series, 0.02, 9e-6)
check(abs(time - tau * math.log(50)) < 50e-9, "2 %% of an exponential (%.0f ns)" % (time * 1e9))
time, _ = bias.settling_time(series, 0.04, 9e-6)
check(abs(time - tau * math.log(25)) < 50e-9, "4 %% of an exponential (%.0f ns)" % (time * 1e9))
check(abs(final - 10.0) < 0.01, "final value (%.4f)" % final)

# Overshoot from above settles at the same time as the mirror image from below.
above = [(time, 20.0 - value) for time, value in series]
check(abs(bias.settling_time(above, 0.02, 9e-6)[0] - bias.settling_time(series, 0.02, 9e-6)[0])
      < 1e-12, "falling and rising exponentials agree")

# A late excursion, larger in the second half than the first, sets the time.
bumped = [(time, value * (1.05 if 3e-6 < time < 3.1e-6 else 1.0)) for time, value in series]
bumped = [(time, value * (1.03 if 6e-6 < time < 6.1e-6 else 1.0)) for time, value in bumped]
check(abs(bias.settling_time(bumped, 0.02, 9e-6)[0] - 6.075e-6) < 1e-9, "last excursion counts")
check(fails(lambda: bias.settling_time(series[:10], 0.02, 9e-6)), "no final part fails")

# A tail still moving through the final part fails, rising or falling.
check(fails(lambda: bias.settling_time(series[:80], 0.002, 3e-6)), "rising tail in the final part")
check(fails(lambda: bias.settling_time(above[:80], 0.002, 3e-6)), "falling tail in the final part")
check(not fails(lambda: bias.settling_time(series, 0.002, 9e-6)), "a settled final part passes")
check(fails(lambda: bias.settling_time([(time, 0.0) for time, _ in series], 0.02, 9e-6)),
      "a zero final fails")

# EDGES AND FREQUENCY
# A 500 MHz square wave from 1 us on reads 500 MHz, and zero before it starts.
edge_times = []
edge_values = []
for index in range(2000):
    time = index * 1e-9
    edge_times += [time, time + 0.1e-9]
    level = 1.8 if (index % 2 and time >= 1e-6) else 0.0
    edge_values += [edge_values[-1] if edge_values else 0.0, level]
edges = bias.rising_edges(edge_times, edge_values, 0.9)
check(abs(edges[0] - 1.00105e-6) < 1e-12, "first edge at its crossing (%.5g)" % edges[0])
series = bias.window_frequencies(edges, 0.0, 2e-6, 50e-9)
check(series[0][1] == 0.0, "stalled ring reads zero")
check(abs(series[-1][1] - 500e6) < 1e3, "500 MHz (%.1f MHz)" % (series[-1][1] / 1e6))

# WAVE FILE
with tempfile.TemporaryDirectory() as folder:
    path = Path(folder) / "wave.txt"
    path.write_text("time v(clk_out) header_current\n0 0 1\n1e-9 1.8 2\n")
    columns = bias.read_columns(path, ["header_current"])
    check(columns == [[0.0, 1e-9], [1.0, 2.0]], "columns by name")
    check(fails(lambda: bias.read_columns(path, ["unit_current"])), "a missing column fails")
    path.write_text("time v(clk_out) header_current\n0 0 1\n1e-9 1.8\n")
    check(fails(lambda: bias.read_columns(path, ["header_current"])), "a short line fails")

finish()

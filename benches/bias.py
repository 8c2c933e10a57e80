#!/usr/bin/env python3
import sys

import pll_bench as bench

RELEASE = 2e-9                   # bias and ring enables rise together
STOP = 3.4e-6                    # a ring still outside its band after 2.8 us fails the run
TIME_STEP = 1e-9                 # edges cut the step, the stalled ring needs no finer one

# A 200 ps step scatters the 50 ns frequency windows by about 0.2 %, the whole band, and
# trips the drift check at tt. At 100 ps the scatter is near 0.04 %.
MAX_STEP = 100e-12

WINDOW = 50e-9                   # averaging window of current and frequency
FINAL = 0.6e-6                   # the last part of the run, taken as final
CURRENT_BAND = 0.02
FREQUENCY_BAND = 0.002
HEADER = "@m.xcore.xdco.xheader.msky130_fd_pr__pfet_01v8[id]"
UNIT = "@m.xcore.xdco.xheader_unit.msky130_fd_pr__pfet_01v8_lvt[id]"    # two pbias units
UNIT_COUNT = 2
TIMER = "@m.xcore.xdco.xtimer_source.msky130_fd_pr__pfet_01v8[id]"

# The ring starts latched in band 31 at fine 512, the slowest start at the DAC's mid code.
BAND = 31
FINE = 512


# DECK
def code_ties():
    """The enables through kit buffers, and the fixed code lines tied through 1 kohm.

    Kit buffers on the 41 fixed lines cost time at every point and change nothing that
    the bench measures.
    """
    lines = []
    for name, level in bench.code_lines(BAND, FINE).items():
        if name in ("bias_en", "ring_en"):
            continue
        lines.append("r%s %s %s 1k" % (name, name, "vdd" if level else "0"))
    lines.append("venable enable_source 0 pwl(0 0 %.4e 0 %.4e {supply})" % (RELEASE, RELEASE + 50e-12))
    for name in ("bias_en", "ring_en"):
        lines.append("x%s_driver enable_source 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2" % (name, name))
    return "\n".join(lines)


def write_deck(environment, workdir, supply):
    deck = workdir / "bias.sp"
    deck.write_text("""Buttress-Gear bias and ring current from enable
%s
.options method=trap klu
.param supply=%g
vdd vdd 0 {supply}
vref ref_in 0 0
%s
%s

.control
set num_threads=1
save v(clk_out) v(xcore.xdco.bypass) %s %s %s
tran %g %.6e 0 %g
let points = length(time)
echo "time_points = $&points"
meas tran bypass_off when v(xcore.xdco.bypass)=%g fall=1
let timer_wave = %s
meas tran timer_average avg timer_wave from=%g to=$&bypass_off
echo "timer_current = $&timer_average"
let header_current = %s
let unit_current = %s / %d
set wr_singlescale
set wr_vecnames
wrdata bias_wave.txt v(clk_out) unit_current header_current
.endc
.end
""" % (bench.header(environment, core=bench.write_ring_core(workdir)), supply,
       code_ties(), bench.core_instance("ring_core"),
       UNIT, HEADER, TIMER, TIME_STEP, STOP, MAX_STEP, supply / 2, TIMER, RELEASE, HEADER, UNIT,
       UNIT_COUNT))
    return deck


# WAVE
def read_columns(path, names):
    """Columns of a wrdata file by name; every row must be complete."""
    with open(path) as wave:
        heading = wave.readline().split()
        missing = [name for name in names if name not in heading]
        if missing:
            bench.fail("%s has no column %s" % (path, ", ".join(missing)))
        indices = [heading.index(name) for name in ["time"] + names]
        columns = [[] for _ in indices]
        for number, line in enumerate(wave, 2):
            fields = line.split()
            if len(fields) != len(heading):
                bench.fail("line %d of %s holds %d fields, not %d"
                           % (number, path, len(fields), len(heading)))
            for column, index in zip(columns, indices):
                column.append(float(fields[index]))
    if len(columns[0]) < 2:
        bench.fail("%s holds no waveform" % path)
    return columns


def window_means(times, values, start, stop, width):
    """Time average of a sampled signal over consecutive windows from start to stop."""
    means = []
    edge = start
    index = 0
    while edge + width <= stop + 1e-15:
        end = edge + width
        area = 0.0
        while index + 1 < len(times) and times[index + 1] <= edge:
            index += 1
        cursor = index
        while cursor + 1 < len(times) and times[cursor] < end:
            left = max(times[cursor], edge)
            right = min(times[cursor + 1], end)
            if right > left:
                span = times[cursor + 1] - times[cursor]
                low = values[cursor] + (values[cursor + 1] - values[cursor]) * (left - times[cursor]) / span
                high = values[cursor] + (values[cursor + 1] - values[cursor]) * (right - times[cursor]) / span
                area += 0.5 * (low + high) * (right - left)
            cursor += 1
        if times[0] > edge + 1e-15 or times[-1] < end - 1e-15:
            bench.fail("the waveform does not cover %.4g to %.4g s" % (edge, end))
        means.append((edge + width / 2, area / width))
        edge = end
    return means


def settling_time(series, band, final_start):
    """Centre of the last window outside band (relative) of the mean from final_start on.

    The series is (time, value) pairs. A series that never leaves the band settles at its
    first window. A final mean of zero fails, and so does a final part whose first and last
    quarters differ by more than half the band, because its mean is then no final value.
    """
    final_values = [value for time, value in series if time >= final_start]
    if len(final_values) < 4:
        bench.fail("fewer than four windows after %.4g s to take as final" % final_start)
    final = sum(final_values) / len(final_values)
    if final == 0:
        bench.fail("the final value is zero")
    quarter = len(final_values) // 4
    early = sum(final_values[:quarter]) / quarter
    late = sum(final_values[-quarter:]) / quarter
    if abs(late - early) > band / 2 * abs(final):
        bench.fail("still drifting by %.3g %% in the final part of the run"
                   % (100 * (late - early) / final))
    outside = [time for time, value in series if abs(value / final - 1) > band]
    if outside and outside[-1] >= final_start:
        bench.fail("still outside the band in the final part of the run")
    return (outside[-1] if outside else series[0][0]), final


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def window_frequencies(edges, start, stop, width):
    """Mean frequency over each window, from the edges that fall inside it.

    A window with fewer than three edges (the stalled ring) reads zero.
    """
    series = []
    edge = start
    while edge + width <= stop + 1e-15:
        inside = [time for time in edges if edge <= time < edge + width]
        frequency = (len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 3 else 0.0
        series.append((edge + width / 2, frequency))
        edge += width
    return series


# BENCH
def main():
    environment, workdir, supply = bench.bench_environment()
    deck = write_deck(environment, workdir, supply)
    log, seconds = bench.run_ngspice(deck, workdir)
    times, clock, unit, header = read_columns(workdir / "bias_wave.txt",
                                              ["v(clk_out)", "unit_current", "header_current"])

    # Unit and header currents
    unit_final = window_means(times, unit, STOP - FINAL, STOP, FINAL)[0][1]
    header_series = window_means(times, header, RELEASE, STOP, WINDOW)
    header_time, header_final = settling_time(header_series, CURRENT_BAND, STOP - FINAL)

    # Ring frequency
    edges = rising_edges(times, clock, supply / 2)
    if not edges:
        bench.fail("clk_out never rose after the enables")
    frequency_series = window_frequencies(edges, RELEASE, STOP, WINDOW)
    ring_time, ring_final = settling_time(frequency_series, FREQUENCY_BAND, STOP - FINAL)

    print("i_unit_p_ua = %.3f" % (abs(unit_final) * 1e6))
    print("i_header_ua = %.1f" % (abs(header_final) * 1e6))
    print("ring_final_mhz = %.3f" % (ring_final / 1e6))
    print("first_edge_ns = %.1f" % ((edges[0] - RELEASE) * 1e9))
    print("bias_settle_ns = %.0f" % ((header_time + WINDOW / 2 - RELEASE) * 1e9))
    print("ring_settle_ns = %.0f" % ((ring_time + WINDOW / 2 - RELEASE) * 1e9))
    print("bypass_ns = %.0f" % ((bench.need(log, "bypass_off") - RELEASE) * 1e9))
    print("timer_na = %.1f" % (abs(bench.need(log, "timer_current")) * 1e9))
    print("cpu_s = %.1f" % seconds)
    print("time_points = %d" % bench.need(log, "time_points"))
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

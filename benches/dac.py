#!/usr/bin/env python3
import re
import sys

import pll_bench as bench

THERMOMETER_CELLS = 31
BINARY_CELLS = 5
LAST_CODE = 1023
BASE_CODE = 512                  # cells are toggled one at a time from here

# GAIN RUN
# The ring's gain in ppm of frequency per ampere is largest where its total current is least,
# so the gain is read in the lowest quarter of the code range and applied to every step. That
# reads the steps at high codes a little large and never the other way. Code 0 itself is
# avoided, because the mirror at the offset current alone is still settling 10 ns after a step.
GAIN_BAND = 0
GAIN_CODES = (32, 288)
TIME_STEP = 25e-12
RELATIVE_TOLERANCE = 1e-3        # 5e-4 read the gain 1.1 % higher with 14 % more points (tt, one sample)
START_SETTLE = 6e-9              # the ring holds its period within 0.05 % from 6 ns at tt
STEP_SETTLE = 10e-9              # the DAC mirror after the step, within 1 %
WINDOW_PERIODS = 4
BAND0_PERIOD = 1.07e-9           # at tt, stretched for the corner as in the dco bench
PROCESS_SLOWDOWN = {"tt": 1.0, "ss": 1.3, "ff": 0.9}
CURRENT_AGREEMENT = 0.25         # cells against the ring's own DAC, both under mismatch


# CODE ARITHMETIC
def checked_cells(thermometer, binary):
    """Cell currents as floats, after checking their count and that each is positive."""
    thermometer = [float(value) for value in thermometer]
    binary = [float(value) for value in binary]
    if len(thermometer) != THERMOMETER_CELLS or len(binary) != BINARY_CELLS:
        raise ValueError("%d thermometer and %d binary cells, expected %d and %d"
                         % (len(thermometer), len(binary), THERMOMETER_CELLS, BINARY_CELLS))
    for value in thermometer + binary:
        if not value > 0:
            raise ValueError("cell current %r is not positive" % value)
    return thermometer, binary


def code_current(code, thermometer, binary):
    """DAC current above the offset cell at a code, as the decoder sets the lines."""
    total = sum(thermometer[:code >> 5])
    for bit in range(BINARY_CELLS):
        if code >> bit & 1:
            total += binary[bit]
    return total


def code_steps(thermometer, binary):
    """Current step from each code to the next, 1023 of them."""
    thermometer, binary = checked_cells(thermometer, binary)
    currents = [code_current(code, thermometer, binary) for code in range(LAST_CODE + 1)]
    return [currents[code + 1] - currents[code] for code in range(LAST_CODE)]


def span_ppm(frequencies):
    """Rise of the ring from the first code to the second, in ppm of their mean frequency."""
    if len(frequencies) != 2:
        raise ValueError("the gain needs two windows")
    low, high = (float(value) for value in frequencies)
    if not high > low > 0:
        raise ValueError("the ring did not speed up with the code (%.6g to %.6g MHz)" % (low, high))
    return 1e6 * (high - low) / ((high + low) / 2)


def ring_gain(frequencies, currents):
    """ppm of frequency per ampere, from a window at each of two codes and the DAC current
    in each."""
    if len(currents) != 2:
        raise ValueError("the gain needs two currents")
    current_step = float(currents[1]) - float(currents[0])
    if not current_step > 0:
        raise ValueError("the DAC current did not rise with the code (%.4g A)" % current_step)
    return span_ppm(frequencies) / current_step


def step_figures(steps, gain):
    """Largest, smallest and mean step in ppm, and the code each of the first two leaves."""
    if len(steps) != LAST_CODE:
        raise ValueError("%d steps, expected %d" % (len(steps), LAST_CODE))
    if not gain > 0:
        raise ValueError("ring gain %r is not positive" % gain)
    ppm = [gain * step for step in steps]
    largest = max(range(LAST_CODE), key=lambda code: ppm[code])
    smallest = min(range(LAST_CODE), key=lambda code: ppm[code])
    return ppm[largest], largest, ppm[smallest], smallest, sum(ppm) / LAST_CODE


# GAIN RUN DECK
def probed_ring_core(workdir):
    """ring_core with a zero-volt probe in the DAC output, for the ring's own DAC current."""
    path = bench.write_ring_core(workdir)
    text, count = re.subn(r"\bvring fine_dac\s*$", "dac_probe fine_dac\nvdac_probe dac_probe vring 0",
                          path.read_text(), flags=re.MULTILINE)
    if count != 1:
        bench.fail("ring_core holds %d fine_dac outputs on vring" % count)
    path.write_text(text)
    return path


def line_sources(steps, supply):
    """Kit buffers on the lines that step, as in the dco bench, and plain levels on the lines
    that hold, whose buffers would add devices to every time point and never switch."""
    levels = [bench.code_lines(*step[1:]) for step in steps]
    holding = [line for line in levels[0] if all(level[line] == levels[0][line] for level in levels)]
    kept = []
    for statement in bench.line_sources(steps, supply).splitlines():
        line = statement.split()[1].replace("_source", "")
        if line not in holding:
            kept.append(statement)
    kept += ["v%s %s 0 %g" % (line, line, levels[0][line] * supply) for line in holding]
    return "\n".join(kept)


def gain_schedule(environment):
    stretch = PROCESS_SLOWDOWN.get(environment.get("SIGNOFF_PROCESS", "").lower(), 1.5)
    window = WINDOW_PERIODS * BAND0_PERIOD * stretch
    steps = []
    rows = []
    start = 0.0
    for code, settle in zip(GAIN_CODES, (START_SETTLE, STEP_SETTLE)):
        steps.append((start, GAIN_BAND, code, 1))
        rows.append((start + settle * stretch, start + settle * stretch + window))
        start = round(rows[-1][1], 12)
    return steps, rows, start


def gain_run(environment, workdir, supply):
    steps, rows, stop = gain_schedule(environment)
    core = probed_ring_core(workdir)
    measures = []
    for index, (begin, end) in enumerate(rows):
        measures.append("meas tran current_%d avg i(v.xcore.vdac_probe) from=%.6e to=%.6e"
                        % (index, begin, end))
        measures.append("meas tran vring_%d avg v(xcore.vring) from=%.6e to=%.6e" % (index, begin, end))
        measures.append("print current_%d" % index)
        measures.append("print vring_%d" % index)
    deck = workdir / "gain.sp"
    deck.write_text("""Buttress-Gear ring gain at two fine codes
%s
.options method=trap reltol=%g klu
vdd vdd 0 %g
vref ref_in 0 0
%s
%s
%s

.control
set num_threads=1
save v(clk_out) v(xcore.vring) v(xcore.pbias) i(v.xcore.vdac_probe)
tran %g %.6e
%s
meas tran pbias_start find v(xcore.pbias) at=0
meas tran pbias_stop find v(xcore.pbias) at=%.6e
set wr_singlescale
set wr_vecnames
wrdata gain_wave.txt v(clk_out)
.endc
.end
""" % (bench.header(environment, core=core), RELATIVE_TOLERANCE, supply, line_sources(steps, supply),
       bench.core_instance("ring_core"), bench.RING_PUSH, TIME_STEP, stop, "\n".join(measures), stop - 1e-9))
    log, seconds = bench.run_ngspice(deck, workdir)

    start = bench.need(log, "pbias_start")
    if supply - start < 0.5:
        bench.fail("pbias starts at %.3f V, so the bias found its zero-current state" % start)
    if abs(bench.need(log, "pbias_stop") - start) > 0.01:
        bench.fail("pbias moved during the gain run, so the bias was not settled")

    schedule = workdir / "gain_schedule.txt"
    schedule.write_text("".join("%.4e %.4e %d %d\n" % (begin, end, GAIN_BAND, code)
                                for (begin, end), code in zip(rows, GAIN_CODES)))
    frequencies = bench.window_frequencies(workdir / "gain_wave.txt", schedule, len(rows))
    currents = [bench.need(log, "current_%d" % index) for index in range(len(rows))]
    vring = sum(bench.need(log, "vring_%d" % index) for index in range(len(rows))) / len(rows)
    return frequencies, currents, vring, seconds


# CELL CURRENT DECK
LINES = ["t%d" % index for index in range(THERMOMETER_CELLS)] + ["b%d" % bit for bit in range(BINARY_CELLS)]


def cell_run(environment, workdir, supply, vring):
    """Current of each cell into the output held at vring, from one DC sweep.

    Point 0 is the base code, and point k toggles line k - 1 alone. A sweep starts each
    point from the last solution, where an operating point would start afresh.
    """
    base = bench.code_lines(0, BASE_CODE)
    sources = []
    for index, line in enumerate(LINES):
        level = base[line] * supply
        sources.append("b%s %s 0 v = abs(v(point) - %d) < 0.5 ? %g : %g"
                       % (line, line, index + 1, supply - level, level))
    deck = workdir / "cells.sp"
    deck.write_text("""Buttress-Gear fine DAC cell currents at the ring's running point
.include %s
.include %s
vdd vdd 0 %g
ven en 0 %g
vhold iout 0 %.6f
vpoint point 0 0
%s
xbias vdd 0 en pbias nbias bias
xdac vdd 0 en pbias %s iout fine_dac
cw_pbias pbias 0 10f

.control
set num_threads=1
dc vpoint 0 %d 1
let current = i(vhold)
let points = length(current)
echo "cell_points = $&points"
%s
.endc
.end
""" % (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], supply, supply, vring,
       "\n".join(sources), " ".join(LINES), len(LINES),
       "\n".join("let current_%d = current[%d]\nprint current_%d" % (index, index, index)
                 for index in range(len(LINES) + 1))))
    log, seconds = bench.run_ngspice(deck, workdir)
    if bench.need(log, "cell_points") != len(LINES) + 1:
        bench.fail("the cell sweep has %d points, expected %d" % (bench.need(log, "cell_points"), len(LINES) + 1))

    reference = bench.need(log, "current_0")
    cells = {}
    for index, line in enumerate(LINES):
        toggled = bench.need(log, "current_%d" % (index + 1))
        cells[line] = reference - toggled if base[line] else toggled - reference
    thermometer = [cells["t%d" % index] for index in range(THERMOMETER_CELLS)]
    binary = [cells["b%d" % bit] for bit in range(BINARY_CELLS)]
    return thermometer, binary, seconds


def main():
    environment, workdir, supply = bench.bench_environment()
    frequencies, ring_currents, vring, gain_seconds = gain_run(environment, workdir, supply)
    thermometer, binary, cell_seconds = cell_run(environment, workdir, supply, vring)

    # The two decks draw their own mismatch, bias included, so the cells may run some 15 %
    # above or below the ring's own DAC. The gain is therefore taken per ampere of the cells'
    # own current between the two codes, which keeps a step's share of that span.
    cell_currents = [code_current(code, thermometer, binary) for code in GAIN_CODES]
    gain = ring_gain(frequencies, cell_currents)
    ring_own_gain = ring_gain(frequencies, ring_currents)
    if abs(gain / ring_own_gain - 1) > CURRENT_AGREEMENT:
        bench.fail("the cells give %.4g A between the gain codes and the ring's DAC %.4g A"
                   % (cell_currents[1] - cell_currents[0], ring_currents[1] - ring_currents[0]))
    largest, largest_code, smallest, smallest_code, mean = step_figures(code_steps(thermometer, binary), gain)

    print("largest_step_ppm = %.2f" % largest)
    print("largest_step_code = %d" % largest_code)
    print("smallest_step_ppm = %.2f" % smallest)
    print("smallest_step_code = %d" % smallest_code)
    print("nominal_lsb_ppm = %.2f" % mean)
    print("gain_ppm_per_ua = %.3f" % (gain * 1e-6))
    print("ring_gain_ppm_per_ua = %.3f" % (ring_own_gain * 1e-6))
    print("vring_v = %.4f" % vring)
    print("f_low_mhz = %.3f" % frequencies[0])
    print("cpu_gain_s = %.1f" % gain_seconds)
    print("cpu_cells_s = %.1f" % cell_seconds)
    print("cpu_s = %.1f" % (gain_seconds + cell_seconds))
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

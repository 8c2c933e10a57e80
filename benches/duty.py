#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import dco
import pll_bench as bench

TARGET = 800e6
AIM = 0.0025                     # a run closer than this gives the figures, inside the 0.5 % of the own row
RUN_LIMIT = 6
START_BAND = 4
MID_FINE = 512
LAST_BAND = dco.LAST_BAND
LAST_FINE = dco.LAST_FINE
# Relative frequency a code until two runs in one band give the measured gain. Near 800 MHz
# it read 0.8e-4 to 1.3e-4 over codes and samples at tt, ss and ff.
FINE_GAIN = 1.1e-4
GAIN_SPAN = 16                   # codes between two runs, below which their slope is not trusted
# First band slope, per second of band-0 period at mid-code. The slope grows with that period
# because the sign-off corners pair slow devices with the high MIM corner, and the dco bench's
# band ends give 0.071, 0.085 and 0.058 at tt, ss and ff, within 1.5 % of this line.
SLOPE_SCALE = 7.07e7
# Expected relative errors of a first and a measured gain and band slope
GAIN_SPREAD = {False: 0.25, True: 0.05}
SLOPE_SPREAD = {False: 0.1, True: 0.03}

# Every run starts from its own operating point and is read over the same window, so the
# search and the figures see the ring in the same state. The first three periods run up to
# 5 % fast and the next two up to 0.4 % (ss), and from 6 ns on the ring is within 0.05 % of
# where it is 100 ns later.
TIME_STEP = 25e-12               # 50 points a period at 800 MHz
SETTLE = 6e-9
STOP = 11.5e-9                   # three whole periods down to 727 MHz
SETTLE_LIMIT = 0.001             # between the first and last two periods


# DECK
def code_levels(band, fine):
    """Levels of the band and fine-code lines, the controller's other lines left out."""
    return [(name, level) for name, level in bench.code_lines(band, fine).items()
            if re.fullmatch(r"(band|t|b)\d+", name)]


def write_deck(environment, workdir, supply, band, fine):
    thermometer = " ".join("t%d" % line for line in range(31))
    binary = " ".join("b%d" % bit for bit in range(5))
    lines = "\n".join("v%s %s_source 0 %g\nx%s %s_source %s 0 sky130_fd_pr__res_high_po_0p35 l=0.5"
                      % (name, name, level * supply, name, name, name)
                      for name, level in code_levels(band, fine))
    deck = workdir / "duty.sp"
    deck.write_text("""Buttress-Gear DCO and output buffer at 800 MHz into 100 fF
.include %s
.include %s
* KLU is faster than Sparse on this transient, and the deck runs no .noise, which KLU breaks
.options method=trap klu

* SUPPLY
vsupply vdd 0 %g
* Stage 0 pushed apart at the operating point starts vring near its running level
.ic v(r0p)=1.2 v(r0n)=0.2

* CODE LINES
* Static levels behind about 1 kohm of poly, as the controller's flops drive them
%s

* OSCILLATOR
xbias vdd 0 vdd pbias nbias bias
xdco vdd 0 vdd pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 vdd pbias %s %s vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
xoutput vdd 0 vdd r0p r0n clk_out d2s_buffer
cload clk_out 0 100f
cw_clk_out clk_out 0 5f
xdivider_copy vdd 0 vdd r2p r2n div_in d2s_buffer
cw_div_in div_in 0 4f
xprescaler vdd 0 vdd div_in prescaled tspc_div2
cw_prescaled prescaled 0 3f

.control
set num_threads=1
set noaskquit
set wr_singlescale
save v(clk_out)
.endc
.end
""" % (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], supply, lines,
       thermometer, binary))
    return deck


# SIMULATION
class Simulator:
    """One interactive ngspice on the deck, so that every run of a sample shares one parse.

    Each group of commands ends in an echoed marker, and the output up to it is the
    group's. ngspice stays at its prompt after an error, so the output is searched.
    """

    def __init__(self, deck, workdir, supply):
        self.workdir = workdir
        self.supply = supply
        self.groups = 0
        self.log = deck.with_suffix(".log").open("w")
        self.process = subprocess.Popen(["ngspice", "-i", deck.name], cwd=workdir, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def send(self, *commands):
        self.groups += 1
        marker = "group_%d_done" % self.groups
        ended = "ngspice ended before %s, see %s" % (marker, Path(self.log.name).name)
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands + ("echo " + marker,)))
            self.process.stdin.flush()
        except BrokenPipeError:
            bench.fail(ended)
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            bench.fail(ended)
        output = "".join(output)
        if re.search(r"^\s*(Error|ERROR)\b|aborted", output, re.MULTILINE):
            bench.fail("ngspice failed before %s, see %s" % (marker, Path(self.log.name).name))
        return output

    def set_codes(self, band, fine):
        # Read the sources back, because a silent alter would repeat the old code.
        levels = code_levels(band, fine)
        output = self.send(*["alter v%s dc=%g" % (name, level * self.supply) for name, level in levels],
                           "print " + " ".join("@v%s[dc]" % name for name, _ in levels))
        found = dict(re.findall(r"^@v(\w+)\[dc\]\s*=\s*(\S+)", output, re.MULTILINE))
        for name, level in levels:
            if name not in found or abs(float(found[name]) - level * self.supply) > 1e-6:
                bench.fail("line %s did not take band %d, fine code %d" % (name, band, fine))

    def transient(self, name):
        wave = self.workdir / (name + "_wave.txt")
        if wave.exists():
            wave.unlink()
        self.send("destroy all", "tran %g %g" % (TIME_STEP, STOP), "wrdata %s v(clk_out)" % wave.name)
        if not wave.is_file():
            bench.fail("ngspice wrote no %s" % wave.name)
        return wave

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        if self.process.wait() != 0:
            bench.fail("ngspice quit with status %d" % self.process.returncode)


# READING
def read_wave(text, name):
    times, values = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            times.append(float(words[0]))
            values.append(float(words[1]))
        except ValueError:
            bench.fail("%s holds an unreadable line: %s" % (name, line.strip()[:60]))
    if not times:
        bench.fail("%s is empty" % name)
    return times, values


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def clock_reading(times, values, level, settle=SETTLE, stop=STOP):
    """Frequency and duty over an even number of whole periods from settle on, and the
    frequencies of the first and of the last two periods.

    The prescaler loads the divider copy differently on alternate periods, and neighbouring
    periods differ by up to 0.1 % (ss), so every figure spans whole pairs of periods.
    """
    if times[-1] < stop * 0.999:
        bench.fail("the wave stops at %.2f ns, before %.2f ns" % (times[-1] * 1e9, stop * 1e9))
    begin = next(index for index, time in enumerate(times) if time >= settle)
    times, values = times[begin:], values[begin:]
    rises = crossings(times, values, level, True)
    falls = crossings(times, values, level, False)
    if len(rises) < 3:
        bench.fail("clk_out gave %d whole periods from %.1f ns, fewer than 2"
                   % (max(len(rises) - 1, 0), settle * 1e9))
    first = 2 / (rises[2] - rises[0])
    last = 2 / (rises[-1] - rises[-3])
    rises = rises[:len(rises) - (len(rises) - 1) % 2]
    high = 0.0
    for start, end in zip(rises, rises[1:]):
        fall = next((time for time in falls if start < time < end), None)
        if fall is None:
            bench.fail("clk_out has no falling edge between %.4g and %.4g s" % (start, end))
        high += fall - start
    length = rises[-1] - rises[0]
    periods = len(rises) - 1
    return periods / length, 100 * high / length, periods, first, last


def check_settled(first, last):
    change = abs(last - first) / min(first, last)
    if change > SETTLE_LIMIT:
        bench.fail("the ring moved %.3f %% within the window (%.3f and %.3f MHz)"
                   % (100 * change, first / 1e6, last / 1e6))


# SEARCH
def fine_gain(runs):
    """Hz a code in the band of the last run, from the last run and the nearest earlier one
    in that band at least GAIN_SPAN codes away, or None."""
    band, fine, frequency = runs[-1]
    others = [(other_fine, other_frequency) for other_band, other_fine, other_frequency in runs[:-1]
              if other_band == band and abs(other_fine - fine) >= GAIN_SPAN]
    if not others:
        return None
    other_fine, other_frequency = others[-1]
    gain = (frequency - other_frequency) / (fine - other_fine)
    if gain <= 0:
        bench.fail("band %d: fine code %d gave %.3f MHz and code %d %.3f MHz, no rise"
                   % (band, other_fine, other_frequency / 1e6, fine, frequency / 1e6))
    return gain


def relative_gain(runs):
    """Frequency step a code over the band's mid-code frequency, from the latest band with
    two runs far enough apart, and whether it was measured."""
    for last in range(len(runs), 1, -1):
        gain = fine_gain(runs[:last])
        if gain is not None:
            band, fine, frequency = runs[last - 1]
            middle = frequency - gain * (fine - MID_FINE)
            if middle <= 0:
                bench.fail("band %d extrapolates to %.1f MHz at mid-code" % (band, middle / 1e6))
            return gain / middle, True
    return FINE_GAIN, False


def band_slope(runs, gain):
    """Period growth a band over the band-0 period, and whether it was measured.

    Runs in two bands give it from their mid-code periods, with the period linear in the
    band. Before that it is the first estimate from the band-0 period of the first run.
    """
    band, fine, frequency = runs[-1]
    period = (1 + gain * (fine - MID_FINE)) / frequency
    others = [run for run in runs[:-1] if run[0] != band]
    if not others:
        first_band, first_fine, first_frequency = runs[0]
        first_period = (1 + gain * (first_fine - MID_FINE)) / first_frequency
        if first_band == 0:
            return SLOPE_SCALE * first_period, False
        product = SLOPE_SCALE * first_band
        band0_period = (math.sqrt(1 + 4 * product * first_period) - 1) / (2 * product)
        return SLOPE_SCALE * band0_period, False

    other_band, other_fine, other_frequency = others[-1]
    ratio = period * other_frequency / (1 + gain * (other_fine - MID_FINE))
    spread = band - ratio * other_band
    if spread == 0 or (ratio - 1) / spread <= 0:
        bench.fail("band %d at fine code %d gave %.3f MHz and band %d at code %d %.3f MHz, "
                   "no band slope" % (other_band, other_fine, other_frequency / 1e6, band, fine,
                                      frequency / 1e6))
    return (ratio - 1) / spread, True


def next_codes(runs, target=TARGET):
    """Band and fine code of the next run, from the runs so far as (band, fine, Hz).

    Every band whose fine range holds the target is a candidate, and the one with the least
    expected miss wins. Staying in the band of the last run misses by the error of its gain
    times the step. A move misses by the error of the band slope times the period change,
    plus the gain error over the codes from mid-code at both ends.
    """
    band, fine, frequency = runs[-1]
    if frequency <= 0 or not 0 <= band <= LAST_BAND or not 0 <= fine <= LAST_FINE:
        bench.fail("no search from band %s, fine code %s at %s Hz" % (band, fine, frequency))
    gain, gain_measured = relative_gain(runs)
    slope, slope_measured = band_slope(runs, gain)
    gain_spread = GAIN_SPREAD[gain_measured]
    slope_spread = SLOPE_SPREAD[slope_measured]
    middle = frequency / (1 + gain * (fine - MID_FINE))

    candidates = []
    own_gain = fine_gain(runs)
    if own_gain is None:
        own_gain = gain * middle
        own_spread = gain_spread
    else:
        own_spread = GAIN_SPREAD[True]
    code = fine + (target - frequency) / own_gain
    if 0 <= code <= LAST_FINE:
        candidates.append((own_spread * abs(target / frequency - 1), band, code))
    for other in range(LAST_BAND + 1):
        if other == band:
            continue
        ratio = (1 + slope * other) / (1 + slope * band)
        code = MID_FINE + (target * ratio / middle - 1) / gain
        if 0 <= code <= LAST_FINE:
            miss = (slope_spread * abs(ratio - 1)
                    + gain_spread * gain * (abs(code - MID_FINE) + abs(fine - MID_FINE)))
            candidates.append((miss, other, code))
    if candidates:
        miss, band, code = min(candidates)
        return band, int(round(code))

    # Band 0 and band 31 are tried at the end of their fine range before giving up.
    if target > frequency:
        if (band, fine) == (0, LAST_FINE):
            bench.fail("800 MHz is out of reach: band 0 at fine code %d gives %.3f MHz"
                       % (fine, frequency / 1e6))
        return 0, LAST_FINE
    if (band, fine) == (LAST_BAND, 0):
        bench.fail("800 MHz is out of reach: band %d at fine code 0 gives %.3f MHz"
                   % (band, frequency / 1e6))
    return LAST_BAND, 0


def search(measure):
    """Runs as (band, fine, Hz) up to the first within AIM of 800 MHz, measure giving the Hz
    of a run at a band and fine code."""
    band, fine = START_BAND, MID_FINE
    runs = []
    while True:
        runs.append((band, fine, measure(band, fine)))
        if abs(runs[-1][2] - TARGET) <= AIM * TARGET:
            return runs
        if len(runs) == RUN_LIMIT:
            bench.fail("800 MHz not reached within %.2f %% in %d runs" % (100 * AIM, RUN_LIMIT))
        band, fine = next_codes(runs)


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not environment.get(name):
            bench.fail("%s is not set" % name)
    workdir = Path(environment["SIGNOFF_DIR"])
    supply = float(environment["SIGNOFF_VDD"])

    # RUNS
    deck = write_deck(environment, workdir, supply, START_BAND, MID_FINE)
    readings = []
    with Simulator(deck, workdir, supply) as simulator:
        def measure(band, fine):
            if readings:
                simulator.set_codes(band, fine)
            wave = simulator.transient("run_%d" % (len(readings) + 1))
            times, values = read_wave(wave.read_text(), wave.name)
            frequency, duty, periods, first, last = clock_reading(times, values, supply / 2)
            readings.append((frequency, duty))
            print("run %d: band %d, fine code %d: %.3f MHz, duty %.2f %% over %d periods, "
                  "first and last pair %.3f and %.3f MHz" % (len(readings), band, fine, frequency / 1e6,
                                                             duty, periods, first / 1e6, last / 1e6))
            check_settled(first, last)
            return frequency

        runs = search(measure)
        simulator.close()

    # FIGURES
    band, fine, frequency = runs[-1]
    duty = readings[-1][1]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print("duty_pct = %.4f" % duty)
    print("frequency_mhz = %.4f" % (frequency / 1e6))
    print("band_used = %d" % band)
    print("fine_used = %d" % fine)
    print("runs = %d" % len(runs))
    print("cpu_s = %.1f" % (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

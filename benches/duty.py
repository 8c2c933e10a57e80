#!/usr/bin/env python3
import hashlib
import os
import sys
from pathlib import Path

import pll_bench as bench

TARGET = 800e6
TOLERANCE = 0.0025               # aim of a run, inside the 0.5 % of the own row
RUN_LIMIT = 3                    # full runs
LAST_FINE = 1023
TIME_STEP = 25e-12               # 50 points a period at 800 MHz, as the duty timing needs
SETTLE = 50e-9
STOP = 58e-9
LEAST_PERIODS = 4

# From the operating point the ring is within 0.05 % of its settled frequency after 5 ns at
# tt, over mismatch, so a 12 ns probe sets the fine code before the one full run.
PROBE_SETTLE = 5e-9
PROBE_STOP = 12e-9
PROBE_AIM = 0.001
PROBE_LIMIT = 3

CODE_TABLE = bench.ROOT / "benches" / "duty_codes.txt"
RING_SOURCES = ("bias", "dco_core", "fine_dac", "d2s_buffer", "tspc_div2")


def ring_fingerprint():
    digest = hashlib.sha256()
    for cell in RING_SOURCES:
        digest.update((bench.ROOT / "analog" / (cell + ".spice")).read_bytes())
    return digest.hexdigest()[:16]


# CODE TABLE
def start_codes(corner):
    """Band, fine code and fine gain (Hz a code) of the corner, from the generated table.

    The table is only a starting point, but a table written for other netlists may start in
    the wrong band, so the bench refuses it rather than search from there.
    """
    if not CODE_TABLE.is_file():
        bench.fail("%s is missing; run python3 benches/duty_codes.py" % CODE_TABLE.name)
    fingerprint = None
    rows = {}
    for line in CODE_TABLE.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "ring":
            fingerprint = words[1]
        else:
            rows[words[0]] = (int(words[1]), int(words[2]), float(words[3]) * 1e6)
    if fingerprint != ring_fingerprint():
        bench.fail("%s was generated for other ring netlists; run python3 benches/duty_codes.py"
                   % CODE_TABLE.name)
    if corner not in rows:
        bench.fail("%s holds no codes for corner %s" % (CODE_TABLE.name, corner))
    return rows[corner]


# DECK
def code_levels(band, fine, supply):
    levels = []
    for bit in range(5):
        levels.append(("band%d" % bit, (band >> bit) & 1))
    for line in range(31):
        levels.append(("t%d" % line, 1 if line < fine >> 5 else 0))
    for bit in range(5):
        levels.append(("b%d" % bit, (fine >> bit) & 1))
    return "\n".join("v%s %s_source 0 %g\nx%s %s_source %s 0 sky130_fd_pr__res_high_po_0p35 l=0.5"
                     % (name, name, level * supply, name, name, name) for name, level in levels)


def write_deck(environment, workdir, supply, band, fine, name, stop):
    thermometer = " ".join("t%d" % line for line in range(31))
    binary = " ".join("b%d" % bit for bit in range(5))
    deck = workdir / (name + ".sp")
    deck.write_text("""Buttress-Gear DCO and output buffer at 800 MHz into 100 fF
.include %s
.include %s
.include %s
.options method=trap

* SUPPLY
vsupply vdd 0 %g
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
save v(clk_out)
tran %g %g
set wr_singlescale
wrdata %s_wave.txt v(clk_out)
.endc
.end
""" % (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], bench.STANDARD_CELLS,
       supply, code_levels(band, fine, supply), thermometer, binary, TIME_STEP, stop, name))
    return deck


# TIMING
def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def frequency_and_duty(wave, supply, settle=SETTLE, stop=STOP):
    """Frequency and duty of clk_out over the whole periods after the settling time."""
    times, values = [], []
    for line in wave.read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            times.append(float(words[0]))
            values.append(float(words[1]))
    if not times or times[-1] < stop * 0.999:
        bench.fail("%s stops before %.0f ns" % (wave.name, stop * 1e9))
    begin = next(index for index, time in enumerate(times) if time >= settle)
    times, values = times[begin:], values[begin:]
    rises = crossings(times, values, supply / 2, True)
    falls = crossings(times, values, supply / 2, False)
    periods = len(rises) - 1
    if periods < LEAST_PERIODS:
        bench.fail("clk_out gave %d whole periods after %.0f ns, fewer than %d"
                   % (max(periods, 0), settle * 1e9, LEAST_PERIODS))
    high = 0.0
    for start, stop in zip(rises, rises[1:]):
        fall = next((time for time in falls if start < time < stop), None)
        if fall is None:
            bench.fail("clk_out has no falling edge between %.4g and %.4g s" % (start, stop))
        high += fall - start
    length = rises[-1] - rises[0]
    return periods / length, 100 * high / length, periods


def measured_gain(history, gain):
    """Gain between the last two runs, or the one before where they share a code."""
    if len(history) < 2:
        return gain
    (last_code, last_frequency), (code, frequency) = history[-2], history[-1]
    if code == last_code or (frequency - last_frequency) / (code - last_code) <= 0:
        return gain
    return (frequency - last_frequency) / (code - last_code)


def next_code(band, fine, frequency, gain, least_step):
    """Fine code for 800 MHz from a run at fine, refusing a code outside the fine range."""
    step = round((TARGET - frequency) / gain)
    if abs(step) < least_step:
        step = least_step if frequency < TARGET else -least_step
    if not 0 <= fine + step <= LAST_FINE:
        bench.fail("800 MHz is out of reach: band %d needs fine code %d, outside 0 to %d"
                   % (band, fine + step, LAST_FINE))
    return fine + step


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not environment.get(name):
            bench.fail("%s is not set" % name)
    workdir = Path(environment["SIGNOFF_DIR"])
    supply = float(environment["SIGNOFF_VDD"])
    band, fine, gain = start_codes(environment["SIGNOFF_CORNER"])

    # PROBES
    # The fine gain falls toward code 0, so a step of 150 codes or more on the table's gain
    # can land 1 % short. Probes repeat, each stepping by the gain measured between the last
    # two, until one lands within PROBE_AIM.
    cpu = 0.0
    history = []
    for probe in range(1, PROBE_LIMIT + 1):
        deck = write_deck(environment, workdir, supply, band, fine, "probe_%d" % probe, PROBE_STOP)
        log, seconds = bench.run_ngspice(deck, workdir)
        cpu += seconds
        frequency = frequency_and_duty(workdir / (deck.stem + "_wave.txt"), supply,
                                       PROBE_SETTLE, PROBE_STOP)[0]
        print("probe %d: band %d, fine code %d: %.3f MHz" % (probe, band, fine, frequency / 1e6))
        history.append((fine, frequency))
        gain = measured_gain(history, gain)
        fine = next_code(band, fine, frequency, gain, 0)
        if abs(frequency - TARGET) <= PROBE_AIM * TARGET:
            break

    # FULL RUNS
    # A full run that misses 800 MHz by more than the aim steps the code as a probe does.
    runs = 0
    while True:
        runs += 1
        deck = write_deck(environment, workdir, supply, band, fine, "duty_%d" % runs, STOP)
        log, seconds = bench.run_ngspice(deck, workdir)
        cpu += seconds
        frequency, duty, periods = frequency_and_duty(workdir / (deck.stem + "_wave.txt"), supply)
        print("run %d: band %d, fine code %d: %.3f MHz, duty %.2f %% over %d periods"
              % (runs, band, fine, frequency / 1e6, duty, periods))
        history.append((fine, frequency))
        if abs(frequency - TARGET) <= TOLERANCE * TARGET:
            break
        if runs == RUN_LIMIT:
            bench.fail("800 MHz not reached in %d full runs in band %d" % (RUN_LIMIT, band))
        gain = measured_gain(history, gain)
        fine = next_code(band, fine, frequency, gain, 1)

    # FIGURES
    print("duty_pct = %.4f" % duty)
    print("frequency_mhz = %.4f" % (frequency / 1e6))
    print("band_used = %d" % band)
    print("fine_used = %d" % fine)
    print("runs = %d" % runs)
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))

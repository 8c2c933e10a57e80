#!/usr/bin/env python3
import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import dco
import pll_bench as bench

TARGET = 800e6
TOLERANCE = 0.0025               # aim of a run, inside the 0.5 % of the own row
RUN_LIMIT = 3                    # full runs
LAST_BAND = 31
LAST_FINE = 1023
MID_FINE = 512
TIME_STEP = 25e-12               # 50 points a period at 800 MHz, as the duty timing needs
SETTLE = 50e-9
STOP = 58e-9
LEAST_PERIODS = 4

# From the operating point the ring is within 0.05 % of its settled frequency after 5 ns at
# tt, over mismatch, so a 12 ns probe sets the fine code before the one full run.
PROBE_SETTLE = 5e-9
PROBE_STOP = 12e-9
PROBE_AIM = 0.001
PROBE_PERIODS = 2                # a probe needs the frequency only, even in a slow band
PROBE_LIMIT = 4                  # one more than a corner of the table needs, for a band step

CODE_TABLE = bench.ROOT / "benches" / "duty_codes.txt"
RING_SOURCES = ("bias", "dco_core", "fine_dac", "d2s_buffer", "tspc_div2")


def ring_fingerprint():
    digest = hashlib.sha256()
    for cell in RING_SOURCES:
        digest.update((bench.ROOT / "analog" / (cell + ".spice")).read_bytes())
    return digest.hexdigest()[:16]


# CODE TABLE
def start_codes(corner, process):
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
    # A corner outside the table (the crossings) starts from its process corner's codes.
    if corner not in rows:
        corner = process
    if corner not in rows:
        bench.fail("%s holds no codes for corner %s" % (CODE_TABLE.name, corner))
    return rows[corner]


# DECK
def code_levels(band, fine):
    levels = [("band%d" % bit, (band >> bit) & 1) for bit in range(5)]
    return levels + fine_levels(fine)


def fine_levels(fine):
    levels = [("t%d" % line, 1 if line < fine >> 5 else 0) for line in range(31)]
    return levels + [("b%d" % bit, (fine >> bit) & 1) for bit in range(5)]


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
.include %s
* KLU is faster than Sparse on this transient, and the deck runs no .noise, which KLU breaks
.options method=trap klu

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
set noaskquit
set wr_singlescale
save v(clk_out)
.endc
.end
""" % (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], bench.STANDARD_CELLS,
       supply, lines, thermometer, binary))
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
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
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

    def transient(self, stop, name):
        wave = self.workdir / (name + "_wave.txt")
        if wave.exists():
            wave.unlink()
        self.send("destroy all", "tran %g %g" % (TIME_STEP, stop), "wrdata %s v(clk_out)" % wave.name)
        if not wave.is_file():
            bench.fail("ngspice wrote no %s" % wave.name)
        return wave

    def close(self):
        """CPU seconds of the whole ngspice process."""
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        if self.process.wait() != 0:
            bench.fail("ngspice quit with status %d" % self.process.returncode)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime + after.ru_stime) - (self.before.ru_utime + self.before.ru_stime)


# TIMING
def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def frequency_and_duty(wave, supply, settle=SETTLE, stop=STOP, least_periods=LEAST_PERIODS):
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
    if periods < least_periods:
        bench.fail("clk_out gave %d whole periods after %.0f ns, fewer than %d"
                   % (max(periods, 0), settle * 1e9, least_periods))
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
    """Band and fine code for 800 MHz from a run at band and fine.

    Where the fine range ends, the band is estimated from the measured period and tried from
    mid-code. Beyond band 0 or band 31, 800 MHz is out of reach.
    """
    step = round((TARGET - frequency) / gain)
    if abs(step) < least_step:
        step = least_step if frequency < TARGET else -least_step
    if 0 <= fine + step <= LAST_FINE:
        return band, fine + step

    # The ring period is close to linear in the band code.
    scale = 1 + dco.PERIOD_PER_BAND * band
    estimate = round((scale * frequency / TARGET - 1) / dco.PERIOD_PER_BAND)
    if estimate == band:
        estimate = band - 1 if fine + step > LAST_FINE else band + 1
    if not 0 <= estimate <= LAST_BAND:
        estimate = min(max(estimate, 0), LAST_BAND)
        if estimate == band:
            bench.fail("800 MHz is out of reach: band %d needs fine code %d, outside 0 to %d"
                       % (band, fine + step, LAST_FINE))
    return estimate, MID_FINE


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not environment.get(name):
            bench.fail("%s is not set" % name)
    workdir = Path(environment["SIGNOFF_DIR"])
    supply = float(environment["SIGNOFF_VDD"])
    band, fine, gain = start_codes(environment["SIGNOFF_CORNER"], environment.get("SIGNOFF_PROCESS", ""))

    # PROBES
    # The fine gain falls toward code 0, so a step of 150 codes or more on the table's gain
    # can land 1 % short. Probes repeat, each stepping by the gain measured between the last
    # two, until one lands within PROBE_AIM.
    deck = write_deck(environment, workdir, supply, band, fine)
    with Simulator(deck, workdir, supply) as simulator:
        history = []
        for probe in range(1, PROBE_LIMIT + 1):
            if probe > 1:
                simulator.set_codes(band, fine)
            wave = simulator.transient(PROBE_STOP, "probe_%d" % probe)
            frequency = frequency_and_duty(wave, supply, PROBE_SETTLE, PROBE_STOP, PROBE_PERIODS)[0]
            print("probe %d: band %d, fine code %d: %.3f MHz" % (probe, band, fine, frequency / 1e6))
            history.append((fine, frequency))
            gain = measured_gain(history, gain)
            next_band, fine = next_code(band, fine, frequency, gain, 0)
            if next_band != band:
                band, history = next_band, []
                continue
            if abs(frequency - TARGET) <= PROBE_AIM * TARGET:
                break

        # FULL RUNS
        # A full run that misses 800 MHz by more than the aim steps the code as a probe does.
        runs = 0
        while True:
            runs += 1
            simulator.set_codes(band, fine)
            wave = simulator.transient(STOP, "duty_%d" % runs)
            frequency, duty, periods = frequency_and_duty(wave, supply)
            print("run %d: band %d, fine code %d: %.3f MHz, duty %.2f %% over %d periods"
                  % (runs, band, fine, frequency / 1e6, duty, periods))
            history.append((fine, frequency))
            if abs(frequency - TARGET) <= TOLERANCE * TARGET:
                break
            if runs == RUN_LIMIT:
                bench.fail("800 MHz not reached in %d full runs in band %d" % (RUN_LIMIT, band))
            gain = measured_gain(history, gain)
            next_band, fine = next_code(band, fine, frequency, gain, 1)
            if next_band != band:
                band, history = next_band, []
        cpu = simulator.close()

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

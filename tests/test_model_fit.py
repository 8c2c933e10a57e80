#!/usr/bin/env python3
import math
import tempfile
from pathlib import Path

from checks import check, finish
import model
from pll_bench import BenchError


def fails(action):
    try:
        action()
    except BenchError:
        return True
    return False


# BAND TABLE
# Bands follow 1/f linear in the band code, and each curve band gets its own fine gain.
def synthetic_readings(gains=(100e-6, 110e-6, 120e-6)):
    readings = {}
    for band in range(model.BANDS):
        readings[(band, 512)] = 1000.0 / (1 + 0.08 * band)
    for band, gain in zip(model.CURVE_BANDS, gains):
        for code in model.FINE_CODES:
            readings[(band, code)] = readings[(band, 512)] * (1 + gain * (code - 512))
    return readings


bands, curves = model.band_table(synthetic_readings())
check(abs(bands[0] - 1000.0) < 1e-9 and abs(bands[31] - 1000.0 / 3.48) < 1e-9, "band_mhz read back")
check(abs(curves[16][0] - (1 - 110e-6 * 512)) < 1e-12, "fine curve ratio at code 0 of band 16")
check(abs(curves[31][-1] - (1 + 120e-6 * 511)) < 1e-12, "fine curve ratio at code 1023 of band 31")
check(curves[0][2] == 1.0, "fine curve is 1 at code 512")

broken = synthetic_readings()
broken[(7, 512)] = broken[(5, 512)]
check(fails(lambda: model.band_table(broken)), "a band not below the band before it fails")
missing = synthetic_readings()
del missing[(16, 768)]
check(fails(lambda: model.band_table(missing)), "a missing curve reading fails")
falling = synthetic_readings(gains=(100e-6, -110e-6, 120e-6))
check(fails(lambda: model.band_table(falling)), "a fine curve that falls with the code fails")

# CURVE AND PLACEMENT
check(abs(model.curve_ratio(curves, 8, 512) - 1.0) < 1e-12, "curve ratio is 1 at mid-code in any band")
expected = 1 + 105e-6 * (768 - 512)
check(abs(model.curve_ratio(curves, 8, 768) - expected) < 1e-12,
      "curve ratio halfway between bands 0 and 16 (%.6f)" % model.curve_ratio(curves, 8, 768))
band, code = model.place(bands, curves, 640.0)
reached = bands[band] * model.curve_ratio(curves, band, code)
check(abs(reached / 640.0 - 1) < 1.5e-4, "placement reaches 640 MHz (%.3f MHz)" % reached)
check(band == min(range(32), key=lambda b: abs(1000.0 / (1 + 0.08 * b) - 640.0)),
      "placement takes the band whose mid-code is nearest (band %d)" % band)
check(fails(lambda: model.place(bands, curves, 2000.0)), "a target above every band fails")

# TABLE PLANS
runs = model.table_plans(model.table_codes(), 1e-9)
check(sum(len(run) for run in runs) == len(model.table_codes()), "every table code gets a window")
for run in runs:
    check(sum(settle + length for _, _, settle, length in run) <= model.dco.HOLD_BUDGET + 1e-15,
          "a table run ends inside the bypass hold")
    check(run[0][2] >= model.dco.END_SETTLE, "the first window of a run waits")
codes = [(band, fine) for run in runs for band, fine, _, _ in run]
settles = [settle for run in runs for _, _, settle, _ in run[1:]]
check(codes[:32] == [(band, 512) for band in range(32)], "the bands come first, at mid-code")
check(max(settles) == model.dco.CODE_SETTLE and min(settles) == model.dco.BAND_SETTLE,
      "code steps wait longer than band steps")

# SENSITIVITY
per_degree, per_millivolt = model.sensitivities(800.0, 808.0, 796.0, 100.0, -0.09)
check(abs(per_degree - 100.0) < 1e-9, "ppm per degree (%.3f)" % per_degree)
check(abs(per_millivolt - 1e6 * 0.005 / 90) < 1e-9, "ppm per mV keeps its sign (%.3f)" % per_millivolt)
per_degree, _ = model.sensitivities(800.0, 792.0, 800.0, -100.0, 0.09)
check(abs(per_degree - 100.0) < 1e-9, "a colder reading that is slower still reads positive")
check(fails(lambda: model.sensitivities(800.0, 0.0, 800.0, 100.0, 0.09)), "a zero reading fails")
check(fails(lambda: model.sensitivities(800.0, 808.0, 800.0, 0.0, 0.09)), "a zero step fails")
for corner, expected in (((125.0, 1.71), (model.COLD, 1.80)), ((-40.0, 1.89), (model.HOT, 1.80)),
                         ((27.0, 1.8), (model.HOT, 1.89))):
    shifted = model.sensitivity_cases(*corner)
    check(shifted[0] == expected[0] and abs(shifted[1] - expected[1]) < 1e-9,
          "shifts toward the far side from %g C, %g V" % corner)


# CODE STEP DELAY
def step_edges(before, after, step, delay, lag=0.0, stop=200e-9):
    """Rising edges of a ring that moves from one frequency to another, the change delayed
    by delay and then following a first-order lag."""
    edges = []
    phase = 0.0
    time = 0.0
    dt = 5e-12
    while time < stop:
        if time < step + delay:
            frequency = before
        else:
            frequency = after + (before - after) * math.exp(-(time - step - delay) / lag) if lag else after
        new = phase + frequency * dt
        if math.floor(new) > math.floor(phase):
            edges.append(time + dt * (math.floor(new) - phase) / (new - phase))
        phase = new
        time += dt
    return edges


for up in (True, False):
    low, high = 780e6, 800e6
    before, after = (low, high) if up else (high, low)
    edges = step_edges(before, after, 100e-9, 3e-9)
    delay, change = model.step_delay(edges, 100e-9)
    check(abs(delay - 3e-9) < 0.05e-9, "step %s reads its 3 ns delay (%.3f ns)" % ("up" if up else "down", delay * 1e9))
    check(abs(change - (after - before)) < 0.01 * abs(after - before), "step change and sign")
edges = step_edges(780e6, 800e6, 100e-9, 1e-9, lag=2e-9)
delay, _ = model.step_delay(edges, 100e-9)
check(abs(delay - 3e-9) < 0.05e-9, "a 2 ns lag after 1 ns reads as 3 ns (%.3f ns)" % (delay * 1e9))
flat = step_edges(800e6, 800e6, 100e-9, 0.0)
check(fails(lambda: model.step_delay(flat, 100e-9)), "a step that moves nothing fails")
check(fails(lambda: model.step_delay(edges[:3], 100e-9)), "too few edges fail")


# DIVIDER TIMING
def square(times, period, offset, high_fraction=0.5, supply=1.8, edge=40e-12):
    values = []
    for time in times:
        phase = ((time - offset) / period) % 1.0
        rise = edge / period
        if phase < rise:
            values.append(supply * phase / rise)
        elif phase < high_fraction:
            values.append(supply)
        elif phase < high_fraction + rise:
            values.append(supply * (1 - (phase - high_fraction) / rise))
        else:
            values.append(0.0)
    return values


step = 2e-12
times = [index * step for index in range(int(40e-9 / step))]
ring_period = 1.25e-9
fb_period = 12 * ring_period
release = 1e-9
fb_offset = 3.0e-9 + 0.35e-9          # fb rises 350 ps after the div_in edge at 3 ns
columns = {"time": times,
           "v(xcore.div_in)": square(times, ring_period, 0.5e-9 - 20e-12),
           "v(xcore.prescaled)": square(times, 2 * ring_period, 0.5e-9 + 100e-12 - 20e-12 - ring_period),
           "v(fb)": square(times, fb_period, fb_offset - 50e-12, 0.48, edge=100e-12)}
timing = model.divider_timing(columns, 1.8, release)
check(abs(timing["divider_delay_ps"] - 350.0) < 2.0, "divider delay (%.1f ps)" % timing["divider_delay_ps"])
check(abs(timing["fb_duty"] - 0.48) < 0.002, "fb duty (%.4f)" % timing["fb_duty"])
check(abs(timing["fb_edge_ps"] - 60.0) < 2.0, "fb 20-80 %% edge of a 100 ps ramp (%.1f ps)" % timing["fb_edge_ps"])
late = dict(columns)
late["v(fb)"] = [0.0] * len(times)
check(fails(lambda: model.divider_timing(late, 1.8, release)), "an fb that never rises fails")

# The slower of two edges is kept, in either order.
ramp_times = [index * 1e-12 for index in range(3000)]
for first, second in ((50e-12, 120e-12), (120e-12, 50e-12)):
    values = []
    for time in ramp_times:
        if time < 1e-9:
            values.append(min(1.8, max(0.0, 1.8 * (time - 0.5e-9) / first)))
        else:
            values.append(min(1.8, max(0.0, 1.8 * (time - 2e-9) / second)) if time > 1.5e-9 else 0.0)
    edges = [model.rise_time(ramp_times, values, 1.8, near)
             for near in (0.5e-9 + first / 2, 2e-9 + second / 2)]
    check(abs(max(edges) - 0.6 * 120e-12) < 1e-12, "slower edge kept in either order")

# EDGE NOISE
sigma = model.edge_noise(10e-15, 1e10, 27.0)
check(abs(sigma - math.sqrt(1.380649e-23 * 300.15 / 10e-15) / 1e10) < 1e-18, "sqrt(kT/C) over the slope")
check(abs(model.edge_noise(40e-15, 1e10, 27.0) - sigma / 2) < 1e-18, "four times the capacitance halves it")
check(fails(lambda: model.edge_noise(0.0, 1e10, 27.0)), "a zero capacitance fails")
nodes = {node: 1e-13 for node in model.REFERENCE_NODES + model.FEEDBACK_NODES}
path = model.path_noise(nodes)
check(abs(path["reference_noise_ps"] - 0.2) < 1e-9, "reference chain adds four nodes (%.4f ps)" % path["reference_noise_ps"])
check(abs(path["feedback_noise_ps"] - math.sqrt(0.02 + 0.005)) < 1e-9,
      "fb and fbb add as a difference (%.4f ps)" % path["feedback_noise_ps"])
del nodes["fb"]
check(fails(lambda: model.path_noise(nodes)), "a node without noise fails")


# PLANT FILE
def plant_values():
    values = {"corner": "tt", "vdd_v": 1.8, "temp_c": 27.0, "band_mhz": bands,
              "fine_codes": list(model.FINE_CODES)}
    for band in model.CURVE_BANDS:
        values["fine_band%d" % band] = curves[band]
    values.update({"supply_ppm_per_mv": 120.0, "temperature_ppm_per_c": 400.0, "code_delay_ns": 2.0,
                   "tail_fraction": 0.05, "tail_tau_ns": 900.0, "divider_delay_ps": 340.0,
                   "fb_duty": 0.5, "fb_edge_ps": 75.0, "detector_offset_ps": -9.0,
                   "detector_window_ps": 0.1, "detector_noise_ps": 0.08, "ring_l1mhz_dbc": -91.3,
                   "ring_noise_mhz": 801.0, "ring_white_dbc": -100.0})
    return values


text = model.plant_text("generated by a test", plant_values())
lines = text.splitlines()
check(lines[0] == "# generated by a test", "first line names the run")
check(len(lines) == 23, "one line a key (%d lines)" % len(lines))
parsed = {line.split("=")[0].strip(): line.split("=")[1].split() for line in lines[1:]}
check(len(parsed["band_mhz"]) == 32 and abs(float(parsed["band_mhz"][0]) - 1000.0) < 1e-3, "band_mhz written")
check(parsed["fine_codes"] == ["0", "256", "512", "768", "1023"], "fine codes written as integers")
check(float(parsed["detector_offset_ps"][0]) == -9.0, "signed offset written")
for key, value in (("tail_tau_ns", None), ("band_mhz", bands[:31]), ("fb_duty", float("nan")),
                   ("corner", "t t"), ("extra_key", 1.0)):
    broken = plant_values()
    if value is None:
        del broken[key]
    else:
        broken[key] = value
    check(fails(lambda: model.plant_text("x", broken)), "plant with a bad %s fails" % key)

# MODEL OUTPUT
figures = model.model_figures("seed = 1\nlock_us = 5.25\n# lock_cases = 3\nsome text\n")
check(figures == {"seed": 1.0, "lock_us": 5.25}, "model figures read")
check(fails(lambda: model.model_figures("lock_us = fast\n")), "a figure that is not a number fails")
check(fails(lambda: model.model_figures("lock_us = nan\n")), "a figure that is nan fails")
check(fails(lambda: model.model_figures("lock us = 3\n")), "a garbled figure line fails")

# MODEL RUN
with tempfile.TemporaryDirectory() as folder:
    plant = Path(folder) / "plant.txt"
    plant.write_text("corner = tt\n")
    stand_in = Path(folder) / "bg_model"
    model.MODEL = stand_in
    check(fails(lambda: model.run_model(plant, "lock")), "a missing bg_model fails")
    stand_in.write_text("#!/bin/sh\necho \"# $2 of $1\"\necho lock_us = 6.5\n")
    stand_in.chmod(0o755)
    figures, _ = model.run_model(plant, "lock")
    check(figures == {"lock_us": 6.5}, "model run figures")
    stand_in.write_text("#!/bin/sh\necho lock_us = 6.5\necho bad plant >&2\nexit 1\n")
    check(fails(lambda: model.run_model(plant, "lock")), "a model run that exits non-zero fails")

# DETECTOR DECK
with tempfile.TemporaryDirectory() as folder:
    run = model.Run({"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice"},
                    Path(folder), 1.8)
    deck = model.detector_deck(run).read_text().splitlines()
    check(deck[1] == ".include /corner/header.spice" and deck[2] == ".include /corner/cells.spice",
          "detector deck includes the corner")
    check(not any(line.startswith(".lib") or "../analog" in line for line in deck),
          "detector deck keeps none of its own model or block lines")
    shifted = model.detector_deck(run, (25, 50), "shifted").read_text()
    check("(advance - 25)" in shifted and "(advance + 50)" in shifted and "(advance - 30)" not in shifted,
          "detector deck with a shifted bracket")

finish()

#!/usr/bin/env python3
import tempfile
from pathlib import Path

from checks import check, finish
import loop
import pll_bench


def flat_fit(gain_ppm):
    """Fitted ring with no drift and no tails, 800 MHz at code 512."""
    curve = {code: 800.0 * (1 + gain_ppm * 1e-6 * (code - 512)) for code in (0, 512, 1023)}
    return {"curve": curve, "origin": 512, "tail": 0.0, "quick": 0.0, "drift": 0.0,
            "tau": 1e-6, "reference_time": 200e-9}


# RING SUPPLY ESTIMATE
# A parabola in the band and a straight line in the code are reproduced exactly.
means = {(band, 512): 1.3 + 0.002 * band - 0.0001 * band * band for band in loop.TUNE_BANDS}
means[(loop.SLOPE_BAND, 0)] = 1.29
means[(loop.SLOPE_BAND, 1023)] = 1.29 + 1023 * 20e-6
for band, code in ((4, 512), (9, 300), (1, 800)):
    expected = 1.3 + 0.002 * band - 0.0001 * band * band + 20e-6 * (code - 512)
    value = loop.ring_supply_estimate(means, band, code)
    check(abs(value - expected) < 1e-9, "vring at band %d, code %d (%.6f V)" % (band, code, value))
falling = dict(means)
falling[(loop.SLOPE_BAND, 1023)] = 1.29 - 1023 * 20e-6
check(loop.ring_supply_estimate(falling, 4, 700) < loop.ring_supply_estimate(means, 4, 700),
      "code slope sign is kept")

# WINDOW MEANS
with tempfile.TemporaryDirectory() as folder:
    wave = Path(folder) / "wave.txt"
    rows = ["time v(clk_out) v(xcore.vring)"]
    rows += ["%.4e 0 %.4f" % (index * 1e-9, 1.0 if index < 10 else 2.0) for index in range(20)]
    wave.write_text("\n".join(rows) + "\n")
    low, high = loop.window_means(wave, "v(xcore.vring)", [(0.0, 10e-9), (10e-9, 20e-9)])
    check(abs(low - 1.0) < 1e-12 and abs(high - 2.0) < 1e-12,
          "window means in order (%.3f, %.3f)" % (low, high))
    try:
        loop.window_means(wave, "v(xcore.vring)", [(30e-9, 40e-9)])
        check(False, "an empty window must fail")
    except pll_bench.BenchError:
        pass
    try:
        loop.window_means(wave, "v(vring)", [(0.0, 10e-9)])
        check(False, "a missing column must fail")
    except ValueError:
        pass

# MOVED PLACEMENT
# A code 100 ppm faster moves an edge at 100 ns by 10 ps earlier, and a slower code later.
placed = {"placement": 200e-12, "release": 88.5e-9, "feedback_after_release": 11.5e-9,
          "ring_mhz": 800.0, "window": (30e-9, 88.5e-9)}
fit = flat_fit(100)
moved = loop.moved_placement(placed, fit, 512, 513)
check(moved is not None and abs(moved["moved_ps"] + 10.0) < 0.05,
      "faster code moves the edge 10 ps earlier (%s)" % (moved and "%.3f ps" % moved["moved_ps"]))
check(abs(moved["placement"] - (200e-12 - 10e-12)) < 0.1e-12, "placement moved with the edge")
check(abs(moved["ring_mhz"] - 800.08) < 1e-3, "ring reading scaled (%.4f MHz)" % moved["ring_mhz"])
moved = loop.moved_placement(placed, fit, 512, 510)
check(abs(moved["moved_ps"] - 20.0) < 0.1, "two slower codes move it 20 ps later (%.3f ps)"
      % moved["moved_ps"])
check(loop.moved_placement(placed, fit, 512, 518) is None, "a 60 ps move is run again")
check(placed["placement"] == 200e-12, "the measured placement is left as it was")

# PRESET LINES
text = loop.preset_lines(4, 450, 1.8)
levels = dict(item[2:].split(")=") for item in text.split()[1:])
check(text.startswith(".ic "), "one .ic line")
check(levels["band2"] == "1.8" and all(levels["band%d" % bit] == "0" for bit in (0, 1, 3, 4)),
      "band 4 on band2 alone")
check(sum(levels["t%d" % line] == "1.8" for line in range(31)) == 14, "14 segments for code 450")
check(levels["t13"] == "1.8" and levels["t14"] == "0", "segments from t0 up")
check(levels["b1"] == "1.8" and levels["b0"] == "0", "binary 2 for code 450")
check(levels["sel1"] == "1.8" and levels["sel0"] == "0", "divide by 20")

finish()

#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco

failures = 0


def check(condition, name):
    global failures
    if not condition:
        failures += 1
        print("FAIL %s" % name)


# LINEAR DRIFT
# A step of 100 ppm under a drift of 300 ppm a window reads exactly 100 ppm.
base = 1000.0
step = base * 100e-6
drift = base * 300e-6
windows = [base, base + step + drift, base + step + 2 * drift, base + 3 * drift]
lsb, curvature = dco.pair_step(*windows)
check(abs(lsb - 100) < 1, "linear drift cancels (%.3f ppm)" % lsb)
check(curvature < 0.01, "no curvature on a linear drift (%.4f ppm)" % curvature)

# BENT DRIFT
# A drift that stops after the second window leaves curvature, and the LSB reads wrong.
windows = [base, base + step + drift, base + step + drift, base + drift]
lsb, curvature = dco.pair_step(*windows)
check(abs(curvature - 100) < 1, "bent drift shows as a third of it (%.1f ppm)" % curvature)
check(abs(lsb - 250) < 1, "and reads half of it into the step (%.1f ppm)" % lsb)

# ORDER
# A falling step reads as the same LSB, and a factor of 2 in the step shows.
windows = [base, base - step, base - step, base]
check(abs(dco.pair_step(*windows)[0] - 100) < 1, "falling step")
windows = [base, base + 2 * step, base + 2 * step, base]
check(abs(dco.pair_step(*windows)[0] - 200) < 1, "twice the step")

print("%d failures" % failures)
sys.exit(1 if failures else 0)

#!/usr/bin/env python3
from checks import check, finish
import dac


def fails(function, *arguments):
    try:
        function(*arguments)
    except ValueError:
        return True
    return False


UNIT = 1e-7
thermometer = [32 * UNIT] * 31
binary = [UNIT * (1 << bit) for bit in range(5)]

# IDEAL DAC
# Every step of an ideal DAC is one unit, the carries included.
steps = dac.code_steps(thermometer, binary)
check(len(steps) == 1023, "1023 steps")
check(max(abs(step - UNIT) for step in steps) < 1e-6 * UNIT, "every ideal step is one unit")
check(abs(dac.code_current(1023, thermometer, binary) - 1023 * UNIT) < 1e-6 * UNIT, "full scale")

# SEGMENT CARRY
# A thermometer cell of 33 units makes the carry into it two units, and the carry at 511 to
# 512 is the one that turns on its sixteenth cell.
wide = list(thermometer)
wide[15] = 33 * UNIT
steps = dac.code_steps(wide, binary)
check(abs(steps[511] - 2 * UNIT) < 1e-6 * UNIT, "wide cell doubles its carry (%.3g)" % (steps[511] / UNIT))
check(abs(steps[510] - UNIT) < 1e-6 * UNIT, "the step before it is one unit")

# BINARY CARRY
# A 16-unit cell at 15 units makes the steps at 15 to 16 and 47 to 48 zero.
short = list(binary)
short[4] = 15 * UNIT
steps = dac.code_steps(thermometer, short)
check(abs(steps[15]) < 1e-6 * UNIT and abs(steps[47]) < 1e-6 * UNIT, "short b4 gives a zero step")

# WORST STEPS
# A large step early and a negative one late, then the other way round.
gain = 1e6 / (1000 * UNIT)       # one unit is 1000 ppm
for big, small in ((100, 900), (900, 100)):
    steps = [UNIT] * 1023
    steps[big] = 2 * UNIT
    steps[small] = -0.5 * UNIT
    largest, largest_code, smallest, smallest_code, mean = dac.step_figures(steps, gain)
    check(abs(largest - 2000) < 1e-6 and largest_code == big, "largest at %d (%d)" % (big, largest_code))
    check(abs(smallest + 500) < 1e-6 and smallest_code == small, "smallest at %d (%d)" % (small, smallest_code))
    check(abs(mean - 1000 * (1021 + 2 - 0.5) / 1023) < 1e-6, "mean step")

# RING GAIN
# 1000 and 1001 MHz for 1 uA read 1e6 / 1000.5 ppm per uA, and either order of a falling ring
# or current fails.
frequencies = [1000.0, 1001.0]
currents = [10e-6, 11e-6]
gain = dac.ring_gain(frequencies, currents)
check(abs(gain * 1e-6 - 1e6 / 1000.5) < 1e-3, "gain %.4f ppm per uA" % (gain * 1e-6))
check(abs(dac.ring_gain(frequencies, [10e-6, 10.5e-6]) / gain - 2) < 1e-9, "half the current doubles the gain")
check(fails(dac.ring_gain, [1001.0, 1000.0], currents), "a falling ring fails")
check(fails(dac.ring_gain, frequencies, [11e-6, 10e-6]), "a falling current fails")
check(abs(dac.span_ppm([999.0, 1001.0]) - 2000) < 1e-9, "span of 2 MHz at 1000 MHz")
check(abs(dac.span_ppm([998.0, 1002.0]) - 4000) < 1e-9, "twice the span")

# GARBLED INPUT
check(fails(dac.code_steps, thermometer[:30], binary), "30 thermometer cells fail")
check(fails(dac.code_steps, thermometer, binary + [UNIT]), "six binary cells fail")
check(fails(dac.code_steps, thermometer, binary[:4] + [float("nan")]), "a missing cell fails")
check(fails(dac.code_steps, thermometer, binary[:4] + ["16e-7x"]), "an unparsed cell fails")
check(fails(dac.code_steps, [0.0] + thermometer[1:], binary), "a dead cell fails")
check(fails(dac.step_figures, [UNIT] * 1022, gain), "a short step list fails")
check(fails(dac.ring_gain, frequencies + [1002.0], currents + [12e-6]), "three windows fail")
check(fails(dac.span_ppm, ["999.0", "1001,0"]), "an unparsed frequency fails")
check(fails(dac.span_ppm, [0.0, 1001.0]), "a dead ring fails")

finish()

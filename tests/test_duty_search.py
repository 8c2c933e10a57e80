#!/usr/bin/env python3
from checks import check, fails, finish
import duty


def square_wave(periods, duty_pct, stop=duty.STOP, step=5e-12, edge=40e-12):
    """clk_out from 0 to 1.8 V with 40 ps edges, one period after another from 0 to stop."""
    corners = []
    start = 0.0
    for index in range(10000):
        period = periods[index % len(periods)]
        high = period * duty_pct / 100
        corners += [(start, 0.0), (start + edge, 1.8), (start + high, 1.8), (start + high + edge, 0.0)]
        start += period
        if start > stop:
            break
    times, values = [], []
    time, corner = 0.0, 0
    while time <= stop + step / 2:
        while corners[corner + 1][0] <= time:
            corner += 1
        (t0, v0), (t1, v1) = corners[corner], corners[corner + 1]
        times.append(time)
        values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
        time += step
    return times, values


# KNOWN ANSWER
# 800 MHz at 47 %: a factor of 2 in frequency or the edges swapped (53 %) would show.
times, values = square_wave([1.25e-9], 47.0)
frequency, duty_pct, periods, first, last = duty.clock_reading(times, values, 0.9)
check(abs(frequency / 800e6 - 1) < 1e-4, "800 MHz reads %.4f MHz" % (frequency / 1e6))
check(abs(duty_pct - 47.0) < 0.05, "47 %% duty reads %.3f %%" % duty_pct)
check(periods % 2 == 0 and periods >= 4, "even count of whole periods (%d)" % periods)
check(abs(first - last) / frequency < 1e-4, "steady ring reads equal pairs")

# ALTERNATE PERIODS
# Periods of 1.26 and 1.24 ns read 800 MHz over whole pairs, and pass the settling check.
times, values = square_wave([1.26e-9, 1.24e-9], 50.0)
frequency, duty_pct, periods, first, last = duty.clock_reading(times, values, 0.9)
check(abs(frequency / 800e6 - 1) < 1e-4, "alternate periods read %.4f MHz" % (frequency / 1e6))
check(abs(first - last) / frequency < 1e-4, "alternate periods give equal pairs")
duty.check_settled(first, last)

# SETTLING
# A change over 0.1 % between the first and the last pair fails, rising or falling.
duty.check_settled(800e6, 800.6e6)
duty.check_settled(800.6e6, 800e6)
fails(lambda: duty.check_settled(800e6, 801.2e6), "ring speeding up by 0.15 %")
fails(lambda: duty.check_settled(801.2e6, 800e6), "ring slowing by 0.15 %")

# GARBLED AND SHORT WAVES
fails(lambda: duty.read_wave("1e-9 0.5\n2e-9 abc\n", "wave"), "unreadable value")
fails(lambda: duty.read_wave("1e-9 0.5 0.7\n", "wave"), "three columns")
fails(lambda: duty.read_wave("\n", "wave"), "empty wave")
times, values = square_wave([1.25e-9], 50.0, stop=10e-9)
fails(lambda: duty.clock_reading(times, values, 0.9), "wave stopping before the window ends")
times, values = square_wave([1.25e-9], 50.0)
fails(lambda: duty.clock_reading(times, [0.2] * len(times), 0.9), "flat clk_out")
fails(lambda: duty.clock_reading(times, values, 0.9, settle=10.5e-9), "too few periods")


# SEARCH
def ring(slope=None, gain=duty.FINE_GAIN, mid_band0=1000e6, bend=0.0):
    """f(band, fine) with the period linear in the band and a fine gain that may bend. The
    slope defaults to the search's own first estimate."""
    if slope is None:
        slope = duty.SLOPE_SCALE / mid_band0

    def frequency(band, fine):
        offset = fine - duty.MID_FINE
        return mid_band0 * (1 + gain * offset + bend * gain * offset * abs(offset) / 512) / (1 + slope * band)
    return frequency


# One run on a ring that matches the search's own model lands on 800 MHz, from above and
# from below.
for mid_band0 in (1000e6, 1200e6, 840e6):
    model = ring(mid_band0=mid_band0)
    band, fine = duty.next_codes([(duty.START_BAND, 512, model(duty.START_BAND, 512))])
    check(abs(model(band, fine) / 800e6 - 1) < 2e-4,
          "model ring in one step: band %d, code %d, %.3f MHz" % (band, fine, model(band, fine) / 1e6))

# The first slope comes from the band-0 period of the first run, wherever it ran.
for band in (0, 4, 9):
    slope, measured = duty.band_slope([(band, 700, ring(mid_band0=1150e6)(band, 700))], duty.FINE_GAIN)
    check(not measured and abs(slope / (duty.SLOPE_SCALE / 1150e6) - 1) < 1e-6,
          "first slope from band %d reads %.5f" % (band, slope))

# Two runs in one band give the measured gain, which is twice the start value here. The
# answer is the same whichever run came first, and missing the factor of 2 would miss by 2 %.
model = ring(gain=2 * duty.FINE_GAIN, mid_band0=1048e6)
expected = None
for order in ((300, 700), (700, 300)):
    runs = [(4, code, model(4, code)) for code in order]
    gain, measured = duty.relative_gain(runs)
    check(measured and abs(gain / (2 * duty.FINE_GAIN) - 1) < 1e-6, "relative gain reads %.3g" % gain)
    band, fine = duty.next_codes(runs)
    check(band == 4, "secant stays in band 4 (%d)" % band)
    check(abs(model(band, fine) / 800e6 - 1) < 2e-4,
          "secant from codes %d, %d reads %.3f MHz" % (order + (model(band, fine) / 1e6,)))
    expected = expected or fine
    check(fine == expected, "same code in both orders (%d, %d)" % (expected, fine))

# Runs closer than GAIN_SPAN leave the start gain.
runs = [(4, 500, 790e6), (4, 505, 790.5e6)]
check(duty.fine_gain(runs) is None, "close runs give no gain")
check(duty.relative_gain(runs) == (duty.FINE_GAIN, False), "close runs use the start gain")

# Two bands give the measured slope, 0.057 here against a first estimate near 0.085, in
# both orders. A move that missed by 4 % then lands within 0.05 % in the next band.
model = ring(slope=0.057, mid_band0=1200e6)
for order in ((4, 8), (8, 4)):
    runs = [(band, 600, model(band, 600)) for band in order]
    slope, measured = duty.band_slope(runs, duty.FINE_GAIN)
    check(measured and abs(slope / 0.057 - 1) < 1e-6, "slope from bands %d, %d reads %.5f" % (order + (slope,)))
runs = [(4, 512, model(4, 512)), (8, 512, model(8, 512))]
band, fine = duty.next_codes(runs)
check(abs(model(band, fine) / 800e6 - 1) < 5e-4,
      "measured slope: band %d, code %d, %.3f MHz" % (band, fine, model(band, fine) / 1e6))
fails(lambda: duty.band_slope([(4, 512, 800e6), (8, 512, 800e6)], duty.FINE_GAIN), "bands of equal period")
fails(lambda: duty.band_slope([(4, 512, 800e6), (8, 512, 850e6)], duty.FINE_GAIN), "higher band faster")

# Rings off the search's model still converge, in four runs where the gain is within 30 %
# of the start value and bends by 15 %, and within the run limit where it bends by 30 %.
for slope, gain, bend, mid_band0, limit in ((0.055, 0.7, 0.15, 1150e6, 4), (0.09, 1.3, -0.15, 900e6, 4),
                                            (0.08, 1.0, 0.0, 1300e6, 4), (0.055, 0.7, 0.3, 1150e6, duty.RUN_LIMIT),
                                            (0.09, 1.3, -0.3, 780e6, duty.RUN_LIMIT)):
    model = ring(slope=slope, gain=gain * duty.FINE_GAIN, mid_band0=mid_band0, bend=bend)
    runs = duty.search(model)
    check(abs(runs[-1][2] / 800e6 - 1) <= duty.AIM, "slope %.3f converges (%s)" % (slope, runs))
    check(len(runs) <= limit, "slope %.3f, bend %.2f in %d runs" % (slope, bend, len(runs)))

# REACH
# Band 0 tries its last code before failing, and band 31 its first.
check(duty.next_codes([(0, 900, 780e6)]) == (0, duty.LAST_FINE), "band 0 tries code 1023")
fails(lambda: duty.next_codes([(0, duty.LAST_FINE, 780e6)]), "band 0 at code 1023 below 800 MHz")
check(duty.next_codes([(31, 100, 820e6)]) == (31, 0), "band 31 tries code 0")
fails(lambda: duty.next_codes([(31, 0, 820e6)]), "band 31 at code 0 above 800 MHz")
fails(lambda: duty.search(ring(mid_band0=700e6)), "ring too slow for 800 MHz")
fails(lambda: duty.search(lambda band, fine: 790e6 + 0.001 * fine), "fine code with no effect")

# GARBLED SEARCH INPUT
fails(lambda: duty.next_codes([(4, 512, 0.0)]), "zero frequency")
fails(lambda: duty.next_codes([(40, 512, 700e6)]), "band 40")
fails(lambda: duty.next_codes([(4, 1100, 700e6)]), "code 1100")
fails(lambda: duty.next_codes([(4, 300, 790e6), (4, 700, 780e6)]), "falling fine gain")

finish()

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.dont_write_bytecode = True

import phase_noise as noise
import ring_noise
from pll_bench import BenchError


def sine(frequency, stop, step, delay=0.0):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [math.sin(2 * math.pi * frequency * (time - delay)) for time in times]


class Crossings(unittest.TestCase):
    def test_sine_edges(self):
        times, values = sine(1e9, 5e-9, 20e-12, delay=0.1e-9)
        edges = noise.rising_crossings(times, values)
        self.assertEqual(len(edges), 5)
        for index, edge in enumerate(edges):
            self.assertAlmostEqual(edge, (index + 0.1) * 1e-9, delta=1e-15)

    def test_window_frequency(self):
        edges = [index * 1.25e-9 for index in range(20)]
        self.assertAlmostEqual(noise.mean_frequency(edges, 0.0, 30e-9), 800e6, delta=1.0)
        with self.assertRaises(noise.NoiseError):
            noise.mean_frequency(edges, 0.0, 2e-9)


class EdgeFit(unittest.TestCase):
    def test_shifts_and_lags_recovered(self):
        period = 1.25e-9
        shifts = [0.0, 2e-12, -1e-12, 0.5e-12]
        lags = {0: 0.0, 1: 0.5 * period, 2: 0.125 * period}
        crossings, segments = [], []
        offset = 0.0
        for segment, shift in enumerate(shifts):
            offset += shift
            first = 4 * segment
            segments.append(((first - 0.1) * period + offset, (first + 2.9) * period + offset))
            for cycle in range(first, first + 3):
                for kind, lag in lags.items():
                    crossings.append((offset + cycle * period + lag, kind, cycle))
        crossings.sort()
        fitted, offsets, found, worst = noise.fit_kinds(crossings, segments, period)
        self.assertAlmostEqual(fitted, period, delta=1e-18)
        for index in range(1, len(shifts)):
            self.assertAlmostEqual(offsets[index] - offsets[index - 1], shifts[index], delta=1e-18)
        self.assertAlmostEqual(found[1], lags[1], delta=1e-18)
        self.assertLess(worst, 1e-18)

    def test_slow_drift_absorbed(self):
        period = 1.25e-9
        drift = 2e-17                       # s of phase per cycle squared
        shifts = [0.0, 1e-12, -0.5e-12, 0.8e-12, 0.2e-12]
        crossings, segments = [], []
        offset = 0.0
        for segment, shift in enumerate(shifts):
            offset += shift
            first = 5 * segment
            segments.append(((first - 0.1) * period + offset, (first + 2.9) * period + offset))
            for cycle in range(first, first + 3):
                for kind, lag in ((0, 0.0), (1, 0.5 * period)):
                    crossings.append((offset + cycle * period + drift * cycle ** 2 + lag, kind, cycle))
        crossings.sort()
        _, offsets, _, worst = noise.fit_kinds(crossings, segments, period, drift_order=2)
        for index in range(1, len(shifts)):
            self.assertAlmostEqual(offsets[index] - offsets[index - 1], shifts[index], delta=1e-16)
        self.assertLess(worst, 1e-16)

    def test_cycle_numbers(self):
        self.assertEqual(noise.number_cycles([1.0, 2.0, 3.0], [0.5, 1.0, 1.5, 2.9, 3.5]), [-1, 0, 0, 1, 2])


class CycleMeans(unittest.TestCase):
    def test_sine_mean_and_square(self):
        points = [(index / 32, math.sin(2 * math.pi * index / 32)) for index in range(32)]
        self.assertAlmostEqual(noise.periodic_mean(points), 0.0, delta=1e-12)
        self.assertAlmostEqual(noise.periodic_mean(points, 2), 0.5, delta=0.01)

    def test_interpolation_wraps(self):
        points = [(0.25, 1.0), (0.75, 3.0)]
        self.assertAlmostEqual(noise.periodic_interpolate(points, 0.5), 2.0)
        self.assertAlmostEqual(noise.periodic_interpolate(points, 1.0), 2.0)
        self.assertAlmostEqual(noise.periodic_interpolate(points, -0.25), 3.0)

    def test_charge_swing(self):
        points = [(index / 16, 0.9 + 0.9 * math.sin(2 * math.pi * index / 16), 30e-15) for index in range(16)]
        self.assertAlmostEqual(noise.charge_swing(points), 30e-15 * 1.8, delta=1e-18)


class PhaseNoise(unittest.TestCase):
    def test_white_sum_of_constant_isf(self):
        isf = [(index / 8, 2.0) for index in range(8)]
        nodes = [(0.0, [(0.0, 1e-22), (0.5, 1e-22)]), (0.25, [(0.0, 1e-22), (0.5, 1e-22)])]
        expected = 2 * 4.0 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2)
        self.assertAlmostEqual(noise.white_sum(isf, nodes, 1e6) / expected, 1.0, places=12)

    def test_flicker_sum_follows_the_cycle_mean(self):
        isf = [(0.0, 1.0), (0.5, -1.0)]
        nodes = [(0.0, [(0.0, 4e-22), (0.5, 4e-22)])]
        self.assertAlmostEqual(noise.flicker_sum(isf, nodes, 1e6), 0.0, delta=1e-40)

    def test_common_source_matches_frequency_gain(self):
        mean = 3e12                         # rad per coulomb
        gain = mean / (2 * math.pi)         # Hz per ampere
        self.assertAlmostEqual(noise.common_source(mean, 1e-19, 1e6) / noise.frequency_modulation(gain, 1e-19, 1e6),
                               1.0, places=12)

    def test_white_fm_constant_of_the_window_centre(self):
        linear = 10 ** (-92 / 10)
        self.assertAlmostEqual(noise.white_fm_constant(linear, 1e6, 800e6) / 9.9e-16, 1.0, delta=0.01)

    def test_bad_densities_fail(self):
        for value in (float("nan"), -1e-24, float("inf")):
            with self.assertRaises(noise.NoiseError):
                noise.check_density("test", value)
        with self.assertRaises(noise.NoiseError):
            noise.dbc(0.0)


class RawFiles(unittest.TestCase):
    def test_two_points(self):
        text = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
                "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
                "Values:\n 0\t1e6\n\t2e-11\n\n 1\t1e9\n\t1e-12\n")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(text)
            vectors = noise.read_raw(path)
        self.assertEqual(vectors["frequency"], [1e6, 1e9])
        self.assertEqual(vectors["onoise_spectrum"], [2e-11, 1e-12])

    def test_short_file_fails(self):
        text = "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tf\tf\n\t1\tv\tv\nValues:\n 0\t1\n\t2\n"
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(text)
            with self.assertRaises(noise.NoiseError):
                noise.read_raw(path)


class KickPlan(unittest.TestCase):
    def test_every_phase_once_and_the_checks(self):
        period = 1.25e-9
        kicks = ring_noise.kick_plan(10e-9, period)
        blocks = ring_noise.ISF_PHASES // ring_noise.CHECK_EVERY
        self.assertEqual(len(kicks), ring_noise.ISF_PHASES + 2 * blocks)
        uses = [use for _, _, use in kicks]
        self.assertEqual(uses.count("isf"), ring_noise.ISF_PHASES - (blocks - 1))
        self.assertEqual(uses.count("check"), blocks)
        for (time, charge, use), (later, _, _) in zip(kicks, kicks[1:]):
            self.assertGreaterEqual(later - time, ring_noise.CYCLES_PER_KICK * period - 1e-18)
            self.assertEqual(charge < 0, use in ("lead", "check"))
        phases = sorted(round(((time - 10e-9) / period) % 1.0 * ring_noise.ISF_PHASES) % ring_noise.ISF_PHASES
                        for time, _, use in kicks if use in ("isf", "after"))
        self.assertEqual(phases, list(range(ring_noise.ISF_PHASES)))

    def test_uneven_blocks_fail(self):
        saved = ring_noise.CHECK_EVERY
        ring_noise.CHECK_EVERY = 5
        try:
            with self.assertRaises(ValueError):
                ring_noise.kick_plan(0.0, 1.25e-9)
        finally:
            ring_noise.CHECK_EVERY = saved


BLOCKS = """.subckt bias vdd vss en pbias nbias
.ends bias
.subckt dco_core vdd vss en pbias vring r0p r0n r1p r1n
xa r0p r1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ driver
.ends dco_core
.subckt fine_dac vdd vss en pbias t0 b0 iout
.ends fine_dac
.subckt d2s_buffer vdd vss inp inn out
.ends d2s_buffer
"""
CORE = """.subckt pll_core vdd vss bias_en ring_en t0 b0 %s clk_out
xbias vdd vss bias_en pbias nbias bias
xdco vdd vss ring_en pbias vring r0p r0n r1p r1n dco_core
xdac vdd vss ring_en pbias t0 b0
+ vring fine_dac
xout vdd vss r0p r0n clk_out d2s_buffer
xdetector vdd vss clk_out early strongarm_bbpd
cw_vring vring vss 5f
cw_early early vss 5f
.ends pll_core
"""


class Assembly(unittest.TestCase):
    def test_ring_lines_only(self):
        assembly = ring_noise.Assembly(CORE % "", BLOCKS)
        self.assertEqual(assembly.nodes, ["r0p", "r0n", "r1p", "r1n"])
        self.assertEqual(assembly.vring, "vring")
        self.assertEqual(assembly.outputs, {"clk_out"})
        netlist = assembly.netlist()
        self.assertIn("xdac vdd 0 ring_en pbias t0 b0 dac_out fine_dac", netlist)
        self.assertNotIn("xdetector", netlist)
        self.assertNotIn("cw_early", netlist)
        self.assertEqual(assembly.ring_devices, {"xa"})

    def test_unknown_control_fails(self):
        core = CORE.replace("xdco vdd vss ring_en", "xdco vdd vss ring_start") % "ring_start"
        with self.assertRaises(BenchError):
            ring_noise.Assembly(core, BLOCKS)


if __name__ == "__main__":
    unittest.main()

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.dont_write_bytecode = True

import loop_behavioural as bench


def square(period, delay, stop, step):
    """Sampled square wave with 50 ps linear edges starting at delay."""
    time, values = [], []
    t = 0.0
    while t < stop:
        phase = (t - delay) % period
        if phase < 50e-12:
            value = 1.8 * phase / 50e-12
        elif phase < period / 2:
            value = 1.8
        elif phase < period / 2 + 50e-12:
            value = 1.8 * (1 - (phase - period / 2) / 50e-12)
        else:
            value = 0.0
        time.append(t)
        values.append(value)
        t += step
    return time, values


class Crossings(unittest.TestCase):
    def test_ramp_midpoint(self):
        time, values = square(25e-9, 1e-9, 45e-9, 7e-12)
        edges = bench.rising_crossings(time, values, 0.9)
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 1.025e-9, delta=1e-13)
        self.assertAlmostEqual(edges[1] - edges[0], 25e-9, delta=1e-13)


class PhaseErrors(unittest.TestCase):
    def test_early_feedback_is_positive(self):
        errors = bench.phase_errors([10e-9, 35e-9], [9.5e-9, 34.7e-9], 0.0)
        self.assertAlmostEqual(errors[0][1], 500.0, places=3)
        self.assertAlmostEqual(errors[1][1], 300.0, places=3)

    def test_late_feedback_is_negative(self):
        errors = bench.phase_errors([10e-9], [10.25e-9, 35e-9], 0.0)
        self.assertAlmostEqual(errors[0][1], -250.0, places=3)

    def test_no_feedback(self):
        with self.assertRaises(bench.BenchError):
            bench.phase_errors([10e-9], [], 0.0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        rising = [(k * 1e-9, value) for k, value in enumerate([1.0, -7.0, 3.0, 2.0])]
        falling = [(k * 1e-9, value) for k, value in enumerate([2.0, 3.0, -7.0, 1.0])]
        self.assertEqual(bench.worst_after(rising, -1.0, 4), 7.0)
        self.assertEqual(bench.worst_after(falling, -1.0, 4), 7.0)

    def test_only_after_start(self):
        errors = [(0.0, 90.0), (1e-9, 5.0), (2e-9, -6.0)]
        self.assertEqual(bench.worst_after(errors, 0.5e-9, 2), 6.0)

    def test_too_few_cycles(self):
        with self.assertRaises(bench.BenchError):
            bench.worst_after([(1e-9, 1.0)], 0.0, 16)


class Traces(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_garbled(self):
        rows = "".join("%d 1 2\n" % k for k in range(200))
        path = self.write("time v(ref) v(fb)\n" + rows + "5 1\n")
        with self.assertRaises(bench.BenchError):
            bench.read_traces(path)

    def test_empty(self):
        with self.assertRaises(bench.BenchError):
            bench.read_traces(self.write("time v(ref) v(fb)\n"))

    def test_missing(self):
        with self.assertRaises(OSError):
            bench.read_traces("/nonexistent/loop_behavioural.txt")


class Bus(unittest.TestCase):
    def test_write_cycle_and_bit_order(self):
        rows, enable_edge = bench.bus_vectors([(2, 0x0201), (0, 0x0045)])
        self.assertEqual(enable_edge, bench.FIRST_WRITE_CYCLE + 2)
        fields = rows[2].split()
        self.assertAlmostEqual(float(fields[0]), (bench.FIRST_WRITE_CYCLE + 0.5) * 25e-9)
        self.assertEqual(fields[1:7], ["1s", "1s", "0s", "0s", "1s", "0s"])
        self.assertEqual(fields[7], "0s")
        self.assertEqual(fields[13:15], ["1s", "0s"])
        self.assertEqual(fields[-1], "1s")


if __name__ == "__main__":
    unittest.main()

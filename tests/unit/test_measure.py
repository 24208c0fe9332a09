# ----------------------------------------------------------------------------
# test_measure.py   known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import measure  # noqa: E402


def square(frequency, stop, step, delay=0.0, vdd=0.7):
    time = np.arange(0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, vdd, 0.0)


def sine(frequency, stop, step, delay=0.0):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * (time - delay))


class Crossings(unittest.TestCase):
    def test_sine_edges_at_known_times(self):
        time, volts = sine(4e9, 2e-9, 1e-13)
        rises = measure.crossings(time, volts, 0.35, "rise", 0.05)
        falls = measure.crossings(time, volts, 0.35, "fall", 0.05)
        np.testing.assert_allclose(rises, [0.25e-9, 0.5e-9, 0.75e-9, 1.0e-9, 1.25e-9, 1.5e-9, 1.75e-9], atol=1e-14)
        np.testing.assert_allclose(falls[:2], [0.125e-9, 0.375e-9], atol=1e-14)

    def test_ringing_gives_one_edge(self):
        time = np.linspace(0, 1e-9, 11)
        volts = np.array([0, 0.36, 0.34, 0.36, 0.7, 0.7, 0.7, 0.7, 0.0, 0.0, 0.0])
        self.assertEqual(measure.crossings(time, volts, 0.35, "rise", 0.1).size, 1)

    def test_bad_edge_and_garbled_input(self):
        time, volts = sine(1e9, 2e-9, 1e-12)
        with self.assertRaises(measure.MeasureError):
            measure.crossings(time, volts, 0.35, "up")
        with self.assertRaises(measure.MeasureError):
            measure.crossings(time[::-1], volts, 0.35)
        volts[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.crossings(time, volts, 0.35)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([], [], 0.35)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        time, volts = square(4.0e9, 5e-9, 1e-13)
        edges = measure.crossings(time, volts, 0.35)
        self.assertAlmostEqual(measure.frequency(edges) / 4.0e9, 1.0, places=3)
        self.assertAlmostEqual(measure.frequency(edges, after=2e-9) / 4.0e9, 1.0, places=3)

    def test_too_few_edges(self):
        with self.assertRaises(measure.MeasureError):
            measure.frequency([1e-9, 2e-9])


class Counts(unittest.TestCase):
    def test_sixteen_per_reference(self):
        clock = np.arange(0, 40e-9, 0.25e-9) + 0.01e-9
        frame = np.arange(0, 41e-9, 4e-9)
        np.testing.assert_array_equal(measure.counts_between(clock, frame), [16] * 10)

    def test_missing_edge_is_seen(self):
        clock = np.delete(np.arange(0, 8e-9, 0.25e-9) + 0.01e-9, 20)
        self.assertEqual(list(measure.counts_between(clock, [0, 4e-9, 8e-9])), [16, 15])


class PhaseError(unittest.TestCase):
    def test_sign_of_lag_and_lead(self):
        reference = np.arange(10) * 4e-9
        np.testing.assert_allclose(measure.pair_edges(reference, reference + 30e-12), 30e-12)
        np.testing.assert_allclose(measure.pair_edges(reference, reference - 30e-12), -30e-12)

    def test_lost_feedback_raises(self):
        reference = np.arange(10) * 4e-9
        with self.assertRaises(measure.MeasureError):
            measure.pair_edges(reference, reference[:3])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([3e-12, -8e-12, 5e-12]), -8e-12)
        self.assertEqual(measure.worst([5e-12, -8e-12, 3e-12][::-1]), -8e-12)
        self.assertEqual(measure.worst([1.0, 2.0], key=lambda value: -value), 1.0)
        self.assertEqual(measure.worst([2.0, 1.0], key=lambda value: -value), 1.0)

    def test_empty_and_nan(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])
        with self.assertRaises(measure.MeasureError):
            measure.worst([1.0, float("nan")])



class NamedValues(unittest.TestCase):
    def test_values_in_order(self):
        found = measure.named_values([("fmin_ghz", "3.162"), ("band_4g0", "93"), ("lead", "-2.5e-3")])
        self.assertEqual(found, {"fmin_ghz": 3.162, "band_4g0": 93.0, "lead": -0.0025})
        self.assertEqual(list(found), ["fmin_ghz", "band_4g0", "lead"])

    def test_bad_values_raise(self):
        for pairs in ([("a", "1"), ("a", "1")], [("a", "fast")], [("a", "inf")], [("a", "nan")], [("a", "")]):
            with self.subTest(pairs=pairs), self.assertRaises(measure.MeasureError):
                measure.named_values(pairs)


if __name__ == "__main__":
    unittest.main()

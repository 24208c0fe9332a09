# ----------------------------------------------------------------------------
# test_correction.py   known-answer tests of the corrector bench's measures
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import correction  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

PERIOD = 250e-12


class SettleTime(unittest.TestCase):
    def setUp(self):
        self.ends = PERIOD * np.arange(1, 41)
        self.duties = np.full(40, 50.0)

    def test_last_cycle_outside_sets_the_time(self):
        self.duties[:12] = 44.0
        self.duties[12] = 49.0
        origin = 0.5 * PERIOD
        self.assertAlmostEqual(correction.settle_time(self.ends, self.duties, 50.0, 0.5, origin),
                               13 * PERIOD - origin, delta=1e-18)

    def test_either_side_of_the_final_duty(self):
        self.duties[5] = 50.6
        self.duties[9] = 49.4
        self.assertAlmostEqual(correction.settle_time(self.ends, self.duties, 50.0, 0.5, 0.0), 10 * PERIOD,
                               delta=1e-18)
        self.duties[9] = 50.0
        self.assertAlmostEqual(correction.settle_time(self.ends, self.duties, 50.0, 0.5, 0.0), 6 * PERIOD,
                               delta=1e-18)

    def test_cycles_before_the_origin_do_not_count(self):
        self.duties[:4] = 40.0
        self.assertEqual(correction.settle_time(self.ends, self.duties, 50.0, 0.5, 5 * PERIOD), 0.0)

    def test_unsettled_and_garbled_records_raise(self):
        self.duties[-1] = 48.0
        with self.assertRaises(MeasureError):
            correction.settle_time(self.ends, self.duties, 50.0, 0.5, 0.0)
        self.duties[-1] = 50.0
        for ends, duties, tolerance, origin in ((self.ends[:-1], self.duties, 0.5, 0.0),
                                                (self.ends[::-1], self.duties, 0.5, 0.0),
                                                (self.ends, self.duties, 0.0, 0.0),
                                                (self.ends, self.duties, 0.5, 41 * PERIOD),
                                                (self.ends, np.append(self.duties[:-1], np.nan), 0.5, 0.0)):
            with self.assertRaises(MeasureError):
                correction.settle_time(ends, duties, 50.0, tolerance, origin)


class DriftRate(unittest.TestCase):
    def wave(self, slope):
        time = np.linspace(0, 4e-9, 40001)
        return time, 0.3 + slope * time + 2e-3 * np.sin(2 * np.pi * time / PERIOD)

    def test_slope_through_the_ripple(self):
        for slope in (0.4e6, -0.4e6, 0.0):
            time, volts = self.wave(slope)
            self.assertAlmostEqual(correction.drift_rate(time, volts, 1e-9, 1e-9 + 8 * PERIOD), slope, delta=2e3)

    def test_empty_span_and_short_record_raise(self):
        time, volts = self.wave(0.4e6)
        with self.assertRaises(MeasureError):
            correction.drift_rate(time, volts, 2e-9, 2e-9)
        with self.assertRaises(MeasureError):
            correction.drift_rate(time, volts, 3e-9, 5e-9)


class UntilSettled(unittest.TestCase):
    def pieces(self, rates):
        """A run whose pieces move at rates, each returning its own index."""
        calls = []

        def piece(index):
            calls.append(index)
            return rates[index], f"piece {index}"
        return piece, calls

    def test_settles_within_the_count(self):
        piece, calls = self.pieces([-0.544e6, -0.31e6])
        self.assertEqual(correction.until_settled(piece, 0.5e6, 5), "piece 1")
        self.assertEqual(calls, [0, 1])

    def test_first_piece_within_limit_runs_alone(self):
        for rate in (0.2e6, -0.2e6, 0.5e6):
            piece, calls = self.pieces([rate, 0.0])
            self.assertEqual(correction.until_settled(piece, 0.5e6, 5), "piece 0")
            self.assertEqual(calls, [0])

    def test_either_sign_beyond_the_limit_goes_on(self):
        for first, second in ((0.6e6, -0.1e6), (-0.6e6, 0.1e6)):
            piece, calls = self.pieces([first, second])
            self.assertEqual(correction.until_settled(piece, 0.5e6, 2), "piece 1")

    def test_never_settling_fails_after_the_count(self):
        piece, calls = self.pieces([-0.9e6, -0.8e6, -0.7e6, -0.6e6, -0.55e6, 0.0])
        with self.assertRaises(MeasureError):
            correction.until_settled(piece, 0.5e6, 5)
        self.assertEqual(calls, [0, 1, 2, 3, 4])

    def test_garbled_rates_and_counts_raise(self):
        for rates in ([np.nan, 0.0], [np.inf, 0.0], [0.6e6, np.nan]):
            piece, _ = self.pieces(rates)
            with self.assertRaises(MeasureError):
                correction.until_settled(piece, 0.5e6, 5)
        for limit, count in ((0.5e6, 0), (0.0, 5), (np.nan, 5)):
            piece, calls = self.pieces([0.0])
            with self.assertRaises(MeasureError):
                correction.until_settled(piece, limit, count)
            self.assertEqual(calls, [])


class Ripple(unittest.TestCase):
    def test_peak_to_peak(self):
        time = np.linspace(0, 2e-9, 20001)
        volts = 0.35 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
        self.assertAlmostEqual(correction.ripple(time, volts, 0.5e-9, 1.5e-9), 1e-3, delta=1e-6)
        with self.assertRaises(MeasureError):
            correction.ripple(time, volts, 1.5e-9, 2.5e-9)
        with self.assertRaises(MeasureError):
            correction.ripple(time, volts, 1.5e-9, 0.5e-9)


class ZeroCrossing(unittest.TestCase):
    def test_known_offset_either_slope(self):
        inputs = np.arange(-0.02, 0.0201, 0.002)
        self.assertAlmostEqual(correction.zero_crossing(inputs, 1e-4 * (inputs - 3.1e-3)), 3.1e-3, delta=1e-9)
        self.assertAlmostEqual(correction.zero_crossing(inputs, -1e-4 * (inputs + 5.3e-3)), -5.3e-3, delta=1e-9)

    def test_a_sample_on_zero(self):
        inputs = np.arange(-0.02, 0.0201, 0.002)
        self.assertAlmostEqual(correction.zero_crossing(inputs, np.round(inputs - 4e-3, 9)), 4e-3, delta=1e-9)

    def test_no_crossing_two_crossings_and_garbled_sweeps_raise(self):
        inputs = np.arange(-0.02, 0.0201, 0.002)
        for outputs in (inputs + 0.05, (inputs - 0.01) * (inputs + 0.01) - 1e-6, np.full(inputs.size, np.nan)):
            with self.assertRaises(MeasureError):
                correction.zero_crossing(inputs, outputs)
        with self.assertRaises(MeasureError):
            correction.zero_crossing(inputs[::-1], inputs[::-1])
        with self.assertRaises(MeasureError):
            correction.zero_crossing(inputs[:-1], inputs)


class SettlingVskew(unittest.TestCase):
    def test_one_point_and_a_slope(self):
        self.assertAlmostEqual(correction.settling_vskew([0.30], [-2e-3], -0.5), 0.296, delta=1e-12)
        self.assertAlmostEqual(correction.settling_vskew([0.30], [2e-3], -1.0), 0.302, delta=1e-12)

    def test_line_through_two_points_in_either_order(self):
        for points, errors in (([0.30, 0.31], [4e-3, -6e-3]), ([0.31, 0.30], [-6e-3, 4e-3])):
            self.assertAlmostEqual(correction.settling_vskew(points, errors), 0.304, delta=1e-12)

    def test_a_rising_error_and_garbled_points_raise(self):
        for points, errors, slope in (([0.30, 0.31], [-4e-3, 6e-3], None), ([0.30], [1e-3], 0.5),
                                      ([0.30], [1e-3], None), ([0.30, 0.30], [1e-3, 2e-3], None),
                                      ([0.30, 0.31, 0.32], [1e-3, 0.0, -1e-3], None), ([0.30], [np.nan], -1.0)):
            with self.assertRaises(MeasureError):
                correction.settling_vskew(points, errors, slope)


class ThreeSigma(unittest.TestCase):
    def test_known_spread_in_either_order(self):
        duties = [49.0, 50.0, 51.0, 50.4]
        expected = abs(np.mean(duties) - 50.0) + 3 * np.std(duties, ddof=1)
        self.assertAlmostEqual(correction.three_sigma_error(duties), expected, places=12)
        self.assertAlmostEqual(correction.three_sigma_error(duties[::-1]), expected, places=12)
        self.assertAlmostEqual(correction.three_sigma_error([49.0, 49.2]), 0.9 + 3 * np.sqrt(0.02), places=12)

    def test_too_few_and_garbled_raise(self):
        for duties in ([50.0], [], [50.0, np.nan]):
            with self.assertRaises(MeasureError):
                correction.three_sigma_error(duties)


if __name__ == "__main__":
    unittest.main()

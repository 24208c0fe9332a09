# ----------------------------------------------------------------------------
# test_oscillator.py   known-answer tests of the band table measurements
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import measure, oscillator  # noqa: E402


def linear_table(first, last, start, step, fine):
    """Bands with a constant step and a constant fine range, as (low, high) tables."""
    low = {code: start + (code - first) * step for code in range(first, last + 1)}
    high = {code: value + fine for code, value in low.items()}
    return low, high


class Slots(unittest.TestCase):
    def test_windows_follow_the_slots(self):
        windows = oscillator.slot_windows([1.5e-9] * 3, 0.5e-9, first=1e-9)
        np.testing.assert_allclose(windows, [(1.5e-9, 2.5e-9), (3.0e-9, 4.0e-9), (4.5e-9, 5.5e-9)])
        windows = oscillator.slot_windows([1.0e-9, 2.0e-9, 1.5e-9], 0.5e-9, first=1e-9)
        np.testing.assert_allclose(windows, [(1.5e-9, 2.0e-9), (2.5e-9, 4.0e-9), (4.5e-9, 5.5e-9)])

    def test_settle_must_fit_in_the_slot(self):
        with self.assertRaises(measure.MeasureError):
            oscillator.slot_windows([1e-9] * 3, 1e-9)
        with self.assertRaises(measure.MeasureError):
            oscillator.slot_windows([], 0.1e-9)

    def test_slots_hold_the_periods(self):
        slots = oscillator.slots_for([2e9, 4e9], settle=0.3e-9, periods=2)
        np.testing.assert_allclose(slots, [1.3e-9, 0.8e-9])
        with self.assertRaises(measure.MeasureError):
            oscillator.slots_for([4e9, 0.0])
        with self.assertRaises(measure.MeasureError):
            oscillator.slots_for([])

    def test_frequency_of_each_window(self):
        edges = np.concatenate([np.arange(0, 2e-9, 0.25e-9), 2e-9 + np.arange(0, 2e-9, 0.2e-9)])
        self.assertAlmostEqual(oscillator.window_frequency([edges], (0, 1.9e-9)) / 1e9, 4.0, places=9)
        self.assertAlmostEqual(oscillator.window_frequency([edges], (2e-9, 4e-9)) / 1e9, 5.0, places=9)

    def test_sets_with_their_own_offsets_share_one_period(self):
        period = 1 / 4.1e9
        sets = [np.arange(0, 3e-9, period) + offset for offset in (0, period / 6, period / 3, 0.7 * period)]
        frequency = oscillator.window_frequency(sets, (0.5e-9, 2.5e-9))
        self.assertAlmostEqual(frequency / 1e9, 4.1, places=9)

    def test_fit_averages_the_timing_error(self):
        generator = np.random.default_rng(7)
        period = 1 / 4.0e9
        sets = [np.arange(0, 1e-9, period) + offset + generator.normal(0, 0.2e-12, 4)
                for offset in np.arange(6) * period / 6]
        self.assertLess(abs(oscillator.window_frequency(sets, (0, 1e-9)) / 4.0e9 - 1), 5e-4)

    def test_a_stopped_ring_raises(self):
        with self.assertRaises(measure.MeasureError):
            oscillator.window_frequency([[1e-9]] * 6, (0, 2e-9))
        with self.assertRaises(measure.MeasureError):
            oscillator.window_frequency([[1e-9, 1.25e-9]], (0, 2e-9))
        with self.assertRaises(measure.MeasureError):
            oscillator.window_frequency([[]], (0, 2e-9))
        with self.assertRaises(measure.MeasureError):
            oscillator.window_frequency([], (0, 2e-9))

    def test_a_missing_edge_or_garbled_set_raises(self):
        period = 0.25e-9
        edges = list(np.arange(0, 2e-9, period))
        del edges[4]
        with self.assertRaises(measure.MeasureError):
            oscillator.window_frequency([edges], (0, 2e-9))
        with self.assertRaises(measure.MeasureError):
            oscillator.window_frequency([np.arange(0, 2e-9, period)[::-1]], (0, 2e-9))

    def test_mean_over_a_window(self):
        time = np.linspace(0, 4e-9, 401)
        ramp = time / 4e-9
        self.assertAlmostEqual(oscillator.window_mean(time, ramp, (1e-9, 3e-9)), 0.5, places=9)
        self.assertAlmostEqual(oscillator.window_mean(time, np.full_like(time, -2e-3), (0, 4e-9)), -2e-3)

    def test_mean_rejects_garbled_input(self):
        time = np.linspace(0, 4e-9, 11)
        with self.assertRaises(measure.MeasureError):
            oscillator.window_mean(time, np.zeros(10), (0, 4e-9))
        values = np.zeros(11)
        values[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            oscillator.window_mean(time, values, (0, 4e-9))
        with self.assertRaises(measure.MeasureError):
            oscillator.window_mean(time, np.zeros(11), (5e-9, 6e-9))


class Start(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 2e-9, 20001)
        self.en = np.where(self.time > 0.1e-9, 0.7, 0.0)

    def test_latency_from_en_to_the_first_rise(self):
        tap = np.where((self.time > 0.15e-9) & (self.time < 0.28e-9) | (self.time > 0.40e-9), 0.0, 0.7)
        tap = np.where(self.time > 0.55e-9, 0.7 * (np.sin(2 * np.pi * 4e9 * (self.time - 0.55e-9)) > 0), tap)
        latency = oscillator.start_latency(self.time, self.en, tap, 0.7)
        self.assertAlmostEqual(latency, 0.28e-9 - 0.1e-9, delta=0.2e-12)

    def test_no_wake_or_no_edge_raises(self):
        with self.assertRaises(measure.MeasureError):
            oscillator.start_latency(self.time, np.zeros_like(self.time), self.en, 0.7)
        with self.assertRaises(measure.MeasureError):
            oscillator.start_latency(self.time, self.en, np.full_like(self.time, 0.7), 0.7)
        with self.assertRaises(measure.MeasureError):
            oscillator.start_latency(self.time, self.en, np.where(self.time < 0.05e-9, 0.0, 0.7), 0.7)


class Span(unittest.TestCase):
    def test_span_of_a_linear_table(self):
        # bands 100 to 160 at 30 MHz a step from 3.0 GHz, fine range 210 MHz
        low, high = linear_table(100, 160, 3.0e9, 30e6, 210e6)
        first, last = oscillator.band_span(low, high)
        self.assertEqual(first, 106)          # 3.18 GHz, the last at or below 3.2
        self.assertEqual(last, 140)           # 4.20 + 0.21 GHz is the first to reach 4.4
        self.assertLessEqual(low[first], 3.2e9)
        self.assertGreaterEqual(high[last], 4.4e9)

    def test_short_table_ends_at_its_edge(self):
        low, high = linear_table(120, 130, 3.5e9, 30e6, 200e6)
        self.assertEqual(oscillator.band_span(low, high), (120, 130))

    def test_gapped_or_unequal_tables_raise(self):
        low, high = linear_table(100, 110, 3.0e9, 30e6, 200e6)
        del low[105], high[105]
        with self.assertRaises(measure.MeasureError):
            oscillator.band_span(low, high)
        low, high = linear_table(100, 110, 3.0e9, 30e6, 200e6)
        del high[110]
        with self.assertRaises(measure.MeasureError):
            oscillator.band_span(low, high)
        low, high = linear_table(100, 110, 3.0e9, 30e6, 200e6)
        low[104] = float("nan")
        with self.assertRaises(measure.MeasureError):
            oscillator.band_span(low, high)
        with self.assertRaises(measure.MeasureError):
            oscillator.band_span({}, {})


class Overlap(unittest.TestCase):
    def test_constant_overlap(self):
        # 200 MHz of fine range on 30 MHz steps: each pair overlaps by 170 MHz
        low, high = linear_table(100, 160, 3.0e9, 30e6, 200e6)
        span = oscillator.band_span(low, high)
        step = oscillator.median_step(low, high, span)
        self.assertAlmostEqual(step / 1e6, 30.0, places=6)
        share, _ = oscillator.least_overlap(low, high, span, step)
        self.assertAlmostEqual(share, 170 / 30, places=6)

    def test_carry_is_the_worst_pair_in_both_orders(self):
        low, high = linear_table(100, 160, 3.0e9, 30e6, 200e6)
        for code in range(128, 161):           # a carry 190 MHz wide at 127 to 128
            low[code] += 160e6
            high[code] += 160e6
        span = oscillator.band_span(low, high)
        step = oscillator.median_step(low, high, span)
        share, worst = oscillator.least_overlap(low, high, span, step)
        self.assertEqual(worst, 127)
        self.assertAlmostEqual(share, 10 / 30, places=6)
        for code in range(100, 128):           # the same carry moved down to 111 to 112
            low[code] -= 160e6 if code < 112 else 0
            high[code] -= 160e6 if code < 112 else 0
        for code in range(112, 161):
            low[code] -= 160e6 if code >= 128 else 0
            high[code] -= 160e6 if code >= 128 else 0
        share, worst = oscillator.least_overlap(low, high, oscillator.band_span(low, high), step)
        self.assertEqual(worst, 111)
        self.assertAlmostEqual(share, 10 / 30, places=6)

    def test_gap_is_negative(self):
        low, high = linear_table(100, 160, 3.0e9, 30e6, 20e6)
        span = oscillator.band_span(low, high)
        share, _ = oscillator.least_overlap(low, high, span, 30e6)
        self.assertAlmostEqual(share, -1 / 3, places=6)

    def test_pairs_outside_the_range_are_left_out(self):
        low, high = linear_table(100, 160, 3.0e9, 30e6, 200e6)
        high[101] = low[101]                   # a broken band far below 3.2 GHz
        share, _ = oscillator.least_overlap(low, high, (100, 141), 30e6)
        self.assertAlmostEqual(share, 170 / 30, places=6)

    def test_backward_bands_and_bad_step_raise(self):
        low, high = linear_table(100, 160, 4.4e9, -30e6, 200e6)
        with self.assertRaises(measure.MeasureError):
            oscillator.median_step(low, high, (100, 160))
        with self.assertRaises(measure.MeasureError):
            oscillator.median_step(low, high, (120, 120))
        low, high = linear_table(100, 160, 3.0e9, 30e6, 200e6)
        with self.assertRaises(measure.MeasureError):
            oscillator.least_overlap(low, high, (100, 141), 0.0)


class Choice(unittest.TestCase):
    def test_nearest_band_in_both_orders(self):
        low, high = linear_table(100, 160, 3.0e9, 30e6, 200e6)
        # mid-window of band k is 3.1 GHz + 30 MHz (k - 100): 4.0 GHz lies at k = 130
        self.assertEqual(oscillator.nearest_band(low, high, 4.0e9), 130)
        self.assertEqual(oscillator.nearest_band(low, high, 4.014e9), 130)
        self.assertEqual(oscillator.nearest_band(low, high, 4.016e9), 131)

    def test_interpolation_to_a_frequency(self):
        self.assertAlmostEqual(oscillator.at_frequency((3.9e9, 4.1e9), (5e-3, 6e-3), 4.0e9), 5.5e-3)
        self.assertAlmostEqual(oscillator.at_frequency((4.1e9, 3.9e9), (6e-3, 5e-3), 4.0e9), 5.5e-3)
        with self.assertRaises(measure.MeasureError):
            oscillator.at_frequency((4.0e9, 4.0e9), (5e-3, 6e-3), 4.0e9)
        with self.assertRaises(measure.MeasureError):
            oscillator.at_frequency((3.9e9, 4.1e9), (5e-3, 6e-3), 6.0e9)


if __name__ == "__main__":
    unittest.main()

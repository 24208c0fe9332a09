# ----------------------------------------------------------------------------
# test_timing.py   known-answer tests of duty, edge and settling measures
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import timing  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402


def trapezoid_clock(frequency, duty, stop, step, edge, vdd=0.7):
    """A clock with linear 0-100 % edges of the given time, high for duty of each period at mid-swing."""
    period = 1.0 / frequency
    starts = np.arange(0, stop + period, period) + period / 4
    corners, levels = [0.0], [0.0]
    for start in starts:
        fall = start + duty * period
        corners += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0, stop, step)
    return time, np.interp(time, corners, levels)


class Duty(unittest.TestCase):
    def test_known_duty(self):
        time, volts = trapezoid_clock(4e9, 0.45, 5e-9, 0.1e-12, 20e-12)
        self.assertAlmostEqual(timing.duty_cycle(time, volts, 0.35), 45.0, delta=0.05)
        time, volts = trapezoid_clock(4e9, 0.55, 5e-9, 0.1e-12, 20e-12)
        self.assertAlmostEqual(timing.duty_cycle(time, volts, 0.35), 55.0, delta=0.05)

    def test_swapped_edges_give_the_complement(self):
        time, volts = trapezoid_clock(4e9, 0.42, 5e-9, 0.1e-12, 20e-12)
        self.assertAlmostEqual(timing.duty_cycle(time, 0.7 - volts, 0.35), 58.0, delta=0.05)

    def test_after_skips_the_start(self):
        time, volts = trapezoid_clock(4e9, 0.40, 5e-9, 0.1e-12, 20e-12)
        volts[(time > 0.70e-9) & (time < 0.90e-9)] = 0.7
        self.assertAlmostEqual(timing.duty_cycle(time, volts, 0.35, after=1.0e-9), 40.0, delta=0.05)
        with self.assertRaises(MeasureError):
            timing.duty_cycle(time, volts, 0.35)

    def test_missing_edge_and_garbled_input_raise(self):
        time, volts = trapezoid_clock(4e9, 0.5, 5e-9, 0.1e-12, 20e-12)
        with self.assertRaises(MeasureError):
            timing.duty_cycle(time, np.zeros_like(time), 0.35)
        with self.assertRaises(MeasureError):
            timing.duty_cycle(time, np.where((time > 1.9e-9) & (time < 2.3e-9), 0.7, volts), 0.35)
        broken = volts.copy()
        broken[100] = np.nan
        with self.assertRaises(MeasureError):
            timing.duty_cycle(time, broken, 0.35)
        with self.assertRaises(MeasureError):
            timing.duty_cycle(time, volts[:-1], 0.35)


class CycleDuties(unittest.TestCase):
    def test_each_cycle_and_the_window(self):
        time, volts = trapezoid_clock(4e9, 0.45, 5e-9, 0.1e-12, 20e-12)
        volts[time > 3e-9] = trapezoid_clock(4e9, 0.55, 5e-9, 0.1e-12, 20e-12)[1][time > 3e-9]
        rises, duties = timing.cycle_duties(time, volts, 0.35, after=0.5e-9, before=2.9e-9)
        self.assertEqual(rises.size, duties.size + 1)
        self.assertTrue(np.all(rises >= 0.5e-9) and np.all(rises <= 2.9e-9))
        np.testing.assert_allclose(duties, 45.0, atol=0.05)
        _, duties = timing.cycle_duties(time, volts, 0.35, after=3.2e-9)
        np.testing.assert_allclose(duties, 55.0, atol=0.05)
        _, duties = timing.cycle_duties(time, 0.7 - volts, 0.35, after=0.5e-9, before=2.9e-9)
        np.testing.assert_allclose(duties, 55.0, atol=0.05)

    def test_missing_edge_and_short_window_raise(self):
        time, volts = trapezoid_clock(4e9, 0.5, 5e-9, 0.1e-12, 20e-12)
        with self.assertRaises(MeasureError):
            timing.cycle_duties(time, np.where((time > 1.9e-9) & (time < 2.3e-9), 0.7, volts), 0.35)
        with self.assertRaises(MeasureError):
            timing.cycle_duties(time, volts, 0.35, after=1.0e-9, before=1.1e-9)


class Transition(unittest.TestCase):
    def test_known_edge(self):
        time, volts = trapezoid_clock(4e9, 0.5, 2e-9, 0.05e-12, 25e-12)
        rises = timing.transition_times(time, volts, 0.0, 0.7, "rise")
        falls = timing.transition_times(time, volts, 0.0, 0.7, "fall")
        np.testing.assert_allclose(rises, 15e-12, atol=0.1e-12)
        np.testing.assert_allclose(falls, 15e-12, atol=0.1e-12)

    def test_rise_and_fall_are_told_apart(self):
        time = np.linspace(0, 200e-12, 2001)
        volts = np.interp(time, [0, 20e-12, 40e-12, 100e-12, 160e-12, 200e-12], [0, 0, 0.7, 0.7, 0, 0])
        self.assertAlmostEqual(timing.transition_times(time, volts, 0, 0.7, "rise")[0], 12e-12, delta=0.05e-12)
        self.assertAlmostEqual(timing.transition_times(time, volts, 0, 0.7, "fall")[0], 36e-12, delta=0.05e-12)

    def test_bad_levels_and_no_edge_raise(self):
        time = np.linspace(0, 1e-9, 101)
        with self.assertRaises(MeasureError):
            timing.transition_times(time, np.full_like(time, 0.7), 0, 0.7)
        with self.assertRaises(MeasureError):
            timing.transition_times(time, np.sin(time * 1e10), 0.7, 0.0)
        partial = np.interp(time, [0, 0.5e-9, 1e-9], [0, 0.3, 0.3])
        with self.assertRaises(MeasureError):
            timing.transition_times(time, partial, 0, 0.7)


class Delay(unittest.TestCase):
    def test_known_delay(self):
        source = np.arange(10) * 250e-12
        np.testing.assert_allclose(timing.edge_delay(source, source + 31e-12, 100e-12), 31e-12)

    def test_missed_edge_raises(self):
        source = np.arange(10) * 250e-12
        target = np.delete(source + 31e-12, 4)
        with self.assertRaises(MeasureError):
            timing.edge_delay(source, target, 100e-12)
        with self.assertRaises(MeasureError):
            timing.edge_delay(source, source - 31e-12, 100e-12)
        with self.assertRaises(MeasureError):
            timing.edge_delay([], source, 100e-12)


class Averages(unittest.TestCase):
    def test_window_mean(self):
        time = np.linspace(0, 10e-9, 1001)
        values = 5e-6 + 1e-6 * np.sin(2 * np.pi * time / 1e-9)
        self.assertAlmostEqual(timing.window_mean(time, values, 2e-9, 6e-9) / 5e-6, 1.0, places=6)
        ramp = time * 1e3
        self.assertAlmostEqual(timing.window_mean(time, ramp, 0.0, 4e-9), 2e-6, places=12)

    def test_window_outside_raises(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(MeasureError):
            timing.window_mean(time, time, 5e-9, 12e-9)
        with self.assertRaises(MeasureError):
            timing.window_mean(time, time, 6e-9, 5e-9)


class Settle(unittest.TestCase):
    def test_exponential_rise(self):
        time = np.linspace(0, 500e-9, 50001)
        values = 4.5e-6 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 30e-9))
        settled = timing.settle_time(time, values, 20e-9, 4.5e-6)
        self.assertAlmostEqual(settled / (30e-9 * np.log(10)), 1.0, places=3)

    def test_overshoot_counts_until_it_stays(self):
        time = np.linspace(0, 100e-9, 10001)
        values = np.interp(time, [0, 10e-9, 20e-9, 40e-9, 100e-9], [0, 0, 1.5, 1.0, 1.0])
        # leaves the band at 1.1 on the way down at 36 ns
        self.assertAlmostEqual(timing.settle_time(time, values, 10e-9, 1.0), 26e-9, delta=0.02e-9)

    def test_unsettled_or_flat_raises(self):
        time = np.linspace(0, 100e-9, 101)
        with self.assertRaises(MeasureError):
            timing.settle_time(time, time * 1e5, 0.0, 5.0)
        with self.assertRaises(MeasureError):
            timing.settle_time(time, np.ones_like(time), 0.0, 1.0)
        with self.assertRaises(MeasureError):
            timing.settle_time(time, np.ones_like(time), 0.0, 0.0)


if __name__ == "__main__":
    unittest.main()

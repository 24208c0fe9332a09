# ----------------------------------------------------------------------------
# test_gating.py   known-answer tests of runt, latency and metastability
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import gating  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

VDD    = 0.7
PERIOD = 227e-12
EDGE   = 20e-12
STEP   = 0.1e-12


def train(pulses, stop, step=STEP, edge=EDGE):
    """Trapezoid pulses given as (mid-level rise, mid-level width, peak), 0-100 % edges of edge."""
    corners, levels = [0.0], [0.0]
    for rise, width, peak in pulses:
        ramp = edge * peak / VDD
        corners += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        levels += [0.0, peak, peak, 0.0]
    time = np.arange(0, stop, step)
    return time, np.interp(time, corners, levels)


def clock(count, width=0.5 * PERIOD, first=100e-12):
    return [(first + k * PERIOD, width, VDD) for k in range(count)]


class Runts(unittest.TestCase):
    def test_clean_train_has_none(self):
        time, volts = train(clock(8), 2e-9)
        pulses = gating.excursions(time, volts, 0, VDD, 0, 1.9e-9)
        self.assertEqual(pulses["begin"].size, 8)
        np.testing.assert_allclose(pulses["width"], 0.5 * PERIOD, atol=0.2e-12)
        np.testing.assert_allclose(pulses["begin"], [100e-12 + k * PERIOD for k in range(8)], atol=0.2e-12)
        self.assertEqual(gating.runt_count(pulses, 0.4 * PERIOD), 0)

    def test_narrow_pulse_is_found(self):
        pulses = clock(6)
        pulses[3] = (pulses[3][0] + 0.3 * PERIOD, 0.2 * PERIOD, VDD)
        time, volts = train(pulses, 2e-9)
        found = gating.excursions(time, volts, 0, VDD, 0, 1.9e-9)
        self.assertEqual(gating.runt_count(found, 0.4 * PERIOD), 1)
        self.assertAlmostEqual(found["width"][3], 0.2 * PERIOD, delta=0.2e-12)

    def test_width_threshold_catches_a_factor_of_two(self):
        for width, runts in ((0.45, 0), (0.35, 1), (0.225, 1)):
            time, volts = train([(100e-12, width * PERIOD, VDD)], 1e-9)
            found = gating.excursions(time, volts, 0, VDD, 0, 0.9e-9)
            self.assertEqual(gating.runt_count(found, 0.4 * PERIOD), runts, width)

    def test_partial_swing_and_bump_are_found(self):
        pulses = clock(6)
        pulses[2] = (pulses[2][0], 0.5 * PERIOD, 0.55)
        pulses[4] = (pulses[4][0], 0.5 * PERIOD, 0.25)
        time, volts = train(pulses, 2e-9)
        found = gating.excursions(time, volts, 0, VDD, 0, 1.9e-9)
        self.assertEqual(gating.runt_count(found, 0.4 * PERIOD), 2)
        self.assertFalse(found["whole"][2])
        self.assertFalse(found["whole"][4])

    def test_dip_inside_a_pulse_is_found(self):
        for floor in (0.5, 0.2):
            time, volts = train(clock(3), 1e-9)
            middle = (time > 100e-12 + 0.2 * PERIOD) & (time < 100e-12 + 0.3 * PERIOD)
            volts[middle] = floor
            found = gating.excursions(time, volts, 0, VDD, 0, 0.9e-9)
            self.assertEqual(found["begin"].size, 3)
            self.assertEqual(gating.runt_count(found, 0.4 * PERIOD), 1, floor)

    def test_window_skips_earlier_runts(self):
        pulses = clock(6)
        pulses[0] = (pulses[0][0], 0.1 * PERIOD, VDD)
        time, volts = train(pulses, 2e-9)
        found = gating.excursions(time, volts, 0, VDD, 200e-12, 1.9e-9)
        self.assertEqual(found["begin"].size, 5)
        self.assertEqual(gating.runt_count(found, 0.4 * PERIOD), 0)

    def test_unfinished_pulse_and_garbled_input_raise(self):
        time, volts = train(clock(4), 0.85e-9)
        with self.assertRaises(MeasureError):
            gating.excursions(time, volts, 0, VDD, 0, 0.84e-9)
        time, volts = train(clock(3), 1e-9)
        with self.assertRaises(MeasureError):
            gating.excursions(time, volts, VDD, 0, 0, 0.9e-9)
        with self.assertRaises(MeasureError):
            gating.excursions(time, volts, 0, VDD, 0.5e-9, 0.4e-9)
        with self.assertRaises(MeasureError):
            gating.excursions(time, volts, 0, VDD, 0, 2e-9)
        with self.assertRaises(MeasureError):
            gating.excursions(time, volts[:-1], 0, VDD, 0, 0.9e-9)
        broken = volts.copy()
        broken[500] = np.nan
        with self.assertRaises(MeasureError):
            gating.excursions(time, broken, 0, VDD, 0, 0.9e-9)
        found = gating.excursions(time, volts, 0, VDD, 0, 0.9e-9)
        with self.assertRaises(MeasureError):
            gating.runt_count(found, 0.0)


class Latency(unittest.TestCase):
    rises = 100e-12 + PERIOD * np.arange(12)

    def test_falling_enable(self):
        flags = np.array([True] * 4 + [False] * 8)
        edge = self.rises[3] + 0.25 * PERIOD
        self.assertAlmostEqual(gating.gate_latency(self.rises, flags, edge, False, PERIOD), 0.75, places=9)

    def test_rising_enable(self):
        flags = np.array([False] * 7 + [True] * 5)
        edge = self.rises[5] + 0.6 * PERIOD
        self.assertAlmostEqual(gating.gate_latency(self.rises, flags, edge, True, PERIOD), 1.4, places=9)

    def test_immediate_response_and_swapped_state(self):
        flags = np.array([True] * 4 + [False] * 8)
        edge = self.rises[3] + 0.5 * PERIOD
        self.assertAlmostEqual(gating.gate_latency(self.rises, flags, edge, False, PERIOD), 0.5, places=9)
        with self.assertRaises(MeasureError):
            gating.gate_latency(self.rises, flags, edge, True, PERIOD)

    def test_bad_input_raises(self):
        flags = np.array([True] * 12)
        with self.assertRaises(MeasureError):
            gating.gate_latency(self.rises, flags, self.rises[-1] + 1e-12, True, PERIOD)
        with self.assertRaises(MeasureError):
            gating.gate_latency(self.rises, flags[:-1], 0.0, True, PERIOD)
        with self.assertRaises(MeasureError):
            gating.gate_latency(self.rises, flags, 0.0, True, 0.0)

    def test_passed_pairs_pulses_with_rises(self):
        begins = np.delete(self.rises + 60e-12, [4, 5])
        flags = gating.passed(self.rises, begins, PERIOD)
        np.testing.assert_array_equal(flags, [k not in (4, 5) for k in range(12)])
        late = gating.passed(self.rises, self.rises + 1.2 * PERIOD, PERIOD)
        self.assertFalse(late[0])
        self.assertTrue(late[1:].all())
        with self.assertRaises(MeasureError):
            gating.passed([], begins, PERIOD)
        with self.assertRaises(MeasureError):
            gating.passed(self.rises, [np.nan], PERIOD)


class StaysLow(unittest.TestCase):
    def test_quiet_and_bump(self):
        time, volts = train([(100e-12, 0.5 * PERIOD, VDD), (800e-12, 0.5 * PERIOD, 0.2)], 1.2e-9)
        self.assertTrue(gating.stays_low(time, volts, 0.07, [(300e-12, 700e-12)]))
        self.assertFalse(gating.stays_low(time, volts, 0.07, [(300e-12, 700e-12), (700e-12, 1.1e-9)]))
        self.assertFalse(gating.stays_low(time, volts, 0.07, [(150e-12, 300e-12)]))

    def test_bad_windows_raise(self):
        time, volts = train([(100e-12, 0.5 * PERIOD, VDD)], 1e-9)
        with self.assertRaises(MeasureError):
            gating.stays_low(time, volts, 0.07, [])
        with self.assertRaises(MeasureError):
            gating.stays_low(time, volts, 0.07, [(500e-12, 2e-9)])
        with self.assertRaises(MeasureError):
            gating.stays_low(time, volts, 0.07, [(500e-12, 400e-12)])


def metastable(tau, offset, close=100e-12, stop=400e-12, sign=1.0):
    """A latch node that leaves vdd/2 as offset * exp(t / tau) after close and then rails."""
    time = np.arange(0, stop, STEP)
    grow = np.exp(np.clip((time - close) / tau, 0, 50))
    volts = np.clip(VDD / 2 + sign * offset * grow, 0, VDD)
    volts[time < close] = VDD / 2 + sign * offset
    return time, volts


class Metastability(unittest.TestCase):
    def test_known_resolution_time(self):
        for tau, offset in ((3.5e-12, 1e-6), (7e-12, 1e-6), (3.5e-12, 1e-3)):
            time, volts = metastable(tau, offset)
            expected = tau * np.log(0.25 * VDD / offset)
            found = gating.resolution_time(time, volts, 0, VDD, 100e-12, 350e-12)
            self.assertAlmostEqual(found, expected, delta=0.3e-12)
        time, volts = metastable(3.5e-12, 1e-6, sign=-1.0)
        self.assertAlmostEqual(gating.resolution_time(time, volts, 0, VDD, 100e-12, 350e-12),
                               3.5e-12 * np.log(0.25 * VDD / 1e-6), delta=0.3e-12)

    def test_settled_and_unresolved_nodes(self):
        time = np.arange(0, 400e-12, STEP)
        self.assertEqual(gating.resolution_time(time, np.full_like(time, VDD), 0, VDD, 100e-12, 300e-12), 0.0)
        time, volts = metastable(20e-12, 1e-9)
        self.assertAlmostEqual(gating.resolution_time(time, volts, 0, VDD, 100e-12, 200e-12), 100e-12, places=15)

    def test_tau_from_resolution_times(self):
        offsets = np.array([1e-12, 1e-13, 1e-14, 1e-15, 1e-16])
        for tau in (3.5e-12, 7e-12):
            times = 20e-12 - tau * np.log(offsets / 1e-12)
            self.assertAlmostEqual(gating.metastability_tau(offsets, times), tau, delta=1e-15)
            self.assertAlmostEqual(gating.metastability_tau(-offsets[::-1], times[::-1]), tau, delta=1e-15)

    def test_bad_fits_raise(self):
        offsets = np.array([1e-12, 1e-13, 1e-14])
        with self.assertRaises(MeasureError):
            gating.metastability_tau(offsets, 20e-12 + 3.5e-12 * np.log(offsets / 1e-12))
        with self.assertRaises(MeasureError):
            gating.metastability_tau([1e-12, 2e-12, 3e-12], [10e-12, 12e-12, 13e-12])
        with self.assertRaises(MeasureError):
            gating.metastability_tau([1e-12, 0.0, 1e-14], [10e-12, 12e-12, 13e-12])
        with self.assertRaises(MeasureError):
            gating.metastability_tau(offsets[:2], [10e-12, 12e-12])
        with self.assertRaises(MeasureError):
            gating.metastability_tau(offsets, [10e-12, np.nan, 13e-12])
        time = np.arange(0, 400e-12, STEP)
        with self.assertRaises(MeasureError):
            gating.resolution_time(time, np.zeros_like(time), VDD, 0, 100e-12, 300e-12)
        with self.assertRaises(MeasureError):
            gating.resolution_time(time, np.zeros_like(time), 0, VDD, 300e-12, 500e-12)


if __name__ == "__main__":
    unittest.main()

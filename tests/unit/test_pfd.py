# ----------------------------------------------------------------------------
# test_pfd.py   known-answer tests of the detector measurements
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import pfd  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
STEP = 0.1e-12
EDGE = 10e-12


def trapezoids(spans, stop, start_high=False):
    """Pulses with EDGE ramps whose mid-level crossings are the given (rise, fall) times."""
    time = np.arange(0.0, stop, STEP)
    volts = np.full(time.size, VDD if start_high else 0.0)
    for rise, fall in spans:
        up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / EDGE + 0.5, 0.0, 1.0)
        volts = np.maximum(volts, VDD * (up - down))
    return time, volts


def detector(errors, reset=50e-12, delay=20e-12):
    """Ideal detector edges: each output rises on its own input edge and both fall reset after the later one."""
    reference = 1e-9 + PERIOD * np.arange(len(errors))
    feedback = reference + np.asarray(errors)
    later = np.maximum(reference, feedback)
    up = np.column_stack([reference + delay, later + delay + reset])
    down = np.column_stack([feedback + delay, later + delay + reset])
    return reference, feedback, up, down


class Pulses(unittest.TestCase):
    def test_known_widths(self):
        time, volts = trapezoids([(1e-9, 1.05e-9), (2e-9, 2.3e-9)], 3e-9)
        pairs = pfd.pulses(time, volts, VDD / 2, 0.05)
        np.testing.assert_allclose(pairs, [[1e-9, 1.05e-9], [2e-9, 2.3e-9]], atol=0.05e-12)

    def test_tail_at_start_is_dropped(self):
        time, volts = trapezoids([(0.5e-9, 0.8e-9)], 2e-9)
        volts[time < 0.2e-9] = VDD
        pairs = pfd.pulses(time, volts, VDD / 2, 0.05)
        self.assertEqual(len(pairs), 1)
        self.assertAlmostEqual(pairs[0, 1] - pairs[0, 0], 0.3e-9, delta=0.05e-12)

    def test_pulse_cut_by_the_end_raises(self):
        time, volts = trapezoids([(0.5e-9, 5e-9)], 2e-9)
        with self.assertRaises(MeasureError):
            pfd.pulses(time, volts, VDD / 2, 0.05)

    def test_garbled_input_raises(self):
        time, volts = trapezoids([(0.5e-9, 0.8e-9)], 2e-9)
        volts[100] = np.nan
        with self.assertRaises(MeasureError):
            pfd.pulses(time, volts, VDD / 2)
        with self.assertRaises(MeasureError):
            pfd.pulses(time[:-1], volts, VDD / 2)


class Transfer(unittest.TestCase):
    def test_net_width_tracks_error_with_sign(self):
        errors = [0.0, 5e-12, -5e-12, 20e-12, -20e-12, 100e-12, -100e-12]
        reference, feedback, up, down = detector(errors)
        found, nets = pfd.transfer(reference, feedback, up, down)
        np.testing.assert_allclose(found, errors, atol=1e-16)
        np.testing.assert_allclose(nets, errors, atol=1e-16)

    def test_swapped_outputs_flip_every_sign(self):
        errors = [5e-12, -5e-12, 20e-12, -20e-12]
        reference, feedback, up, down = detector(errors)
        found, nets = pfd.transfer(reference, feedback, down, up)
        self.assertEqual(pfd.sign_errors(found, nets, 1e-12), 4)
        self.assertAlmostEqual(abs(pfd.deviation(found, nets, 1e-12)), 200.0, places=6)

    def test_overlap_is_the_reset_pulse(self):
        reference, feedback, up, down = detector([0.0, 30e-12, -30e-12], reset=55e-12)
        both = pfd.overlaps(up, down, pfd.windows(reference))
        np.testing.assert_allclose(both, [55e-12, 55e-12, 55e-12], atol=1e-16)

    def test_overlap_is_zero_without_a_pulse(self):
        reference, feedback, up, down = detector([0.0, 0.0])
        both = pfd.overlaps(up, down[:1], pfd.windows(reference))
        np.testing.assert_allclose(both, [50e-12, 0.0], atol=1e-16)

    def test_missing_pulse_is_a_dead_zone(self):
        errors = [5e-12, -5e-12]
        reference, feedback, up, down = detector(errors)
        found, nets = pfd.transfer(reference, feedback, up[1:], down[1:])
        self.assertEqual(pfd.sign_errors(found, nets, 1e-12), 1)

    def test_lost_feedback_raises(self):
        reference, feedback, up, down = detector([0.0, 0.0, 0.0])
        with self.assertRaises(MeasureError):
            pfd.transfer(reference, feedback[:1], up, down)


class Deviation(unittest.TestCase):
    def test_known_gain_error(self):
        errors = np.array([5e-12, -20e-12, 100e-12])
        nets = errors * 1.1
        self.assertAlmostEqual(pfd.deviation(errors, nets, 1e-12), 10.0, places=6)

    def test_worst_in_both_orders(self):
        errors = np.array([5e-12, 100e-12])
        nets = np.array([5.5e-12, 90e-12])
        self.assertAlmostEqual(pfd.deviation(errors, nets, 1e-12), 10.0, places=6)
        nets = np.array([4.0e-12, 105e-12])
        self.assertAlmostEqual(pfd.deviation(errors[::-1], nets[::-1], 1e-12), -20.0, places=6)
        self.assertAlmostEqual(pfd.deviation(errors, nets, 1e-12), -20.0, places=6)

    def test_zero_error_cycles_are_left_out(self):
        self.assertAlmostEqual(pfd.deviation([0.0, 5e-12], [0.3e-12, 5e-12], 1e-12), 0.0, places=6)

    def test_bad_input_raises(self):
        with self.assertRaises(MeasureError):
            pfd.deviation([0.0, 0.0], [1e-12, 0.0], 1e-12)
        with self.assertRaises(MeasureError):
            pfd.deviation([5e-12], [5e-12, 1e-12], 1e-12)
        with self.assertRaises(MeasureError):
            pfd.deviation([5e-12, 6e-12], [5e-12, float("nan")], 1e-12)
        with self.assertRaises(MeasureError):
            pfd.sign_errors([], [], 1e-12)
        with self.assertRaises(MeasureError):
            pfd.sign_errors([5e-12], [float("nan")], 1e-12)


class Hold(unittest.TestCase):
    def test_low_and_high(self):
        time, volts = trapezoids([(1e-9, 1.2e-9)], 3e-9)
        self.assertTrue(pfd.held(time, volts, 1.5e-9, 3e-9, 0.1 * VDD, below=True))
        self.assertFalse(pfd.held(time, volts, 0.5e-9, 3e-9, 0.1 * VDD, below=True))
        self.assertTrue(pfd.held(time, VDD - volts, 1.5e-9, 3e-9, 0.9 * VDD, below=False))
        self.assertFalse(pfd.held(time, VDD - volts, 0.9e-9, 3e-9, 0.9 * VDD, below=False))

    def test_empty_window_and_garbled_input_raise(self):
        time, volts = trapezoids([(1e-9, 1.2e-9)], 3e-9)
        with self.assertRaises(MeasureError):
            pfd.held(time, volts, 4e-9, 5e-9, 0.07, below=True)
        volts[5] = np.inf
        with self.assertRaises(MeasureError):
            pfd.held(time, volts, 0.0, 3e-9, 0.07, below=True)


class Skew(unittest.TestCase):
    def test_late_complement_is_positive(self):
        self.assertAlmostEqual(pfd.skew([1e-9, 2e-9], [1.0005e-9, 2.0002e-9], 20e-12), 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(pfd.skew([1e-9, 2e-9], [0.9993e-9, 2.0002e-9], 20e-12), -0.7e-12, delta=1e-18)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(pfd.skew([1e-9, 2e-9], [1.0003e-9, 1.9992e-9], 20e-12), -0.8e-12, delta=1e-18)
        self.assertAlmostEqual(pfd.skew([2e-9, 1e-9], [1.9992e-9, 1.0003e-9], 20e-12), -0.8e-12, delta=1e-18)

    def test_missing_complement_raises(self):
        with self.assertRaises(MeasureError):
            pfd.skew([1e-9, 2e-9], [1e-9], 20e-12)
        with self.assertRaises(MeasureError):
            pfd.skew([1e-9], [], 20e-12)


class ZeroError(unittest.TestCase):
    CYCLES = [(0.0, "settle"), (0.0, "reset"), (0.0, "reset")]

    def run_case(self, up_extra, down_extra):
        reference = 1e-9 + PERIOD * np.arange(3)
        up = np.column_stack([reference, reference + 54e-12 + up_extra])
        down = np.column_stack([reference, reference + 54e-12 + down_extra])
        return pfd.zero_error(reference, reference, up, down, self.CYCLES)

    def test_reset_and_offset_in_both_orders(self):
        reset, offset = self.run_case(0.7e-12, 0.0)
        self.assertAlmostEqual(reset, 54e-12, delta=1e-15)
        self.assertAlmostEqual(offset, 0.7e-12, delta=1e-15)
        reset, offset = self.run_case(0.0, 0.7e-12)
        self.assertAlmostEqual(reset, 54e-12, delta=1e-15)
        self.assertAlmostEqual(offset, -0.7e-12, delta=1e-15)

    def test_a_run_without_its_reset_cycles_raises(self):
        reference = 1e-9 + PERIOD * np.arange(3)
        pulses = np.column_stack([reference, reference + 54e-12])
        with self.assertRaises(MeasureError):
            pfd.zero_error(reference, reference, pulses, pulses, [(0.0, "settle")] * 3)
        with self.assertRaises(MeasureError):
            pfd.zero_error(reference, reference, pulses, pulses, self.CYCLES[:2])


if __name__ == "__main__":
    unittest.main()

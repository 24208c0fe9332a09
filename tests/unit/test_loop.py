# ----------------------------------------------------------------------------
# test_loop.py   known-answer tests of the loop measurements
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import loop, measure  # noqa: E402

PERIOD = 4e-9
CLOCK  = 0.25e-9
DELAY  = 45e-12


def reference(cycles=20, start=1e-9):
    return start + PERIOD * np.arange(cycles)


def divided(clock, modulus=16, delay=DELAY, start=3):
    """fb edges of an ideal divider: one every modulus clock edges, delay after the edge."""
    return clock[start::modulus] + delay


RAW = """Title: * finder at tt
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdco.n1)\tvoltage
\t2\tv(n.xbias.nncp4#di)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t7.000000e-01
\t6.999000e-01
\t1.200000e-01
\t-2.500000e-04
"""


class ReadOperatingPoint(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_node_voltages_only(self):
        self.assertEqual(loop.read_operating_point(self.write(RAW)), {"v(vdd)": 0.7, "v(xdco.n1)": 0.6999})

    def test_first_point_of_a_transient(self):
        later = " 1\t6.900000e-01\n\t6.000000e-01\n\t1.300000e-01\n\t-2.400000e-04\n"
        text = RAW.replace("No. Points: 1", "No. Points: 2") + later
        self.assertEqual(loop.read_operating_point(self.write(text)), {"v(vdd)": 0.7, "v(xdco.n1)": 0.6999})

    def test_garbled_raises(self):
        for label, text in {"short": RAW.replace("\t-2.500000e-04\n", ""),
                            "nan": RAW.replace("6.999000e-01", "nan"),
                            "missing second point": RAW.replace("No. Points: 1", "No. Points: 2"),
                            "complex": RAW.replace("Flags: real", "Flags: complex"),
                            "not raw": "Values:\n0 1\n"}.items():
            with self.subTest(label), self.assertRaises(measure.MeasureError):
                loop.read_operating_point(self.write(text))
        with self.assertRaises(measure.MeasureError):
            loop.read_operating_point("/nonexistent/op.raw")


class CubicCrossing(unittest.TestCase):
    FIT = {"v0": 0.325, "fit0": 4.0e9, "fit1": 840e6, "fit2": -300e6, "fit3": 200e6}

    def test_known_point_and_slope(self):
        volts, slope = loop.cubic_crossing(self.FIT, 4.0e9, 0.15, 0.50)
        self.assertAlmostEqual(volts, 0.325, places=9)
        self.assertAlmostEqual(slope / 840e6, 1.0, places=6)
        volts, slope = loop.cubic_crossing(self.FIT, 4.05e9, 0.15, 0.50)
        u = volts - 0.325
        self.assertAlmostEqual((4e9 + 840e6 * u - 300e6 * u * u + 200e6 * u ** 3) / 4.05e9, 1.0, places=9)
        self.assertAlmostEqual(slope, 840e6 - 600e6 * u + 600e6 * u * u, delta=1.0)

    def test_falling_curve(self):
        fit = {"v0": 0.3, "fit0": 4.0e9, "fit1": -500e6, "fit2": 0.0, "fit3": 0.0}
        volts, slope = loop.cubic_crossing(fit, 3.95e9, 0.1, 0.6)
        self.assertAlmostEqual(volts, 0.4, places=9)
        self.assertAlmostEqual(slope, -500e6, delta=1.0)

    def test_missed_folded_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.cubic_crossing(self.FIT, 5.0e9, 0.15, 0.50)
        folded = {"v0": 0.3, "fit0": 4.0e9, "fit1": 0.0, "fit2": 1e10, "fit3": 0.0}
        with self.assertRaises(measure.MeasureError):
            loop.cubic_crossing(folded, 4.1e9, 0.1, 0.5)
        with self.assertRaises(measure.MeasureError):
            loop.cubic_crossing({"v0": 0.3, "fit0": 4e9}, 4e9, 0.1, 0.5)
        with self.assertRaises(measure.MeasureError):
            loop.cubic_crossing({**self.FIT, "fit1": float("nan")}, 4e9, 0.1, 0.5)


class SteppedEdges(unittest.TestCase):
    def test_intervals_change_after_the_step_cycle(self):
        edges = loop.stepped_edges(1e-9, PERIOD, 6, 2, 2e6)
        np.testing.assert_allclose(edges[:3], 1e-9 + PERIOD * np.arange(3), rtol=0, atol=1e-18)
        np.testing.assert_allclose(np.diff(edges), [PERIOD, PERIOD] + [1 / 252e6] * 3, rtol=1e-12)

    def test_a_step_down_lengthens_the_period(self):
        self.assertAlmostEqual(np.diff(loop.stepped_edges(0.0, PERIOD, 3, 0, -2e6))[-1], 1 / 248e6, delta=1e-20)

    def test_no_step_keeps_the_train_even(self):
        np.testing.assert_allclose(np.diff(loop.stepped_edges(0.0, PERIOD, 5, -1, 2e6)), [PERIOD] * 4, rtol=1e-12)

    def test_a_step_to_no_frequency_or_no_period_raises(self):
        with self.assertRaises(measure.MeasureError):
            loop.stepped_edges(0.0, PERIOD, 5, 1, -250e6)
        with self.assertRaises(measure.MeasureError):
            loop.stepped_edges(0.0, 0.0, 5)


class CycleErrors(unittest.TestCase):
    def test_known_lag_and_lead(self):
        ref = reference()
        np.testing.assert_allclose(loop.cycle_errors(ref, ref + 23e-12), 23e-12, atol=1e-18)
        np.testing.assert_allclose(loop.cycle_errors(ref, ref - 17e-12), -17e-12, atol=1e-18)

    def test_settling_train(self):
        ref = reference()
        lag = 150e-12 * np.exp(-np.arange(ref.size) / 4.0)
        np.testing.assert_allclose(loop.cycle_errors(ref, ref + lag), lag, atol=1e-18)

    def test_edges_outside_the_cycles_are_ignored(self):
        ref = reference()
        fb = np.concatenate(([ref[0] - 3 * PERIOD], ref + 5e-12, [ref[-1] + 2 * PERIOD]))
        np.testing.assert_allclose(loop.cycle_errors(ref, fb), 5e-12, atol=1e-18)

    def test_slipped_or_doubled_edge_raises(self):
        ref = reference()
        fb = ref + 10e-12
        with self.assertRaises(measure.MeasureError):
            loop.cycle_errors(ref, np.delete(fb, 7))
        with self.assertRaises(measure.MeasureError):
            loop.cycle_errors(ref, np.sort(np.append(fb, fb[7] + 1.5e-9)))

    def test_garbled_input_raises(self):
        ref = reference()
        with self.assertRaises(measure.MeasureError):
            loop.cycle_errors(ref, [])
        with self.assertRaises(measure.MeasureError):
            loop.cycle_errors(ref[::-1], ref)
        bad = ref.copy()
        bad[4] = np.nan
        with self.assertRaises(measure.MeasureError):
            loop.cycle_errors(ref, bad)


class LockError(unittest.TestCase):
    def test_worst_of_last_ten_in_both_orders(self):
        settled = [2e-12, -3e-12, 4e-12, -9e-12, 1e-12, 0.5e-12, 7e-12, -2e-12, 3e-12, 1e-12]
        errors = [300e-12] * 5 + settled
        self.assertAlmostEqual(loop.lock_error(errors), 9e-12, delta=1e-18)
        self.assertAlmostEqual(loop.lock_error([300e-12] * 5 + settled[::-1]), 9e-12, delta=1e-18)
        self.assertAlmostEqual(loop.lock_error([-300e-12] + [-1e-12] * 9 + [8e-12]), 8e-12, delta=1e-18)

    def test_too_few_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.lock_error([1e-12] * 9)
        with self.assertRaises(measure.MeasureError):
            loop.lock_error([1e-12] * 9 + [np.nan])

    def test_drift_of_a_ramp(self):
        ramp = 0.5e-12 * np.arange(30)
        self.assertAlmostEqual(loop.drift(ramp), 5e-12, delta=1e-18)
        self.assertAlmostEqual(loop.drift(ramp[::-1]), -5e-12, delta=1e-18)
        with self.assertRaises(measure.MeasureError):
            loop.drift(ramp[:19])


class Offset(unittest.TestCase):
    def test_mean_of_the_last_ten(self):
        settled = [-1e-12, -3e-12, -2e-12, -2e-12, -1.5e-12, -2.5e-12, -2e-12, -1e-12, -3e-12, -2e-12]
        self.assertAlmostEqual(loop.settled_error([110e-12] * 20 + settled), -2e-12, delta=1e-18)
        self.assertAlmostEqual(loop.settled_error([110e-12] * 20 + [-x for x in settled]), 2e-12, delta=1e-18)
        self.assertAlmostEqual(loop.settled_error([4e-12] * 5, last=4), 4e-12, delta=1e-18)

    def test_too_few_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.settled_error([1e-12] * 9)
        with self.assertRaises(measure.MeasureError):
            loop.settled_error([1e-12] * 9 + [np.nan])
        with self.assertRaises(measure.MeasureError):
            loop.settled_error([1e-12] * 10, last=0)


class Drift(unittest.TestCase):
    def test_fast_and_slow_ring(self):
        fast = 1.5e-9 + CLOCK * (1 - 7.5e-4) * np.arange(11)
        slow = 1.5e-9 + CLOCK * (1 + 2.5e-4) * np.arange(11)
        self.assertAlmostEqual(loop.cycle_drift(fast, 16, PERIOD), -3e-12, delta=1e-17)
        self.assertAlmostEqual(loop.cycle_drift(slow, 16, PERIOD), 1e-12, delta=1e-17)
        self.assertAlmostEqual(loop.cycle_drift(fast, 8, PERIOD / 2), -1.5e-12, delta=1e-17)

    def test_short_or_garbled(self):
        clock = 1.5e-9 + CLOCK * np.arange(11)
        with self.assertRaises(measure.MeasureError):
            loop.cycle_drift(clock[:3], 16, PERIOD)
        with self.assertRaises(measure.MeasureError):
            loop.cycle_drift(clock[::-1], 16, PERIOD)
        with self.assertRaises(measure.MeasureError):
            loop.cycle_drift(clock, 0, PERIOD)
        with self.assertRaises(measure.MeasureError):
            loop.cycle_drift(clock, 16, float("nan"))


class Starts(unittest.TestCase):
    def test_drift_towards_zero_moves_that_run_out(self):
        lag, lead = loop.start_errors(-3e-12, -2.5e-12, 4, 10e-12, 5)
        self.assertAlmostEqual(lag, 22e-12, delta=1e-18)
        self.assertAlmostEqual(lead, -12e-12, delta=1e-18)
        lag, lead = loop.start_errors(3e-12, 2.5e-12, 4, 10e-12, 5)
        self.assertAlmostEqual(lag, 12e-12, delta=1e-18)
        self.assertAlmostEqual(lead, -22e-12, delta=1e-18)

    def test_least_start(self):
        self.assertEqual(loop.start_errors(1e-12, 0.0, 4, 10e-12, 5), (10e-12, -10e-12))
        lag, lead = loop.start_errors(-1e-12, -1e-12, 4, 10e-12, 3)
        self.assertAlmostEqual(lag, 12e-12, delta=1e-18)
        self.assertAlmostEqual(lead, -10e-12, delta=1e-18)

    def test_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.start_errors(np.nan, -1e-12, 4, 10e-12, 5)
        with self.assertRaises(measure.MeasureError):
            loop.start_errors(1e-12, -1e-12, 4, 0.0, 5)
        with self.assertRaises(measure.MeasureError):
            loop.start_errors(1e-12, -1e-12, 0.5, 10e-12, 5)


class Clearance(unittest.TestCase):
    def test_nearest_approach_on_either_side(self):
        self.assertAlmostEqual(loop.clearance([22e-12, 19e-12, 16e-12, 13e-12]), 13e-12, delta=1e-18)
        self.assertAlmostEqual(loop.clearance([13e-12, 16e-12, 19e-12, 22e-12]), 13e-12, delta=1e-18)
        self.assertAlmostEqual(loop.clearance([-12e-12, -15e-12, -18e-12]), 12e-12, delta=1e-18)

    def test_crossing_is_negative(self):
        self.assertAlmostEqual(loop.clearance([4e-12, 1e-12, -2e-12, -5e-12]), -5e-12, delta=1e-18)
        self.assertAlmostEqual(loop.clearance([-4e-12, -1e-12, 0.5e-12]), -0.5e-12, delta=1e-18)
        self.assertEqual(loop.clearance([3e-12, 0.0]), 0.0)

    def test_no_side_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.clearance([0.0, 3e-12])
        with self.assertRaises(measure.MeasureError):
            loop.clearance([])
        with self.assertRaises(measure.MeasureError):
            loop.clearance([3e-12, np.nan])


class ZeroCharge(unittest.TestCase):
    ERRORS = np.array([19e-12, 16e-12, 13e-12, 10e-12, 7e-12, -11e-12, -12.5e-12, -14e-12, -15e-12, -16.5e-12])

    def test_known_crossing_in_any_order(self):
        charges = 47e-6 * (self.ERRORS + 2.8e-12)
        self.assertAlmostEqual(loop.zero_charge_error(self.ERRORS, charges), -2.8e-12, delta=1e-18)
        self.assertAlmostEqual(loop.zero_charge_error(self.ERRORS[::-1], charges[::-1]), -2.8e-12, delta=1e-18)
        charges = 29e-6 * (self.ERRORS - 0.7e-12)
        self.assertAlmostEqual(loop.zero_charge_error(self.ERRORS, charges), 0.7e-12, delta=1e-18)

    def test_scatter_is_averaged(self):
        charges = 40e-6 * (self.ERRORS + 1e-12) + np.resize([20e-18, -20e-18], self.ERRORS.size)
        self.assertAlmostEqual(loop.zero_charge_error(self.ERRORS, charges), -1e-12, delta=0.05e-12)

    def test_swapped_one_sided_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.zero_charge_error(self.ERRORS, -47e-6 * self.ERRORS)
        with self.assertRaises(measure.MeasureError):
            loop.zero_charge_error(self.ERRORS[:5], 47e-6 * (self.ERRORS[:5] + 2.8e-12))
        with self.assertRaises(measure.MeasureError):
            loop.zero_charge_error(self.ERRORS, 47e-6 * self.ERRORS[:-1])
        with self.assertRaises(measure.MeasureError):
            loop.zero_charge_error([5e-12, 5e-12], [1e-16, -1e-16])
        charges = 47e-6 * self.ERRORS
        charges[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            loop.zero_charge_error(self.ERRORS, charges)


class Counts(unittest.TestCase):
    def test_sixteen_every_cycle(self):
        clock = 0.3e-9 + CLOCK * np.arange(200)
        errors, counts = loop.count_errors(clock, divided(clock), 16)
        self.assertEqual(errors, 0)
        self.assertTrue(np.all(counts == 16))

    def test_dropped_oscillator_edge_is_a_count_error(self):
        clock = 0.3e-9 + CLOCK * np.arange(200)
        fb = divided(clock)
        errors, counts = loop.count_errors(np.delete(clock, 60), fb, 16)
        self.assertEqual(errors, 1)
        self.assertEqual(list(counts).count(15), 1)

    def test_wrong_modulus_counts_every_cycle(self):
        clock = 0.3e-9 + CLOCK * np.arange(200)
        fb = divided(clock, modulus=17)
        errors, _ = loop.count_errors(clock, fb, 16)
        self.assertEqual(errors, fb.size - 1)

    def test_short_record_raises(self):
        clock = 0.3e-9 + CLOCK * np.arange(200)
        fb = divided(clock)
        with self.assertRaises(measure.MeasureError):
            loop.count_errors(clock[:100], fb, 16)
        with self.assertRaises(measure.MeasureError):
            loop.count_errors(clock, fb[:1], 16)
        with self.assertRaises(measure.MeasureError):
            loop.count_errors(clock[::-1], fb, 16)


class Correction(unittest.TestCase):
    def test_signs(self):
        lag = np.array([25e-12, 18e-12, -6e-12, 12e-12])
        self.assertEqual(loop.sign_errors(lag, [900e-18, 600e-18, -200e-18, 400e-18]), 0)
        self.assertEqual(loop.sign_errors(lag, [900e-18, -600e-18, -200e-18, 400e-18]), 1)
        self.assertEqual(loop.sign_errors(lag[::-1], [400e-18, -200e-18, -600e-18, 900e-18]), 1)
        self.assertEqual(loop.sign_errors(lag, -np.array([900e-18, 600e-18, 200e-18, 400e-18])), 3)
        self.assertEqual(loop.sign_errors(lag, [900e-18, 0.0, -200e-18, 400e-18]), 1)

    def test_sign_garbled(self):
        with self.assertRaises(measure.MeasureError):
            loop.sign_errors([1e-12, 2e-12], [1e-18])
        with self.assertRaises(measure.MeasureError):
            loop.sign_errors([1e-12, np.nan], [1e-18, 1e-18])
        with self.assertRaises(measure.MeasureError):
            loop.sign_errors([], [])


class Power(unittest.TestCase):
    def test_known_power_per_block(self):
        time = np.linspace(0, 40e-9, 4001)
        ripple = 5e-6 * np.sin(2 * np.pi * time / PERIOD)
        currents = {"dco": -6e-3 + ripple, "pump": -50e-6 + 0 * time}
        power = loop.block_power(time, currents, 0.7, 4e-9, 36e-9)
        self.assertAlmostEqual(power["dco"], 4.2e-3, delta=1e-9)
        self.assertAlmostEqual(power["pump"], 35e-6, delta=1e-12)

    def test_wrong_sign_window_and_garbled(self):
        time = np.linspace(0, 40e-9, 4001)
        with self.assertRaises(measure.MeasureError):
            loop.block_power(time, {"dco": 1e-3 + 0 * time}, 0.7, 4e-9, 36e-9)
        with self.assertRaises(measure.MeasureError):
            loop.block_power(time, {"dco": -1e-3 + 0 * time}, 0.7, 4e-9, 44e-9)
        with self.assertRaises(measure.MeasureError):
            loop.block_power(time, {}, 0.7, 4e-9, 36e-9)
        bad = -1e-3 + 0 * time
        bad[100] = np.nan
        with self.assertRaises(measure.MeasureError):
            loop.block_power(time, {"dco": bad}, 0.7, 4e-9, 36e-9)


if __name__ == "__main__":
    unittest.main()

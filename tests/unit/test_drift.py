# ----------------------------------------------------------------------------
# test_drift.py   known-answer tests of drift and lock margin
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import drift, measure  # noqa: E402

BODY = """
Vdd   vdd  0 {vdd}
Vdco  vdco 0 {vdd}
.control
tran 4e-12 2e-9
wrdata run.txt v(n0)
echo beatbench_end
.endc
"""

LOG = """Circuit: * run at tt
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
supply_mean         =  6.650000e-01 from=  0.000000e+00 to=  2.000000e-09
beatbench_end
"""


class Condition(unittest.TestCase):
    def test_deck_takes_the_temperature_and_supply(self):
        body = drift.at_condition(BODY, -40, 0.665)
        self.assertTrue(body.startswith(".temp -40\n"))
        self.assertNotIn("{vdd}", body)
        self.assertIn("Vdd   vdd  0 0.6650", body)
        self.assertIn("Vdco  vdco 0 0.6650", body)
        self.assertLess(body.index("meas tran supply_mean avg v(vdd)"), body.index("echo beatbench_end"))

    def test_a_body_without_control_raises(self):
        with self.assertRaises(measure.MeasureError):
            drift.at_condition("Vdd vdd 0 {vdd}\n", 25, 0.7)

    def test_the_log_confirms_the_condition(self):
        self.assertEqual(drift.check_condition(LOG, -40, 0.665), (-40.0, 0.665))

    def test_a_run_at_another_condition_raises(self):
        with self.assertRaises(measure.MeasureError):
            drift.check_condition(LOG, 125, 0.665)
        with self.assertRaises(measure.MeasureError):
            drift.check_condition(LOG, -40, 0.735)
        twice = LOG.replace("beatbench_end", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
        with self.assertRaises(measure.MeasureError):
            drift.check_condition(twice, -40, 0.665)

    def test_a_log_without_the_lines_raises(self):
        with self.assertRaises(measure.MeasureError):
            drift.check_condition("supply_mean = 0.665\n", -40, 0.665)
        with self.assertRaises(measure.MeasureError):
            drift.check_condition(LOG.replace("supply_mean", "supply_other"), -40, 0.665)
        with self.assertRaises(measure.MeasureError):
            drift.check_condition("", -40, 0.665)


class Drift(unittest.TestCase):
    def test_slope_keeps_its_sign_in_both_orders(self):
        self.assertAlmostEqual(drift.slope((-40, 4.335e9), (125, 3.665e9)) / 1e6, -4.0606, places=3)
        self.assertAlmostEqual(drift.slope((125, 3.665e9), (-40, 4.335e9)) / 1e6, -4.0606, places=3)
        self.assertAlmostEqual(drift.slope((665, 3.83e9), (735, 4.17e9)) / 1e6, 4.8571, places=3)

    def test_slope_of_one_point_raises(self):
        with self.assertRaises(measure.MeasureError):
            drift.slope((25, 4e9), (25, 4.1e9))
        with self.assertRaises(measure.MeasureError):
            drift.slope((25, float("nan")), (125, 4.1e9))

    def test_band_step_from_the_neighbours(self):
        table = {117: 3.970e9, 118: 4.000e9, 119: 4.026e9}
        self.assertAlmostEqual(drift.band_step(table, 118) / 1e6, 28.0)
        self.assertAlmostEqual(drift.band_step(table, 119) / 1e6, 26.0)
        self.assertAlmostEqual(drift.band_step(table, 117) / 1e6, 30.0)

    def test_band_step_needs_a_neighbour_and_a_rise(self):
        with self.assertRaises(measure.MeasureError):
            drift.band_step({118: 4.0e9}, 118)
        with self.assertRaises(measure.MeasureError):
            drift.band_step({118: 4.0e9, 119: 4.03e9}, 120)
        with self.assertRaises(measure.MeasureError):
            drift.band_step({118: 4.0e9, 119: 3.97e9}, 118)

    def test_fine_curve_must_rise(self):
        self.assertEqual(drift.fine_curve(3.9e9, 4.0e9, 4.1e9), (3.9e9, 4.0e9, 4.1e9))
        with self.assertRaises(measure.MeasureError):
            drift.fine_curve(4.1e9, 4.0e9, 3.9e9)
        with self.assertRaises(measure.MeasureError):
            drift.fine_curve(3.9e9, float("nan"), 4.1e9)
        with self.assertRaises(measure.MeasureError):
            drift.fine_curve(-1.0, 4.0e9, 4.1e9)


class LockMove(unittest.TestCase):
    cold = drift.fine_curve(4.20e9, 4.32e9, 4.44e9)
    hot = drift.fine_curve(3.55e9, 3.65e9, 3.74e9)

    def test_a_slower_ring_uses_the_high_half(self):
        move = drift.lock_move(self.cold, self.hot, 30e6)
        self.assertAlmostEqual(move["move"] / 1e6, -670.0)
        self.assertAlmostEqual(move["steps"], -670 / 30)
        self.assertAlmostEqual(move["share"], 670 / 90)

    def test_a_faster_ring_uses_the_low_half(self):
        move = drift.lock_move(self.hot, self.cold, 30e6)
        self.assertAlmostEqual(move["steps"], 670 / 30)
        self.assertAlmostEqual(move["share"], 670 / 120)

    def test_a_small_move_keeps_lock(self):
        near = drift.fine_curve(3.89e9, 4.00e9, 4.11e9)
        warm = drift.fine_curve(3.85e9, 3.96e9, 4.06e9)
        move = drift.lock_move(near, warm, 28e6)
        self.assertAlmostEqual(move["share"], 0.4)
        self.assertLess(move["steps"], 0)

    def test_a_bad_step_raises(self):
        with self.assertRaises(measure.MeasureError):
            drift.lock_move(self.cold, self.hot, 0.0)

    def test_worst_move_in_both_orders(self):
        small = {"move": -40e6, "steps": -1.4, "share": 0.4}
        large = {"move": 90e6, "steps": 3.2, "share": 0.8}
        self.assertEqual(drift.worst_move({"heat": small, "supply": large}), ("supply", large))
        self.assertEqual(drift.worst_move({"heat": large, "supply": small}), ("heat", large))

    def test_worst_of_nothing_raises(self):
        with self.assertRaises(measure.MeasureError):
            drift.worst_move({})
        with self.assertRaises(measure.MeasureError):
            drift.worst_move({"heat": {"move": 0.0, "steps": 0.0, "share": float("nan")}})


if __name__ == "__main__":
    unittest.main()

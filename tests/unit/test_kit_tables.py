# ----------------------------------------------------------------------------
# test_kit_tables.py   known-answer tests of the kit table measurements
# ----------------------------------------------------------------------------
import importlib.util
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import kit  # noqa: E402

GENERATOR = Path(__file__).resolve().parents[2] / "benches" / "characterise" / "tables.py"
_spec = importlib.util.spec_from_file_location("kit_tables", GENERATOR)
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

THERMAL = 0.025852


def exponential(vgs, slope=1.3, scale=1e-7):
    return scale * np.exp(vgs / (slope * THERMAL))


def square_law(vgs, vt=0.3, k=200e-6):
    return k / 2 * np.clip(vgs - vt, 0, None) ** 2


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------- derivative

class Derivative(unittest.TestCase):
    def test_exponential_gives_gm_over_id_of_the_slope(self):
        vgs = np.arange(0, 0.3001, 0.005)
        current = exponential(vgs)
        gm = kit.derivative(vgs, current)
        np.testing.assert_allclose(gm / current, 1 / (1.3 * THERMAL), rtol=1e-2)

    def test_square_law_gives_two_over_overdrive(self):
        vgs = np.arange(0.35, 0.7001, 0.005)
        current = square_law(vgs)
        gm = kit.derivative(vgs, current)
        np.testing.assert_allclose(gm, 200e-6 * (vgs - 0.3), rtol=1e-9, atol=1e-12)
        np.testing.assert_allclose(gm / current, 2 / (vgs - 0.3), rtol=1e-9)

    def test_uneven_grid(self):
        vgs = np.sort(np.concatenate([np.linspace(0.35, 0.7, 40), [0.4013, 0.5521]]))
        np.testing.assert_allclose(kit.derivative(vgs, square_law(vgs)), 200e-6 * (vgs - 0.3), rtol=1e-6)

    def test_falling_grid_raises(self):
        with self.assertRaises(kit.KitError):
            kit.derivative([0.3, 0.2, 0.1], [1.0, 2.0, 3.0])

    def test_too_short_raises(self):
        with self.assertRaises(kit.KitError):
            kit.derivative([0.1, 0.2], [1.0, 2.0])


# ---------------------------------------------------------------- gm/ID point

class GmOverIdPoint(unittest.TestCase):
    def setUp(self):
        self.vgs = np.arange(0.31, 0.7001, 0.001)
        self.gm_id = 2 / (self.vgs - 0.3)

    def test_square_law_points(self):
        for target in (5, 10, 15, 20, 50):
            point = kit.gm_over_id_point(self.vgs, self.gm_id, target)
            self.assertAlmostEqual(point, 0.3 + 2 / target, delta=2e-4)

    def test_beyond_the_sweep_is_none(self):
        self.assertIsNone(kit.gm_over_id_point(self.vgs, self.gm_id, 4))
        self.assertIsNone(kit.gm_over_id_point(self.vgs, self.gm_id, 500))

    def test_leakage_rise_at_the_bottom_is_not_taken(self):
        vgs = np.arange(0, 0.7001, 0.005)
        gm_id = np.where(vgs < 0.1, 20 * vgs / 0.1, 40 - 50 * vgs)
        point = kit.gm_over_id_point(vgs, gm_id, 15)
        self.assertAlmostEqual(point, 0.5, delta=1e-9)


# ---------------------------------------------------------------- threshold

class Threshold(unittest.TestCase):
    def test_exponential_crossing(self):
        vgs = np.arange(0, 0.7001, 0.005)
        current = exponential(vgs, scale=1e-9)
        expected = 1.3 * THERMAL * math.log(1e-6 / 1e-9)
        self.assertAlmostEqual(kit.threshold(vgs, current, 1e-6), expected, delta=1e-6)

    def test_square_law_crossing(self):
        vgs = np.arange(0, 0.7001, 0.001)
        current = square_law(vgs) + 1e-12
        expected = 0.3 + math.sqrt(2 * 1e-6 / 200e-6)
        self.assertAlmostEqual(kit.threshold(vgs, current, 1e-6), expected, delta=1e-4)

    def test_level_never_reached_raises(self):
        vgs = np.arange(0, 0.7001, 0.005)
        with self.assertRaises(kit.KitError):
            kit.threshold(vgs, exponential(vgs, scale=1e-17), 1e-6)

    def test_level_below_the_whole_sweep_raises(self):
        vgs = np.arange(0, 0.7001, 0.005)
        with self.assertRaises(kit.KitError):
            kit.threshold(vgs, exponential(vgs, scale=1e-3), 1e-6)


# ---------------------------------------------------------------- gate capacitance

class GateCapacitance(unittest.TestCase):
    def test_linear_charge_on_falling_ramp(self):
        time = np.linspace(0, 1.2e-9, 601)
        volts = 0.84 * (1 - time / 1.2e-9)
        capacitance = 20e-18 + 30e-18 * volts / 0.84
        slope = -0.84 / 1.2e-9
        current = capacitance * slope
        current[0] = 0.0
        ramp, found = kit.gate_capacitance(time, volts, current)
        self.assertTrue(np.all(np.diff(ramp) > 0))
        self.assertEqual(ramp.size, 600)
        np.testing.assert_allclose(found, 20e-18 + 30e-18 * ramp / 0.84, rtol=1e-9)

    def test_rising_ramp(self):
        time = np.linspace(0, 1e-9, 101)
        volts = 0.7 * time / 1e-9
        ramp, found = kit.gate_capacitance(time, volts, np.full(101, 40e-18 * 0.7e9))
        np.testing.assert_allclose(found, 40e-18, rtol=1e-9)

    def test_ramp_that_turns_raises(self):
        time = np.linspace(0, 1e-9, 11)
        volts = np.abs(time - 0.5e-9)
        with self.assertRaises(kit.KitError):
            kit.gate_capacitance(time, volts, np.ones(11))


# ---------------------------------------------------------------- balance and scaling

class Balance(unittest.TestCase):
    def test_crossing_interpolated(self):
        self.assertAlmostEqual(kit.balance_point([2, 3, 4, 5], [3.0, 1.0, -1.0, -3.0]), 3.5)

    def test_sign_of_skew_matters(self):
        self.assertAlmostEqual(kit.balance_point([2, 3, 4], [-2.0, 1.0, 4.0]), 2 + 2 / 3)

    def test_no_crossing_is_none(self):
        self.assertIsNone(kit.balance_point([2, 3, 4], [-1.0, -0.8, -0.5]))

    def test_garbled_sizes_raise(self):
        with self.assertRaises(kit.KitError):
            kit.balance_point([2, 2, 4], [1.0, 0.5, -1.0])
        with self.assertRaises(kit.KitError):
            kit.balance_point([2, 3, 4], [1.0, float("nan"), -1.0])


class Scaling(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(kit.worst_scaling([2, 4], [2.02e-6, 3.8e-6], 1e-6), -0.05)
        self.assertAlmostEqual(kit.worst_scaling([4, 2], [3.8e-6, 2.02e-6], 1e-6), -0.05)
        self.assertAlmostEqual(kit.worst_scaling([2, 4], [2.2e-6, 3.96e-6], 1e-6), 0.1)
        self.assertAlmostEqual(kit.worst_scaling([4, 2], [3.96e-6, 2.2e-6], 1e-6), 0.1)

    def test_exact_scaling_is_zero(self):
        self.assertEqual(kit.worst_scaling([2, 4, 8], [2e-6, 4e-6, 8e-6], 1e-6), 0.0)

    def test_bad_input_raises(self):
        with self.assertRaises(ValueError):
            kit.worst_scaling([2, 4], [2e-6], 1e-6)
        with self.assertRaises(kit.KitError):
            kit.worst_scaling([2], [2e-6], 0.0)
        with self.assertRaises(ValueError):
            kit.worst_scaling([2], [float("nan")], 1e-6)


class AtValue(unittest.TestCase):
    def test_interpolates_and_refuses_to_extrapolate(self):
        self.assertAlmostEqual(kit.at_value([0, 1, 2], [0, 10, 40], 1.5), 25)
        with self.assertRaises(kit.KitError):
            kit.at_value([0, 1, 2], [0, 10, 40], 2.1)


# ---------------------------------------------------------------- files

class ReadColumns(unittest.TestCase):
    GOOD = (" v-sweep         id_a            id_b\n"
            " 0.70  3.0e-05  2.0e-05\n"
            " 0.35  1.0e-06  5.0e-07\n"
            " 0.00  1.0e-12  2.0e-12\n")

    def test_downward_sweep_is_turned_round(self):
        with tempfile.TemporaryDirectory() as folder:
            data = kit.read_columns(write(folder, "a.dat", self.GOOD), ["id_a", "id_b"])
        np.testing.assert_allclose(data["scale"], [0, 0.35, 0.7])
        np.testing.assert_allclose(data["id_a"], [1e-12, 1e-6, 3e-5])
        np.testing.assert_allclose(data["id_b"], [2e-12, 5e-7, 2e-5])

    def test_missing_file_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(kit.KitError):
                kit.read_columns(Path(folder) / "none.dat", ["id_a", "id_b"])

    def test_garbled_files_raise(self):
        bad = {
            "swapped": self.GOOD.replace("id_a            id_b", "id_b            id_a"),
            "short row": self.GOOD.replace(" 0.35  1.0e-06  5.0e-07", " 0.35  1.0e-06"),
            "word": self.GOOD.replace("5.0e-07", "abc"),
            "nan": self.GOOD.replace("5.0e-07", "nan"),
            "turning": self.GOOD.replace(" 0.00 ", " 0.50 "),
            "two rows": "\n".join(self.GOOD.splitlines()[:3]) + "\n",
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for label, text in bad.items():
                with self.subTest(label), self.assertRaises(kit.KitError):
                    kit.read_columns(write(folder, "bad.dat", text), ["id_a", "id_b"])


class ReadResults(unittest.TestCase):
    def test_values_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "r.txt", "* title\ntphl_ps_x = 10.5\ntplh_ps_x = 9.25\n")
            self.assertEqual(kit.read_results(path, ["tplh_ps_x", "tphl_ps_x"]),
                             {"tplh_ps_x": 9.25, "tphl_ps_x": 10.5})

    def test_missing_file_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(kit.KitError):
                kit.read_results(Path(folder) / "none.txt", ["a"])

    def test_garbled_results_raise(self):
        bad = {
            "absent": "tphl_ps_x = 10.5\n",
            "empty value": "tphl_ps_x = 10.5\ntplh_ps_x = \n",
            "word": "tphl_ps_x = 10.5\ntplh_ps_x = fast\n",
            "repeated": "tphl_ps_x = 10.5\ntplh_ps_x = 9\ntplh_ps_x = 9\n",
            "infinite": "tphl_ps_x = 10.5\ntplh_ps_x = inf\n",
            "stray line": "tphl_ps_x = 10.5\ntplh_ps_x = 9\nError: measure failed\n",
        }
        with tempfile.TemporaryDirectory() as folder:
            for label, text in bad.items():
                with self.subTest(label), self.assertRaises(kit.KitError):
                    kit.read_results(write(folder, "bad.txt", text), ["tphl_ps_x", "tplh_ps_x"])


# ---------------------------------------------------------------- generator

class Generator(unittest.TestCase):
    def test_empty_run_folder_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(kit.KitError):
                tables.devices(Path(folder), 0.7)
            with self.assertRaises(kit.KitError):
                tables.gates(Path(folder))

    def results(self, folder, change=None):
        values = {name: 10.0 for name in tables.DELAY_NAMES}
        for size, gate in tables.RATIO_SWEEP.items():
            values[f"tr_ps_{gate}"] = 10.0 + 2 * (5 - size)
            values[f"tplh_ps_{gate}"] = 10.0 - 0.1 * size
        values.update(change or {})
        return write(folder, "delay_results.txt", "".join(f"{name} = {value}\n" for name, value in values.items()))

    def test_balance_from_results(self):
        with tempfile.TemporaryDirectory() as folder:
            self.results(folder)
            values = tables.gates(Path(folder))
        self.assertAlmostEqual(values["balance_edges"], 5 / tables.RATIO_NMOS_FINS)
        self.assertIsNone(values["balance_delays"])

    def test_negative_delay_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            self.results(folder, {"tphl_ps_i1f4": -3.0})
            with self.assertRaises(kit.KitError):
                tables.gates(Path(folder))

    def test_missing_result_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.results(folder)
            path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                    if not line.startswith("cin_ff_a2 ")))
            with self.assertRaises(kit.KitError):
                tables.gates(Path(folder))


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_blockfit.py   known-answer tests of the model bench's block figures
# ----------------------------------------------------------------------------
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import blockfit, oscillator  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402


def placing(codes, start=1e9, step=25e6):
    """A placing run of a ring whose frequency rises by step a code from start at code 0."""
    return {code: oscillator.Point(code=code, frequency=start + step * code) for code in codes}


def filter_admittance(hz, r1=9.4e3, c1=24.2e-12, c2=1.51e-12):
    w = 2 * math.pi * hz
    return 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))


class Bands(unittest.TestCase):
    def test_codes_around_each_target(self):
        run = placing([64, 128, 192, 255])
        self.assertEqual(blockfit.codes_around(run, [4.0e9]), [119, 120, 121])
        self.assertEqual(blockfit.codes_around(run, [4.01e9, 3.2e9], reach=0), [88, 120, 121])

    def test_span_holds_even_codes_carries_and_extras(self):
        self.assertEqual(blockfit.span_codes(91, 100, [93, 120]), [92, 93, 94, 95, 96, 98, 100])
        self.assertEqual(blockfit.span_codes(250, 258), [250, 252, 254, 255])

    def test_bracket_needs_two_neighbours_that_hold_the_target(self):
        table = {118: 3.98e9, 119: 4.01e9, 121: 4.06e9}
        self.assertEqual(blockfit.bracket(table, 4.0e9), (118, 119))
        self.assertIsNone(blockfit.bracket(table, 4.03e9))
        self.assertIsNone(blockfit.bracket(table, 3.9e9))

    def test_nearest_in_both_orders(self):
        self.assertEqual(blockfit.nearest({10: 3.99e9, 11: 4.02e9}, 4.0e9), 10)
        self.assertEqual(blockfit.nearest({10: 3.97e9, 11: 4.02e9}, 4.0e9), 11)
        with self.assertRaises(MeasureError):
            blockfit.nearest({}, 4.0e9)


class Fine(unittest.TestCase):
    VCTRL = [0.10, 0.175, 0.25, 0.325, 0.40, 0.475, 0.55]

    def test_a_rising_curve_is_kept_whole_in_any_order(self):
        hz = [3.9e9, 3.93e9, 3.96e9, 4.0e9, 4.03e9, 4.05e9, 4.06e9]
        vctrls, values = blockfit.rising_part(self.VCTRL[::-1], hz[::-1], 0.325)
        np.testing.assert_allclose(vctrls, self.VCTRL)
        np.testing.assert_allclose(values, hz)

    def test_flat_ends_are_cut_on_either_side(self):
        hz = [3.95e9, 3.95e9, 3.96e9, 4.0e9, 4.03e9, 4.03e9, 4.02e9]
        vctrls, values = blockfit.rising_part(self.VCTRL, hz, 0.325)
        np.testing.assert_allclose(vctrls, [0.175, 0.25, 0.325, 0.40])
        np.testing.assert_allclose(values, hz[1:5])

    def test_no_middle_or_too_few_points_raises(self):
        with self.assertRaises(MeasureError):
            blockfit.rising_part([0.2, 0.3, 0.4], [1, 2, 3], 0.325)
        with self.assertRaises(MeasureError):
            blockfit.rising_part([0.2, 0.325, 0.4], [3, 2, 1], 0.325)
        with self.assertRaises(MeasureError):
            blockfit.rising_part([0.2, 0.325, 0.325], [1, 2, 3], 0.325)
        with self.assertRaises(MeasureError):
            blockfit.rising_part([0.2, 0.325, 0.4], [1, np.nan, 3], 0.325)


class Pump(unittest.TestCase):
    def test_rail_leakage_is_set_to_zero(self):
        up, down = blockfit.pump_currents([36e-6, 1e-6, -2e-9], [-3e-9, 35e-6, 36e-6], 50e-9)
        np.testing.assert_allclose(up, [36e-6, 1e-6, 0])
        np.testing.assert_allclose(down, [0, 35e-6, 36e-6])

    def test_a_current_the_wrong_way_raises_on_either_side(self):
        with self.assertRaises(MeasureError):
            blockfit.pump_currents([36e-6, -1e-6], [36e-6, 36e-6], 50e-9)
        with self.assertRaises(MeasureError):
            blockfit.pump_currents([36e-6, 36e-6], [-1e-6, 36e-6], 50e-9)
        with self.assertRaises(MeasureError):
            blockfit.pump_currents([36e-6], [36e-6, 36e-6], 50e-9)

    def test_reset_share_of_a_period(self):
        self.assertAlmostEqual(blockfit.reset_share(54e-12, 250e6), 0.0135)
        for bad in (0.0, -1e-12, 4e-9):
            with self.assertRaises(MeasureError):
                blockfit.reset_share(bad, 250e6)


class Filter(unittest.TestCase):
    def test_elements_of_a_known_filter(self):
        r1, c1, c2 = blockfit.filter_elements(1e3, filter_admittance(1e3), 1e8, filter_admittance(1e8))
        self.assertAlmostEqual(r1, 9.4e3, delta=0.1)
        self.assertAlmostEqual(c1, 24.2e-12, delta=1e-15)
        self.assertAlmostEqual(c2, 1.51e-12, delta=1e-16)

    def test_elements_when_the_frequencies_sit_near_the_zero(self):
        values = dict(r1=11.28e3, c1=29.04e-12, c2=1.812e-12)
        r1, c1, c2 = blockfit.filter_elements(1e4, filter_admittance(1e4, **values), 1e7,
                                              filter_admittance(1e7, **values))
        self.assertAlmostEqual(r1, 11.28e3, delta=1)
        self.assertAlmostEqual(c1, 29.04e-12, delta=1e-14)
        self.assertAlmostEqual(c2, 1.812e-12, delta=1e-15)

    def test_a_garbled_admittance_raises(self):
        with self.assertRaises(MeasureError):
            blockfit.filter_elements(1e3, filter_admittance(1e3), 1e4, filter_admittance(1e4))
        with self.assertRaises(MeasureError):
            blockfit.filter_elements(1e3, -filter_admittance(1e3), 1e8, filter_admittance(1e8))
        with self.assertRaises(MeasureError):
            blockfit.filter_elements(1e3, filter_admittance(1e8), 1e8, filter_admittance(1e3))

    def test_preset_paths_from_the_impedance_matrix(self):
        gv, gc, g1 = 1 / 3.3e3, 1 / 410, 1 / 9.4e3
        z = np.linalg.inv([[gv + g1, -g1], [-g1, gc + g1]])
        vctrl, c1, r1 = blockfit.preset_resistances(z)
        self.assertAlmostEqual(vctrl, 3.3e3, delta=1e-6)
        self.assertAlmostEqual(c1, 410, delta=1e-6)
        self.assertAlmostEqual(r1, 9.4e3, delta=1e-6)
        vctrl, c1, _ = blockfit.preset_resistances(np.linalg.inv([[gc + g1, -g1], [-g1, gv + g1]]))
        self.assertAlmostEqual(vctrl, 410, delta=1e-6)
        self.assertAlmostEqual(c1, 3.3e3, delta=1e-6)

    def test_a_singular_or_open_matrix_raises(self):
        for bad in ([[1.0, 1.0], [1.0, 1.0]], [[1e3, 2e3], [2e3, 1e3]], [[1.0, np.nan], [0.0, 1.0]], [1.0, 2.0]):
            with self.assertRaises(MeasureError):
                blockfit.preset_resistances(bad)


if __name__ == "__main__":
    unittest.main()

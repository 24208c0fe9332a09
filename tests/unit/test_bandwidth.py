# ----------------------------------------------------------------------------
# test_bandwidth.py   known-answer tests of the -3 dB frequency
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import bandwidth, measure  # noqa: E402

SWEEP = np.logspace(6, 11, 201)        # 1 MHz to 100 GHz, 40 points a decade


def poles(frequency, gain, *corners):
    response = np.full(frequency.shape, gain, complex)
    for corner in corners:
        response = response / (1 + 1j * frequency / corner)
    return response


def two_pole_corner(p1, p2):
    """Exact -3 dB frequency of two real poles: (1 + x/p1^2)(1 + x/p2^2) = 2."""
    a, b = 1 / p1 ** 2, 1 / p2 ** 2
    x = (-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    return np.sqrt(x)


def write_ac(folder, columns):
    path = Path(folder) / "ac.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


class Corner(unittest.TestCase):
    def test_one_pole_gives_its_pole(self):
        for pole in (40e6, 252e6, 663e6):
            found = bandwidth.corner_frequency(SWEEP, poles(SWEEP, 0.36, pole))
            self.assertLess(abs(found / pole - 1), 0.01)

    def test_inverting_gain_gives_the_same_pole(self):
        found = bandwidth.corner_frequency(SWEEP, poles(SWEEP, -0.41, 165e6))
        self.assertLess(abs(found / 165e6 - 1), 0.01)

    def test_two_poles_give_the_lower_corner_of_both(self):
        expected = two_pole_corner(252e6, 427e6)
        self.assertLess(expected, 252e6)
        for order in ((252e6, 427e6), (427e6, 252e6)):
            found = bandwidth.corner_frequency(SWEEP, poles(SWEEP, -0.4, *order))
            self.assertLess(abs(found / expected - 1), 0.01)

    def test_a_flat_sweep_raises(self):
        with self.assertRaises(measure.MeasureError):
            bandwidth.corner_frequency(SWEEP, np.ones(SWEEP.size))

    def test_a_sweep_that_starts_near_the_corner_raises(self):
        late = np.logspace(7.5, 10, 101)
        with self.assertRaises(measure.MeasureError):
            bandwidth.corner_frequency(late, poles(late, 1.0, 100e6))

    def test_garbled_sweeps_raise(self):
        response = poles(SWEEP, 1.0, 100e6)
        with self.assertRaises(measure.MeasureError):
            bandwidth.corner_frequency(SWEEP[::-1], response[::-1])
        with self.assertRaises(measure.MeasureError):
            bandwidth.corner_frequency(SWEEP, response[:-1])
        broken = response.copy()
        broken[50] = np.nan
        with self.assertRaises(measure.MeasureError):
            bandwidth.corner_frequency(SWEEP, broken)
        with self.assertRaises(measure.MeasureError):
            bandwidth.corner_frequency(SWEEP[:2], response[:2])


class Lowest(unittest.TestCase):
    def test_the_lower_is_picked_in_both_orders(self):
        self.assertEqual(bandwidth.lowest({"pfine": 252e6, "nfine": 427e6}), ("pfine", 252e6))
        self.assertEqual(bandwidth.lowest({"pfine": 427e6, "nfine": 252e6}), ("nfine", 252e6))

    def test_empty_or_bad_values_raise(self):
        with self.assertRaises(measure.MeasureError):
            bandwidth.lowest({})
        with self.assertRaises(measure.MeasureError):
            bandwidth.lowest({"pfine": float("nan"), "nfine": 427e6})
        with self.assertRaises(measure.MeasureError):
            bandwidth.lowest({"pfine": -1.0, "nfine": 427e6})


class ReadAc(unittest.TestCase):
    def test_complex_vectors_come_back(self):
        pfine, nfine = poles(SWEEP, -0.41, 252e6), poles(SWEEP, 0.36, 427e6)
        with tempfile.TemporaryDirectory() as folder:
            path = write_ac(folder, [SWEEP, pfine.real, pfine.imag, SWEEP, nfine.real, nfine.imag])
            data = bandwidth.read_ac(path, ["pfine", "nfine"])
        np.testing.assert_allclose(data["frequency"], SWEEP)
        np.testing.assert_allclose(data["pfine"], pfine)
        np.testing.assert_allclose(data["nfine"], nfine)

    def test_missing_or_garbled_files_raise(self):
        pfine = poles(SWEEP, -0.41, 252e6)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                bandwidth.read_ac(Path(folder) / "absent.txt", ["pfine"])
            path = write_ac(folder, [SWEEP, pfine.real, pfine.imag])
            with self.assertRaises(measure.MeasureError):
                bandwidth.read_ac(path, ["pfine", "nfine"])
            path = write_ac(folder, [SWEEP, pfine.real, pfine.imag, 2 * SWEEP, pfine.real, pfine.imag])
            with self.assertRaises(measure.MeasureError):
                bandwidth.read_ac(path, ["pfine", "nfine"])
            path = write_ac(folder, [SWEEP[::-1], pfine.real, pfine.imag])
            with self.assertRaises(measure.MeasureError):
                bandwidth.read_ac(path, ["pfine"])
            path = Path(folder) / "cut.txt"
            path.write_text("1e6 -0.41 0.002\n2e6 -0.41\nfrequency re im\n")
            with self.assertRaises(measure.MeasureError):
                bandwidth.read_ac(path, ["pfine"])


if __name__ == "__main__":
    unittest.main()

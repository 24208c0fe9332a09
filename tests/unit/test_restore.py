# ----------------------------------------------------------------------------
# test_restore.py   known-answer tests of the DAC, preset and offset measurements
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import restore  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

LSB = 0.25 / 64


class CodeBits(unittest.TestCase):
    def test_most_significant_first(self):
        self.assertEqual(restore.code_bits(1), [0, 0, 0, 0, 0, 1])
        self.assertEqual(restore.code_bits(32), [1, 0, 0, 0, 0, 0])
        self.assertEqual(restore.code_bits(44), [1, 0, 1, 1, 0, 0])
        self.assertEqual(restore.code_bits(63), [1] * 6)

    def test_out_of_range(self):
        for code in (-1, 64, 2.0, True, "3"):
            with self.assertRaises(MeasureError):
                restore.code_bits(code)


class DacLinearity(unittest.TestCase):
    def test_ideal_string(self):
        volts = 0.2 + LSB * np.arange(64)
        step, inl = restore.dac_linearity(volts)
        self.assertAlmostEqual(step, LSB, places=12)
        self.assertAlmostEqual(inl, 0.0, places=9)

    def test_bowed_string_both_orders(self):
        # a quarter-step bow upward at code 20 and a half-step dip at code 40
        volts = 0.2 + LSB * np.arange(64)
        volts[20] += 0.25 * LSB
        volts[40] -= 0.5 * LSB
        self.assertAlmostEqual(restore.dac_linearity(volts)[1], -0.5, places=9)
        volts = 0.2 + LSB * np.arange(64)
        volts[20] -= 0.5 * LSB
        volts[40] += 0.25 * LSB
        self.assertAlmostEqual(restore.dac_linearity(volts)[1], -0.5, places=9)

    def test_gain_error_is_not_inl(self):
        step, inl = restore.dac_linearity(0.19 + 2 * LSB * np.arange(64))
        self.assertAlmostEqual(step, 2 * LSB, places=12)
        self.assertAlmostEqual(inl, 0.0, places=9)

    def test_garbled_sweep(self):
        volts = 0.2 + LSB * np.arange(64)
        for bad in (volts[::-1], np.where(np.arange(64) == 10, np.nan, volts), volts[:2], np.full(64, 0.3)):
            with self.assertRaises(MeasureError):
                restore.dac_linearity(bad)


class Settling(unittest.TestCase):
    def test_exponential_known_time(self):
        # from 0.446 V below the target, 1 mV is reached after tau * ln(446)
        tau, start = 40e-9, 5e-9
        time = np.linspace(0, 500e-9, 50001)
        volts = np.where(time < start, 0.0, 0.446 * (1 - np.exp(-(time - start) / tau)))
        expected = tau * np.log(446)
        self.assertAlmostEqual(restore.settling_time(time, volts, 0.446, 1e-3, start) / expected, 1.0, places=3)

    def test_falling_and_ringing(self):
        time = np.linspace(0, 100e-9, 10001)
        falling = 0.19 + 0.5 * np.exp(-time / 10e-9)
        self.assertAlmostEqual(restore.settling_time(time, falling, 0.19, 1e-3, 0.0) / (10e-9 * np.log(500)), 1.0, places=3)
        ringing = 0.3 + 0.01 * np.exp(-time / 20e-9) * np.cos(2 * np.pi * time / 5e-9)
        late = restore.settling_time(time, ringing, 0.3, 1e-3, 0.0)
        self.assertGreater(late, 20e-9 * np.log(10) - 5e-9)
        self.assertLess(late, 20e-9 * np.log(10) + 1e-12)

    def test_never_settles(self):
        time = np.linspace(0, 100e-9, 1001)
        with self.assertRaises(MeasureError):
            restore.settling_time(time, 0.3 * (1 - np.exp(-time / 50e-9)), 0.3, 1e-3, 0.0)
        with self.assertRaises(MeasureError):
            restore.settling_time(time, np.full(1001, 0.3), 0.3, 1e-3, 200e-9)
        with self.assertRaises(MeasureError):
            restore.settling_time(time[::-1], np.full(1001, 0.3), 0.3, 1e-3, 0.0)


class ReleaseStep(unittest.TestCase):
    def test_signed_step(self):
        time = np.linspace(0, 100e-9, 10001)
        for size in (0.2e-3, -0.3e-3):
            volts = 0.3 + np.where(time > 50e-9, size * np.exp(-(time - 50e-9) / 14e-9), 0.0)
            self.assertAlmostEqual(restore.release_step(time, volts, 50e-9, 10e-9, 40e-9), size, places=6)

    def test_largest_of_two_excursions_both_orders(self):
        time = np.linspace(0, 100e-9, 10001)
        up = np.exp(-((time - 55e-9) / 1e-9) ** 2)
        down = np.exp(-((time - 65e-9) / 1e-9) ** 2)
        self.assertAlmostEqual(restore.release_step(time, 0.3 + 1e-3 * up - 2e-3 * down, 50e-9, 10e-9, 40e-9), -2e-3, places=6)
        self.assertAlmostEqual(restore.release_step(time, 0.3 - 2e-3 * up + 1e-3 * down, 50e-9, 10e-9, 40e-9), -2e-3, places=6)

    def test_window_outside(self):
        time = np.linspace(0, 100e-9, 1001)
        with self.assertRaises(MeasureError):
            restore.release_step(time, np.full(1001, 0.3), 90e-9, 10e-9, 40e-9)


class Kickback(unittest.TestCase):
    def test_steps_and_span(self):
        time = np.linspace(0, 20e-9, 20001)
        volts = 0.3 + 1e-3 * ((time > 5e-9) & (time < 7e-9)) + 4e-3 * ((time > 5e-9) & (time < 5.05e-9))
        steps = restore.edge_steps(time, volts, [5e-9, 7e-9], 20e-12, 0.5e-9)
        np.testing.assert_allclose(steps, [1e-3, -1e-3], atol=1e-12)
        self.assertAlmostEqual(restore.peak_to_peak(time, volts, 4e-9, 10e-9), 5e-3, places=9)

    def test_edge_outside(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(MeasureError):
            restore.edge_steps(time, np.zeros(101), [9.8e-9], 20e-12, 0.5e-9)


class TripSearch(unittest.TestCase):
    def test_bracket(self):
        levels = [-15e-3, -9e-3, -3e-3, 3e-3, 9e-3, 15e-3]
        self.assertEqual(restore.trip_bracket(levels, [0, 0, 0, 1, 1, 1]), (2, 3))
        self.assertEqual(restore.trip_bracket(levels, [0, 1, 1, 1, 1, 1]), (0, 1))

    def test_search_finds_a_known_offset(self):
        for offset in (2.7e-3, -6.1e-3, 3.05e-3):
            levels = list(np.linspace(-15e-3, 15e-3, 6))
            low, high = restore.trip_bracket(levels, [level > offset for level in levels])
            low, high = levels[low], levels[high]
            for _ in range(2):
                levels = restore.refine(low, high, 4)
                low, high = restore.narrow(low, high, levels, [level > offset for level in levels])
            self.assertLess(high - low, 0.25e-3)
            self.assertTrue(low < offset < high)
            self.assertLess(abs(0.5 * (low + high) - offset), 0.13e-3)

    def test_narrow_keeps_the_ends(self):
        self.assertEqual(restore.narrow(0.0, 5.0, [1.0, 2.0, 3.0, 4.0], [1, 1, 1, 1]), (0.0, 1.0))
        self.assertEqual(restore.narrow(0.0, 5.0, [1.0, 2.0, 3.0, 4.0], [0, 0, 0, 0]), (4.0, 5.0))
        with self.assertRaises(MeasureError):
            restore.narrow(0.0, 5.0, [1.0, 2.0, 3.0, 4.0], [1, 0, 0, 0])
        with self.assertRaises(MeasureError):
            restore.narrow(0.0, 5.0, [0.0, 2.0], [0, 1])

    def test_faults(self):
        levels = [-2e-3, -1e-3, 1e-3, 2e-3]
        for decisions in ([0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 0, 1]):
            with self.assertRaises(MeasureError):
                restore.trip_bracket(levels, decisions)
        with self.assertRaises(MeasureError):
            restore.trip_bracket(levels[::-1], [0, 0, 1, 1])
        with self.assertRaises(MeasureError):
            restore.refine(1e-3, 1e-3, 4)

    def test_sigma(self):
        self.assertAlmostEqual(restore.sample_sigma([1e-3, -1e-3, 1e-3, -1e-3]), 2e-3 / np.sqrt(3), places=12)
        self.assertAlmostEqual(restore.sample_sigma([2e-3, -2e-3]), 2 * np.sqrt(2) * 1e-3, places=12)
        for bad in ([1e-3], [1e-3, np.nan]):
            with self.assertRaises(MeasureError):
                restore.sample_sigma(bad)


NETLIST = """* cells
.subckt other a b
Nx a b b b nmos_rvt nfin=2 l=20n
.ends other
.subckt comp clk in out vdd vss
Na out in vss vss nmos_rvt nfin=16 l=20n
Nb out in vdd vdd pmos_rvt nfin=4 l=20n
R1 out vss 1meg
.ends comp
"""


class Mismatch(unittest.TestCase):
    def test_every_device_scaled_by_its_fins(self):
        text = restore.subcircuit(NETLIST, "comp")
        self.assertNotIn("Nx", text)
        copy, offsets = restore.with_mismatch(text, "comp_seed1", 0.015, np.random.default_rng(1))
        draws = np.random.default_rng(1).standard_normal(2)
        self.assertAlmostEqual(offsets["Na"], 0.015 / 4 * draws[0], places=12)
        self.assertAlmostEqual(offsets["Nb"], 0.015 / 2 * draws[1], places=12)
        self.assertIn(".subckt comp_seed1 clk in out vdd vss", copy)
        self.assertEqual(copy.count("delvtrand="), 2)
        self.assertNotIn("delvtrand", copy.split("R1")[1])

    def test_fixed_seed_repeats(self):
        text = restore.subcircuit(NETLIST, "comp")
        first = restore.with_mismatch(text, "c", 0.015, np.random.default_rng(7))[1]
        again = restore.with_mismatch(text, "c", 0.015, np.random.default_rng(7))[1]
        self.assertEqual(first, again)

    def test_faults(self):
        with self.assertRaises(MeasureError):
            restore.subcircuit(NETLIST, "missing")
        with self.assertRaises(MeasureError):
            restore.with_mismatch(".subckt c a\nNa a a a a nmos_rvt l=20n\n.ends", "d", 0.015, np.random.default_rng(1))
        with self.assertRaises(MeasureError):
            restore.with_mismatch(".subckt c a\nR1 a 0 1k\n.ends", "d", 0.015, np.random.default_rng(1))
        with self.assertRaises(MeasureError):
            restore.with_mismatch(".subckt c a\nNa a a a a nmos_rvt nfin=2 delvtrand=0.01\n.ends", "d", 0.015, np.random.default_rng(1))


class Echoed(unittest.TestCase):
    def test_values(self):
        log = "noise\ndac 0 0.199986\ndac 1 0.203892\nleak off_low -3.14159E-11\n"
        self.assertEqual(restore.echoed(log, "dac"), {"0": 0.199986, "1": 0.203892})
        self.assertEqual(restore.echoed(log, "leak"), {"off_low": -3.14159e-11})

    def test_garbled(self):
        for log in ("dac 0 nan\n", "dac 0 0.2\ndac 0 0.3\n", "dac 0 volts\n"):
            with self.assertRaises(MeasureError):
                restore.echoed(log, "dac")


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_restore.py   known-answer tests of the DAC, preset, offset and ripple measurements
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import restore  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

LSB = 1e-3


class CodeBits(unittest.TestCase):
    def test_most_significant_first(self):
        self.assertEqual(restore.code_bits(1), [0, 0, 0, 0, 0, 0, 0, 1])
        self.assertEqual(restore.code_bits(128), [1, 0, 0, 0, 0, 0, 0, 0])
        self.assertEqual(restore.code_bits(0xA5), [1, 0, 1, 0, 0, 1, 0, 1])
        self.assertEqual(restore.code_bits(255), [1] * 8)
        self.assertEqual(restore.code_bits(44, 6), [1, 0, 1, 1, 0, 0])

    def test_out_of_range(self):
        for code in (-1, 256, 2.0, True, "3"):
            with self.assertRaises(MeasureError):
                restore.code_bits(code)


class DacSteps(unittest.TestCase):
    WINDOW = (0.20, 0.45)

    def test_ideal_dac(self):
        volts = 0.2 + LSB * np.arange(256)
        low, high, step, least = restore.dac_steps(volts, self.WINDOW)
        self.assertAlmostEqual(low, 0.2, places=12)
        self.assertAlmostEqual(high, 0.455, places=12)
        self.assertAlmostEqual(step, LSB, places=12)
        self.assertAlmostEqual(least, LSB, places=12)

    def test_worst_step_inside_the_window_both_orders(self):
        for first, second in ((1.5, 1.8), (1.8, 1.5)):
            steps = np.full(255, LSB)
            steps[50], steps[150] = first * LSB, second * LSB
            steps[100] = 0.4 * LSB
            steps[253] = 3.0 * LSB          # beyond 0.45 V, so not in use
            volts = 0.2 + np.concatenate([[0.0], np.cumsum(steps)])
            _, _, step, least = restore.dac_steps(volts, self.WINDOW)
            self.assertAlmostEqual(step, 1.8 * LSB, places=12)
            self.assertAlmostEqual(least, 0.4 * LSB, places=12)

    def test_garbled_sweep(self):
        volts = 0.2 + LSB * np.arange(256)
        falling = volts.copy()
        falling[101] = falling[99]
        for bad in (volts[::-1], falling, np.where(np.arange(256) == 10, np.nan, volts), volts[:2], np.full(256, 0.3)):
            with self.assertRaises(MeasureError):
                restore.dac_steps(bad, self.WINDOW)
        with self.assertRaises(MeasureError):
            restore.dac_steps(volts, (0.5, 0.6))
        with self.assertRaises(MeasureError):
            restore.dac_steps(volts, (0.45, 0.2))


class SettlingErrors(unittest.TestCase):
    def test_exponential_known_error(self):
        tau, size = 2e-9, 0.25
        time = np.linspace(0, 100e-9, 200001)
        volts = np.full(time.size, 0.2)
        for change, sign in ((10e-9, 1), (50e-9, -1)):
            after = time >= change
            volts[after] = 0.2 + (sign > 0) * size - sign * size * np.exp(-(time[after] - change) / tau)
        errors = restore.settling_errors(time, volts, [10e-9, 50e-9], 16e-9, 35e-9)
        expected = size * (np.exp(-35 / 2) - np.exp(-16 / 2))
        np.testing.assert_allclose(errors, [expected, -expected], rtol=1e-3)

    def test_faults(self):
        time = np.linspace(0, 50e-9, 501)
        with self.assertRaises(MeasureError):
            restore.settling_errors(time, np.zeros(501), [10e-9], 16e-9, 10e-9)
        with self.assertRaises(MeasureError):
            restore.settling_errors(time, np.zeros(501), [30e-9], 16e-9, 30e-9)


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


class PeakToPeak(unittest.TestCase):
    def test_span(self):
        time = np.linspace(0, 20e-9, 20001)
        volts = 0.3 + 1e-3 * ((time > 5e-9) & (time < 7e-9)) + 4e-3 * ((time > 5e-9) & (time < 5.05e-9))
        self.assertAlmostEqual(restore.peak_to_peak(time, volts, 4e-9, 10e-9), 5e-3, places=9)
        self.assertAlmostEqual(restore.peak_to_peak(time, volts, 6e-9, 10e-9), 1e-3, places=9)

    def test_span_outside(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(MeasureError):
            restore.peak_to_peak(time, np.zeros(101), 9e-9, 11e-9)


class TripSearch(unittest.TestCase):
    def test_bracket(self):
        levels = [-15e-3, -9e-3, -3e-3, 3e-3, 9e-3, 15e-3]
        self.assertEqual(restore.trip_bracket(levels, [0, 0, 0, 1, 1, 1]), (2, 3))
        self.assertEqual(restore.trip_bracket(levels, [0, 1, 1, 1, 1, 1]), (0, 1))

    def test_search_in_any_order(self):
        for trip in (2.7e-3, -6.1e-3, 0.03e-3):
            levels, level, step = [], 0.0, 4e-3
            for _ in range(12):
                levels.append(level)
                level += -step if level > trip else step
                step *= 0.55
            low, high = restore.search_bracket(levels, [level > trip for level in levels])
            self.assertTrue(low < trip < high)
            self.assertLess(high - low, 0.05e-3)

    def test_search_faults(self):
        with self.assertRaises(MeasureError):
            restore.search_bracket([1e-3, -1e-3, 1e-3], [1, 0, 1])
        with self.assertRaises(MeasureError):
            restore.search_bracket([1e-3, -1e-3, 2e-3], [0, 1, 1])
        with self.assertRaises(MeasureError):
            restore.search_bracket([1e-3, 2e-3], [1, 1])
        with self.assertRaises(MeasureError):
            restore.search_bracket([1e-3, np.nan], [1, 0])

    def test_faults(self):
        levels = [-2e-3, -1e-3, 1e-3, 2e-3]
        for decisions in ([0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 0, 1]):
            with self.assertRaises(MeasureError):
                restore.trip_bracket(levels, decisions)
        with self.assertRaises(MeasureError):
            restore.trip_bracket(levels[::-1], [0, 0, 1, 1])

    def test_swap_average(self):
        offsets, residuals = restore.swap_average([-1e-3, 2e-3], [1.2e-3, -1.8e-3])
        np.testing.assert_allclose(offsets, [1.1e-3, -1.9e-3], atol=1e-15)
        np.testing.assert_allclose(residuals, [0.1e-3, 0.1e-3], atol=1e-15)
        with self.assertRaises(MeasureError):
            restore.swap_average([1e-3, 2e-3], [1e-3])

    def test_sigma(self):
        self.assertAlmostEqual(restore.sample_sigma([1e-3, -1e-3, 1e-3, -1e-3]), 2e-3 / np.sqrt(3), places=12)
        self.assertAlmostEqual(restore.sample_sigma([2e-3, -2e-3]), 2 * np.sqrt(2) * 1e-3, places=12)
        for bad in ([1e-3], [1e-3, np.nan]):
            with self.assertRaises(MeasureError):
                restore.sample_sigma(bad)


class Ripple(unittest.TestCase):
    def test_half_fraction_sequence(self):
        offsets = restore.mash_offsets(2 ** 23, 8)
        self.assertEqual(list(offsets), [0, 1, 1, 0, 0, 1, 1, 0])

    def test_mean_and_bounded_double_sum(self):
        fraction = int(0.6 * 2 ** 24)
        offsets = restore.mash_offsets(fraction, 5000)
        self.assertTrue(set(np.unique(offsets)) <= {-1, 0, 1, 2})
        error = np.cumsum(np.cumsum(offsets - fraction / 2 ** 24))
        self.assertLess(np.max(error) - np.min(error), 1.0 + 1e-9)
        self.assertAlmostEqual(np.mean(offsets), fraction / 2 ** 24, places=3)

    def test_alternating_charge_known_answer(self):
        # fb alternates one period early and late, so after the loop's static offset the
        # pump puts -q, +q, -q ... with q = icp period / 2; with R1 small C1 follows the
        # charge at once and swings by q / (C1 + C2) about its mean
        icp, period, c1, c2 = 40e-6, 250e-12, 24e-12, 1.5e-12
        offsets = np.tile([1, -1], 500)
        fast = restore.c1_ripple(offsets, 0.0, icp, period, 1.0, c1, c2, 4e-9, 10)
        self.assertAlmostEqual(fast / (icp * period / 4 / (c1 + c2)), 1.0, places=3)
        slow = restore.c1_ripple(offsets, 0.0, icp, period, 1e9, c1, c2, 4e-9, 10)
        self.assertLess(slow, 0.01 * fast)

    def test_faults(self):
        for bad in (2 ** 24, -1, 0.5, True):
            with self.assertRaises(MeasureError):
                restore.mash_offsets(bad, 10)
        with self.assertRaises(MeasureError):
            restore.mash_offsets(1, 0)
        offsets = np.tile([1, -1], 50)
        with self.assertRaises(MeasureError):
            restore.c1_ripple(offsets, 0.0, -40e-6, 250e-12, 9.4e3, 24e-12, 1.5e-12, 4e-9)
        with self.assertRaises(MeasureError):
            restore.c1_ripple(offsets, 1.0, 40e-6, 250e-12, 9.4e3, 24e-12, 1.5e-12, 4e-9)
        with self.assertRaises(MeasureError):
            restore.c1_ripple(offsets, 0.0, 40e-6, 250e-12, 9.4e3, 24e-12, 1.5e-12, 4e-9, 100)
        with self.assertRaises(MeasureError):
            restore.c1_ripple([1, np.nan], 0.0, 40e-6, 250e-12, 9.4e3, 24e-12, 1.5e-12, 4e-9)


class RestoreError(unittest.TestCase):
    def test_known_sum(self):
        residuals = [1e-4, -1e-4, 1e-4, -1e-4]
        total = restore.restore_error(1e-3, residuals, 2e-4)
        self.assertAlmostEqual(total, 1e-3 + 3 * 2e-4 / np.sqrt(3) + 2e-4, places=12)
        shifted = restore.restore_error(1e-3, [-3e-4, -5e-4], 0.0)
        self.assertAlmostEqual(shifted, 1e-3 + 4e-4 + 3 * np.sqrt(2) * 1e-4, places=12)

    def test_faults(self):
        with self.assertRaises(MeasureError):
            restore.restore_error(1e-3, [1e-4], 0.0)
        with self.assertRaises(MeasureError):
            restore.restore_error(-1e-3, [1e-4, 2e-4], 0.0)
        with self.assertRaises(MeasureError):
            restore.restore_error(1e-3, [1e-4, 2e-4], -1e-4)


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

# ----------------------------------------------------------------------------
# test_element.py   known-answer tests of the phase element helpers
# ----------------------------------------------------------------------------
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import element  # noqa: E402

NODES = ("pfine", "nfine", "fb", "vdd", "0")


class Word(unittest.TestCase):
    def test_known_ratios(self):
        self.assertEqual(element.word(12.74), (12, 12415140))
        self.assertEqual(element.word(17.6), (17, 10066330))
        self.assertEqual(element.word(16.0), (16, 0))

    def test_not_a_number(self):
        with self.assertRaises(element.ElementError):
            element.word(float("nan"))


class Lines(unittest.TestCase):
    def test_card_and_instance_carry_one_word(self):
        text = element.lines("loop", NODES, 12, 12415140, latency=2, fref=250e6, tdiv=70e-12, fit1=9e8)
        card, instance = text.strip().split("\n+ ")[0], text.strip().splitlines()[-1]
        arguments = re.search(r"sim_args=\[(.*)\]", text)[1]
        self.assertIn('"mash_cosim.vvp"', arguments)
        self.assertIn('"+n_int=12"', arguments)
        self.assertIn('"+fraction=12415140"', arguments)
        self.assertIn('"+latency=2"', arguments)
        self.assertIn('"+ref_period=4000"', arguments)
        self.assertIn("d_cosim", card)
        self.assertTrue(instance.startswith("Xloop pfine nfine fb vdd 0 phase_element "))
        self.assertIn(" n_int=12 ", instance + " ")
        self.assertIn(" fraction=12415140 ", instance + " ")
        self.assertIn(" tdiv=7e-11", instance)
        self.assertIn(" fit1=900000000", instance)
        self.assertEqual(arguments, arguments.lower())

    def test_reference_period_follows_fref(self):
        self.assertIn('"+ref_period=5000"', element.lines("a", NODES, 16, fref=200e6))
        self.assertIn('"+ref_period=4000"', element.lines("a", NODES, 16, fref=250e6))

    def test_garbled_settings_fail(self):
        bad = [
            dict(n_int=8), dict(n_int=30), dict(n_int=16.0), dict(n_int=True),
            dict(fraction=-1), dict(fraction=1 << 24), dict(fraction=0.5),
            dict(latency=0), dict(latency=9),
            dict(fref=float("nan")), dict(fref=1.0),
            dict(gain=2.0), dict(fit1=float("inf")), dict(tdiv=10e-12),
        ]
        for settings in bad:
            arguments = {"n_int": 16, **settings}
            with self.subTest(settings=settings), self.assertRaises(element.ElementError):
                element.lines("a", NODES, **arguments)
        with self.assertRaises(element.ElementError):
            element.lines("a", NODES[:4], 16)


class Fit(unittest.TestCase):
    TRUE = {"v0": 0.3, "fit0": 4.0e9, "fit1": 8.4e8, "fit2": -3.0e8, "fit3": 2.0e8}

    def test_cubic_recovered(self):
        volts = np.linspace(0.2, 0.45, 9)
        fit, residual = element.fit_curve(volts, element.frequency(self.TRUE, volts), 0.3)
        for key, value in self.TRUE.items():
            self.assertAlmostEqual(fit[key] / value, 1.0, places=6, msg=key)
        self.assertLess(residual, 1.0)

    def test_centre_moves_coefficients(self):
        volts = np.linspace(0.2, 0.45, 9)
        fit, _ = element.fit_curve(volts, element.frequency(self.TRUE, volts), 0.4)
        self.assertAlmostEqual(element.frequency(fit, 0.4) / element.frequency(self.TRUE, 0.4), 1.0, places=9)
        self.assertAlmostEqual(fit["fit0"] / element.frequency(self.TRUE, 0.4), 1.0, places=9)

    def test_frequency_keeps_sign_of_odd_power(self):
        curve = {"v0": 0.3, "fit0": 0.0, "fit1": 0.0, "fit2": 0.0, "fit3": 1.0}
        self.assertAlmostEqual(element.frequency(curve, 0.1), -0.008)
        self.assertAlmostEqual(element.frequency(curve, 0.5), 0.008)

    def test_garbled_curves_fail(self):
        volts = np.linspace(0.2, 0.45, 9)
        freqs = element.frequency(self.TRUE, volts)
        cases = [
            (volts[:3], freqs[:3]),
            (np.repeat(volts[:3], 3), np.repeat(freqs[:3], 3)),
            (volts, freqs[:-1]),
            (np.where(volts > 0.3, np.nan, volts), freqs),
            (volts, -freqs),
        ]
        for volts_in, freqs_in in cases:
            with self.assertRaises(element.ElementError):
                element.fit_curve(volts_in, freqs_in, 0.3)


class Probe(unittest.TestCase):
    def test_missing_and_garbled_models_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / element.VVP
            with self.assertRaises(element.ElementError):
                element.probe(path)
            path.write_text("not a compiled design\n")
            with self.assertRaises(element.ElementError):
                element.probe(path)


if __name__ == "__main__":
    unittest.main()

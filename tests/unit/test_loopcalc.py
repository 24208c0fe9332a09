# ----------------------------------------------------------------------------
# test_loopcalc.py   known-answer tests of the linear loop calculation
# ----------------------------------------------------------------------------
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import loopcalc, measure  # noqa: E402

NOMINAL = dict(icp=36e-6, r1=9.4e3, c1=24.2e-12, c2=1.51e-12, kvco=840e6, n=16)


class SecondOrder(unittest.TestCase):
    """With C2 far below C1 the loop is second order and has a closed form."""

    def setUp(self):
        self.loop = loopcalc.Loop(icp=36e-6, r1=9.4e3, c1=24.2e-12, c2=1e-21, kvco=840e6, n=16)
        a = 36e-6 * 840e6 / (24.2e-12 * 16)
        tau = 9.4e3 * 24.2e-12
        omega2 = (a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2
        self.crossover = math.sqrt(omega2) / (2 * math.pi)
        self.margin = math.degrees(math.atan(math.sqrt(omega2) * tau))

    def test_crossover_and_margin(self):
        self.assertAlmostEqual(self.loop.unity_gain() / self.crossover, 1.0, places=6)
        self.assertAlmostEqual(self.loop.phase_margin(), self.margin, places=3)

    def test_gain_scales_crossover(self):
        double = loopcalc.Loop(icp=72e-6, r1=9.4e3, c1=24.2e-12, c2=1e-21, kvco=840e6, n=16)
        same = loopcalc.Loop(icp=72e-6, r1=9.4e3, c1=24.2e-12, c2=1e-21, kvco=840e6, n=32)
        self.assertGreater(double.unity_gain(), 1.5 * self.crossover)
        self.assertAlmostEqual(same.unity_gain() / self.crossover, 1.0, places=6)


class Nominal(unittest.TestCase):
    def test_plan_figures(self):
        loop = loopcalc.Loop(**NOMINAL)
        self.assertAlmostEqual(loop.zero() / 1e6, 0.700, places=3)
        self.assertAlmostEqual(loop.filter_pole() / 1e6, 11.91, places=2)
        self.assertAlmostEqual(loop.unity_gain() / 1e6, 2.683, places=2)
        self.assertAlmostEqual(loop.phase_margin(), 62.7, places=1)
        self.assertAlmostEqual(loop.bandwidth() / 1e6, 4.058, places=2)
        self.assertAlmostEqual(loop.peaking_db(), 1.59, places=1)

    def test_vtoi_pole_takes_margin(self):
        plain = loopcalc.Loop(**NOMINAL)
        slow = loopcalc.Loop(**NOMINAL, pole=50e6)
        lost = math.degrees(math.atan(plain.unity_gain() / 50e6))
        self.assertAlmostEqual(plain.phase_margin() - slow.phase_margin(), lost, delta=0.2)
        self.assertLess(slow.phase_margin(), plain.phase_margin())


class Garbled(unittest.TestCase):
    def test_bad_parameters(self):
        for key, value in (("icp", 0.0), ("kvco", -840e6), ("c1", float("nan")), ("n", True)):
            with self.subTest(key=key), self.assertRaises(measure.MeasureError):
                loopcalc.Loop(**{**NOMINAL, key: value})
        with self.assertRaises(measure.MeasureError):
            loopcalc.Loop(**NOMINAL, pole=0.0)

    def test_no_crossing_in_range(self):
        loop = loopcalc.Loop(**{**NOMINAL, "icp": 1e-30})
        with self.assertRaises(measure.MeasureError):
            loop.unity_gain()


if __name__ == "__main__":
    unittest.main()

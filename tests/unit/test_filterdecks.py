# ----------------------------------------------------------------------------
# test_filterdecks.py   tests of the leakage run's nodesets and latch check
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import filterdecks as decks  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

VDD = 0.7

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
held_begin off_low
above = 6.9999000000e-01
c1 = 2.0000100000e-01
n.xcomp.nb1#di = 7.0000000000e-01
vctrl#branch = -3.5252300000e-10
xcomp.q = 0.0000000000e+00
xcomp.qb = 7.0000000000e-01

held_end off_low
held_begin on_high
c1 = 4.4999300000e-01
xcomp.tail = 1.5388000000e-01
held_end on_high
beatbench_end
"""


class PrintedPoints(unittest.TestCase):
    def test_nodes_of_each_case(self):
        points = decks.printed_points(LOG, "held")
        self.assertEqual(points, {"off_low": {"above": 0.69999, "c1": 0.200001, "xcomp.q": 0.0, "xcomp.qb": 0.7},
                                  "on_high": {"c1": 0.449993, "xcomp.tail": 0.15388}})

    def test_other_tag(self):
        self.assertEqual(decks.printed_points(LOG, "free"), {})

    def test_garbled(self):
        broken = (LOG.replace("c1 = 2.0000100000e-01", "c1 = nan"),
                  LOG.replace("c1 = 2.0000100000e-01", "c1 = volts"),
                  LOG.replace("c1 = 2.0000100000e-01", "c1 2.0000100000e-01"),
                  LOG.replace("held_end on_high\n", ""),
                  LOG.replace("held_begin on_high", "held_begin off_low").replace("held_end on_high", "held_end off_low"),
                  "held_begin off_low\nvctrl#branch = 1e-10\nheld_end off_low\n")
        for log in broken:
            with self.assertRaises(MeasureError):
                decks.printed_points(log, "held")


class Nodesets(unittest.TestCase):
    def test_lines(self):
        self.assertEqual(decks.nodesets({"c1": 0.449993, "xcomp.q": 9.21289e-09}),
                         ".nodeset v(c1)=0.449993\n.nodeset v(xcomp.q)=9.21289e-09\n")


class LatchStates(unittest.TestCase):
    def test_held(self):
        self.assertEqual(decks.latch_states({"a": 1e-8, "b": 0.0}, {"a": VDD, "b": 0.69}, VDD), [])

    def test_lost(self):
        q = {"held": 1e-8, "swapped": VDD, "metastable": 0.35, "high_q": 0.08}
        qb = {"held": VDD, "swapped": 1e-8, "metastable": 0.35, "high_q": VDD}
        self.assertEqual(decks.latch_states(q, qb, VDD), ["high_q", "metastable", "swapped"])
        self.assertEqual(decks.latch_states(qb, q, VDD), ["held", "high_q", "metastable"])

    def test_missing_case(self):
        with self.assertRaises(MeasureError):
            decks.latch_states({"a": 0.0, "b": 0.0}, {"a": VDD}, VDD)


if __name__ == "__main__":
    unittest.main()

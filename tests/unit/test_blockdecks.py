# ----------------------------------------------------------------------------
# test_blockdecks.py   tests of the pump table's operating-point guess
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import blockdecks  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

# print all as ngspice writes it, with sources, inputs, inner device nodes and a branch
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
bias_en = 7.3499999775e-01
bias_en_source = 7.3500000000e-01
ibias = 3.5003695308e-01
ibias_vtoi = 3.8535070636e-01
icp0 = 6.8249515504e-10
n.xpump.nhold0#di = 7.3500000000e-01
vctrl = 3.2500000000e-01
vctrl#branch = -3.3360719533e-12
xbias.vref = 4.1200000000e-01
xpump.dummy = 1.0606294815e-02
xpump.gate0 = 7.3499995229e-01
xpump.vbn = -1.2500000000e-03
beatbench_end
"""

PUMP_AND_BIAS = {"ibias": 0.35003695308, "ibias_vtoi": 0.38535070636, "xbias.vref": 0.412,
                 "xpump.dummy": 0.010606294815, "xpump.gate0": 0.73499995229, "xpump.vbn": -0.00125}


class NodeVoltages(unittest.TestCase):
    def test_known_answer(self):
        values = blockdecks.node_voltages(LOG, blockdecks.GUESS_NODES)
        self.assertEqual(set(values), set(PUMP_AND_BIAS))
        for node, volts in PUMP_AND_BIAS.items():
            self.assertAlmostEqual(values[node], volts, places=12, msg=node)

    def test_inputs_sources_and_inner_nodes_left_out(self):
        values = blockdecks.node_voltages(LOG, blockdecks.GUESS_NODES)
        for node in ("bias_en", "icp0", "vctrl", "bias_en_source", "n.xpump.nhold0#di", "vctrl#branch"):
            self.assertNotIn(node, values)

    def test_prefix_selects(self):
        self.assertEqual(set(blockdecks.node_voltages(LOG, ("xbias.",))), {"xbias.vref"})

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            blockdecks.node_voltages(LOG.replace("7.3499995229e-01", "nan"), blockdecks.GUESS_NODES)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            blockdecks.node_voltages(LOG.replace("7.3499995229e-01", "7.34999x5229e-01"), blockdecks.GUESS_NODES)

    def test_no_node_fails(self):
        with self.assertRaises(MeasureError):
            blockdecks.node_voltages("", blockdecks.GUESS_NODES)
        with self.assertRaises(MeasureError):
            blockdecks.node_voltages(LOG, ("xdco.",))


class PumpGuess(unittest.TestCase):
    def guess(self, log):
        here = {"vdd": 0.735, "dir": Path("unused")}
        with mock.patch.object(blockdecks.spice, "run", return_value=log) as run:
            lines = blockdecks.pump_guess(here, 8)
        return lines, run.call_args

    def test_nodesets_carry_each_value(self):
        lines, _ = self.guess(LOG)
        self.assertEqual(sorted(lines.splitlines()), sorted(f".nodeset v({node})={volts:.6g}"
                                                            for node, volts in PUMP_AND_BIAS.items()))
        self.assertIn(".nodeset v(xpump.vbn)=-0.00125", lines)

    def test_guess_deck_is_the_idle_pump_at_the_code(self):
        _, call = self.guess(LOG)
        deck = call.args[1]
        self.assertIn("op\nprint all", deck)
        self.assertIn(blockdecks.PUMP, deck)
        for node, volts in (("icp3", 0.735), ("icp2", 0), ("icp1", 0), ("icp0", 0),
                            ("up", 0), ("upb", 0.735), ("dn", 0), ("dnb", 0.735), ("en", 0.735)):
            self.assertIn(f"V{node} {node}_source 0 {volts:.6g}\n", deck)

    def test_failed_operating_point_fails(self):
        with self.assertRaises(MeasureError):
            self.guess(LOG.replace("3.5003695308e-01", "nan"))


if __name__ == "__main__":
    unittest.main()

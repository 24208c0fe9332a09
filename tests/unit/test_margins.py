# ----------------------------------------------------------------------------
# test_margins.py   margin tables of the wire-load and crossing sweeps
# ----------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import margins  # noqa: E402

LIMITS = """
include = "signoff/own.toml"
[[corner]]
name = "tt"
[[spec]]
name   = "range_high"
figure = "dco.fmax_ghz"
min    = 4.4
unit   = "GHz"
[[spec]]
name   = "range_low"
figure = "dco.fmin_ghz"
max    = 3.2
unit   = "GHz"
[[spec]]
name    = "jitter"
figure  = "model.jitter_ps"
max     = 4.0
corners = ["ss_hot"]
[[spec]]
name   = "deviation"
figure = "model.deviation_pct"
min    = 0.45
max    = 0.55
[[spec]]
name    = "relock_fast"
figure  = "model.relock_ns"
max     = 500
stretch = true
[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0
"""

OWN = """
include = "signoff/limits.toml"
[[bench]]
name    = "dco"
command = "true"
[[bench]]
name    = "model"
command = "true"
[[bench]]
name       = "logic"
command    = "true"
no_corners = "no transistor corner"
[[bench]]
name    = "bias"
command = "true"
[[spec]]
name   = "runts"
figure = "buffer.runt_pulses"
max    = 0
"""

HEADER = "row,where,value,unit,netlist\n"


class MarginTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "signoff").mkdir()
        (self.root / "signoff/limits.toml").write_text(LIMITS)
        (self.root / "signoff/own.toml").write_text(OWN)
        self.config = margins.load_config(self.root / "signoff/own.toml", self.root)

    def tearDown(self):
        self.folder.cleanup()

    def row(self, name):
        return next(row for row in self.config["rows"] if row["name"] == name)

    def write(self, name, text):
        path = self.root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    # ------------------------------------------------------------ configuration
    def test_rows_of_both_files(self):
        names = [row["name"] for row in self.config["rows"]]
        self.assertEqual(sorted(names), sorted(["runts", "range_high", "range_low", "jitter", "deviation",
                                                "relock_fast", "logic_bench"]))
        self.assertEqual(self.row("range_high")["bench"], "dco")
        self.assertTrue(self.row("relock_fast")["stretch"])
        self.assertEqual(self.row("jitter")["corners"], ["ss_hot"])

    def test_feeding_benches_leave_out_logic_and_unused(self):
        self.assertEqual(margins.feeding_benches(self.config), ["dco", "model"])

    def test_row_without_limit_fails(self):
        self.write("signoff/own.toml", OWN + '[[spec]]\nname = "bare"\nfigure = "dco.x"\n')
        with self.assertRaises(margins.MarginError):
            margins.load_config(self.root / "signoff/own.toml", self.root)

    def test_missing_include_fails(self):
        (self.root / "signoff/limits.toml").unlink()
        with self.assertRaises(margins.MarginError):
            margins.load_config(self.root / "signoff/own.toml", self.root)

    # ------------------------------------------------------------ margins
    def test_known_margins_and_signs(self):
        self.assertAlmostEqual(margins.margin(self.row("range_high"), 4.6), 0.2)
        self.assertAlmostEqual(margins.margin(self.row("range_high"), 4.3), -0.1)
        self.assertAlmostEqual(margins.margin(self.row("range_low"), 3.0), 0.2)
        self.assertAlmostEqual(margins.margin(self.row("range_low"), 3.5), -0.3)
        self.assertAlmostEqual(margins.margin(self.row("deviation"), 0.53), 0.02)
        self.assertAlmostEqual(margins.margin(self.row("deviation"), 0.46), 0.01)
        self.assertAlmostEqual(margins.margin(self.row("deviation"), 0.57), -0.02)

    def test_worst_in_both_orders(self):
        for values in ([3.1, 3.4], [3.4, 3.1]):
            self.assertEqual(margins.worst(self.row("range_low"), values), 3.4)
            self.assertEqual(margins.worst(self.row("range_high"), values), 3.1)
        for values in ([0.46, 0.53], [0.53, 0.46]):
            self.assertEqual(margins.worst(self.row("deviation"), values), 0.46)

    def test_limit_text(self):
        self.assertEqual(margins.limit_text(self.row("range_high")), "at least 4.4 GHz")
        self.assertEqual(margins.limit_text(self.row("range_low")), "at most 3.2 GHz")
        self.assertEqual(margins.limit_text(self.row("deviation")), "0.45 to 0.55")

    # ------------------------------------------------------------ inputs
    def test_values_read(self):
        path = self.write("values.csv", HEADER + "range_low,tt cwire=1.5e-16,3.1,GHz,schematic\n"
                                                 "range_low,tt cwire=1.5e-16,3.0,GHz,schematic\n")
        self.assertEqual(margins.read_values(path), {("range_low", "tt cwire=1.5e-16"): [3.1, 3.0]})
        self.assertEqual(margins.parse_where("ff_cold temp=125.0 vdd=0.665"),
                         ("ff_cold", {"temp": 125.0, "vdd": 0.665}))

    def test_garbled_values_fail(self):
        lines = ["range_low,tt,3.1,GHz\n", "range_low,tt,abc,GHz,schematic\n", "range_low,tt,nan,GHz,schematic\n",
                 ",tt,3.1,GHz,schematic\n", "range_low,cwire=1e-16,3.1,GHz,schematic\n",
                 "range_low,tt cwire=x,3.1,GHz,schematic\n"]
        for line in lines:
            with self.subTest(line=line):
                path = self.write("values.csv", HEADER + line)
                with self.assertRaises(margins.MarginError):
                    margins.read_values(path)
        with self.assertRaises(margins.MarginError):
            margins.read_values(self.write("values.csv", "row,where,value\n"))
        with self.assertRaises(margins.MarginError):
            margins.read_values(self.root / "absent.csv")

    def test_runs_read(self):
        path = self.write("run.log", "dco tt cwire=1.5e-16: fmin_ghz=3.1, cpu_min=3.2\n"
                                     "dco tt cwire=3e-16: the command of bench dco exited with 1: boom\n"
                                     "dco ss_hot cwire=3e-16: fmin_ghz=3.2, fmax_ghz=4.5 and 3 more\n"
                                     "bias tt cwire=1.5e-16: icp_ua=4.5, cpu_min=0.02\n"
                                     "row range_low, met on the schematic: 3.1 (at most 3.2) at tt\n")
        runs = margins.read_runs(path, ["dco"])
        self.assertEqual(runs, {("dco", "tt cwire=1.5e-16"): None, ("dco", "ss_hot cwire=3e-16"): None,
                                ("dco", "tt cwire=3e-16"): "the command of bench dco exited with 1: boom"})
        with self.assertRaises(margins.MarginError):
            margins.read_runs(self.root / "absent.log", ["dco"])

    def test_minutes_of_a_run(self):
        self.write("run/spec/dco/tt/command.log", "fmin_ghz = 3.1\ncpu_min = 1.5\ncpu_min = 3.25\n")
        self.write("run/spec/pump/tt/command.log", "icp_ua = 28\n")
        self.write("run/spec/bias/tt/command.log", "cpu_min = abc\n")
        self.write("run/spec/buffer/tt/command.log", "cpu_min = -2\n")
        self.write("run/spec/filter/tt/command.log", "cpu_min = 1\n")
        self.write("run/spec/filter/ss_hot/command.log", "cpu_min = 2\n")
        (self.root / "run/spec/loop/tt").mkdir(parents=True)
        self.assertEqual(margins.run_minutes(self.root / "run", "dco"), 3.25)
        self.assertIsNone(margins.run_minutes(self.root / "run", "pump"))
        self.assertIsNone(margins.run_minutes(self.root / "run", "bias"))
        self.assertIsNone(margins.run_minutes(self.root / "run", "buffer"))
        self.assertIsNone(margins.run_minutes(self.root / "run", "filter"))
        self.assertIsNone(margins.run_minutes(self.root / "run", "loop"))
        self.assertIsNone(margins.run_minutes(self.root / "run", "divider"))

    # ------------------------------------------------------------ wire loads
    def wire(self, csv_lines, log_lines, benches=("dco", "model"), corners=("tt", "ss_hot")):
        values = margins.read_values(self.write("run/spec/values.csv", HEADER + "".join(csv_lines)))
        runs = margins.read_runs(self.write("run.log", "".join(log_lines)), list(benches))
        return margins.wire_table(self.config, values, runs, list(benches), list(corners), [1.5e-16, 3e-16])

    def ran(self, benches, corners):
        return [f"{bench} {corner} cwire={load}: x=1, cpu_min=1\n"
                for bench in benches for corner in corners for load in ("1.5e-16", "3e-16")]

    def test_wire_margins_and_moves(self):
        lines = ["range_high,tt cwire=1.5e-16,4.6,GHz,schematic\n",
                 "range_high,tt cwire=3e-16,4.5,GHz,schematic\n",
                 "range_low,tt cwire=1.5e-16,3.0,GHz,schematic\n",
                 "range_low,tt cwire=3e-16,3.3,GHz,schematic\n"]
        text, failures = self.wire(lines, self.ran(["dco"], ["tt"]), benches=("dco",), corners=("tt",))
        table = "\n".join(text)
        self.assertIn("| range_high | at least 4.4 GHz | tt | 4.6 | +0.2 | 4.5 | +0.1 | -0.1 | met |", table)
        self.assertIn("| range_low | at most 3.2 GHz | tt | 3 | +0.2 | 3.3 | -0.1 | -0.3 | missed at 0.30 fF |",
                      table)
        self.assertEqual(failures, ["range_low at tt, 0.30 fF: 3.3 against at most 3.2 GHz"])
        self.assertIn("- logic_bench (logic.failures): no transistor corner", table)
        self.assertIn("- runts (buffer.runt_pulses): no bench of that name in the configuration", table)

    def test_row_missing_at_one_load(self):
        lines = ["range_high,tt cwire=1.5e-16,4.6,GHz,schematic\n",
                 "range_low,tt cwire=1.5e-16,3.0,GHz,schematic\n",
                 "range_low,tt cwire=3e-16,3.1,GHz,schematic\n"]
        text, failures = self.wire(lines, self.ran(["dco"], ["tt"]), benches=("dco",), corners=("tt",))
        table = "\n".join(text)
        self.assertIn("| range_high | at least 4.4 GHz | tt | 4.6 | +0.2 | missing | missing | missing | "
                      "missing at 0.30 fF |", table)
        self.assertEqual(failures, ["range_high at tt, 0.30 fF: no figure"])

    def test_rows_held_at_their_corners_and_stretch(self):
        lines = [f"{row},{corner} cwire={load},{value},,schematic\n"
                 for corner in ("tt", "ss_hot") for load in ("1.5e-16", "3e-16")
                 for row, value in (("jitter", 2.0), ("deviation", 0.5), ("relock_fast", 600))]
        text, failures = self.wire(lines, self.ran(["model"], ["tt", "ss_hot"]), benches=("model",))
        body = [line for line in text if line.startswith("| jitter")]
        self.assertEqual(len(body), 1)
        self.assertIn("| ss_hot |", body[0])
        self.assertIn("| relock_fast (stretch) | at most 500 | tt | 600 | -100 | 600 | -100 | 0 | missed at 0.15 fF, "
                      "missed at 0.30 fF |", text)
        self.assertEqual(failures, [])

    def test_crashed_bench_is_a_failure(self):
        log = self.ran(["dco"], ["tt"])[:1] + ["dco tt cwire=3e-16: the command of bench dco exited with 1: boom\n"]
        lines = ["range_high,tt cwire=1.5e-16,4.6,GHz,schematic\n", "range_low,tt cwire=1.5e-16,3.0,GHz,schematic\n"]
        text, failures = self.wire(lines, log, benches=("dco",), corners=("tt",))
        self.assertIn("bench dco at tt, 0.30 fF: the command of bench dco exited with 1: boom", failures)
        self.assertIn("range_low at tt, 0.30 fF: no figure", failures)

    def test_sweep_in_two_runs(self):
        first = self.write("first/spec/values.csv", HEADER + "range_high,tt cwire=1.5e-16,4.6,GHz,schematic\n")
        self.write("first.log", "dco tt cwire=1.5e-16: fmax_ghz=4.6\n")
        self.write("second/spec/values.csv", HEADER + "range_high,tt cwire=3e-16,4.3,GHz,schematic\n"
                   "jitter,ss_hot cwire=3e-16,2.0,ps,schematic\n")
        self.write("second.log", "dco tt cwire=3e-16: fmax_ghz=4.3\nmodel ss_hot cwire=3e-16: jitter_ps=2\n")
        values, runs = margins.joined_runs([first.parents[1], self.root / "second"], ["dco", "model"])
        self.assertEqual(values[("range_high", "tt cwire=1.5e-16")], [4.6])
        self.assertEqual(values[("range_high", "tt cwire=3e-16")], [4.3])
        self.assertEqual(set(runs), {("dco", "tt cwire=1.5e-16"), ("dco", "tt cwire=3e-16"),
                                     ("model", "ss_hot cwire=3e-16")})
        self.write("second.log", "dco tt cwire=1.5e-16: fmax_ghz=4.6\n")
        with self.assertRaises(margins.MarginError):
            margins.joined_runs([self.root / "first", self.root / "second"], ["dco"])

    def test_figures_left_out_of_values_come_from_the_log(self):
        self.write("run/spec/values.csv", HEADER + "range_high,ss_hot cwire=3e-16,4.6,GHz,schematic\n")
        self.write("run.log", "model ss_hot cwire=3e-16: jitter_ps=2.5\ndco ss_hot cwire=3e-16: fmax_ghz=4.6\n")
        self.write("run/spec/model/ss_hot_cwire_3e-16/command.log",
                   "# model rows at ss_hot\njitter_ps = 3.5\nrelock_ns = 620\nnote: slow relock\n")
        self.write("run/spec/dco/ss_hot_cwire_3e-16/command.log", "fmax_ghz = 9.9\nfmin_ghz = 3.1\n")
        values, _ = margins.joined_runs([self.root / "run"], ["dco", "model"], self.config["rows"])
        self.assertEqual(values[("jitter", "ss_hot cwire=3e-16")], [3.5])
        self.assertEqual(values[("relock_fast", "ss_hot cwire=3e-16")], [620.0])
        self.assertEqual(values[("range_high", "ss_hot cwire=3e-16")], [4.6])
        self.assertEqual(values[("range_low", "ss_hot cwire=3e-16")], [3.1])
        self.write("run/spec/model/ss_hot_cwire_3e-16/command.log", "jitter_ps = 3.5\njitter_ps = 1\n")
        with self.assertRaises(margins.MarginError):
            margins.joined_runs([self.root / "run"], ["model"], self.config["rows"])
        for text in ("jitter_ps = fast\n", "jitter_ps = inf\n", "jitter_ps = nan\n"):
            self.write("run/spec/model/ss_hot_cwire_3e-16/command.log", text)
            with self.subTest(text=text), self.assertRaises(margins.MarginError):
                margins.joined_runs([self.root / "run"], ["model"], self.config["rows"])

    # ------------------------------------------------------------ crossings
    def test_crossing_table(self):
        values = margins.read_values(self.write("cold/spec/values.csv", HEADER +
                                                "range_high,ss_hot temp=-40.0,4.3,GHz,schematic\n"))
        runs = margins.read_runs(self.write("cold.log", "dco ss_hot temp=-40.0: fmax_ghz=4.3 and 9 more\n"
                                            "bias ss_hot temp=-40.0: the command of bench bias exited with 1: x\n"),
                                 ["dco", "bias"])
        minutes = {"dco": 3.5, "bias": None}
        text, failures = margins.crossing_table(self.config, [("cold", values, runs, minutes)], ["dco", "bias"])
        table = "\n".join(text)
        self.assertIn("| cold | ss_hot temp=-40.0 | dco | vtoi, dco | ran | 3.5 |", table)
        self.assertIn("| cold | range_high | dco.fmax_ghz | at least 4.4 GHz | 4.3 | -0.1 | missed |", table)
        self.assertIn("| cold | range_low | dco.fmin_ghz | at most 3.2 GHz | missing | missing | missing |", table)
        self.assertEqual(failures, ["cold: range_high = 4.3 against at least 4.4 GHz",
                                    "cold: range_low has no figure",
                                    "cold: bench bias crashed: the command of bench bias exited with 1: x"])

    def test_crossing_without_any_result(self):
        values = margins.read_values(self.write("hot/spec/values.csv", HEADER))
        runs = margins.read_runs(self.write("hot.log", "usage: signoff sim\n"), ["dco"])
        text, failures = margins.crossing_table(self.config, [("hot", values, runs, {})], ["dco"])
        self.assertIn("hot: bench dco crashed: no result in signoff's printout", failures)
        self.assertIn("hot: range_high has no figure", failures)

    # ------------------------------------------------------------ command
    def test_command_exit_codes(self):
        self.write("run/spec/values.csv", HEADER + "".join(
            f"{row},tt cwire={load},{value},GHz,schematic\n"
            for load in ("1.5e-16", "3e-16") for row, value in (("range_high", 4.6), ("range_low", 3.0))))
        self.write("run.log", "".join(self.ran(["dco"], ["tt"])))
        arguments = ["wire", str(self.root / "signoff/own.toml"), str(self.root / "run"), "--benches", "dco",
                     "--corners", "tt", "--loads", "0.15e-15,0.30e-15", "--table", str(self.root / "out/wire.md")]
        with contextlib.chdir(self.root), contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(margins.main(arguments), 0)
            self.assertTrue((self.root / "out/wire.md").exists())
            self.write("run/spec/values.csv", HEADER + "range_high,tt cwire=1.5e-16,4.6,GHz,schematic\n")
            self.assertEqual(margins.main(arguments), 1)
            self.write("run/spec/values.csv", HEADER + "range_high,tt cwire=1.5e-16,4.6\n")
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(margins.main(arguments), 2)


if __name__ == "__main__":
    unittest.main()

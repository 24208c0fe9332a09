# ----------------------------------------------------------------------------
# test_plotdata.py   data of the datasheet's plots
# ----------------------------------------------------------------------------
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plotdata  # noqa: E402
from plotdata import PlotDataError  # noqa: E402

BAND_LOG = """\
# carry 127/128 at vctrl 0.20 V: 4.1368 to 4.1696 GHz, step 32.8 MHz
# band 101: 3.2500 to 3.4800 GHz, pfine 0.460 to 0.352 V, nfine 0.218 to 0.313 V, 4.03 to 4.32 mW
# band 100: 3.2200 to 3.4500 GHz, pfine 0.460 to 0.352 V, nfine 0.218 to 0.313 V, 4.03 to 4.32 mW
# band 102: 3.2800 to 3.5100 GHz, pfine 0.460 to 0.352 V, nfine 0.218 to 0.313 V, 4.03 to 4.32 mW
# span 100 to 102, median step 30.00 MHz, least overlap at 100/101
fmin_ghz = 3.22
"""


class FolderTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


class BandTableTest(FolderTest):

    def test_known_table(self):
        self.write("command.log", BAND_LOG)
        table = plotdata.band_table(self.folder)
        self.assertEqual(table["codes"], [100, 101, 102])
        self.assertAlmostEqual(table["low"][0], 3.22e9)
        self.assertAlmostEqual(table["high"][2], 3.51e9)
        self.assertEqual(table["span"], (100, 102))

    def test_ends_not_swapped(self):
        self.write("command.log", BAND_LOG)
        table = plotdata.band_table(self.folder)
        self.assertTrue(all(high > low for low, high in zip(table["low"], table["high"])))

    def test_garbled_band_line(self):
        self.write("command.log", BAND_LOG.replace("3.2500 to", "3.25x0 to"))
        with self.assertRaises(PlotDataError):
            plotdata.band_table(self.folder)
        self.write("command.log", BAND_LOG.replace("# band 101: 3.2500 to 3.4800 GHz", "# band 101: 3.2500 GHz"))
        with self.assertRaises(PlotDataError):
            plotdata.band_table(self.folder)

    def test_repeated_band(self):
        self.write("command.log", BAND_LOG.replace("# band 102", "# band 101"))
        with self.assertRaises(PlotDataError):
            plotdata.band_table(self.folder)

    def test_missing_span_or_log(self):
        with self.assertRaises(PlotDataError):
            plotdata.band_table(self.folder)
        self.write("command.log", BAND_LOG.replace("# span 100 to 102", "# span 100 to 140"))
        with self.assertRaises(PlotDataError):
            plotdata.band_table(self.folder)
        self.write("command.log", "".join(line + "\n" for line in BAND_LOG.splitlines() if "span" not in line))
        with self.assertRaises(PlotDataError):
            plotdata.band_table(self.folder)


class ColumnsTest(FolderTest):

    def test_known_columns(self):
        path = self.write("table.csv", "a,b\n1,2.5\n-3,4e-3\n")
        self.assertEqual(plotdata.read_columns(path, ("a", "b")), {"a": [1.0, -3.0], "b": [2.5, 0.004]})

    def test_garbled(self):
        for text in ("a,c\n1,2\n", "a,b\n", "a,b\n1\n", "a,b\n1,nan\n", "a,b\n1,x\n"):
            path = self.write("table.csv", text)
            with self.assertRaises(PlotDataError, msg=text):
                plotdata.read_columns(path, ("a", "b"))
        with self.assertRaises(PlotDataError):
            plotdata.read_columns(self.folder / "none.csv", ("a", "b"))


class SettlingTest(FolderTest):

    def tables(self, cycles, model_cycles):
        step = plotdata.loop_bench.STEP_CYCLE
        self.write("settle/settle_cycles.csv", "cycle,ref_ns,error_ps,vctrl_v\n" + "".join(
            f"{k},{4.0 * k + 1.0},{100.0 - k},0.3\n" for k in range(cycles)))
        self.write("model/model_response.csv", "cycle,ref_s,error_s,vctrl_v\n" + "".join(
            f"{k},{(4.0 * k + 1.0) * 1e-9},{(90.0 - k) * 1e-12},0.31\n" for k in range(model_cycles)))
        return step

    def test_units_and_step(self):
        step = self.tables(320, 320)
        data = plotdata.settling(self.folder)
        self.assertAlmostEqual(data["step_ns"], 4.0 * step + 1.0)
        self.assertAlmostEqual(data["model_time_ns"][10], 41.0)
        self.assertAlmostEqual(data["model_error_ps"][10], 80.0)
        self.assertAlmostEqual(data["error_ps"][10], 90.0)
        self.assertEqual(data["step_hz"], plotdata.loop_bench.FREQUENCY_STEP)

    def test_unequal_or_short_runs(self):
        self.tables(320, 319)
        with self.assertRaises(PlotDataError):
            plotdata.settling(self.folder)
        self.tables(150, 150)
        with self.assertRaises(PlotDataError):
            plotdata.settling(self.folder)


class TradeTest(unittest.TestCase):

    def test_points_in_code_order(self):
        printed = {"relock_ns_icp12": 700.0, "jitter_ps_icp12": 2.4, "relock_ns_icp4": 900.0,
                   "jitter_ps_icp4": 1.9, "jitter_kick_ps": 0.1}
        self.assertEqual(plotdata.trade_points(printed), [(4, 900.0, 1.9), (12, 700.0, 2.4)])

    def test_lone_or_no_figure(self):
        with self.assertRaises(PlotDataError):
            plotdata.trade_points({"relock_ns_icp4": 900.0, "jitter_ps_icp4": 1.9, "relock_ns_icp6": 800.0})
        with self.assertRaises(PlotDataError):
            plotdata.trade_points({"relock_ns": 900.0})


class RunsTest(FolderTest):

    def test_bench_folder_and_label(self):
        self.write("spec/dco/tt/command.log", BAND_LOG)
        self.assertEqual(plotdata.bench_folder(self.folder, "dco", "tt"), self.folder / "spec" / "dco" / "tt")
        self.assertRegex(plotdata.run_label(self.folder), r"^run \S+ of \d{4}-\d{2}-\d{2}$")
        with self.assertRaises(PlotDataError):
            plotdata.bench_folder(self.folder, "dco", "ss_hot")
        with self.assertRaises(PlotDataError):
            plotdata.run_label(self.folder / "spec")

    def test_corners_from_several_runs(self):
        self.write("first/spec/dco/tt/command.log", BAND_LOG)
        self.write("second/spec/dco/ss_hot/command.log", BAND_LOG)
        runs = [self.folder / "first", self.folder / "second"]
        found = plotdata.corner_folders(runs, "dco", ("tt", "ss_hot"))
        self.assertEqual(found["tt"], (runs[0], runs[0] / "spec" / "dco" / "tt"))
        self.assertEqual(found["ss_hot"], (runs[1], runs[1] / "spec" / "dco" / "ss_hot"))
        with self.assertRaises(PlotDataError):
            plotdata.corner_folders(runs, "dco", ("tt", "ff_cold"))
        self.write("second/spec/dco/tt/command.log", BAND_LOG)
        with self.assertRaises(PlotDataError):
            plotdata.corner_folders(runs, "dco", ("tt",))

    def test_model_file(self):
        self.write("spec/model/ss_hot/command.log", "cpu_min = 5\n")
        with self.assertRaises(PlotDataError):
            plotdata.model_file(self.folder, "ss_hot")
        self.write("spec/model/ss_hot/model_params.txt", "format beatspread-model 1\n")
        self.assertEqual(plotdata.model_file(self.folder, "ss_hot"),
                         self.folder / "spec" / "model" / "ss_hot" / "model_params.txt")

    def test_figures(self):
        self.write("command.log", BAND_LOG + "cpu_min = 3.5\n")
        self.assertEqual(plotdata.figures(self.folder), {"fmin_ghz": 3.22, "cpu_min": 3.5})
        self.write("command.log", "cpu_min = 3.5\ncpu_min = 4\n")
        with self.assertRaises(PlotDataError):
            plotdata.figures(self.folder)


class ModelCasesTest(unittest.TestCase):
    """The model's table cases on the project's ss_hot parameter file."""

    PARAMETERS = ROOT / "tests" / "cases" / "model_ss_hot.txt"

    def test_noise_table(self):
        table, printed = plotdata.noise(self.PARAMETERS)
        self.assertEqual(len(table["offset_hz"]), 161)
        self.assertAlmostEqual(table["offset_hz"][0], 1e4)
        for k in (0, 80, 160):
            share = sum(10 ** (table[column][k] / 10) for column in
                        ("oscillator_dbc", "pump_dbc", "r1_dbc", "vtoi_dbc", "reference_dbc"))
            self.assertAlmostEqual(10 * math.log10(share), table["sum_dbc"][k], places=2)
        self.assertIn("jitter_vtoi_ps", printed)

    def test_missing_model_or_file(self):
        with self.assertRaises(PlotDataError):
            plotdata.noise(self.PARAMETERS, model=ROOT / "build" / "no_model")
        with self.assertRaises(PlotDataError):
            plotdata.spectrum(ROOT / "tests" / "cases" / "logic_bench.txt")


if __name__ == "__main__":
    unittest.main()

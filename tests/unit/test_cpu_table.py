# ----------------------------------------------------------------------------
# test_cpu_table.py   CPU-minute table of a sign-off run
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import cputable  # noqa: E402


class CpuTableTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def log(self, bench, corner, text):
        path = self.run / "spec" / bench / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)

    def test_known_minutes_and_total(self):
        self.log("loop", "tt", "lock_error_ps = 2.2\ncpu_min = 18.5\n")
        self.log("loop", "ss_hot", "cpu_min = 20.25\n")
        self.log("pump", "tt", "ref_spur_dbc = -119\ncpu_min = 3\n")
        minutes = cputable.collect(self.run)
        self.assertEqual(minutes, {"loop": {"tt": 18.5, "ss_hot": 20.25}, "pump": {"tt": 3.0}})
        text, total = cputable.render(minutes)
        self.assertAlmostEqual(total, 41.75)
        self.assertIn("38.75", text)

    def test_last_figure_counts(self):
        self.log("dco", "tt", "cpu_min = 1\ncpu_min = 4.5\n")
        self.assertEqual(cputable.read_minutes(self.run / "spec/dco/tt/command.log"), 4.5)

    def test_missing_figure_fails(self):
        self.log("dco", "tt", "fmin_ghz = 3.19\n")
        with self.assertRaises(cputable.TableError):
            cputable.collect(self.run)

    def test_garbled_figure_fails(self):
        for text in ("cpu_min = abc\n", "cpu_min = -2\n", "cpu_min = nan\n", "cpu_min = inf\n"):
            with self.subTest(text=text):
                path = self.run / "garbled.log"
                path.write_text(text)
                with self.assertRaises(cputable.TableError):
                    cputable.read_minutes(path)

    def test_missing_run_fails(self):
        with self.assertRaises(cputable.TableError):
            cputable.collect(self.run / "absent")
        with self.assertRaises(cputable.TableError):
            cputable.read_minutes(self.run / "absent.log")


if __name__ == "__main__":
    unittest.main()

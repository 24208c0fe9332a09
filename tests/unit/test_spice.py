# ----------------------------------------------------------------------------
# test_spice.py   tests of the wrdata and figure readers
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import spice  # noqa: E402


class ReadWrdata(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, text):
        path = self.folder / f"wave{len(list(self.folder.iterdir()))}.txt"
        path.write_text(text)
        return path

    def rows(self, rows):
        return self.write("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))

    def test_repeated_time_keeps_last_row(self):
        rows = [(0, 0.1, 0, 0.2), (1e-12, 0.3, 1e-12, 0.4), (1e-12, 0.5, 1e-12, 0.6), (2e-12, 0.7, 2e-12, 0.8)]
        waves = spice.read_wrdata(self.rows(rows), ["a", "b"], stop=2e-12)
        np.testing.assert_allclose(waves["time"], [0, 1e-12, 2e-12])
        np.testing.assert_allclose(waves["a"], [0.1, 0.5, 0.7])
        np.testing.assert_allclose(waves["b"], [0.2, 0.6, 0.8])

    def test_time_printed_alike_counts_as_repeated(self):
        path = self.write("1.0e-9 0.1\n2.0e-9 0.2\n2.00e-9 0.3\n3.0e-9 0.4\n")
        waves = spice.read_wrdata(path, ["v"], stop=3e-9)
        np.testing.assert_allclose(waves["time"], [1e-9, 2e-9, 3e-9])
        np.testing.assert_allclose(waves["v"], [0.1, 0.3, 0.4])

    def test_garbled_files_raise(self):
        good = [(0, 0.1, 0, 0.2), (1e-12, 0.3, 1e-12, 0.4)]
        cases = {
            "short run": (good, ["a", "b"], 5e-12),
            "wrong columns": (good, ["a"], None),
            "backwards": ([(1e-12, 0.1, 1e-12, 0.2), (0, 0.3, 0, 0.4)], ["a", "b"], None),
            "disagreeing times": ([(0, 0.1, 0, 0.2), (1e-12, 0.3, 2e-12, 0.4)], ["a", "b"], None),
            "not a number": ([(0, float("nan"), 0, 1), (1, 2, 1, 3)], ["a", "b"], None),
        }
        for label, (rows, names, stop) in cases.items():
            with self.subTest(label), self.assertRaises(spice.SimulationError):
                spice.read_wrdata(self.rows(rows), names, stop)
        with self.assertRaises(spice.SimulationError):
            spice.read_wrdata(self.write("0 0.1\n1e-12 0.2 0.3\n"), ["v"])
        with self.assertRaises(spice.SimulationError):
            spice.read_wrdata("/nonexistent/waves.txt", ["a"])



class ReadFigures(unittest.TestCase):
    def test_figures_and_other_lines(self):
        lines = ["# carry 127/128", "fmin_ghz = 3.162", "  fmax_ghz=4.5  ", "dco bench failed: x", "cpu_min = 2.75"]
        figures, others = spice.read_figures(lines)
        self.assertEqual(figures, {"fmin_ghz": 3.162, "fmax_ghz": 4.5, "cpu_min": 2.75})
        self.assertEqual(list(figures), ["fmin_ghz", "fmax_ghz", "cpu_min"])
        self.assertEqual(others, ["# carry 127/128", "dco bench failed: x"])
        self.assertEqual(spice.read_figures([]), ({}, []))

    def test_bad_figures_raise(self):
        bad = {
            "repeated": ["fmin_ghz = 3.1", "fmin_ghz = 3.1"],
            "word": ["fmin_ghz = low"],
            "infinite": ["fmin_ghz = inf"],
            "not a number": ["fmin_ghz = nan"],
        }
        for label, lines in bad.items():
            with self.subTest(label), self.assertRaises(ValueError):
                spice.read_figures(lines)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_tally.py   counts printed by the logic bench and the reset test
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench.tally import TallyError, last_count, run_count  # noqa: E402


class TallyTest(unittest.TestCase):

    def test_known_count(self):
        text = "PASS  cold_4000  band = 118 (= 118)\nFAIL  track  rise_pct = 0.42 (max 0.1)\nfailures = 1\n"
        self.assertEqual(last_count(text, "failures"), 1)

    def test_last_count_wins(self):
        self.assertEqual(last_count("failures = 3\nfailures = 0\n", "failures"), 0)
        self.assertEqual(last_count("failures = 0\nfailures = 3\n", "failures"), 3)

    def test_count_inside_a_line_is_not_read(self):
        with self.assertRaises(TallyError):
            last_count("FAIL  x  failures = 2 (max 0)\n", "failures")

    def test_garbled_count_fails(self):
        for text in ("", "failures =\n", "failures = two\n", "failures = -1\n", "failures = 1.5\n"):
            with self.subTest(text=text), self.assertRaises(TallyError):
                last_count(text, "failures")

    def test_command_that_fails_or_is_missing(self):
        with self.assertRaises(TallyError):
            run_count(["bash", "-c", "echo failures = 0; exit 3"], "failures")
        with self.assertRaises(TallyError):
            run_count(["no_such_logic_bench"], "failures")
        count, output = run_count(["bash", "-c", "echo unknown_outputs = 2"], "unknown_outputs")
        self.assertEqual((count, output), (2, "unknown_outputs = 2\n"))


if __name__ == "__main__":
    unittest.main()

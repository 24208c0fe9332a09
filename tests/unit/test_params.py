# ----------------------------------------------------------------------------
# test_params.py   the model's parameter file, written and read back
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_ss_hot.txt"


class InFolder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "model_params.txt"
        self.values = params.read(CASE)

    def tearDown(self):
        self.folder.cleanup()


class Written(InFolder):
    def test_the_model_reads_what_is_written(self):
        params.write(self.path, self.values, {"leak_a": "assumed", "band": "measured\nat vctrl_mid_v"})
        summary = params.check(self.path)
        self.assertEqual(summary["band_rows"], len(self.values["band"]))
        self.assertEqual(summary["fine_rows"], len(self.values["fine"]))
        self.assertEqual(summary["vset_rows"], len(self.values["vset"]))
        self.assertEqual(summary["noise_rows"], 1)

    def test_values_come_back_as_written(self):
        self.values["band"][0] = (self.values["band"][0][0], 4.000000123e9)
        params.write(self.path, self.values)
        again = params.read(self.path)
        self.assertEqual(sorted(again), sorted(self.values))
        self.assertAlmostEqual(again["band"][0][1], 4.000000123e9, delta=1.0)
        self.assertEqual(again["divider_start_cycles"], self.values["divider_start_cycles"])
        self.assertEqual(again["corner"], "ss_hot")

    def test_notes_stand_beside_their_keys(self):
        written = params.text(self.values, {"leak_a": "assumed, one sigma", "fine": "band 170 only"}, "title")
        self.assertRegex(written, r"(?m)^leak_a +\S+ +# assumed, one sigma$")
        self.assertRegex(written, r"(?m)^# band 170 only\nfine ")
        self.assertTrue(written.splitlines()[3].startswith("format beatspread-model 1"))

    def test_noise_rows_are_optional(self):
        for name in ("osc_noise", "pump_noise", "vtoi_noise", "ref_noise", "pump_headroom_v"):
            self.values.pop(name, None)
        params.write(self.path, self.values)
        self.assertEqual(params.check(self.path)["noise_rows"], 0)


class Refused(InFolder):
    def test_a_missing_key_is_not_written(self):
        del self.values["pfd_reset_s"]
        with self.assertRaises(params.ParamsError):
            params.text(self.values)

    def test_an_unknown_key_is_not_written(self):
        with self.assertRaises(params.ParamsError):
            params.text({**self.values, "nokit_gain": 1.0})
        with self.assertRaises(params.ParamsError):
            params.text(self.values, {"nokit_gain": "note"})

    def test_a_number_that_is_not_finite_or_a_short_row_is_not_written(self):
        for bad in (float("nan"), float("inf"), "4e9", None, True):
            with self.assertRaises(params.ParamsError):
                params.text({**self.values, "band": [(118, bad)]})
        with self.assertRaises(params.ParamsError):
            params.text({**self.values, "pump": [(8, 0.3, 3e-5)]})
        with self.assertRaises(params.ParamsError):
            params.text({**self.values, "vset": []})

    def test_the_model_refuses_a_garbled_file(self):
        params.write(self.path, self.values)
        good = self.path.read_text()
        for old, new in (("vdd_v", "vdd_volts"), ("\nband ", "\nband x"), ("\nfine        170  0.2", "\nfine 170 0.9")):
            self.assertIn(old, good)
            self.path.write_text(good.replace(old, new, 1))
            with self.assertRaises(params.ParamsError):
                params.check(self.path)

    def test_the_model_refuses_a_table_it_cannot_use(self):
        self.values["band"] = self.values["band"][:8]
        params.write(self.path, self.values)
        with self.assertRaises(params.ParamsError):
            params.check(self.path)

    def test_reading_a_garbled_file_raises(self):
        params.write(self.path, self.values)
        good = self.path.read_text()
        for old, new in (("format beatspread-model 1", "format beatspread-model 2"), ("\ncorner", "\ncorners"),
                         ("\nc1_f", "\nc1_f 1\nc1_f"), ("\nr1_ohm", "\nr1_ohm ten #")):
            self.path.write_text(good.replace(old, new, 1))
            with self.assertRaises(params.ParamsError):
                params.read(self.path)
        self.path.write_text("# nothing\n")
        with self.assertRaises(params.ParamsError):
            params.read(self.path)
        with self.assertRaises(params.ParamsError):
            params.read(Path(self.folder.name) / "none.txt")

    def test_a_missing_model_fails(self):
        params.write(self.path, self.values)
        with self.assertRaises(params.ParamsError):
            params.check(self.path, Path(self.folder.name) / "beatspread_model")

    def test_a_bench_stops_before_simulating_without_the_model(self):
        missing = Path(self.folder.name) / "beatspread_model"
        with self.assertRaisesRegex(params.ParamsError, "make model"):
            params.require_model(missing)
        missing.write_text("")
        params.require_model(missing)


class Case(InFolder):
    def fake_model(self, output, status=0):
        """A stand-in for the model that prints the given lines and exits with status."""
        model = Path(self.folder.name) / "fake_model"
        model.write_text("#!/bin/sh\ncat <<'END'\n" + output + "END\nexit " + str(status) + "\n")
        model.chmod(0o755)
        return model

    def test_figures_and_notes_in_order(self):
        model = self.fake_model("relock_ns = 605.9\nnote: an estimate\nbw_min_mhz = 4.17\n")
        figures, notes = params.run_case(self.path, "rows", model=model)
        self.assertEqual(list(figures.items()), [("relock_ns", 605.9), ("bw_min_mhz", 4.17)])
        self.assertEqual(notes, ["an estimate"])

    def test_the_model_runs_its_rows_on_a_written_file(self):
        params.write(self.path, self.values)
        figures, _ = params.run_case(self.path, "check")
        self.assertEqual(figures["band_rows"], len(self.values["band"]))

    def test_garbled_output_or_a_failed_run_raises(self):
        for output in ("relock_ns = fast\n", "relock_ns = 1\nrelock_ns = 2\n", "relock_ns = nan\n",
                       "relock_ns: 605\n", "relock_ns = 605 ns\n"):
            with self.assertRaises(params.ParamsError):
                params.run_case(self.path, "rows", model=self.fake_model(output))
        with self.assertRaises(params.ParamsError):
            params.run_case(self.path, "rows", model=self.fake_model("relock_ns = 605\n", status=1))


if __name__ == "__main__":
    unittest.main()

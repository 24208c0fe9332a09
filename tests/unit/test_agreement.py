# ----------------------------------------------------------------------------
# test_agreement.py   model against transistors on the loop's step responses
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import loop, measure, params  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CYCLES = bench.RUN_CYCLES
SPLIT  = bench.SETTLE_CYCLES
OFFSET = -2e-12


def response():
    """A decaying phase step of 110 ps onto OFFSET, then a frequency step peaking near 370 ps."""
    cycle = np.arange(CYCLES, dtype=float)
    phase = 112e-12 * np.exp(-cycle / 30) * np.cos(cycle / 25)
    after = np.clip(cycle - SPLIT + 1, 0, None)
    frequency = 0.7e-9 * (np.exp(-after / 60) - np.exp(-after / 12))
    return OFFSET + phase + frequency


def table(errors, vctrl=0.33):
    rows = [f"{cycle},{4e-9 * cycle:.12g},{error:.12g},{vctrl:.6f}" for cycle, error in enumerate(errors)]
    return "\n".join([loop.RESPONSE_HEADER, *rows]) + "\n"


# ---------------------------------------------------------------- the figure
class StepError(unittest.TestCase):
    def setUp(self):
        self.transistors = response()
        self.baseline = loop.settled_error(self.transistors[:SPLIT])

    def scaled(self, factor):
        return self.baseline + factor * (self.transistors - self.baseline)

    def test_identical_responses_give_zero(self):
        self.assertEqual(bench.agreement(self.transistors, self.transistors.copy()), (0.0, 0.0))

    def test_half_and_twice_the_excursion(self):
        for factor, expected in ((0.5, 50.0), (2.0, 100.0), (-1.0, 200.0)):
            phase, frequency = bench.agreement(self.transistors, self.scaled(factor))
            self.assertAlmostEqual(phase, expected, places=6)
            self.assertAlmostEqual(frequency, expected, places=6)

    def test_excursion_of_the_frequency_step_is_taken_from_before_the_step(self):
        transistors = np.concatenate([np.full(5, 3e-12), 3e-12 + np.array([0, 40e-12, 100e-12, 60e-12])])
        model = transistors.copy()
        model[7] += 10e-12
        self.assertAlmostEqual(loop.step_error_pct(model[5:], transistors[5:], 3e-12), 10.0, places=9)

    def test_the_worst_cycle_is_taken_wherever_it_falls(self):
        transistors = np.array([100e-12, 50e-12, 20e-12, 5e-12, 0.0])
        for index in (0, 4):
            model = transistors.copy()
            model[index] -= 7e-12
            model[2] += 3e-12
            self.assertAlmostEqual(loop.step_error_pct(model, transistors, 0.0), 7.0, places=9)

    def test_unequal_windows_raise_in_both_orders(self):
        for model, transistors in ((self.transistors[:-1], self.transistors), (self.transistors, self.transistors[:-1])):
            with self.assertRaises(measure.MeasureError):
                bench.agreement(transistors, model)
            with self.assertRaises(measure.MeasureError):
                loop.step_error_pct(model[SPLIT:], transistors[SPLIT:], self.baseline)

    def test_a_response_that_does_not_move_or_holds_a_gap_raises(self):
        with self.assertRaises(measure.MeasureError):
            loop.step_error_pct(np.ones(5), np.full(5, 2e-12), 2e-12)
        gap = self.transistors.copy()
        gap[SPLIT + 3] = np.nan
        with self.assertRaises(measure.MeasureError):
            bench.agreement(self.transistors, gap)


# ---------------------------------------------------------------- the model's file
class ReadResponse(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "response.csv"

    def test_errors_and_vctrl_come_back(self):
        self.path.write_text(table([110e-12, 50e-12, -3e-12], 0.331))
        errors, vctrl = loop.read_response(self.path, 3)
        np.testing.assert_allclose(errors, [110e-12, 50e-12, -3e-12], rtol=1e-12)
        np.testing.assert_allclose(vctrl, [0.331] * 3)

    def test_missing_empty_or_garbled_files_raise(self):
        good = table([110e-12, 50e-12, -3e-12])
        for text in ("", loop.RESPONSE_HEADER + "\n", good.replace("cycle,", "step,"),
                     good.replace("5e-11", "fast"), good.replace("5e-11,", ""), good + "3,1.2e-08,nan,0.33\n",
                     good.replace("\n1,", "\n2,"), good + "3,1.2e-08,1e-12,0.33\n"):
            self.path.write_text(text)
            with self.assertRaises(measure.MeasureError, msg=repr(text)):
                loop.read_response(self.path, 3)
        with self.assertRaises(measure.MeasureError):
            loop.read_response(Path(self.folder.name) / "none.csv", 3)


# ---------------------------------------------------------------- the bench around the model
CHARACTER = {
    "band": 118, "bands": {112: 3.82e9, 117: 3.97e9, 118: 3.995e9, 119: 4.02e9, 160: 5.26e9, 208: 6.66e9},
    "locked": 0.331, "pole": 252e6, "tdiv": 45e-12, "divider_start": 2, "pfd_reset": 54e-12, "pfd_offset": 0.6e-12,
    "settle_code": 131,
    "dac": {0: 0.200, 128: 0.328, 131: 0.331, 132: 0.332, 255: 0.455},
    "pump": {"vctrl": np.array([0.20, 0.2625, 0.325, 0.331, 0.3875, 0.45, 0.50]),
             "up": np.full(7, 35.8e-6), "down": np.full(7, 35.6e-6), "idle": np.full(7, 0.1e-9)},
}


def element_curve():
    vctrl = np.round(np.arange(0.20, 0.50001, 0.005), 4)
    return vctrl, 4.0e9 + 904e6 * (vctrl - 0.331) - 400e6 * (vctrl - 0.325) ** 2


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.corner = {"name": "tt", "vdd": 0.7, "temp": 25.0, "cwire": 0.15e-15, "rscale": 1.0, "cscale": 1.0,
                       "dir": Path(self.folder.name)}
        self.character = {**CHARACTER, "element_curve": element_curve()}
        self.settled = {"start": 109.6e-12, "errors": response()}

    def fake_model(self, body, status=0):
        """A stand-in for the model: body runs in sh with the response file's path in $out."""
        model = Path(self.folder.name) / "fake_model"
        model.write_text("#!/bin/sh\nfor word in \"$@\"; do case $word in out=*) out=${word#out=};; esac; done\n"
                         + body + f"\necho 'start_error_ps = 110'\nexit {status}\n")
        model.chmod(0o755)
        return model

    def run_bench(self, model):
        """The bench's model comparison through its own entry, as (status, printed)."""
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = bench.entry(lambda: bench.compare_with_model(self.corner, self.character, self.settled, model))
        return status, printed.getvalue()

    def test_a_model_that_gives_the_transistors_response_reads_zero(self):
        source = Path(self.folder.name) / "answer.csv"
        source.write_text(table(self.settled["errors"]))
        status, printed = self.run_bench(self.fake_model(f'cp {source} "$out"'))
        self.assertFalse(status)
        figures = dict(line.split(" = ") for line in printed.splitlines())
        self.assertLess(float(figures["phase_step_error_pct"]), 1e-6)
        self.assertLess(float(figures["freq_step_error_pct"]), 1e-6)

    def test_every_failure_of_the_model_fails_the_bench_with_no_figure(self):
        good = table(self.settled["errors"])
        short = "\n".join(good.splitlines()[:-1]) + "\n"
        garbled = good.replace("\n5,", "\n5,x")
        source = Path(self.folder.name) / "answer.csv"
        models = {
            "no file": self.fake_model(":"),
            "empty file": self.fake_model(': > "$out"'),
            "short file": self.fake_model(f'cat > "$out" <<END\n{short}END'),
            "garbled file": self.fake_model(f'cat > "$out" <<END\n{garbled}END'),
            "non-zero exit": self.fake_model(f'cp {source} "$out"', status=3),
            "missing binary": Path(self.folder.name) / "no_model",
        }
        source.write_text(good)
        for name, model in models.items():
            status, printed = self.run_bench(model)
            self.assertEqual(status, 1, name)
            self.assertNotIn("_pct", printed, name)
            self.assertTrue(printed.rstrip().splitlines()[-1].startswith("cpu_min = "), name)

    def test_the_model_runs_the_response_on_the_written_file(self):
        if not params.MODEL.is_file():
            self.fail(f"{params.MODEL} is missing: build the model first (make model)")
        errors, vctrl = bench.model_response(self.corner, self.character, self.settled)
        self.assertEqual(errors.size, CYCLES)
        self.assertAlmostEqual(errors[0], 109.6e-12, delta=1e-15)
        self.assertLess(abs(errors[SPLIT - 1]), 5e-12)
        self.assertGreater(np.max(errors[SPLIT:]), 100e-12)
        self.assertGreater(vctrl[-1] - vctrl[SPLIT - 1], 0.02)

    def test_assumed_values_are_named_in_the_file(self):
        bench.model_response(self.corner, self.character, self.settled, self.fake_model(
            f'cat > "$out" <<END\n{table(self.settled["errors"])}END'))
        text = (Path(self.folder.name) / "model" / bench.MODEL_FILE).read_text()
        for name in bench.ASSUMED:
            self.assertIn(f"#   {name}: ", text)
        values = params.read(Path(self.folder.name) / "model" / bench.MODEL_FILE)
        self.assertEqual(values["pfd_offset_s"], -0.6e-12)
        self.assertEqual(dict(values["band"])[118], np.interp(0.325, *element_curve()))


if __name__ == "__main__":
    unittest.main()

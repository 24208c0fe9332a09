# ----------------------------------------------------------------------------
# test_divider.py   known-answer tests of the divider measurements
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import divider, measure, spice  # noqa: E402

PERIOD = 0.25e-9
DELAY  = 40e-12


def edge_train(words, period=PERIOD, delay=DELAY, lead=5):
    """Clock edges and the fb edges of an ideal divider running the words in turn."""
    total = lead + sum(words) + 2
    clock = period * np.arange(total)
    fb = [clock[lead] + delay]
    for word in words:
        fb.append(fb[-1] + word * period)
    return clock, np.array(fb)


class Counts(unittest.TestCase):
    def test_known_words(self):
        words = [16, 11, 19, 8, 31]
        clock, fb = edge_train(words)
        counts = divider.period_counts(clock, fb, len(words))
        np.testing.assert_array_equal(counts, words)
        self.assertEqual(divider.modulus_errors(counts, words), 0)

    def test_dropped_edge_is_seen(self):
        words = [16, 16, 16]
        clock, fb = edge_train(words)
        fb[2:] -= PERIOD    # the divider missed one clock edge in the second period
        counts = divider.period_counts(clock, fb, len(words))
        np.testing.assert_array_equal(counts, [16, 15, 16])
        self.assertEqual(divider.modulus_errors(counts, words), 1)

    def test_missing_periods_are_errors(self):
        words = [16, 12, 17, 13]
        clock, fb = edge_train(words)
        counts = divider.period_counts(clock, fb[:3], len(words))
        np.testing.assert_array_equal(counts, [16, 12, 0, 0])
        self.assertEqual(divider.modulus_errors(counts, words), 2)

    def test_word_order_matters(self):
        clock, fb = edge_train([11, 19])
        counts = divider.period_counts(clock, fb, 2)
        self.assertEqual(divider.modulus_errors(counts, [19, 11]), 2)

    def test_garbled_input_raises(self):
        with self.assertRaises(measure.MeasureError):
            divider.modulus_errors([16, 16], [16])
        with self.assertRaises(measure.MeasureError):
            divider.modulus_errors([7], [7])
        with self.assertRaises(measure.MeasureError):
            divider.period_counts([1e-9, 0.5e-9, 2e-9], [0.0, 3e-9], 1)
        with self.assertRaises(measure.MeasureError):
            divider.period_counts([1e-9, 2e-9], [0.0, 3e-9], 0)


class Delay(unittest.TestCase):
    def test_known_delay(self):
        clock, fb = edge_train([16, 16, 16])
        self.assertAlmostEqual(divider.clock_to_fb(clock, fb) * 1e12, 40.0, places=6)

    def test_falling_edges_give_another_answer(self):
        clock, fb = edge_train([16, 16, 16])
        self.assertAlmostEqual(divider.clock_to_fb(clock + PERIOD / 2, fb[1:]) * 1e12, 165.0, places=6)

    def test_ambiguous_or_garbled_raises(self):
        clock, fb = edge_train([16, 16], delay=2e-12)
        with self.assertRaises(measure.MeasureError):
            divider.clock_to_fb(clock, fb)
        with self.assertRaises(measure.MeasureError):
            divider.clock_to_fb(clock[:2], fb)
        with self.assertRaises(measure.MeasureError):
            divider.clock_to_fb(clock[10:], fb)


class CountingSpeed(unittest.TestCase):
    def test_first_failure_bounds_the_answer(self):
        results = {5e9: 0, 6e9: 0, 7e9: 3, 8e9: 0}
        self.assertEqual(divider.highest_counting_frequency(results), 6e9)

    def test_order_of_entry_does_not_matter(self):
        forward = {5e9: 0, 6e9: 0, 7e9: 2}
        backward = {7e9: 2, 6e9: 0, 5e9: 0}
        self.assertEqual(divider.highest_counting_frequency(forward), 6e9)
        self.assertEqual(divider.highest_counting_frequency(backward), 6e9)

    def test_all_pass_gives_the_highest(self):
        self.assertEqual(divider.highest_counting_frequency({4.4e9: 0, 7e9: 0}), 7e9)

    def test_failure_or_garbled_raises(self):
        with self.assertRaises(measure.MeasureError):
            divider.highest_counting_frequency({4.4e9: 1, 5e9: 0})
        with self.assertRaises(measure.MeasureError):
            divider.highest_counting_frequency({})
        with self.assertRaises(measure.MeasureError):
            divider.highest_counting_frequency({float("nan"): 0})
        with self.assertRaises(measure.MeasureError):
            divider.highest_counting_frequency({5e9: -1})


class Power(unittest.TestCase):
    def test_known_power(self):
        time = np.linspace(0, 10e-9, 1001)
        current = -20e-6 - 10e-6 * np.sin(2 * np.pi * 1e9 * time)
        power = divider.mean_power(time, current, 0.7, 2e-9, 8e-9)
        self.assertAlmostEqual(power * 1e6, 14.0, places=3)

    def test_window_between_samples(self):
        time = np.linspace(0, 10e-9, 101)
        current = -1e-6 * (1 + time / 1e-9)
        power = divider.mean_power(time, current, 0.5, 2.55e-9, 7.93e-9)
        self.assertAlmostEqual(power * 1e6, 0.5 * (1 + 5.24), places=9)

    def test_window_outside_raises(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(measure.MeasureError):
            divider.mean_power(time, np.zeros_like(time), 0.7, 2e-9, 11e-9)
        with self.assertRaises(measure.MeasureError):
            divider.mean_power(time, np.zeros_like(time), 0.7, 5e-9, 4e-9)


class Decks(unittest.TestCase):
    def test_words_file_is_padded_hex(self):
        with tempfile.TemporaryDirectory() as folder:
            divider.words_file(Path(folder), [8, 31, 16])
            lines = (Path(folder) / divider.SEQUENCE_FILE).read_text().split()
        self.assertEqual(lines[:5], ["08", "1f", "10", "10", "30"])
        self.assertEqual(len(lines), divider.WORDS)

    def test_too_many_or_no_words_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                divider.words_file(Path(folder), [16] * divider.WORDS)
            with self.assertRaises(measure.MeasureError):
                divider.words_file(Path(folder), [])

    def test_run_covers_every_word(self):
        words = divider.SEQUENCE
        self.assertEqual(sorted(set(words)), list(range(8, 32)))
        self.assertEqual(sorted(set(divider.CHANGING)), list(range(11, 20)))
        self.assertTrue(all(a != b for a, b in zip(words, words[1:])))
        steps = np.diff(divider.CHANGING)
        self.assertEqual((steps.min(), steps.max()), (-8, 8))
        self.assertGreater(divider.stop_time(words, 4.4e9), divider.RESET_RELEASE + sum(words) / 4.4e9)

    def test_source_deck_names_the_divider_and_the_sequencer(self):
        body, stop = divider.source_deck("source", Path("/run/x.vvp"), 0.7, 4.4e9, [16, 17])
        self.assertIn("Xdivider clk mod4 mod3 mod2 mod1 mod0 rstb fb vdiv 0 divider", body)
        self.assertIn('sim_args=["/run/x.vvp"]', body)
        self.assertIn("echo beatbench_end", body)
        self.assertIn(f"0 {divider.MAX_STEP:g} uic", body)
        self.assertAlmostEqual(stop, divider.stop_time([16, 17], 4.4e9))

    def test_decks_take_the_given_step(self):
        body, _ = divider.source_deck("source", Path("/run/x.vvp"), 0.7, 4.4e9, [16], 5e-12)
        self.assertIn("0 5e-12 uic", body)
        body, _ = divider.oscillator_deck("oscillator", Path("/run/x.vvp"), 0.7, [16], 3e9, 3.5e-12)
        self.assertIn("0 3.5e-12 uic", body)
        self.assertIn("save v(clk) v(fb) i(vdiv) v(done)", body)


class CountSteps(unittest.TestCase):
    def run_with(self, failures):
        """run_counts with run_case replaced: failures maps a step to the error its run raises."""
        tried = []

        def run_case(name, folder, body, stop, words, vdd):
            tried.append(body)
            if body in failures:
                raise failures[body]
            return body

        with mock.patch.object(divider, "run_case", run_case):
            result = divider.run_counts("source", Path("x"), lambda step: (step, 1e-9), [16], 0.7)
        return result, tried

    def test_first_step_that_runs_is_kept(self):
        first, second = divider.COUNT_STEPS[:2]
        stall = spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 4e-10")
        result, tried = self.run_with({first: stall})
        self.assertEqual((result, tried), (second, [first, second]))
        result, tried = self.run_with({})
        self.assertEqual((result, tried), (first, [first]))

    def test_other_errors_and_a_last_stall_raise(self):
        first = divider.COUNT_STEPS[0]
        with self.assertRaises(spice.SimulationError):
            self.run_with({first: spice.SimulationError("the run stopped before its end")})
        stall = spice.SimulationError("Timestep too small")
        with self.assertRaises(spice.SimulationError):
            self.run_with({step: stall for step in divider.COUNT_STEPS})


class Start(unittest.TestCase):
    def test_edges_before_the_first_count(self):
        clock = 0.05e-9 + 0.25e-9 * np.arange(60)
        release = 0.28e-9
        fb = [clock[1 + 2 + 16 - 1] + 60e-12]
        self.assertEqual(divider.start_cycles(clock, fb, release, 16), 2)
        self.assertEqual(divider.start_cycles(clock, [clock[16] + 60e-12], release, 16), 0)

    def test_too_few_edges_or_garbled_input_raises(self):
        clock = 0.05e-9 + 0.25e-9 * np.arange(60)
        with self.assertRaises(measure.MeasureError):
            divider.start_cycles(clock, [clock[10] + 60e-12], 0.3e-9, 16)
        with self.assertRaises(measure.MeasureError):
            divider.start_cycles(clock[::-1], [clock[20]], 0.3e-9, 16)
        with self.assertRaises(measure.MeasureError):
            divider.start_cycles(clock, [], 0.3e-9, 16)


if __name__ == "__main__":
    unittest.main()

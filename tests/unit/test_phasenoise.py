# ----------------------------------------------------------------------------
# test_phasenoise.py   known-answer tests of the ISF and phase noise
# ----------------------------------------------------------------------------
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import measure, phasenoise, ringnoise  # noqa: E402

PERIOD = 0.25e-9


def kicked_edges(shifts, kicks, offset=0.0, stop=12e-9):
    """Edges every PERIOD from offset, moved by the sum of the shifts of the kicks before them."""
    edges = np.arange(0, stop, PERIOD) + offset
    moved = edges.copy()
    for kick, shift in zip(kicks, shifts):
        moved[edges > kick] += shift
    return moved


class Segments(unittest.TestCase):
    def test_offsets_step_by_the_shift_of_each_kick(self):
        kicks = [2.1e-9, 5.05e-9, 8.2e-9]
        shifts = [-0.5e-12, 0.3e-12, -1.2e-12]
        offsets, period = phasenoise.segment_offsets(kicked_edges(shifts, kicks), kicks, PERIOD, 0.5e-9, 0.0)
        np.testing.assert_allclose(np.diff(offsets), shifts, atol=1e-16)
        self.assertAlmostEqual(period / PERIOD, 1.0, places=9)

    def test_garbled_edges_raise(self):
        kicks = [2.1e-9, 5.05e-9]
        edges = kicked_edges([0, 0], kicks)
        with self.assertRaises(measure.MeasureError):
            phasenoise.segment_offsets(edges[::-1], kicks, PERIOD, 0.5e-9, 0.0)
        with self.assertRaises(measure.MeasureError):
            phasenoise.segment_offsets(edges, [2.1e-9, 2.2e-9], PERIOD, 0.5e-9, 0.0)
        extra = np.sort(np.append(edges, 3.6e-9))
        with self.assertRaises(measure.MeasureError):
            phasenoise.segment_offsets(extra, kicks, PERIOD, 0.5e-9, 0.0)
        with self.assertRaises(measure.MeasureError):
            phasenoise.segment_offsets(edges, kicks, 2 * PERIOD, 0.5e-9, 0.0)


class Response(unittest.TestCase):
    def test_advance_counts_positive_and_phase_is_from_the_rising_edge(self):
        kicks = [2.025e-9, 5.1e-9]                 # 0.1 and 0.4 of a period after an edge, less the first shift
        shifts = [-0.5e-12, 0.25e-12]
        sets = [kicked_edges(shifts, kicks, offset) for offset in (0.0, PERIOD / 3, PERIOD / 2)]
        phases, response = phasenoise.kick_response(sets, kicks, 2e-15, PERIOD, 0.5e-9, sets[0], 0.0)
        np.testing.assert_allclose(phases, [0.2 * math.pi, 2 * math.pi * (0.1e-9 + 0.5e-12) / PERIOD], atol=1e-6)
        expected = [2 * math.pi * 0.5e-12 / PERIOD / 2e-15, -2 * math.pi * 0.25e-12 / PERIOD / 2e-15]
        np.testing.assert_allclose(response, expected, rtol=1e-6)

    def test_zero_charge_or_early_kick_raises(self):
        kicks = [2.025e-9, 5.1e-9]
        edges = kicked_edges([0, 0], kicks)
        with self.assertRaises(measure.MeasureError):
            phasenoise.kick_response([edges], kicks, 0.0, PERIOD, 0.5e-9, edges, 0.0)
        with self.assertRaises(measure.MeasureError):
            phasenoise.kick_response([edges], kicks, 1e-15, PERIOD, 0.5e-9, edges[edges > 3e-9], 0.0)


def started_edges(stretch, shifts, kicks, offset=0.0, first=0.23e-9, stop=12e-9):
    """Kicked edges of a ring that starts at first, its first periods longer by stretch (in periods)."""
    lag = np.concatenate([np.cumsum(stretch[::-1])[::-1], [0.0]]) * PERIOD
    edges = first + offset + sum(stretch) * PERIOD + np.arange(int((stop - first) / PERIOD)) * PERIOD
    edges[:lag.size] -= lag
    moved = edges.copy()
    for kick, shift in zip(kicks, shifts):
        moved[edges > kick] += shift
    return moved


class StartUp(unittest.TestCase):
    KICKS   = [3.0e-9 + k * 3.5625 * PERIOD for k in range(4)]
    SHIFTS  = [-0.6e-12, 0.3e-12, 0.5e-12, -0.2e-12]
    CHARGE  = 10e-15
    GUARD   = 1.5 * PERIOD
    CUT     = 2e-9
    MILD    = [0.06, 0.03, 0.01]       # start-up over by 1 ns
    STRONG  = [0.23, 0.08, 0.02]       # first period 1.23 T

    def response(self, stretch, start):
        sets = [started_edges(stretch, self.SHIFTS, self.KICKS, offset) for offset in (0.0, PERIOD / 3, 2 * PERIOD / 3)]
        return phasenoise.kick_response(sets, self.KICKS, self.CHARGE, PERIOD, self.GUARD, sets[0], start)[1]

    def expected(self):
        return -2 * math.pi * np.array(self.SHIFTS) / PERIOD / self.CHARGE

    def test_settled_edges_give_each_kicks_sensitivity(self):
        for stretch in (self.MILD, self.STRONG):
            np.testing.assert_allclose(self.response(stretch, self.CUT), self.expected(), rtol=1e-6)

    def test_start_up_edges_bias_or_stop_the_fit(self):
        biased = self.response(self.MILD, -np.inf)
        self.assertGreater(np.max(np.abs(biased / self.expected() - 1)), 0.5)
        with self.assertRaises(measure.MeasureError):
            self.response(self.STRONG, -np.inf)

    def test_short_or_garbled_train_after_the_cut_raises(self):
        for start in (self.KICKS[0] - 0.5 * PERIOD, self.KICKS[0] + PERIOD, np.nan):
            with self.assertRaises(measure.MeasureError):
                self.response(self.MILD, start)
        edges = started_edges(self.MILD, self.SHIFTS, self.KICKS)
        edges[20] = np.nan
        with self.assertRaises(measure.MeasureError):
            phasenoise.kick_response([edges], self.KICKS, self.CHARGE, PERIOD, self.GUARD, edges, self.CUT)
        with self.assertRaises(measure.MeasureError):
            phasenoise.kick_response([edges[edges < 5e-9]], self.KICKS, self.CHARGE, PERIOD, self.GUARD, edges, self.CUT)


class Interpolation(unittest.TestCase):
    def test_wraps_around_the_period(self):
        phases = np.linspace(0, 2 * math.pi, 24, endpoint=False) + 0.1
        values = np.cos(phases)
        at = np.array([0.0, 0.05, 2 * math.pi - 0.02, math.pi])
        np.testing.assert_allclose(phasenoise.periodic_interpolation(phases, values, at), np.cos(at), atol=0.02)

    def test_garbled_samples_raise(self):
        with self.assertRaises(measure.MeasureError):
            phasenoise.periodic_interpolation([0, 1], [0, 1], [0.5])
        with self.assertRaises(measure.MeasureError):
            phasenoise.periodic_interpolation([0, 1, 2], [0, np.nan, 1], [0.5])


class PhaseNoise(unittest.TestCase):
    def test_constant_sensitivity_and_white_noise(self):
        h, psd, offset = 2e13, 1e-22, 1e6
        expected = 10 * math.log10(3 * h ** 2 * psd / (2 * math.pi * offset) ** 2 / 2)
        value = phasenoise.phase_noise([h] * 8, [psd] * 8, [psd] * 8, offset)
        self.assertAlmostEqual(value, expected, places=9)
        # ten times the noise near dc is ten times the phase noise when the ISF has a mean
        louder = phasenoise.phase_noise([h] * 8, [10 * psd] * 8, [psd] * 8, offset)
        self.assertAlmostEqual(louder - value, 10.0, places=9)
        # one node instead of three is 4.77 dB lower
        self.assertAlmostEqual(value - phasenoise.phase_noise([h] * 8, [psd] * 8, [psd] * 8, offset, nodes=1),
                               10 * math.log10(3), places=9)

    def test_zero_mean_sensitivity_rejects_flicker(self):
        phases = np.linspace(0, 2 * math.pi, 48, endpoint=False)
        h, psd, offset = 2e13 * np.sin(phases), 1e-22, 1e6
        expected = 10 * math.log10(3 * (2e13 ** 2 / 2) * psd / (2 * math.pi * offset) ** 2 / 2)
        quiet = phasenoise.phase_noise(h, [psd] * 48, [psd] * 48, offset)
        flicker = phasenoise.phase_noise(h, [100 * psd] * 48, [psd] * 48, offset)
        self.assertAlmostEqual(quiet, expected, places=6)
        self.assertAlmostEqual(flicker, quiet, places=6)

    def test_garbled_input_raises(self):
        with self.assertRaises(measure.MeasureError):
            phasenoise.phase_noise([1, 2, 3], [1, 1], [1, 1, 1], 1e6)
        with self.assertRaises(measure.MeasureError):
            phasenoise.phase_noise([1, 2, 3], [1, -1, 1], [1, 1, 1], 1e6)
        with self.assertRaises(measure.MeasureError):
            phasenoise.phase_noise([1, np.nan, 3], [1, 1, 1], [1, 1, 1], 1e6)
        with self.assertRaises(measure.MeasureError):
            phasenoise.phase_noise([0, 0, 0], [1, 1, 1], [1, 1, 1], 1e6)

    def test_figure_of_merit(self):
        self.assertAlmostEqual(phasenoise.figure_of_merit(-90.0, 4e9, 1e6, 9e-3),
                               -90.0 - 20 * math.log10(4000) + 10 * math.log10(9), places=9)
        with self.assertRaises(measure.MeasureError):
            phasenoise.figure_of_merit(-90.0, 4e9, 1e6, 0.0)


class Spectrum(unittest.TestCase):
    def test_flicker_read_between_points(self):
        frequency = np.array([1e4, 1e5, 1e6, 1e7])
        psd = 1e-20 * 1e4 / frequency
        found = ringnoise.spectrum_at(frequency, psd, [3e4, 2e6, 1e7])
        np.testing.assert_allclose(found, 1e-20 * 1e4 / np.array([3e4, 2e6, 1e7]), rtol=1e-9)

    def test_outside_or_garbled_sweep_raises(self):
        frequency, psd = np.array([1e4, 1e5, 1e6]), np.array([3e-22, 2e-22, 1e-22])
        for wanted in ([5e3], [2e6]):
            with self.assertRaises(measure.MeasureError):
                ringnoise.spectrum_at(frequency, psd, wanted)
        for bad in ((frequency[::-1], psd), (frequency, -psd), (frequency, psd[:2]), (frequency, [1e-22, np.nan, 1e-22])):
            with self.assertRaises(measure.MeasureError):
                ringnoise.spectrum_at(*bad, [1e5])




if __name__ == "__main__":
    unittest.main()

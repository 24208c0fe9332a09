# ----------------------------------------------------------------------------
# test_pump.py   known-answer tests of the pump measurements
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from beatbench import pump  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

PERIOD = 4e-9
STEP = 1e-12


class Mismatch(unittest.TestCase):
    def test_known_answer(self):
        # |36 - 34| / 35 = 5.714 %, and the other point is 1 / 35.5 = 2.817 %
        self.assertAlmostEqual(pump.mismatch_pct([36e-6, 35e-6], [34e-6, 36e-6]), 200 / 35, places=9)

    def test_both_orders(self):
        up, down = [36e-6, 35e-6, 30e-6], [34e-6, 36e-6, 33e-6]
        self.assertAlmostEqual(pump.mismatch_pct(up, down), pump.mismatch_pct(down, up), places=12)
        self.assertAlmostEqual(pump.mismatch_pct(up[::-1], down[::-1]), pump.mismatch_pct(up, down), places=12)
        self.assertAlmostEqual(pump.mismatch_pct(up, down), 300 / 31.5, places=9)

    def test_factor_of_two_is_not_hidden(self):
        self.assertAlmostEqual(pump.mismatch_pct([40e-6], [20e-6]), 200 / 3, places=9)

    def test_garbled_input_raises(self):
        for up, down in (([36e-6, np.nan], [36e-6, 36e-6]), ([36e-6], [36e-6, 35e-6]),
                         ([36e-6], [-36e-6]), ([36e-6], [0.0]), ([], [])):
            with self.assertRaises(MeasureError):
                pump.mismatch_pct(up, down)


class Interpolation(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(pump.at([0.2, 0.3, 0.4], [30e-6, 34e-6, 32e-6], 0.325), 33.5e-6, places=15)

    def test_outside_or_garbled_raises(self):
        with self.assertRaises(MeasureError):
            pump.at([0.2, 0.3], [1.0, 2.0], 0.45)
        with self.assertRaises(MeasureError):
            pump.at([0.3, 0.2], [1.0, 2.0], 0.25)
        with self.assertRaises(MeasureError):
            pump.at([0.2, 0.3], [1.0, np.inf], 0.25)


class Leakage(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(pump.worst_leak([1e-9, -3e-9, 2e-9]), -3e-9)
        self.assertEqual(pump.worst_leak([2e-9, -3e-9, 1e-9][::-1]), -3e-9)

    def test_garbled_input_raises(self):
        with self.assertRaises(MeasureError):
            pump.worst_leak([])
        with self.assertRaises(MeasureError):
            pump.worst_leak([1e-9, np.nan])


def staircase(steps, settle=0.0):
    """vctrl that jumps by each step, 20 ps wide, at 1 ns plus whole periods."""
    time = np.arange(0.0, 1e-9 + PERIOD * len(steps), STEP)
    events = 1e-9 + PERIOD * np.arange(len(steps))
    volts = np.full(time.size, 0.325) + settle * time
    for event, step in zip(events, steps):
        volts += step * np.clip((time - event) / 20e-12, 0.0, 1.0)
    return time, volts, events


class Steps(unittest.TestCase):
    def test_known_steps_with_sign(self):
        time, volts, events = staircase([1e-3, -2e-3, 0.5e-3])
        found = pump.event_steps(time, volts, events, (-300e-12, -100e-12), (100e-12, 300e-12))
        np.testing.assert_allclose(found, [1e-3, -2e-3, 0.5e-3], atol=1e-9)

    def test_drift_counts_only_over_the_gap(self):
        # 1 V/us of drift adds 1 mV/ns times the 400 ps between the window centres
        time, volts, events = staircase([1e-3, 1e-3], settle=1e6)
        found = pump.event_steps(time, volts, events, (-300e-12, -100e-12), (100e-12, 300e-12))
        np.testing.assert_allclose(found, [1.4e-3, 1.4e-3], atol=1e-8)

    def test_window_outside_record_raises(self):
        time, volts, events = staircase([1e-3])
        with self.assertRaises(MeasureError):
            pump.event_steps(time, volts, events - 0.9e-9, (-300e-12, -100e-12), (100e-12, 300e-12))
        with self.assertRaises(MeasureError):
            pump.event_steps(time, volts, events, (-100e-12, -300e-12), (100e-12, 300e-12))

    def test_garbled_waveform_raises(self):
        time, volts, events = staircase([1e-3])
        volts[10] = np.nan
        with self.assertRaises(MeasureError):
            pump.event_steps(time, volts, events, (-300e-12, -100e-12), (100e-12, 300e-12))


class Peaks(unittest.TestCase):
    def test_known_peak_and_sign(self):
        time = np.arange(0.0, 3e-9, STEP)
        bump = np.exp(-(((time - 1.05e-9) / 10e-12) ** 2))
        dip = np.exp(-(((time - 2.05e-9) / 10e-12) ** 2))
        volts = 0.325 + 0.4e-3 * bump - 0.9e-3 * dip
        found = pump.event_peaks(time, volts, [1e-9, 2e-9], (-300e-12, -100e-12), (-100e-12, 400e-12))
        np.testing.assert_allclose(found, [0.4e-3, -0.9e-3], atol=1e-8)

    def test_larger_of_two_either_order(self):
        time = np.arange(0.0, 2e-9, STEP)
        for first, second in ((0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3)):
            volts = (0.325 + first * np.exp(-(((time - 1.02e-9) / 5e-12) ** 2))
                     + second * np.exp(-(((time - 1.2e-9) / 5e-12) ** 2)))
            found = pump.event_peaks(time, volts, [1e-9], (-300e-12, -100e-12), (-100e-12, 400e-12))
            self.assertAlmostEqual(found[0], -0.5e-3, delta=1e-8)

    def test_span_outside_record_raises(self):
        time = np.arange(0.0, 1.2e-9, STEP)
        with self.assertRaises(MeasureError):
            pump.event_peaks(time, 0.325 + 0 * time, [1e-9], (-300e-12, -100e-12), (-100e-12, 400e-12))
        with self.assertRaises(MeasureError):
            pump.event_peaks(time, 0.325 + 0 * time, [0.5e-9], (-300e-12, 0.0), (-100e-12, 400e-12))


class Charge(unittest.TestCase):
    def test_known_charge(self):
        # 1 mV on 1.5 pF and 0.2 mV on 24 pF: 1.5 fC + 4.8 fC
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        vctrl = np.array([0.3, 0.3, 0.301, 0.301])
        node = np.array([0.3, 0.3, 0.3002, 0.3002])
        found = pump.filter_charge(time, vctrl, node, 24e-12, 1.5e-12, [0.5e-9, 2.5e-9])
        np.testing.assert_allclose(found, [6.3e-15], rtol=1e-6)

    def test_sign_follows_the_voltage(self):
        time = np.array([0.0, 1e-9])
        found = pump.filter_charge(time, [0.3, 0.299], [0.3, 0.299], 24e-12, 1.5e-12, [0.0, 1e-9])
        self.assertLess(found[0], 0.0)

    def test_garbled_input_raises(self):
        time = np.array([0.0, 1e-9])
        with self.assertRaises(MeasureError):
            pump.filter_charge(time, [0.3, 0.3], [0.3, 0.3], 24e-12, 1.5e-12, [0.0, 2e-9])
        with self.assertRaises(MeasureError):
            pump.filter_charge(time, [0.3, 0.3], [0.3], 24e-12, 1.5e-12, [0.0, 1e-9])
        with self.assertRaises(MeasureError):
            pump.filter_charge(time, [0.3, 0.3], [0.3, 0.3], -24e-12, 1.5e-12, [0.0, 1e-9])


class Tone(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0.0, 12e-9, STEP)

    def test_known_amplitude_under_drift(self):
        volts = 0.325 + 2e-3 * np.sin(2 * np.pi * 250e6 * self.time + 0.7) + 1e5 * self.time
        self.assertAlmostEqual(pump.tone(self.time, volts, 250e6, 2e-9, 2), 2e-3, delta=2e-6)

    def test_other_harmonic_is_rejected(self):
        volts = 0.325 + 2e-3 * np.sin(2 * np.pi * 500e6 * self.time)
        self.assertLess(pump.tone(self.time, volts, 250e6, 2e-9, 2), 1e-6)

    def test_short_record_raises(self):
        volts = 0.325 + 0 * self.time
        with self.assertRaises(MeasureError):
            pump.tone(self.time, volts, 250e6, 6e-9, 2)
        with self.assertRaises(MeasureError):
            pump.tone(self.time, volts, 250e6, 2e-9, 1.5)


class Phasor(unittest.TestCase):
    def test_amplitude_and_phase(self):
        time = np.arange(0.0, 12e-9, STEP)
        volts = 0.325 + 2e-3 * np.cos(2 * np.pi * 250e6 * (time - 2e-9) + 0.7)
        found = pump.phasor(time, volts, 250e6, 2e-9, 2)
        self.assertAlmostEqual(abs(found), 2e-3, delta=2e-6)
        self.assertAlmostEqual(np.angle(found), 0.7, delta=1e-3)
        self.assertAlmostEqual(pump.tone(time, volts, 250e6, 2e-9, 2), abs(found), places=15)


def stepped(charge, start=2e-9, cycles=4, glitch=30e-6, c2=1.5e-12):
    """A 30 uV tone at 250 MHz with a step of charge / c2 a quarter into every cycle."""
    time = np.arange(0.0, start + (cycles + 1) * PERIOD, STEP)
    volts = 0.325 + glitch * np.cos(2 * np.pi * (time - start) / PERIOD + 0.4)
    volts += charge / c2 * np.floor((time - start) / PERIOD + 0.75).clip(0)
    return time, volts


class NullCharge(unittest.TestCase):
    def test_staircase_is_taken_out(self):
        runs = [stepped(100e-18), stepped(13.6e-18)]
        phasors = [pump.phasor(time, volts, 250e6, 2e-9, 4) for time, volts in runs]
        # the one run nearer lock is 2.9 uV off at most, and here more than 1 uV
        self.assertGreater(abs(abs(phasors[1]) - 30e-6), 1e-6)
        amplitude, shift = pump.null_charge_tone([0.0, 2.8e-12], [100e-18, 13.6e-18], phasors)
        self.assertAlmostEqual(amplitude, 30e-6, delta=0.1e-6)
        self.assertAlmostEqual(shift, 2.8e-12 * 100 / 86.4, delta=1e-18)

    def test_known_answer_either_order(self):
        zero = 1e-6 * np.exp(0.3j)
        slope = 2e-6 * np.exp(1.9j) / 100e-18
        shifts, charges = [0.0, 2.5e-12], [100e-18, 20e-18]
        phasors = [zero + slope * charge for charge in charges]
        for order in ((0, 1), (1, 0)):
            amplitude, shift = pump.null_charge_tone([shifts[k] for k in order], [charges[k] for k in order],
                                                     [phasors[k] for k in order])
            self.assertAlmostEqual(amplitude, 1e-6, delta=1e-15)
            self.assertAlmostEqual(shift, 3.125e-12, delta=1e-20)

    def test_sign_of_the_charge(self):
        # charge falling through zero between the runs puts the zero between them
        amplitude, shift = pump.null_charge_tone([0.0, 4e-12], [30e-18, -10e-18], [1e-6, 3e-6])
        self.assertAlmostEqual(shift, 3e-12, delta=1e-20)
        self.assertAlmostEqual(amplitude, 2.5e-6, delta=1e-15)

    def test_garbled_input_raises(self):
        cases = (
            ([0.0, 2e-12], [100e-18, 100e-18], [1e-6, 2e-6]),     # no slope of charge
            ([1e-12, 1e-12], [100e-18, 20e-18], [1e-6, 2e-6]),    # one shift twice
            ([0.0, 2e-12], [100e-18, 180e-18], [1e-6, 2e-6]),     # zero far behind the runs
            ([0.0, 2e-12], [100e-18, np.nan], [1e-6, 2e-6]),
            ([0.0, 2e-12], [100e-18, 20e-18], [1e-6, complex(np.nan, 0)]),
            ([0.0, 1e-12, 2e-12], [100e-18, 50e-18, 20e-18], [1e-6, 2e-6, 3e-6]),
        )
        for shifts, charges, phasors in cases:
            with self.assertRaises(MeasureError):
                pump.null_charge_tone(shifts, charges, phasors)


class Spur(unittest.TestCase):
    def test_known_answer(self):
        # the budget: 8.8 mV at 1.008 GHz/V over 2 x 250 MHz is -35.0 dBc
        self.assertAlmostEqual(pump.spur_dbc(1.008e9, 8.8e-3, 250e6), 20 * np.log10(1.008e9 * 8.8e-3 / 5e8),
                               places=9)
        self.assertAlmostEqual(pump.spur_dbc(1.008e9, 8.8e-3, 250e6), -35.02, delta=0.01)

    def test_double_amplitude_is_six_db(self):
        self.assertAlmostEqual(pump.spur_dbc(8.4e8, 2e-3, 250e6) - pump.spur_dbc(8.4e8, 1e-3, 250e6),
                               20 * np.log10(2), places=9)

    def test_garbled_input_raises(self):
        for kvco, amplitude in ((8.4e8, 0.0), (8.4e8, np.nan), (-8.4e8, 1e-3)):
            with self.assertRaises(MeasureError):
                pump.spur_dbc(kvco, amplitude, 250e6)


def bent_curve(vctrls, lock=0.31, gain=900e6, bend=1.6e9, target=4.0e9):
    """Fine curve target + gain u + bend u^2 with u = v - lock, at the given vctrls."""
    u = np.asarray(vctrls, float) - lock
    return list(target + gain * u + bend * u ** 2)


class LockGain(unittest.TestCase):
    def test_slope_at_the_lock_point_not_the_chord(self):
        # the chord from 0.275 to 0.375 V is 900 + 1600 x 0.03 = 948 MHz/V
        vctrls = [0.275, 0.325, 0.375]
        volts, gain = pump.lock_gain(vctrls, bent_curve(vctrls), 4.0e9)
        self.assertAlmostEqual(volts, 0.31, places=9)
        self.assertAlmostEqual(gain / 1e6, 900.0, places=4)

    def test_bend_of_either_sign(self):
        vctrls = [0.275, 0.325, 0.375]
        volts, gain = pump.lock_gain(vctrls, bent_curve(vctrls, lock=0.34, gain=700e6, bend=-1.6e9), 4.0e9)
        self.assertAlmostEqual(volts, 0.34, places=9)
        self.assertAlmostEqual(gain / 1e6, 700.0, places=4)

    def test_two_points_give_the_line(self):
        volts, gain = pump.lock_gain([0.30, 0.35], [3.98e9, 4.03e9], 4.0e9)
        self.assertAlmostEqual(volts, 0.32, places=9)
        self.assertAlmostEqual(gain / 1e6, 1000.0, places=4)

    def test_any_order(self):
        vctrls = [0.375, 0.275, 0.325]
        self.assertEqual(pump.lock_gain(vctrls, bent_curve(vctrls), 4.0e9),
                         pump.lock_gain(sorted(vctrls), bent_curve(sorted(vctrls)), 4.0e9))
        volts, gain = pump.lock_gain(vctrls, bent_curve(vctrls), 4.0e9)
        self.assertAlmostEqual(gain / 1e6, 900.0, places=4)

    def test_garbled_input_raises(self):
        vctrls = [0.275, 0.325, 0.375]
        good = bent_curve(vctrls)
        cases = (
            (vctrls, good[:2], 4.0e9),                          # unpaired
            ([0.3], [4.0e9], 4.0e9),                            # one point
            ([0.2, 0.25, 0.3, 0.35], [3.9e9, 3.95e9, 4.0e9, 4.05e9], 4.0e9),
            (vctrls, [good[0], np.nan, good[2]], 4.0e9),
            ([0.3, 0.3, 0.375], good, 4.0e9),                   # one vctrl twice
            (vctrls, good[::-1], 4.0e9),                        # falling curve
            (vctrls, good, 4.2e9),                              # target beyond the points
            (vctrls, good, -4.0e9),
        )
        for volts, frequencies, target in cases:
            with self.assertRaises(MeasureError):
                pump.lock_gain(volts, frequencies, target)

    def test_curve_that_folds_back_raises(self):
        # rises through 1, 11 and 12 at 0, 1 and 2 V, peaks near 12.7, and meets 12 twice
        with self.assertRaisesRegex(MeasureError, "2 times"):
            pump.lock_gain([0.0, 1.0, 2.0], [1.0, 11.0, 12.0], 12.0)


class Shift(unittest.TestCase):
    def test_known_answer_and_sign(self):
        self.assertAlmostEqual(pump.lock_shift(36e-18, 36e-6), 1e-12, places=20)
        self.assertAlmostEqual(pump.lock_shift(-72e-18, 36e-6), -2e-12, places=20)

    def test_garbled_input_raises(self):
        with self.assertRaises(MeasureError):
            pump.lock_shift(1e-18, 0.0)
        with self.assertRaises(MeasureError):
            pump.lock_shift(np.nan, 36e-6)


if __name__ == "__main__":
    unittest.main()


class SignedMismatch(unittest.TestCase):
    def test_known_answer_and_sign(self):
        found = pump.signed_mismatch_pct([36e-6, 34e-6], [34e-6, 36e-6])
        np.testing.assert_allclose(found, [200 / 35, -200 / 35], rtol=1e-12)

    def test_factor_of_two(self):
        self.assertAlmostEqual(pump.signed_mismatch_pct([40e-6], [20e-6])[0], 200 / 3, places=9)

    def test_garbled_input_raises(self):
        for up, down in (([36e-6], [36e-6, 35e-6]), ([36e-6], [0.0]), ([np.nan], [36e-6]), ([], [])):
            with self.assertRaises(MeasureError):
                pump.signed_mismatch_pct(up, down)


class GateShift(unittest.TestCase):
    def setUp(self):
        # weak inversion at 60 mV a decade
        self.gates = np.arange(0.18, 0.32, 0.0005)
        self.currents = 1e-7 * 10 ** ((self.gates - 0.25) / 0.06)

    def test_known_shift_both_ways(self):
        for offset in (0.015, -0.015, 0.0075):
            target = 1e-7 * 10 ** (offset / 0.06)
            self.assertAlmostEqual(pump.gate_shift(self.gates, self.currents, target, 0.25), offset, delta=1e-6)

    def test_outside_or_garbled_raises(self):
        with self.assertRaises(MeasureError):
            pump.gate_shift(self.gates, self.currents, 1e-3, 0.25)
        with self.assertRaises(MeasureError):
            pump.gate_shift(self.gates, self.currents[::-1], 1e-7, 0.25)
        with self.assertRaises(MeasureError):
            pump.gate_shift(self.gates[::-1], self.currents, 1e-7, 0.25)
        with self.assertRaises(MeasureError):
            pump.gate_shift(self.gates, -self.currents, 1e-7, 0.25)
        with self.assertRaises(MeasureError):
            pump.gate_shift(self.gates, self.currents, np.nan, 0.25)


def pulses(start, cycles, width=60e-12, current=36e-6, lead=0.0):
    """A current of height current for width at 1 ns into each cycle, and a lead ahead of it."""
    time = np.arange(0.0, start + cycles * PERIOD + 0.5e-9, 0.1e-12)
    phase = (time - start) % PERIOD
    wave = np.where((phase >= 1e-9) & (phase < 1e-9 + width), current, 0.0)
    wave += np.where((phase >= 1e-9 - lead) & (phase < 1e-9), -current, 0.0)
    return time, wave


class CycleCharge(unittest.TestCase):
    def test_known_charge_each_cycle(self):
        time, current = pulses(0.2e-9, 3)
        marks = 0.2e-9 + PERIOD * np.arange(4)
        np.testing.assert_allclose(pump.cycle_charges(time, current, marks), [2.16e-15] * 3, rtol=2e-3)

    def test_sign_follows_the_current(self):
        time, current = pulses(0.2e-9, 2, lead=120e-12)
        self.assertAlmostEqual(pump.cycle_charges(time, current, [0.2e-9, 4.2e-9])[0] / -2.16e-15, 1, delta=2e-3)

    def test_ends_are_interpolated(self):
        time = np.array([0.0, 1e-9, 2e-9])
        self.assertAlmostEqual(pump.cycle_charges(time, [1e-6, 1e-6, 1e-6], [0.25e-9, 1.5e-9])[0], 1.25e-15,
                               delta=1e-24)

    def test_garbled_input_raises(self):
        time, current = pulses(0.2e-9, 2)
        for marks in ([0.2e-9], [4.2e-9, 0.2e-9], [0.2e-9, 20e-9]):
            with self.assertRaises(MeasureError):
                pump.cycle_charges(time, current, marks)
        with self.assertRaises(MeasureError):
            pump.cycle_charges(time, current[:-1], [0.2e-9, 4.2e-9])


class CurrentPhasor(unittest.TestCase):
    def test_narrow_pulse(self):
        # charge q at t1 has a fundamental of 2 q f exp(-j w t1)
        time, current = pulses(0.2e-9, 2, width=20e-12)
        found = pump.current_phasor(time, current, 250e6, 0.2e-9)
        expected = 2 * 36e-6 * 20e-12 * 250e6 * np.exp(-2j * np.pi * 250e6 * 1.01e-9)
        self.assertAlmostEqual(abs(found - expected) / abs(expected), 0, delta=2e-3)

    def test_cosine_and_two_cycles(self):
        time = np.arange(0.0, 10e-9, 0.5e-12)
        current = 3e-6 * np.cos(2 * np.pi * 250e6 * (time - 1e-9) + 0.4) + 1e-6
        found = pump.current_phasor(time, current, 250e6, 1e-9, 2)
        self.assertAlmostEqual(abs(found), 3e-6, delta=1e-10)
        self.assertAlmostEqual(np.angle(found), 0.4, delta=1e-5)

    def test_garbled_input_raises(self):
        time, current = pulses(0.2e-9, 1)
        with self.assertRaises(MeasureError):
            pump.current_phasor(time, current, 250e6, 2e-9)
        with self.assertRaises(MeasureError):
            pump.current_phasor(time, current, -250e6, 0.2e-9)
        with self.assertRaises(MeasureError):
            pump.current_phasor(time, current, 250e6, 0.2e-9, 1.5)


class FilterImpedance(unittest.TestCase):
    def test_known_answer(self):
        # at 250 MHz C1's branch is nearly R1 alone, beside C2's 421.6 ohm
        z = pump.filter_impedance(250e6, 9.4e3, 24.2e-12, 1.51e-12)
        s = 2j * np.pi * 250e6
        self.assertAlmostEqual(abs(z - 1 / (s * 1.51e-12 + 1 / (9.4e3 + 1 / (s * 24.2e-12)))), 0, delta=1e-9)
        self.assertAlmostEqual(abs(z), 421.0, delta=1.0)

    def test_doubling_c2_halves_it_nearly(self):
        ratio = abs(pump.filter_impedance(250e6, 9.4e3, 24.2e-12, 1.51e-12) /
                    pump.filter_impedance(250e6, 9.4e3, 24.2e-12, 3.02e-12))
        self.assertAlmostEqual(ratio, 2.0, delta=0.01)

    def test_garbled_input_raises(self):
        for arguments in ((0.0, 9.4e3, 24e-12, 1.5e-12), (250e6, -9.4e3, 24e-12, 1.5e-12),
                          (250e6, 9.4e3, 24e-12, 0.0)):
            with self.assertRaises(MeasureError):
                pump.filter_impedance(*arguments)


# ----------------------------------------------------------------------------
# pump.py   pump currents, vctrl steps and reference spur
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, vector, waveform, worst


def mismatch_pct(up, down):
    """Worst |up - dn| over the mean of the two, in percent, across paired samples.

    Both currents are magnitudes. A sample that is not positive means the pump or the
    measurement failed, so it raises rather than giving a large or negative figure.
    """
    up, down = vector(up, "up current"), vector(down, "down current")
    if up.shape != down.shape:
        raise MeasureError("up and down currents are not paired")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive")
    return float(np.max(np.abs(up - down) / (0.5 * (up + down))) * 100.0)


def at(sweep, values, point):
    """values linearly interpolated at point, which must lie inside the increasing sweep."""
    sweep, values = vector(sweep, "sweep"), vector(values, "values")
    if sweep.size != values.size or sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep must increase and pair with its values")
    if not sweep[0] <= point <= sweep[-1]:
        raise MeasureError(f"{point} lies outside the sweep {sweep[0]} to {sweep[-1]}")
    return float(np.interp(point, sweep, values))


def worst_leak(currents):
    """Largest leakage magnitude, sign kept."""
    return float(worst(vector(currents, "leakage")))


def _mean_over(time, volts, start, stop):
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds too few samples")
    return float(np.trapezoid(volts[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def event_steps(time, volts, events, before, after):
    """Change of a node across each event: its mean over after minus its mean over before.

    before and after are (start, stop) offsets from the event, so before = (-300e-12,
    -100e-12) averages the node from 300 to 100 ps ahead of it.
    """
    time, volts = waveform(time, volts)
    events = vector(events, "events")
    if not (before[0] < before[1] <= 0 <= after[0] < after[1]):
        raise MeasureError("the windows must lie before and after the event, in order")
    return np.array([_mean_over(time, volts, event + after[0], event + after[1])
                     - _mean_over(time, volts, event + before[0], event + before[1]) for event in events])


def event_peaks(time, volts, events, before, span):
    """Largest excursion of a node from its mean over before, within span of each event, sign kept."""
    time, volts = waveform(time, volts)
    events = vector(events, "events")
    if not (before[0] < before[1] <= span[0] < span[1]):
        raise MeasureError("the quiet window must end before the span starts")
    peaks = []
    for event in events:
        base = _mean_over(time, volts, event + before[0], event + before[1])
        inside = (time >= event + span[0]) & (time <= event + span[1])
        if event + span[1] > time[-1] or np.count_nonzero(inside) < 2:
            raise MeasureError("the span of an event lies outside the waveform")
        peaks.append(worst(volts[inside] - base))
    return np.array(peaks)


def filter_charge(time, vctrl, node, c1, c2, marks):
    """Charge that enters the filter (C2 on vctrl, C1 behind R1 on node) between consecutive marks.

    C1 v(node) + C2 v(vctrl) counts every coulomb the pump delivers, whatever has already
    moved through R1, so it gives the net charge of each event without waiting for R1 C1.
    """
    time, vctrl = waveform(time, vctrl)
    _, node = waveform(time, node)
    marks = vector(marks, "marks")
    if marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("need two or more increasing marks")
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise MeasureError("a mark lies outside the waveform")
    if c1 <= 0 or c2 <= 0:
        raise MeasureError("filter capacitors must be positive")
    total = c1 * np.interp(marks, time, node) + c2 * np.interp(marks, time, vctrl)
    return np.diff(total)


def phasor(time, volts, frequency, start, cycles, points=256):
    """Complex peak amplitude of the component at frequency over whole cycles from start.

    The record is resampled on a uniform grid and the drift is taken off as the line through
    the values at both ends of the span, which a periodic part does not move. A fitted line
    would take part of the tone with it. The single-bin Fourier sum then gives the phasor,
    whose phase is that of a cosine starting at start.
    """
    time, volts = waveform(time, volts)
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("need a positive frequency and a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("the span of whole cycles lies outside the waveform")
    grid = start + np.arange(int(cycles) * points) / (points * frequency)
    ends = np.interp([start, stop], time, volts)
    samples = np.interp(grid, time, volts) - (ends[1] - ends[0]) * (grid - start) / (stop - start)
    kernel = np.exp(-2j * np.pi * frequency * (grid - start))
    return complex(2.0 * np.sum(samples * kernel) / samples.size)


def tone(time, volts, frequency, start, cycles, points=256):
    """Peak amplitude of the component at frequency over whole cycles from start, drift removed."""
    return float(abs(phasor(time, volts, frequency, start, cycles, points)))


def null_charge_tone(shifts, charges, phasors):
    """Tone amplitude and fb shift where the net charge of a cycle is zero, from two runs.

    Over a few ps of fb shift the net charge and the tone's phasor both move on straight
    lines, so the shift of zero charge is found on the first line and the phasor is read
    off the second at that shift. The charge that a run leaves builds a staircase on vctrl
    whose fundamental would otherwise add to the tone at an arbitrary phase. A zero that
    lies more than half the spacing of the runs beyond either of them raises, because the
    lines hold only near the runs. Returns (amplitude, shift).
    """
    shifts, charges = vector(shifts, "shifts"), vector(charges, "charges")
    phasors = np.asarray(phasors, complex)
    if shifts.size != 2 or charges.size != 2 or phasors.shape != (2,):
        raise MeasureError("need the shift, charge and phasor of exactly two runs")
    if not np.all(np.isfinite(phasors)):
        raise MeasureError("a phasor is not a number")
    if shifts[0] == shifts[1] or charges[0] == charges[1]:
        raise MeasureError("the two runs need different shifts and different charges")
    share = -charges[0] / (charges[1] - charges[0])
    if not -0.5 <= share <= 1.5:
        raise MeasureError(f"zero charge lies {share:.3g} of the way from the first run to the second, too far out")
    shift = shifts[0] + share * (shifts[1] - shifts[0])
    return float(abs(phasors[0] + share * (phasors[1] - phasors[0]))), float(shift)


def spur_dbc(kvco, amplitude, reference):
    """Reference sideband of a tone of amplitude (V) on the control voltage, narrowband FM."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError("gain and reference frequency must be positive")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError("the ripple amplitude must be a positive number")
    return float(20.0 * np.log10(kvco * amplitude / (2.0 * reference)))


def lock_shift(charge, current):
    """Lead of fb over ref that cancels a net charge per cycle: positive charge needs fb earlier."""
    if not np.isfinite(charge) or not np.isfinite(current) or current <= 0:
        raise MeasureError("the pump current must be positive and the charge a number")
    return float(charge / current)


def lock_gain(vctrls, frequencies, target):
    """Where a fine curve reaches target and its slope there, as (vctrl, Hz/V).

    The curve is the polynomial through every point, a line through two and a parabola
    through three, so the slope follows the bend of the curve at the lock point instead of
    the chord. Points may come in any order. The frequencies must rise with vctrl, and
    target must lie between the lowest and the highest of them, because a gain taken
    beyond the measured points would be a guess. A curve that reaches target twice
    between its end points raises.
    """
    vctrls, frequencies = vector(vctrls, "vctrl"), vector(frequencies, "frequencies")
    if vctrls.size != frequencies.size or not 2 <= vctrls.size <= 3:
        raise MeasureError("need two or three points of vctrl and frequency")
    if not np.isfinite(target) or target <= 0:
        raise MeasureError("the target frequency must be a positive number")
    order = np.argsort(vctrls)
    vctrls, frequencies = vctrls[order], frequencies[order]
    if np.any(np.diff(vctrls) <= 0):
        raise MeasureError("two points share one vctrl")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the fine curve does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target:.6g} Hz lies outside the fine curve, {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")

    # polynomial in u = v - centre, scaled to the span, so that the solve is well conditioned
    centre, half = 0.5 * (vctrls[0] + vctrls[-1]), 0.5 * (vctrls[-1] - vctrls[0])
    u = (vctrls - centre) / half
    coefficients = np.linalg.solve(np.vander(u, increasing=True), frequencies - target)
    roots = np.polynomial.polynomial.polyroots(coefficients) if np.any(coefficients[1:]) else np.array([])
    tolerance = 1e-9
    inside = [float(root.real) for root in np.atleast_1d(roots)
              if abs(root.imag) <= tolerance and -1 - tolerance <= root.real <= 1 + tolerance]
    if len(inside) != 1:
        raise MeasureError(f"the fine curve reaches {target:.6g} Hz {len(inside)} times between its end points")
    slope = float(np.polynomial.polynomial.polyval(inside[0], np.polynomial.polynomial.polyder(coefficients))) / half
    if slope <= 0:
        raise MeasureError("the fine curve falls where it reaches the target")
    return centre + half * inside[0], slope


# ---------------------------------------------------------------- mismatch seeds
def signed_mismatch_pct(up, down):
    """(up - dn) over the mean of the two, in percent, for each pair, sign kept."""
    up, down = vector(up, "up current"), vector(down, "down current")
    if up.shape != down.shape:
        raise MeasureError("up and down currents are not paired")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive")
    return (up - down) / (0.5 * (up + down)) * 100.0


def gate_shift(gates, currents, target, start):
    """Gate drive less start at which a swept device carries target, interpolated in log current.

    gates must rise and currents (magnitudes) rise with them, as an nmos's with its gate
    voltage or a pmos's with its source-gate voltage. A target outside the sweep raises.
    """
    gates, currents = vector(gates, "gate sweep", 2), vector(currents, "currents", 2)
    if gates.size != currents.size or np.any(np.diff(gates) <= 0):
        raise MeasureError("the gate sweep must rise and pair with its currents")
    if np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
        raise MeasureError("the current does not rise with the gate drive")
    if not np.isfinite(target) or not currents[0] <= target <= currents[-1]:
        raise MeasureError(f"{target:.4g} A lies outside the swept currents")
    return float(np.interp(np.log(target), np.log(currents), gates) - start)


def _span(time, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the span {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def cycle_charges(time, current, marks):
    """Charge that a current carries between successive marks, by the trapezoid rule."""
    time, current = waveform(time, current)
    marks = vector(marks, "marks", 2)
    if np.any(np.diff(marks) <= 0):
        raise MeasureError("the marks must increase")
    charges = []
    for start, stop in zip(marks[:-1], marks[1:]):
        grid, samples = _span(time, current, start, stop)
        charges.append(np.trapezoid(samples, grid))
    return np.array(charges)


def current_phasor(time, current, frequency, start, cycles=1):
    """Complex peak amplitude of a current at frequency over whole cycles from start.

    The integral runs on the simulator's own time points, which are a fraction of a ps
    apart through each pulse, so a resampled grid would miss the pulse's shape. The
    phase is that of a cosine starting at start, as phasor() gives it.
    """
    time, current = waveform(time, current)
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("need a positive frequency and a whole number of cycles")
    grid, samples = _span(time, current, start, start + cycles / frequency)
    kernel = np.exp(-2j * np.pi * frequency * (grid - start))
    return complex(2.0 * frequency / cycles * np.trapezoid(samples * kernel, grid))


def filter_impedance(frequency, r1, c1, c2):
    """Impedance of the loop filter at vctrl: C2 beside R1 in series with C1."""
    if frequency <= 0 or min(r1, c1, c2) <= 0:
        raise MeasureError("frequency and filter parts must be positive")
    s = 2j * np.pi * frequency
    return complex(1.0 / (s * c2 + 1.0 / (r1 + 1.0 / (s * c1))))


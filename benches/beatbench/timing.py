# ----------------------------------------------------------------------------
# timing.py   duty cycle, edge rate, delay and settling
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, crossings, waveform


def _cycles(time, volts, level, hysteresis, after, before, least):
    """Rising crossings within [after, before] and the high time of each whole cycle
    between them, with the checks of duty_cycle."""
    rises = crossings(time, volts, level, "rise", hysteresis)
    falls = crossings(time, volts, level, "fall", hysteresis)
    rises = rises[(rises >= after) & (rises <= before)]
    if rises.size < least:
        raise MeasureError(f"{rises.size} rising edges after {after:.4g} s, need {least} or more")

    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.25 * np.median(periods)):
        raise MeasureError("the periods are irregular, so an edge is missing or extra")

    # one fall inside each cycle
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    if np.any(last - first != 1):
        raise MeasureError("a cycle holds no falling edge or more than one")
    return rises, falls[first] - rises[:-1]


def duty_cycle(time, volts, level, hysteresis=0.0, after=0.0):
    """High time over period in percent, over the whole cycles that start at or after a time.

    Each cycle runs from one rising crossing to the next and must hold exactly one falling
    crossing, and every period must lie within 25 % of the median, so a missing or doubled
    edge raises rather than bending the answer.
    """
    rises, high = _cycles(time, volts, level, hysteresis, after, np.inf, 3)
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def cycle_duties(time, volts, level, after=0.0, before=np.inf):
    """Rising crossings within [after, before] and the duty in percent of each whole
    cycle between them, under the checks of duty_cycle."""
    rises, high = _cycles(time, volts, level, 0.0, after, before, 2)
    return rises, 100.0 * high / np.diff(rises)


def transition_times(time, volts, low, high, edge="rise", after=0.0):
    """Times from 20 % to 80 % of the swing low..high (rise) or 80 % to 20 % (fall), one per edge."""
    if not high > low:
        raise MeasureError(f"high level {high} is not above low level {low}")
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    start, stop = (lower, upper) if edge == "rise" else (upper, lower)
    begins = crossings(time, volts, start, edge)
    ends = crossings(time, volts, stop, edge)
    begins = begins[begins >= after]
    if begins.size == 0:
        raise MeasureError(f"no {edge} edge crosses both 20 % and 80 % after {after:.4g} s")

    # pair each start with the first end after it, which must come before the next start
    index = np.searchsorted(ends, begins, side="right")
    if np.any(index >= ends.size):
        begins, index = begins[index < ends.size], index[index < ends.size]
    if begins.size == 0:
        raise MeasureError(f"no {edge} edge completes its swing")
    following = np.append(begins[1:], np.inf)
    if np.any(ends[index] >= following):
        raise MeasureError(f"a {edge} edge starts again before it reaches the far level")
    return ends[index] - begins


def edge_delay(source, target, limit):
    """Delay from each source edge to the first target edge after it.

    A source edge with no target edge within limit raises, because a missed or extra edge
    would otherwise read as a long or short delay.
    """
    source, target = np.asarray(source, float), np.sort(np.asarray(target, float))
    if source.size < 1 or target.size < 1:
        raise MeasureError("need one or more source and target edges")
    if not limit > 0:
        raise MeasureError(f"delay limit {limit} is not positive")
    index = np.searchsorted(target, source, side="right")
    if np.any(index >= target.size):
        raise MeasureError("a source edge has no target edge after it")
    delay = target[index] - source
    if np.any(delay > limit):
        raise MeasureError(f"a delay of {delay.max():.4g} s exceeds the limit of {limit:.4g} s")
    return delay


def window_mean(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], by the trapezoid rule."""
    time, values = waveform(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def settle_time(time, values, start, final, tolerance=0.1):
    """Time from start until the signal enters final +- tolerance * |final| and stays there.

    final is the settled value, taken by the caller from the end of the record. A signal that
    is still outside the band at the last sample, or never leaves it after start, raises.
    """
    time, values = waveform(time, values)
    if not final or not np.isfinite(final):
        raise MeasureError(f"settled value {final} is zero or not a number")
    if not (time[0] <= start < time[-1]):
        raise MeasureError(f"start {start:.4g} s is not inside the record")
    outside = np.abs(values - final) > tolerance * abs(final)
    after = time >= start
    if outside[-1]:
        raise MeasureError("the signal is outside its band at the end of the record")
    if not np.any(outside & after):
        raise MeasureError("the signal is inside its band from the start, so nothing settled")
    last = np.flatnonzero(outside & after)[-1]

    # interpolate the entry into the band between the last outside sample and the next
    bound = final + np.sign(values[last] - final) * tolerance * abs(final)
    share = (bound - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last]) - start

# ----------------------------------------------------------------------------
# gating.py   runt pulses, gate latency and latch metastability
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, crossings, waveform

LOWER = 0.1
UPPER = 0.9
BAND  = 0.25


def _levels(low, high):
    if not high > low:
        raise MeasureError(f"high level {high} is not above low level {low}")
    swing = high - low
    return low + LOWER * swing, (low + high) / 2, low + UPPER * swing


def _window(time, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")


def excursions(time, volts, low, high, start, stop):
    """Every excursion above 10 % of the swing that begins in [start, stop).

    Returns begin (the rising mid-level crossing, or the 10 % crossing for a bump that
    never reaches mid-level), width between the first rising and last falling mid-level
    crossings, peak, and whole. An excursion is whole when it passes 90 %, crosses
    mid-level once each way, and does not sag below 90 % between its first and last
    sample above it. An excursion that begins in the window and is still high at the end
    of the record raises, because its width is unknown.
    """
    time, volts = waveform(time, volts)
    lower, middle, upper = _levels(low, high)
    _window(time, start, stop)

    above = volts > lower
    ups = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    downs = np.flatnonzero(~above[1:] & above[:-1]) + 1
    found = {"begin": [], "width": [], "peak": [], "whole": []}

    for up in ups:
        share = (lower - volts[up - 1]) / (volts[up] - volts[up - 1])
        onset = time[up - 1] + share * (time[up] - time[up - 1])
        if not start <= onset < stop:
            continue
        later = downs[downs > up]
        if later.size == 0:
            raise MeasureError(f"the excursion at {onset:.4g} s does not end within the record")
        down = later[0]
        segment = slice(up - 1, down + 1)
        rises = crossings(time[segment], volts[segment], middle, "rise")
        falls = crossings(time[segment], volts[segment], middle, "fall")
        peak = volts[up:down].max()

        # a sag below 90 % between the first and last sample above it
        high_samples = np.flatnonzero(volts[segment] > upper)
        sag = high_samples.size > 0 and np.any(volts[segment][high_samples[0]:high_samples[-1] + 1] <= upper)
        width = falls[-1] - rises[0] if rises.size and falls.size else 0.0
        found["begin"].append(rises[0] if rises.size else onset)
        found["width"].append(width)
        found["peak"].append(peak)
        found["whole"].append(bool(peak > upper and rises.size == 1 and falls.size == 1 and not sag))
    return {name: np.array(values, dtype=bool if name == "whole" else float) for name, values in found.items()}


def runt_count(pulses, shortest):
    """Excursions that are not whole or are narrower than shortest (seconds)."""
    if not shortest > 0:
        raise MeasureError(f"shortest width {shortest} is not positive")
    return int(np.count_nonzero(~pulses["whole"] | (pulses["width"] < shortest)))


def passed(clock_rises, pulse_begins, window):
    """For each clock rise, whether a pulse begins within window after it."""
    clock_rises, pulse_begins = np.asarray(clock_rises, float), np.sort(np.asarray(pulse_begins, float))
    if clock_rises.size < 1:
        raise MeasureError("no clock rises")
    if not window > 0:
        raise MeasureError(f"window {window} is not positive")
    if not (np.all(np.isfinite(clock_rises)) and np.all(np.isfinite(pulse_begins))):
        raise MeasureError("edge times hold values that are not numbers")
    first = np.searchsorted(pulse_begins, clock_rises, side="left")
    last = np.searchsorted(pulse_begins, clock_rises + window, side="left")
    return last > first


def gate_latency(clock_rises, passing, edge, state, period):
    """Cycles from an enable edge to the first clock rise after which every pulse obeys it.

    clock_rises and passing cover the rises up to the next enable edge. state is True for
    an enable that rises (pulses must pass) and False for one that falls. A gate that has
    not reached the new state by the last rise raises.
    """
    clock_rises, passing = np.asarray(clock_rises, float), np.asarray(passing, bool)
    if clock_rises.shape != passing.shape:
        raise MeasureError("clock rises and pass flags differ in length")
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    after = clock_rises >= edge
    rises, flags = clock_rises[after], passing[after]
    if rises.size == 0:
        raise MeasureError(f"no clock rise after the edge at {edge:.4g} s")
    if flags[-1] != state:
        raise MeasureError(f"the gate has not followed the edge at {edge:.4g} s by the last rise")
    wrong = np.flatnonzero(flags != state)
    first = wrong[-1] + 1 if wrong.size else 0
    return (rises[first] - edge) / period


def stays_low(time, volts, level, windows):
    """True when volts stays below level throughout every (begin, end) window."""
    time, volts = waveform(time, volts)
    windows = list(windows)
    if not windows:
        raise MeasureError("no window to check")
    for begin, end in windows:
        _window(time, begin, end)
        inside = (time > begin) & (time < end)
        edges = np.interp([begin, end], time, volts)
        if max(volts[inside].max(initial=-np.inf), edges.max()) >= level:
            return False
    return True


def resolution_time(time, volts, low, high, start, stop):
    """Time from start until volts leaves the middle half of the swing for the last time.

    The middle half runs from 25 % to 75 %. A node that never enters it in [start, stop]
    gives 0, and one still inside at stop gives stop - start.
    """
    time, volts = waveform(time, volts)
    if not high > low:
        raise MeasureError(f"high level {high} is not above low level {low}")
    _window(time, start, stop)
    bottom, top = low + BAND * (high - low), high - BAND * (high - low)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, volts)
    inside = (values > bottom) & (values < top)
    if not inside.any():
        return 0.0
    last = np.flatnonzero(inside)[-1]
    if last == grid.size - 1:
        return stop - start

    # interpolate the exit through the nearer band edge
    bound = top if values[last + 1] >= top else bottom
    share = (bound - values[last]) / (values[last + 1] - values[last])
    return grid[last] + share * (grid[last + 1] - grid[last]) - start


def metastability_tau(offsets, times):
    """Time constant tau from resolution times against input offsets, t = t0 - tau ln|offset|.

    Needs three or more points spread over a decade or more of offset. A fit that gives no
    growth of the resolution time towards the decision point raises.
    """
    offsets, times = np.abs(np.asarray(offsets, float)), np.asarray(times, float)
    if offsets.shape != times.shape or offsets.size < 3:
        raise MeasureError("need three or more offsets with one resolution time each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(times))):
        raise MeasureError("offsets or times hold values that are not numbers")
    if np.any(offsets <= 0):
        raise MeasureError("an offset is zero, so it lies on the decision point")
    logs = np.log(offsets)
    if logs.max() - logs.min() < np.log(10):
        raise MeasureError("the offsets span less than a decade")
    slope = np.polyfit(logs, times, 1)[0]
    if not slope < 0:
        raise MeasureError("the resolution time does not grow towards the decision point")
    return -slope

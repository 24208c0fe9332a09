# ----------------------------------------------------------------------------
# measure.py   edges, frequency and phase from sampled waveforms
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def load_table(path, columns, least=2, error=MeasureError):
    """A numeric text file as a 2-D array of the given column count, or error raised."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise error(f"{path}: unreadable ({problem})") from None
    if table.shape[0] < least or table.shape[1] != columns:
        raise error(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                    f"expected {least} or more of {columns}")
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: holds values that are not numbers")
    return table


def named_values(pairs):
    """(name, text) pairs as {name: value}. A name given twice or a text that is not a finite number raises."""
    found = {}
    for name, text in pairs:
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {text}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number: {text}")
        if name in found:
            raise MeasureError(f"{name} appears twice")
        found[name] = value
    return found


def vector(values, name, least=1):
    """values as a finite 1-D float array of least or more entries, or MeasureError."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name} must be a vector of {least} or more values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds values that are not numbers")
    return values


def waveform(time, volts):
    """time and volts as equal-length finite vectors of two or more samples, time rising."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal-length vectors of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, volts


def crossings(time, volts, level, edge="rise", hysteresis=0.0):
    """Times at which volts crosses level on the given edge, linearly interpolated.

    A crossing counts only after the waveform has been beyond level -+ hysteresis on the
    other side, so ringing near the threshold gives one edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, volts = waveform(time, volts)
    sign = 1.0 if edge == "rise" else -1.0
    signal = sign * (volts - level)
    armed = signal[0] < -hysteresis
    found = []

    # sample loop, since the arming state depends on the past
    for k in range(1, signal.size):
        if signal[k] < -hysteresis:
            armed = True
        elif armed and signal[k] >= 0 > signal[k - 1]:
            share = -signal[k - 1] / (signal[k] - signal[k - 1])
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
            armed = False
        elif armed and signal[k] >= 0:
            armed = False
    return np.array(found)


def frequency(edges, after=0.0):
    """Mean frequency of the edges at or after a time, from the first to the last."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges, need three or more for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def counts_between(clock_edges, frame_edges):
    """Number of clock edges in each interval [frame k, frame k+1) of the frame edges."""
    clock_edges, frame_edges = np.sort(np.asarray(clock_edges, float)), np.asarray(frame_edges, float)
    if frame_edges.size < 2:
        raise MeasureError("need two or more frame edges")
    if np.any(np.diff(frame_edges) <= 0):
        raise MeasureError("frame edges do not increase")
    index = np.searchsorted(clock_edges, frame_edges, side="left")
    return np.diff(index)


def pair_edges(reference, feedback):
    """Phase error feedback minus reference, one per reference edge, from the nearest feedback edge.

    A positive error means feedback lags. A reference edge with no feedback edge within half a
    reference period is an error of the loop, not of the measurement, and raises.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("need two or more reference edges and one or more feedback edges")
    half = 0.5 * np.median(np.diff(reference))
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before, after = feedback[index - 1], feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    if np.any(np.abs(error) > half):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return error


def worst(values, key=abs):
    """The value with the largest key, sign kept. Empty input raises."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(values, key=key)

# ----------------------------------------------------------------------------
# pfd.py   detector pulse widths, transfer and hold measurements
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, crossings, pair_edges, worst


def pulses(time, volts, level, hysteresis=0.0):
    """(rise, fall) times of every high pulse that starts and ends inside the record.

    A fall before the first rise is the tail of a pulse that began earlier and is left out.
    A pulse still high at the end of the record raises, because its width is unknown.
    """
    rises = crossings(time, volts, level, "rise", hysteresis)
    falls = crossings(time, volts, level, "fall", hysteresis)
    if rises.size:
        falls = falls[falls > rises[0]]
    if falls.size < rises.size:
        raise MeasureError("a pulse is still high at the end of the record")
    pairs = np.column_stack([rises, falls[:rises.size]]) if rises.size else np.zeros((0, 2))
    if np.any(pairs[:, 1] <= pairs[:, 0]) or np.any(pairs[1:, 0] <= pairs[:-1, 1]):
        raise MeasureError("rising and falling edges do not alternate")
    return pairs


def windows(reference_edges):
    """One window for each reference edge, from half a period before it to half a period after."""
    reference_edges = np.asarray(reference_edges, float)
    if reference_edges.size < 2 or np.any(np.diff(reference_edges) <= 0):
        raise MeasureError("need two or more increasing reference edges")
    half = 0.5 * np.median(np.diff(reference_edges))
    return np.column_stack([reference_edges - half, reference_edges + half])


def widths(pairs, frames):
    """Total width of the pulses that rise in each window, 0 where none does."""
    pairs, frames = np.asarray(pairs, float).reshape(-1, 2), np.asarray(frames, float)
    total = np.zeros(len(frames))
    for index, (start, stop) in enumerate(frames):
        inside = (pairs[:, 0] >= start) & (pairs[:, 0] < stop)
        total[index] = np.sum(pairs[inside, 1] - pairs[inside, 0])
    return total


def overlaps(up_pairs, down_pairs, frames):
    """Time for which up and dn are both high in each window: the reset pulse at zero error."""
    up_pairs, down_pairs = np.asarray(up_pairs, float).reshape(-1, 2), np.asarray(down_pairs, float).reshape(-1, 2)
    both = np.zeros(len(frames))
    for index, (start, stop) in enumerate(frames):
        ups = up_pairs[(up_pairs[:, 0] >= start) & (up_pairs[:, 0] < stop)]
        downs = down_pairs[(down_pairs[:, 0] >= start) & (down_pairs[:, 0] < stop)]
        for up in ups:
            for down in downs:
                both[index] += max(0.0, min(up[1], down[1]) - max(up[0], down[0]))
    return both


def transfer(reference_edges, feedback_edges, up_pairs, down_pairs):
    """Phase error (fb minus ref) and net width (up minus dn) for each reference cycle."""
    errors = pair_edges(reference_edges, feedback_edges)
    frames = windows(reference_edges)
    return errors, widths(up_pairs, frames) - widths(down_pairs, frames)


def deviation(errors, nets, smallest):
    """Worst deviation of the net width from the error, as a percentage of that error.

    Cycles with an error below smallest in size are left out, since the ratio means nothing there.
    """
    errors, nets = np.asarray(errors, float), np.asarray(nets, float)
    if errors.shape != nets.shape:
        raise MeasureError("errors and net widths differ in length")
    chosen = np.abs(errors) >= smallest
    if not np.any(chosen):
        raise MeasureError("no cycle has an error large enough to judge the gain")
    return worst(100.0 * (nets[chosen] - errors[chosen]) / np.abs(errors[chosen]))


def sign_errors(errors, nets, smallest):
    """Cycles whose net width is zero or has the opposite sign to an error of at least smallest."""
    errors, nets = np.asarray(errors, float), np.asarray(nets, float)
    if errors.shape != nets.shape or errors.size == 0:
        raise MeasureError("errors and net widths must be equal-length and not empty")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise MeasureError("an error or width is not a number")
    chosen = np.abs(errors) >= smallest
    return int(np.sum(np.sign(nets[chosen]) != np.sign(errors[chosen])))


def held(time, volts, start, stop, level, below):
    """True if volts stays below (or above) level at every sample from start to stop."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or not np.all(np.isfinite(volts)):
        raise MeasureError("garbled waveform")
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    part = volts[inside]
    return bool(np.all(part < level) if below else np.all(part > level))


def skew(true_edges, complement_edges, span):
    """Worst time from each edge of a true output to the nearest opposite edge of its complement.

    Positive means the complement is late. An edge with no complement edge within span raises.
    """
    true_edges, complement_edges = np.asarray(true_edges, float), np.asarray(complement_edges, float)
    if true_edges.size == 0 or complement_edges.size == 0:
        raise MeasureError("no edges to compare")
    gaps = []
    for edge in true_edges:
        nearest = complement_edges[np.argmin(np.abs(complement_edges - edge))]
        if abs(nearest - edge) > span:
            raise MeasureError(f"edge at {edge:.4g} s has no complement edge within {span:.3g} s")
        gaps.append(nearest - edge)
    return worst(gaps)

# ----------------------------------------------------------------------------
# phasenoise.py   impulse sensitivity and phase noise of the ring
# ----------------------------------------------------------------------------
import math

import numpy as np

from .measure import MeasureError


# ---------------------------------------------------------------- impulse sensitivity

def segment_offsets(edges, kicks, period, guard, start):
    """Timing offset of a set of edges between successive kicks, on one grid of period.

    edges are the times of one kind of edge of one node, kicks the times of the charge
    kicks. Edges before start, the ring's start-up, are left out. The kept edges from guard
    after a kick to the next kick form a segment. Each kept edge is given the cycle number
    n = round((t - t0) / period), t0 the first kept edge, and every segment k is fitted as
    t = b_k + n T, with T shared by all segments. Returns (b, T), b holding one offset for
    each of the len(kicks) + 1 segments (from start to the first kick, between kicks, after
    the last). A segment with fewer than two edges raises.
    """
    edges, kicks = np.asarray(edges, float), np.asarray(kicks, float)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges must be finite and increasing")
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("need one or more increasing kick times")
    if not start < kicks[0]:
        raise MeasureError("the start-up cut must come before the first kick")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasureError("need four or more edges after the start-up cut")
    if not period > 0 or not 0 <= guard < np.min(np.diff(kicks), initial=np.inf):
        raise MeasureError("the period must be positive and the guard shorter than the kick spacing")
    cycle = np.round((edges - edges[0]) / period)
    bounds = np.concatenate([[start], kicks, [np.inf]])
    segments = []
    for k in range(kicks.size + 1):
        chosen = (edges >= bounds[k] + (guard if k > 0 else 0.0)) & (edges < bounds[k + 1])
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"segment {k} holds fewer than two edges")
        segments.append(chosen)

    # common slope, then each segment's intercept
    slope_top = sum(np.sum((cycle[s] - cycle[s].mean()) * (edges[s] - edges[s].mean())) for s in segments)
    slope_bottom = sum(np.sum((cycle[s] - cycle[s].mean()) ** 2) for s in segments)
    fitted = slope_top / slope_bottom
    if abs(fitted / period - 1) > 0.05:
        raise MeasureError("the edges do not follow the given period")
    offsets = np.array([np.mean(edges[s] - fitted * cycle[s]) for s in segments])
    for s, offset in zip(segments, offsets):
        if np.max(np.abs(edges[s] - offset - fitted * cycle[s])) > 0.1 * fitted:
            raise MeasureError("an edge strays from its segment's grid, an edge is missing or extra")
    return offsets, fitted


def kick_response(edge_sets, kicks, charge, period, guard, reference, start):
    """Phase shift per unit charge of each kick, and the phase of each kick.

    edge_sets are several sets of edges (rising and falling edges of the ring nodes), each
    shifted alike by a kick. The shift of kick k is the change of segment offset across it,
    averaged over the sets, and its phase change is -2 pi shift / T, so a kick that advances
    the edges counts positive. Edges before start are left out of the fit. reference are the
    rising edges of the kicked node, from which each kick's phase in 0 to 2 pi is taken.
    Returns (phases, sensitivity) in rad and rad/C.
    """
    if charge == 0:
        raise MeasureError("the kick charge must not be zero")
    shifts, periods = [], []
    for edges in edge_sets:
        offsets, fitted = segment_offsets(edges, kicks, period, guard, start)
        shifts.append(np.diff(offsets))
        periods.append(fitted)
    shift = np.mean(shifts, axis=0)
    fitted = float(np.mean(periods))
    reference = np.asarray(reference, float)
    phases = []
    for kick in np.asarray(kicks, float):
        before = reference[reference <= kick]
        if before.size == 0:
            raise MeasureError("a kick comes before the first reference edge")
        phases.append(2 * math.pi * (((kick - before[-1]) / fitted) % 1.0))
    return np.array(phases), -2 * math.pi * shift / fitted / charge


def periodic_interpolation(phases, values, at):
    """values, known at phases in 0 to 2 pi, read at other phases with wrap-around."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 3 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("need three or more finite samples over the period")
    order = np.argsort(phases % (2 * math.pi))
    x = phases[order] % (2 * math.pi)
    y = values[order]
    x = np.concatenate([x[-1:] - 2 * math.pi, x, x[:1] + 2 * math.pi])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at, float) % (2 * math.pi), x, y)


# ---------------------------------------------------------------- phase noise

def phase_noise(sensitivity, offset_psd, white_psd, offset, nodes=3):
    """Single-sideband phase noise L at offset, in dBc/Hz, from the ISF and the node noise.

    sensitivity is the phase shift per unit charge at each of a set of phases spread evenly
    over one period (rad/C), offset_psd and white_psd the one-sided noise current PSD into
    the node at those phases (A^2/Hz), at the offset frequency and where the noise is white.
    The noise at each phase is taken as one source scaled by the square root of its PSD, so
    the noise near dc (flicker included) is converted by the mean of the effective ISF and
    the white noise near the harmonics by its variance (Hajimiri and Lee). nodes equal
    nodes, uncorrelated, add their power.
    """
    h, near, white = (np.asarray(value, float) for value in (sensitivity, offset_psd, white_psd))
    if h.ndim != 1 or h.size < 3 or h.shape != near.shape or h.shape != white.shape:
        raise MeasureError("sensitivity and both PSDs must be vectors of one length, three or more")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(near)) and np.all(np.isfinite(white))):
        raise MeasureError("a sensitivity or PSD is not a number")
    if np.any(near < 0) or np.any(white < 0) or offset <= 0 or nodes < 1:
        raise MeasureError("PSDs must not be negative and the offset must be positive")
    converted = np.mean(h * np.sqrt(near)) ** 2 + np.mean(h ** 2 * white) - np.mean(h * np.sqrt(white)) ** 2
    phase_psd = nodes * converted / (2 * math.pi * offset) ** 2
    if phase_psd <= 0:
        raise MeasureError("the phase noise came out zero")
    return 10 * math.log10(phase_psd / 2)


def figure_of_merit(noise_dbc, frequency, offset, power):
    """Figure of merit L - 20 log(f0 / offset) + 10 log(P / 1 mW), in dBc/Hz."""
    if frequency <= 0 or offset <= 0 or power <= 0:
        raise MeasureError("frequency, offset and power must be positive")
    return noise_dbc - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)

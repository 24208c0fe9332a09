# ----------------------------------------------------------------------------
# correction.py   corrector bench: settling, drift, offset, settling point
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, vector, waveform
from .timing import window_mean


# ---------------------------------------------------------------- settling
def settle_time(ends, duties, final, tolerance, origin):
    """Time from origin to the end of the last cycle whose duty lies outside final +- tolerance.

    ends holds the time at which each cycle ends. A record whose last cycle is still
    outside the band has not settled and raises. With every cycle that ends after origin
    inside the band the answer is zero.
    """
    ends, duties = vector(ends, "cycle ends"), vector(duties, "duties")
    if ends.size != duties.size:
        raise MeasureError("one end is needed for each duty")
    if np.any(np.diff(ends) <= 0):
        raise MeasureError("the cycle ends do not rise")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    if not origin < ends[-1]:
        raise MeasureError(f"origin {origin:.4g} s lies after the last cycle")
    outside = np.abs(duties - final) > tolerance
    if outside[-1]:
        raise MeasureError(f"the last cycle is {duties[-1] - final:+.3f} % from the final duty")
    late = np.flatnonzero(outside & (ends > origin))
    return 0.0 if late.size == 0 else float(ends[late[-1]] - origin)


# ---------------------------------------------------------------- slow nodes
def drift_rate(time, volts, start, stop):
    """Mean of the second half of [start, stop] less the mean of the first, over half the span.

    With a span of an even number of clock periods the ripple drops out of both means,
    so this is the node's slope, in volts per second.
    """
    if not stop > start:
        raise MeasureError("the span is empty")
    middle = 0.5 * (start + stop)
    return (window_mean(time, volts, middle, stop) - window_mean(time, volts, start, middle)) / (middle - start)


def until_settled(piece, limit, pieces):
    """Run piece(0), piece(1) and so on until the drift rate of one lies within limit.

    piece(index) runs on from the piece before and returns its rate and its result, and
    the result of the first piece within limit is returned. A rate that is not a number
    raises, and so does a rate still beyond limit after pieces pieces.
    """
    if not limit > 0:
        raise MeasureError("the drift limit must be positive")
    if pieces < 1:
        raise MeasureError(f"{pieces} pieces allowed, one or more are needed")
    for index in range(pieces):
        rate, result = piece(index)
        if not np.isfinite(rate):
            raise MeasureError(f"piece {index} gave a drift rate of {rate}")
        if abs(rate) <= limit:
            return result
    raise MeasureError(f"the drift rate is still {rate:+.4g} V/s after {pieces} pieces, beyond {limit:.4g}")


def ripple(time, volts, start, stop):
    """Peak-to-peak excursion of volts between start and stop."""
    time, volts = waveform(time, volts)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples in the span")
    return float(np.ptp(volts[inside]))


# ---------------------------------------------------------------- offset
def zero_crossing(inputs, outputs):
    """The input at which a swept output crosses zero, interpolated.

    The sweep must cross zero exactly once. No crossing means the offset lies outside
    the sweep, and more than one means a garbled sweep; both raise.
    """
    inputs, outputs = vector(inputs, "sweep inputs", 2), vector(outputs, "sweep outputs", 2)
    if inputs.size != outputs.size:
        raise MeasureError("one output is needed for each input")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the sweep inputs do not rise")
    sign = np.sign(outputs)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    zeros = np.flatnonzero(sign == 0)
    if changes.size + zeros.size != 1:
        raise MeasureError(f"the output crosses zero {changes.size + zeros.size} times, expected once")
    if zeros.size:
        return float(inputs[zeros[0]])
    k = changes[0]
    return float(inputs[k] - outputs[k] * (inputs[k + 1] - inputs[k]) / (outputs[k + 1] - outputs[k]))


# ---------------------------------------------------------------- seeds
def settling_vskew(vskews, errors, slope=None):
    """vskew at which a loop settles, from its error at one or two held values of vskew.

    The error is the sensed difference mean(out - outb) less the amplifier's offset at
    that vskew, and the loop settles where it is zero. With two points the line through
    them gives the answer; with one, slope does. The error must fall as vskew rises, or
    no loop settles there and it raises.
    """
    vskews, errors = vector(vskews, "vskew values"), vector(errors, "errors")
    if vskews.size != errors.size or vskews.size > 2:
        raise MeasureError("one or two points of vskew and error are needed")
    if vskews.size == 2:
        if vskews[1] == vskews[0]:
            raise MeasureError("the two values of vskew are equal")
        slope = (errors[1] - errors[0]) / (vskews[1] - vskews[0])
    if slope is None or not np.isfinite(slope):
        raise MeasureError("one point needs a slope")
    if not slope < 0:
        raise MeasureError(f"the error rises with vskew ({slope:.4g} V/V), so no loop settles")
    return float(vskews[-1] - errors[-1] / slope)


def three_sigma_error(duties, target=50.0):
    """Distance of the mean duty from target plus three sample sigmas, in percent."""
    duties = vector(duties, "duties", 2)
    return float(abs(np.mean(duties) - target) + 3 * np.std(duties, ddof=1))

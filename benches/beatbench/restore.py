# ----------------------------------------------------------------------------
# restore.py   DAC, preset, kickback and comparator offset measurements
# ----------------------------------------------------------------------------
import re

import numpy as np

from .measure import MeasureError, vector, waveform


def _inside(time, instant, what):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{what} at {instant:.4g} s lies outside the waveform")


# ---------------------------------------------------------------- codes
def code_bits(code, width=6):
    """Bits of code, most significant first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** width:
        raise MeasureError(f"code {code!r} is not an integer from 0 to {2 ** width - 1}")
    return [(int(code) >> bit) & 1 for bit in range(width - 1, -1, -1)]


# ---------------------------------------------------------------- DAC
def dac_linearity(volts):
    """Mean step and worst INL in steps, against the line through the end codes.

    volts holds the output for codes 0, 1, 2 and so on. An output that does not rise
    with every code is a broken DAC or a garbled sweep, so it raises.
    """
    volts = vector(volts, "DAC output", 3)
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the DAC output does not rise with every code")
    step = (volts[-1] - volts[0]) / (volts.size - 1)
    line = volts[0] + step * np.arange(volts.size)
    deviation = (volts - line) / step
    return float(step), float(deviation[np.argmax(np.abs(deviation))])


# ---------------------------------------------------------------- preset
def settling_time(time, volts, target, tolerance, start):
    """Time from start until volts enters target +- tolerance for good.

    The waveform must end inside the band, or the node never settled and it raises.
    """
    time, volts = waveform(time, volts)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    _inside(time, start, "the start")
    outside = np.abs(volts - target) > tolerance
    if outside[-1]:
        raise MeasureError(f"the node ends {abs(volts[-1] - target) * 1e3:.3g} mV from its target")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    share = (abs(volts[last] - target) - tolerance) / (abs(volts[last] - target) - abs(volts[last + 1] - target))
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def release_step(time, volts, release, hold, window):
    """Largest departure, sign kept, from the level just before release, over window after it.

    The level is the mean over hold seconds ending at release.
    """
    time, volts = waveform(time, volts)
    _inside(time, release - hold, "the hold")
    _inside(time, release + window, "the window")
    before = (time >= release - hold) & (time <= release)
    after = (time > release) & (time <= release + window)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("too few samples around the release")
    level = np.trapezoid(volts[before], time[before]) / (time[before][-1] - time[before][0])
    departure = volts[after] - level
    return float(departure[np.argmax(np.abs(departure))])


# ---------------------------------------------------------------- kickback
def edge_steps(time, volts, edges, before, after):
    """Change of volts across each edge, from before seconds ahead of it to after seconds past it."""
    time, volts = waveform(time, volts)
    edges = vector(edges, "edges")
    if before <= 0 or after <= 0:
        raise MeasureError("before and after must be positive")
    for edge in edges:
        _inside(time, edge - before, "a step's start")
        _inside(time, edge + after, "a step's end")
    return np.interp(edges + after, time, volts) - np.interp(edges - before, time, volts)


def peak_to_peak(time, volts, start, stop):
    """Peak-to-peak excursion of volts between start and stop."""
    time, volts = waveform(time, volts)
    _inside(time, start, "the start")
    _inside(time, stop, "the stop")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples in the span")
    return float(np.ptp(volts[inside]))


# ---------------------------------------------------------------- offset search
def trip_bracket(levels, decisions):
    """Indices of the last level decided low and the first decided high.

    levels must rise, and the decisions must be low up to one point and high after it.
    A search whose levels all fall on one side has not bracketed the trip point, and a
    decision that goes back down is a fault of the comparator or the run; both raise.
    """
    levels = vector(levels, "levels", 2)
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the levels do not rise")
    decisions = [bool(decision) for decision in decisions]
    if len(decisions) != levels.size:
        raise MeasureError("one decision is needed for each level")
    first = decisions.index(True) if True in decisions else len(decisions)
    if any(not decision for decision in decisions[first:]):
        raise MeasureError("the decisions are not monotonic in the input")
    if first == 0 or first == len(decisions):
        raise MeasureError("the trip point lies outside the levels")
    return first - 1, first


def narrow(low, high, levels, decisions):
    """The bracket (low, high) of a trip point, narrowed by decisions at levels inside it.

    low is known to decide low and high to decide high, so the levels between them
    must keep the decisions monotonic.
    """
    levels = vector(levels, "levels")
    if not (low < levels[0] and levels[-1] < high):
        raise MeasureError("the levels do not lie inside the bracket")
    below, above = trip_bracket([low, *levels, high], [False, *decisions, True])
    full = [low, *levels, high]
    return full[below], full[above]


def refine(low, high, count):
    """count levels spread evenly strictly inside (low, high)."""
    if not high > low:
        raise MeasureError("the bracket is empty")
    if count < 1:
        raise MeasureError("at least one level is needed")
    return list(np.linspace(low, high, count + 2)[1:-1])


def sample_sigma(values):
    """Sample standard deviation (n - 1) of two or more finite values."""
    values = vector(values, "samples", 2)
    return float(np.std(values, ddof=1))


# ---------------------------------------------------------------- mismatch
_SUBCKT = r"(?ims)^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*"


def subcircuit(netlist, name):
    """The text of .subckt name from a netlist, with inline $ comments removed."""
    match = re.search(_SUBCKT.format(name=re.escape(name)), netlist)
    if not match:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return "\n".join(line.split("$")[0].rstrip() for line in match[0].splitlines())


def with_mismatch(text, new_name, vtsigma, generator):
    """A copy of a subcircuit renamed new_name, each device offset by vtsigma / sqrt(nfin).

    Every device (a line starting with N) gets its own normal draw from generator, in
    netlist order, as delvtrand. Returns the text and the offsets by device name.
    """
    if vtsigma <= 0:
        raise MeasureError("vtsigma must be positive")
    lines, offsets = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = re.sub(r"(?i)^(\s*\.subckt\s+)\S+", lambda match: match[1] + new_name, line)
        elif words and words[0][:1].upper() == "N":
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
            if not fins or int(fins[1]) < 1:
                raise MeasureError(f"device {words[0]} has no fin count")
            if re.search(r"(?i)\bdelvtrand\b", line):
                raise MeasureError(f"device {words[0]} already has an offset")
            offset = vtsigma / np.sqrt(int(fins[1])) * generator.standard_normal()
            offsets[words[0]] = offset
            line = f"{line} delvtrand={offset:.6e}"
        lines.append(line)
    if not offsets:
        raise MeasureError("the subcircuit holds no devices")
    return "\n".join(lines), offsets


# ---------------------------------------------------------------- logs
def echoed(log, tag):
    """Values of lines 'tag key value' echoed into a run's log, as {key: value}."""
    found = {}
    for key, value in re.findall(rf"(?m)^{re.escape(tag)}\s+(\S+)\s+(\S+)\s*$", log):
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{tag} {key} is not a number: {value}") from None
        if not np.isfinite(number):
            raise MeasureError(f"{tag} {key} is not a number: {value}")
        if key in found:
            raise MeasureError(f"{tag} {key} appears twice")
        found[key] = number
    return found

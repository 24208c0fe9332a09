# ----------------------------------------------------------------------------
# restore.py   DAC, preset, kick, offset and restore-error measurements
# ----------------------------------------------------------------------------
import re

import numpy as np

from .measure import MeasureError, named_values, vector, waveform


def _inside(time, instant, what):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{what} at {instant:.4g} s lies outside the waveform")


# ---------------------------------------------------------------- codes
def code_bits(code, width=8):
    """Bits of code, most significant first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** width:
        raise MeasureError(f"code {code!r} is not an integer from 0 to {2 ** width - 1}")
    return [(int(code) >> bit) & 1 for bit in range(width - 1, -1, -1)]


# ---------------------------------------------------------------- DAC
def dac_steps(volts, window):
    """Span and steps of a DAC from its output at codes 0, 1, 2 and so on.

    Returns the outputs at the first and last code, the largest step between two
    consecutive codes that both lie inside window (the codes in use) and the smallest
    step over every code. A step that does not rise is a broken DAC or a garbled sweep,
    so it raises, as does a window that holds fewer than two codes.
    """
    volts = vector(volts, "DAC output", 3)
    low, high = window
    if not low < high:
        raise MeasureError("the window is empty")
    steps = np.diff(volts)
    if np.any(steps <= 0):
        code = int(np.argmax(steps <= 0))
        raise MeasureError(f"the DAC output falls or stays from code {code} to {code + 1}")
    inside = (volts >= low) & (volts <= high)
    used = inside[:-1] & inside[1:]
    if not np.any(used):
        raise MeasureError("fewer than two codes lie inside the window")
    return float(volts[0]), float(volts[-1]), float(np.max(steps[used])), float(np.min(steps))


def settling_errors(time, volts, changes, sample, final):
    """Distance of volts from its final level at sample seconds after each change.

    The final level is the value at final seconds after the same change, which must come
    later than sample.
    """
    time, volts = waveform(time, volts)
    changes = vector(changes, "changes")
    if not 0 < sample < final:
        raise MeasureError("the sample must fall after the change and before the final level")
    for change in changes:
        _inside(time, change + final, "a final level")
    return np.interp(changes + sample, time, volts) - np.interp(changes + final, time, volts)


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


# ---------------------------------------------------------------- kick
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


def search_bracket(levels, decisions):
    """The last level decided low and the first decided high, from a search in any order.

    A successive-approximation search visits its levels out of order. Sorted, they must
    give decisions that are low up to one point and high after it.
    """
    levels = vector(levels, "levels", 2)
    decisions = [bool(decision) for decision in decisions]
    if len(decisions) != levels.size:
        raise MeasureError("one decision is needed for each level")
    order = np.argsort(levels, kind="stable")
    if np.any(np.diff(levels[order]) == 0):
        raise MeasureError("a level was visited twice")
    below, above = trip_bracket(levels[order], [decisions[index] for index in order])
    return float(levels[order][below]), float(levels[order][above])


def swap_average(straight, crossed):
    """Offset and residual of a comparator from its trip points taken both ways.

    Each trip point is the level of c1 - vset at which the decision (inverted for the
    crossed inputs) turns high. With the straight inputs it lies at -vos, with the
    crossed inputs at +vos, and a search each way lands vset at c1 - trip. Returns vos
    and the mean of the two trip points, which the averaged code keeps.
    """
    straight = vector(straight, "straight trip points")
    crossed = vector(crossed, "crossed trip points")
    if straight.size != crossed.size:
        raise MeasureError("each seed needs a trip point each way")
    return 0.5 * (crossed - straight), 0.5 * (crossed + straight)


def sample_sigma(values):
    """Sample standard deviation (n - 1) of two or more finite values."""
    values = vector(values, "samples", 2)
    return float(np.std(values, ddof=1))


# ---------------------------------------------------------------- modulator ripple
def mash_offsets(fraction, count, bits=24):
    """Modulus less N_int of a MASH 1-1 over count fb cycles, as the logic's modulator makes it.

    fraction is the fractional word, an integer below 2**bits. Both accumulators start at
    zero, and the second one feeds from the first one's new value.
    """
    if isinstance(fraction, bool) or not isinstance(fraction, (int, np.integer)) or not 0 <= fraction < 2 ** bits:
        raise MeasureError(f"fraction {fraction!r} is not a {bits}-bit word")
    if count < 1:
        raise MeasureError("count must be positive")
    top = 2 ** bits
    first = second = carry_last = 0
    offsets = np.empty(int(count), int)
    for cycle in range(int(count)):
        first += int(fraction)
        carry_first, first = divmod(first, top)
        second += first
        carry_second, second = divmod(second, top)
        offsets[cycle] = carry_first + carry_second - carry_last
        carry_last = carry_second
    return offsets


def c1_ripple(offsets, fraction, icp, period, r1, c1, c2, reference, settle=0):
    """Largest distance of the C1 node from its mean, at the reference edges, from a MASH sequence.

    The detector sees fb ahead of or behind ref by the running sum of (modulus - mean
    ratio) oscillator periods, less the loop's static offset, and the pump puts icp times
    that into C2 at each reference edge. R1 then shares it with C1 before the next edge
    (the exact solution of the two capacitors). C1 is read just before each edge, where
    the comparator samples it, and the first settle edges are left out. The loop's own
    correction is left out, which can only add ripple.
    """
    offsets = vector(offsets, "modulus offsets", 2)
    for name, value in (("icp", icp), ("period", period), ("r1", r1), ("c1", c1), ("c2", c2),
                        ("reference", reference)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive")
    if not 0 <= fraction < 1:
        raise MeasureError("the fraction must lie in [0, 1)")
    if not 0 <= settle < offsets.size - 1:
        raise MeasureError("settle leaves no edges")
    phase = period * np.concatenate([[0.0], np.cumsum(offsets - fraction)[:-1]])
    charge = icp * (phase - np.mean(phase))
    decay = np.exp(-reference * (c1 + c2) / (r1 * c1 * c2))
    node, control, samples = 0.0, 0.0, np.empty(charge.size)
    for edge, packet in enumerate(charge):
        samples[edge] = node
        control += packet / c2
        mean = (c1 * node + c2 * control) / (c1 + c2)
        spread = (control - node) * decay
        node, control = mean - spread * c2 / (c1 + c2), mean + spread * c1 / (c1 + c2)
    kept = samples[settle:]
    return float(np.max(np.abs(kept - np.mean(kept))))


# ---------------------------------------------------------------- restore budget
def restore_error(step, residuals, ripple):
    """Restore error at 3 sigma over seeds: one DAC step, the residual offsets' mean
    and three sigmas, and the ripple on C1, added in the worst sense."""
    residuals = vector(residuals, "residual offsets", 2)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError("the DAC step must be positive")
    if not np.isfinite(ripple) or ripple < 0:
        raise MeasureError("the ripple must be zero or positive")
    return float(step + abs(np.mean(residuals)) + 3 * sample_sigma(residuals) + ripple)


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
    try:
        return named_values(re.findall(rf"(?m)^{re.escape(tag)}\s+(\S+)\s+(\S+)\s*$", log))
    except MeasureError as error:
        raise MeasureError(f"{tag} {error}") from None

# ----------------------------------------------------------------------------
# loop.py   phase error, counts, correction sign and power
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import divider
from .measure import MeasureError, counts_between, pair_edges, vector, worst


# ---------------------------------------------------------------- files
def read_operating_point(path):
    """Node voltages at the first point of an ASCII ngspice raw file, as {"v(node)": volts}.

    The first point of a transient is its operating point. Branch currents, the scale and
    device-internal nodes (names holding '#') are left out. A file that is not real, or
    whose value count is not a whole number of points, raises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start, values_at = lines.index("Variables:"), lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if points < 1 or "Flags: real" not in lines:
        raise MeasureError(f"{path}: holds no real point")
    names = [line.split()[1] for line in lines[start + 1:start + 1 + count]]
    values = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if fields:
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise MeasureError(f"{path}: value {fields[-1]!r} is not a number") from None
    if len(names) != count or len(values) != count * points or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {len(values)} values for {count} variables at {points} points")
    return {name: value for name, value in zip(names, values[:count]) if name.startswith("v(") and "#" not in name}


def _increasing(values, name, least=2):
    values = vector(values, name, least)
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} do not increase")
    return values


# ---------------------------------------------------------------- fine curve
def cubic_crossing(fit, target, low, high):
    """The point in [low, high] where the cubic fit0 + fit1 u + fit2 u^2 + fit3 u^3 (u = v - v0)
    reaches target, and its slope there.

    The curve must cross target exactly once inside the span, so a curve that misses it or
    folds back raises instead of giving one of several answers.
    """
    try:
        v0, coefficients = float(fit["v0"]), [float(fit[f"fit{order}"]) for order in range(4)]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the fit needs v0 and fit0 to fit3") from None
    if not (np.all(np.isfinite(coefficients)) and np.isfinite(v0) and np.isfinite(target) and low < high):
        raise MeasureError("the fit, the target or the span is not valid")
    curve = lambda volts: np.polynomial.polynomial.polyval(np.asarray(volts) - v0, coefficients) - target
    grid = np.linspace(low, high, 2001)
    above = curve(grid) >= 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise MeasureError(f"the curve reaches {target:.6g} {changes.size} times between {low} and {high}")
    left, right = grid[changes[0]], grid[changes[0] + 1]
    for _ in range(100):
        middle = 0.5 * (left + right)
        left, right = (middle, right) if (curve(middle) >= 0) == above[changes[0]] else (left, middle)
    volts = 0.5 * (left + right)
    u = volts - v0
    slope = coefficients[1] + 2 * coefficients[2] * u + 3 * coefficients[3] * u * u
    return float(volts), float(slope)


# ---------------------------------------------------------------- phase
def stepped_edges(first, period, cycles, step_cycle=-1, step_hz=0.0):
    """Reference edge times with a frequency step, as the model's reference places them.

    Edges up to and including step_cycle are period apart; every later interval is the
    period at the stepped frequency. A step_cycle below zero keeps the whole train even.
    """
    if cycles < 1 or not (np.isfinite(first) and np.isfinite(period) and period > 0 and np.isfinite(step_hz)):
        raise MeasureError("the reference train needs a start, a positive period and one cycle or more")
    if step_cycle < 0:
        return first + period * np.arange(cycles)
    if not 1 / period + step_hz > 0:
        raise MeasureError(f"a step of {step_hz:g} Hz leaves the reference at no frequency")
    count = np.arange(cycles)
    stepped = first + period * step_cycle + (count - step_cycle) / (1 / period + step_hz)
    return np.where(count > step_cycle, stepped, first + period * count)


def cycle_errors(reference, feedback):
    """fb minus ref at every reference edge, positive when fb lags.

    Each reference edge owns the half period either side of it, and that span must hold
    exactly one fb edge. A slipped or doubled fb edge raises, because a nearest-edge pairing
    would hide it.
    """
    reference = _increasing(reference, "reference edges")
    feedback = _increasing(feedback, "feedback edges", 1)
    half = 0.5 * np.diff(reference)
    bounds = np.concatenate(([reference[0] - half[0]], reference[:-1] + half, [reference[-1] + half[-1]]))
    owned = counts_between(feedback, bounds)
    if np.any(owned != 1):
        cycle = int(np.nonzero(owned != 1)[0][0])
        raise MeasureError(f"reference cycle {cycle} holds {owned[cycle]} fb edges, not one")
    return pair_edges(reference, feedback)


def lock_error(errors, last=10):
    """Largest |phase error| over the last cycles."""
    errors = vector(errors, "phase errors")
    if last < 1 or errors.size < last:
        raise MeasureError(f"{errors.size} cycles, need {last} or more")
    return abs(worst(errors[-last:]))


def drift(errors, last=10):
    """Mean phase error of the last cycles minus that of the cycles just before them."""
    errors = vector(errors, "phase errors")
    if last < 1 or errors.size < 2 * last:
        raise MeasureError(f"{errors.size} cycles, need {2 * last} or more")
    return float(np.mean(errors[-last:]) - np.mean(errors[-2 * last:-last]))


def settled_error(errors, last=10):
    """Mean phase error of the last cycles, where the loop holds once settled."""
    errors = vector(errors, "phase errors")
    if last < 1 or errors.size < last:
        raise MeasureError(f"{errors.size} cycles, need {last} or more")
    return float(np.mean(errors[-last:]))


def cycle_drift(clock, modulus, period):
    """Change of the phase error per reference cycle with the loop open: modulus oscillator
    periods, from the mean over the edges, minus the reference period. Negative when fb gains."""
    clock = _increasing(clock, "oscillator edges", 4)
    if modulus < 1 or not np.isfinite(period) or period <= 0:
        raise MeasureError("the modulus and the reference period must be positive")
    return float(modulus * (clock[-1] - clock[0]) / (clock.size - 1) - period)


def start_errors(offset, drift, times, least, cycles):
    """Phase errors to start a lagging and a leading run with, as (lag, lead).

    Both lie times |offset| from zero, and least at the smallest. The run that the drift
    carries towards zero starts farther out by the drift over its cycles, so that its last
    cycle still lies that far out.
    """
    values = vector([offset, drift, times, least], "offset, drift, times and least")
    if values[2] < 1 or values[3] <= 0 or cycles < 1:
        raise MeasureError("times must be 1 or more, least positive and cycles 1 or more")
    nearest = max(values[2] * abs(values[0]), values[3])
    travel = abs(values[1]) * (cycles - 1)
    lag, lead = nearest + travel * (values[1] < 0), nearest + travel * (values[1] > 0)
    return float(lag), float(-lead)


def clearance(errors):
    """Nearest approach of a run's phase errors to zero, counted positive on the side of its
    first cycle, so a run that reaches the other side gives a negative figure."""
    errors = vector(errors, "phase errors")
    if errors[0] == 0:
        raise MeasureError("the run starts at zero phase error and has no side")
    return float(np.min(np.sign(errors[0]) * errors))


# ---------------------------------------------------------------- model against transistors
RESPONSE_HEADER = "cycle,ref_s,error_s,vctrl_v"


def read_response(path, cycles):
    """Phase error and vctrl at each reference cycle from the model's response file, as
    (errors, vctrl). The file must hold exactly cycles rows, numbered from 0 in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != RESPONSE_HEADER:
        raise MeasureError(f"{path}: the first line is not '{RESPONSE_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if len(row) != 4 or not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: not four finite numbers")
        rows.append(row)
    table = np.array(rows).reshape(-1, 4)
    if table.shape[0] != cycles or np.any(table[:, 0] != np.arange(cycles)):
        raise MeasureError(f"{path}: {table.shape[0]} cycles, not cycles 0 to {cycles - 1} in order")
    return table[:, 2], table[:, 3]


def step_error_pct(model, transistors, baseline):
    """How far the model's response to a step lies from the transistors', in percent.

    model and transistors are the phase error at the detector (fb less ref) at each
    reference cycle of one response window, from the first cycle that the step moves to
    the end of the window. The figure is the largest difference between the two over the
    window, as a percentage of the transistors' largest excursion from baseline over the
    same window. baseline is the transistors' settled error just before the frequency step,
    where the phase step's response ends and the frequency step's begins.

    Identical responses give 0, a model that moves half or twice as far 50 or 100 %, and
    one that moves the wrong way about 200 %. Windows of different lengths, or a window
    in which the transistors do not move, raise.
    """
    model, transistors = vector(model, "model errors"), vector(transistors, "transistor errors")
    if model.shape != transistors.shape:
        raise MeasureError(f"the model gives {model.size} cycles and the transistors {transistors.size}")
    if not np.isfinite(baseline):
        raise MeasureError("the baseline is not a number")
    excursion = float(np.max(np.abs(transistors - baseline)))
    if excursion == 0:
        raise MeasureError("the transistors' response does not move")
    return 100 * float(np.max(np.abs(model - transistors))) / excursion


# ---------------------------------------------------------------- divider count
def count_errors(clock, feedback, modulus):
    """Cycles between successive fb edges whose count of oscillator edges differs from modulus.

    The oscillator record must start before the first fb edge and reach the last to within
    one oscillator period, so a short record raises instead of showing up as a miscount.
    """
    clock = _increasing(clock, "oscillator edges", 3)
    feedback = _increasing(feedback, "feedback edges")
    period = float(np.median(np.diff(clock)))
    if clock[0] >= feedback[0] or clock[-1] < feedback[-1] - period:
        raise MeasureError("the oscillator edges do not cover the fb edges")
    periods = feedback.size - 1
    counts = divider.period_counts(clock, feedback, periods)
    return divider.modulus_errors(counts, [modulus] * periods), counts


# ---------------------------------------------------------------- pump correction
def sign_errors(phase_errors, corrections):
    """Cycles whose correction does not have the sign of the phase error.

    A lagging fb (positive error) needs a net up correction (positive). A correction of
    zero against a nonzero error is wrong, since nothing was corrected.
    """
    phase_errors = vector(phase_errors, "phase errors")
    corrections = vector(corrections, "corrections")
    if phase_errors.shape != corrections.shape:
        raise MeasureError("phase errors and corrections are not paired")
    return int(np.count_nonzero(np.sign(phase_errors) != np.sign(corrections)))


def zero_charge_error(errors, charges):
    """Phase error at which the line fitted to each cycle's correction against its phase
    error crosses zero.

    The cycles must lie on both sides of the crossing, so that it is read between them. A
    line that does not rise with the error raises, since a lagging fb needs an up correction.
    """
    errors, charges = vector(errors, "phase errors", 2), vector(charges, "corrections", 2)
    if errors.shape != charges.shape:
        raise MeasureError("phase errors and corrections are not paired")
    if np.ptp(errors) == 0:
        raise MeasureError("the phase errors are all equal")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise MeasureError("the correction does not rise with the phase error")
    zero = -intercept / slope
    if not errors.min() < zero < errors.max():
        raise MeasureError(f"zero correction lies at {zero * 1e12:.3g} ps, beyond the cycles")
    return float(zero)


# ---------------------------------------------------------------- power
def block_power(time, currents, vdd, start, stop):
    """Mean power of each block from its own supply source between two times, in W.

    A block that returns energy over whole cycles means the sources are wired wrongly, so
    a negative figure raises.
    """
    if not currents:
        raise MeasureError("no supply currents")
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError("the supply must be a positive voltage")
    power = {}
    for name, current in currents.items():
        if not np.all(np.isfinite(np.asarray(current, float))):
            raise MeasureError(f"the supply current of {name} holds values that are not numbers")
        power[name] = divider.mean_power(time, current, vdd, start, stop)
        if power[name] < 0:
            raise MeasureError(f"{name} returns {-power[name] * 1e3:.3g} mW to its supply")
    return power

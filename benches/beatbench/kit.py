# ----------------------------------------------------------------------------
# kit.py   device and gate figures from the kit benches
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from .measure import worst
from .spice import read_figures


class KitError(ValueError):
    pass


# ---------------------------------------------------------------- files

def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, as {name: array}.

    The header must hold the scale and then exactly names, in order. Rows come back in
    increasing order of the scale, so a sweep that ran downwards is turned round. A short,
    ragged or non-numeric file, or a scale that is not monotonic, raises.
    """
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise KitError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise KitError(f"{path}: columns {header[1:]}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise KitError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise KitError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if table.shape[0] < 3:
        raise KitError(f"{path}: {table.shape[0]} rows, need three or more")
    if not np.all(np.isfinite(table)):
        raise KitError(f"{path}: holds values that are not numbers")
    if np.all(np.diff(table[:, 0]) < 0):
        table = table[::-1]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise KitError(f"{path}: {header[0]} is not monotonic")
    return {"scale": table[:, 0], **{name: table[:, k + 1] for k, name in enumerate(names)}}


def read_results(path, names):
    """Values of 'name = number' lines, for every one of names. A missing, repeated or bad one raises."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    try:
        found, others = read_figures(lines)
    except ValueError as error:
        raise KitError(f"{path}: {error}") from None
    if others:
        raise KitError(f"{path}: unreadable line {others[0]!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------- curves

def derivative(x, y):
    """dy/dx by second-order differences, on an increasing and possibly uneven grid."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise KitError("derivative needs equal-length vectors of three or more points")
    if np.any(np.diff(x) <= 0):
        raise KitError("derivative needs an increasing abscissa")
    return np.gradient(y, x, edge_order=2)


def at_value(x, y, where):
    """y at x = where, linearly interpolated. Outside the sweep raises."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not x[0] <= where <= x[-1]:
        raise KitError(f"{where:.4g} lies outside the sweep {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(where, x, y))


def gm_over_id_point(vgs, gm_id, target):
    """|VGS| at which gm/ID falls to target, on the strong-inversion side of the sweep.

    The search runs down from the top of the sweep, so a rise of gm/ID at the very bottom
    (leakage) is never taken. None when gm/ID at the top is still above target (the point
    lies beyond vdd) or never reaches it.
    """
    vgs, gm_id = np.asarray(vgs, float), np.asarray(gm_id, float)
    if vgs.size < 2 or vgs.shape != gm_id.shape:
        raise KitError("gm/ID and VGS must be equal-length vectors")
    if gm_id[-1] >= target:
        return None
    for k in range(vgs.size - 1, 0, -1):
        if gm_id[k - 1] >= target > gm_id[k]:
            share = (gm_id[k - 1] - target) / (gm_id[k - 1] - gm_id[k])
            return float(vgs[k - 1] + share * (vgs[k] - vgs[k - 1]))
    return None


def threshold(vgs, current, level):
    """Constant-current threshold: the highest |VGS| at which the current rises through level.

    The current is interpolated on a log scale. A current that never reaches level, or
    that starts above it, raises.
    """
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.size < 2 or vgs.shape != current.shape:
        raise KitError("current and VGS must be equal-length vectors")
    if current[-1] < level:
        raise KitError(f"current stays below {level:.3g} A")
    below = np.nonzero(current < level)[0]
    if below.size == 0:
        raise KitError(f"current is above {level:.3g} A over the whole sweep")
    k = below[-1]
    if current[k] <= 0:
        raise KitError("current at the crossing is not positive")
    share = (math.log(level) - math.log(current[k])) / (math.log(current[k + 1]) - math.log(current[k]))
    return float(vgs[k] + share * (vgs[k + 1] - vgs[k]))


def gate_capacitance(time, volts, current):
    """Gate capacitance on a ramp, C = i / (dv/dt), as (voltage, C) in increasing voltage.

    The ramp may rise or fall. The first sample is the operating point and holds no
    charging current, so it is dropped.
    """
    time, volts, current = (np.asarray(a, float) for a in (time, volts, current))
    slope = derivative(time, volts)[1:]
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise KitError("the gate ramp is not monotonic")
    volts, capacitance = volts[1:], current[1:] / slope
    order = np.argsort(volts)
    return volts[order], capacitance[order]


def balance_point(sizes, skew):
    """Size at which skew (rise minus fall) crosses zero, interpolated between the bracketing sizes.

    None when the skew keeps one sign over the whole sweep.
    """
    sizes, skew = np.asarray(sizes, float), np.asarray(skew, float)
    if sizes.size < 2 or sizes.shape != skew.shape or np.any(np.diff(sizes) <= 0):
        raise KitError("sizes must increase and match the skews")
    if not np.all(np.isfinite(skew)):
        raise KitError("a skew is not a number")
    for k in range(sizes.size - 1):
        if skew[k] == 0:
            return float(sizes[k])
        if skew[k] * skew[k + 1] < 0:
            return float(sizes[k] - skew[k] * (sizes[k + 1] - sizes[k]) / (skew[k + 1] - skew[k]))
    if skew[-1] == 0:
        return float(sizes[-1])
    return None


def worst_scaling(fins, currents, unit):
    """Largest departure of I(n)/(n I(1)) from 1 over the fin counts, sign kept."""
    if unit <= 0:
        raise KitError("single-fin current is not positive")
    errors = [current / (count * unit) - 1 for count, current in zip(fins, currents, strict=True)]
    if not errors:
        raise KitError("no fin counts to compare")
    return worst(errors)

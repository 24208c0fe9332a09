# ----------------------------------------------------------------------------
# bandwidth.py   -3 dB frequency of an AC sweep
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasureError, load_table

FLAT = 20          # the sweep must start this far below the corner to serve as dc


def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file from an AC sweep, as {name: array}.

    wrdata writes frequency, real part and imaginary part for every complex vector, so each
    name takes three columns. 'frequency' holds the sweep. A missing or cut file, a vector
    whose frequency column differs from the first, or a sweep that does not rise raises.
    """
    table = load_table(path, 3 * len(names), least=3)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise from above zero")
    if any(not np.array_equal(table[:, 3 * k], frequency) for k in range(len(names))):
        raise MeasureError(f"{path}: the vectors were not swept alike")
    return {"frequency": frequency,
            **{name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, name in enumerate(names)}}


def corner_frequency(frequency, response):
    """First frequency at which |response| falls 3 dB below its value at the sweep's start.

    Between the two points that straddle it, (|H0| / |H|)^2 is taken as linear in f^2,
    which is exact for one pole. A sweep that never falls 3 dB, or that starts less than
    FLAT times below the corner, raises.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise MeasureError("frequency and response must be equal-length vectors of three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("the sweep holds values that are not numbers")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep does not rise from above zero")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at a point of the sweep")

    loss = (magnitude[0] / magnitude) ** 2
    beyond = np.flatnonzero(loss >= 2)
    if beyond.size == 0:
        raise MeasureError(f"the response does not fall 3 dB up to {frequency[-1]:.3g} Hz")
    k = beyond[0]
    x1, x2 = frequency[k - 1] ** 2, frequency[k] ** 2
    corner = float(np.sqrt(x1 + (2 - loss[k - 1]) * (x2 - x1) / (loss[k] - loss[k - 1])))
    if frequency[0] * FLAT > corner:
        raise MeasureError(f"the sweep starts at {frequency[0]:.3g} Hz, too near the corner at {corner:.3g} Hz")
    return corner


def lowest(corners):
    """The lowest of a {name: frequency} map, as (name, frequency)."""
    if not corners:
        raise MeasureError("no corner frequencies to pick from")
    if not all(np.isfinite(value) and value > 0 for value in corners.values()):
        raise MeasureError("a corner frequency is not a positive number")
    name = min(sorted(corners), key=lambda key: corners[key])
    return name, corners[name]

# ----------------------------------------------------------------------------
# blockfit.py   block figures in the loop model's terms
# ----------------------------------------------------------------------------
import math

import numpy as np

from . import oscillator
from .measure import MeasureError, vector


# ---------------------------------------------------------------- band table
def codes_around(placing, targets, reach=1):
    """Codes within reach of where the placing run crosses each target frequency."""
    codes = set()
    for target in targets:
        guess = oscillator.code_at(placing, target)
        codes.update(range(math.floor(guess) - reach, math.ceil(guess) + reach + 1))
    return sorted(code for code in codes if 0 <= code <= 255)


def span_codes(first, last, extra=()):
    """Codes of a span for the model's per-bit fit: every even code, both codes of every carry
    into a multiple of 16, and the extra codes, all from first to last."""
    codes = {code for code in range(first, last + 1) if code % 2 == 0 or (code + 1) % 16 == 0}
    codes.update(code for code in extra if first <= code <= last)
    return sorted(code for code in codes if 0 <= code <= 255)


def bracket(frequencies, target):
    """Adjacent codes (k, k + 1), both in {code: frequency}, whose frequencies hold target, or None."""
    for code in sorted(frequencies):
        if code + 1 in frequencies and frequencies[code] <= target <= frequencies[code + 1]:
            return code, code + 1
    return None


def nearest(frequencies, target):
    """The code of {code: frequency} nearest target, the lower code on a tie."""
    if not frequencies:
        raise MeasureError("no bands to choose from")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))


def rising_part(vctrls, frequencies, middle):
    """The points of a fine curve that rise without a break on both sides of middle.

    Past where the V-to-I saturates the curve flattens or turns over, and the model holds
    the end of its rows there, so the points beyond the first that does not rise are left
    out. Points may come in any order, and middle must be one of them.
    """
    vctrls, frequencies = vector(vctrls, "vctrl", 3), vector(frequencies, "frequencies", 3)
    if vctrls.size != frequencies.size:
        raise MeasureError("each vctrl needs one frequency")
    order = np.argsort(vctrls)
    vctrls, frequencies = vctrls[order], frequencies[order]
    if np.any(np.diff(vctrls) <= 0):
        raise MeasureError("two points share one vctrl")
    centre = np.flatnonzero(np.isclose(vctrls, middle, rtol=0, atol=1e-9))
    if centre.size != 1:
        raise MeasureError(f"the curve holds no point at {middle} V")
    first = last = int(centre[0])
    while first > 0 and frequencies[first - 1] < frequencies[first]:
        first -= 1
    while last < vctrls.size - 1 and frequencies[last + 1] > frequencies[last]:
        last += 1
    if last - first < 2:
        raise MeasureError("fewer than three points rise around the middle of the window")
    return vctrls[first:last + 1], frequencies[first:last + 1]


# ---------------------------------------------------------------- pump and filter
def pump_currents(up, down, floor):
    """Up and down currents with readings just below zero (the other side's leakage at the
    rails, within floor) set to zero. A larger negative reading raises, because the pump then
    runs the wrong way."""
    up, down = vector(up, "up current"), vector(down, "down current")
    if up.size != down.size:
        raise MeasureError("up and down currents are not paired")
    if np.any(up < -floor) or np.any(down < -floor):
        raise MeasureError("a pump current runs the wrong way")
    return np.maximum(up, 0.0), np.maximum(down, 0.0)


def preset_resistances(impedance):
    """Preset switch resistances to vset from vctrl and from the C1 node, and R1, from the
    2 x 2 impedance matrix seen at (vctrl, c1) with vset an ideal source.

    The admittance matrix of the network is [[gv + g1, -g1], [-g1, gc + g1]].
    """
    z = np.asarray(impedance, float)
    if z.shape != (2, 2) or not np.all(np.isfinite(z)):
        raise MeasureError("the impedance matrix must be 2 x 2 and finite")
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise MeasureError("the impedance matrix is singular") from None
    conductances = (y[0, 0] + y[0, 1], y[1, 1] + y[1, 0], -0.5 * (y[0, 1] + y[1, 0]))
    if min(conductances) <= 0:
        raise MeasureError("a preset path or R1 does not conduct")
    return tuple(1.0 / value for value in conductances)


def filter_elements(low_hz, low_admittance, high_hz, high_admittance, passes=8):
    """R1, C1 and C2 of the filter from its admittance at vctrl at two frequencies.

    Y = jwC2 + jwC1 / (1 + jwR1C1). Far below the zero Y is jw(C1 + C2), and far above it
    1/R1 + jwC2. Each pass corrects both ends for what the other elements add there.
    """
    if not 0 < 100 * low_hz < high_hz:
        raise MeasureError("the two frequencies must lie a hundred times apart or more")
    w_low, w_high = 2 * math.pi * low_hz, 2 * math.pi * high_hz
    y_low, y_high = complex(low_admittance), complex(high_admittance)
    if y_low.imag <= 0 or y_high.imag <= 0 or y_high.real <= 0:
        raise MeasureError("the admittance is not that of a capacitive filter")
    r1, c2 = 1 / y_high.real, y_high.imag / w_high
    c1 = y_low.imag / w_low - c2
    for _ in range(passes):
        if not (0 < c1 < 1 and 0 < c2 < 1 and 0 < r1 < 1e12):
            raise MeasureError("the fit gives an element that is not a positive value")
        high = (w_high * r1 * c1) ** 2
        r1 = high / (1 + high) / y_high.real
        c2 = (y_high.imag - w_high * c1 / (1 + (w_high * r1 * c1) ** 2)) / w_high
        c1 = (y_low.imag / w_low - c2) * (1 + (w_low * r1 * c1) ** 2)

    # The fitted network must give back the three parts it was fitted to. The real part
    # far below the zero is left out, since the switches' leakage lies there.
    def fitted(w):
        return 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))

    parts = ((fitted(w_low).imag, y_low.imag), (fitted(w_high).imag, y_high.imag), (fitted(w_high).real, y_high.real))
    if c1 <= 0 or c2 <= 0 or any(not abs(model - value) <= 1e-3 * abs(value) for model, value in parts):
        raise MeasureError("the admittance is not that of R1 and C1 beside C2")
    return r1, c1, c2


# ---------------------------------------------------------------- noise
def reset_share(reset, reference):
    """Share of each reference period in which both pump sources run, in lock."""
    if not 0 < reset < 1 / reference:
        raise MeasureError("the reset pulse must be positive and shorter than a period")
    return reset * reference

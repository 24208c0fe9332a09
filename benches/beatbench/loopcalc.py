# ----------------------------------------------------------------------------
# loopcalc.py   linear third-order loop: crossover, bandwidth, margin
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError

LOWEST  = 1e2
HIGHEST = 1e11


class Loop:
    """Charge-pump loop with R1 in series with C1, C2 across both, and an optional V-to-I pole.

    kvco is in Hz/V and the pole in Hz. The open-loop gain is
    G(s) = Icp Kvco Z(s) / (N s), with Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).
    """

    def __init__(self, icp, r1, c1, c2, kvco, n, pole=None):
        values = {"Icp": icp, "R1": r1, "C1": c1, "C2": c2, "Kvco": kvco, "N": n}
        for name, value in values.items():
            if isinstance(value, bool) or not np.isfinite(float(value)) or float(value) <= 0:
                raise MeasureError(f"{name} = {value!r} must be a positive number")
        if pole is not None and (not np.isfinite(float(pole)) or float(pole) <= 0):
            raise MeasureError(f"the V-to-I pole {pole!r} must be a positive frequency")
        self.icp, self.r1, self.c1, self.c2 = float(icp), float(r1), float(c1), float(c2)
        self.kvco, self.n = float(kvco), float(n)
        self.pole = None if pole is None else float(pole)

    def zero(self):
        return 1.0 / (2 * np.pi * self.r1 * self.c1)

    def filter_pole(self):
        return (self.c1 + self.c2) / (2 * np.pi * self.r1 * self.c1 * self.c2)

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        total = self.c1 + self.c2
        impedance = (1 + s * self.r1 * self.c1) / (s * total * (1 + s * self.r1 * self.c1 * self.c2 / total))
        gain = self.icp * self.kvco * impedance / (self.n * s)
        if self.pole is not None:
            gain = gain / (1 + s / (2 * np.pi * self.pole))
        return gain

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    # ------------------------------------------------------------ figures
    def unity_gain(self):
        """Frequency at which |G| falls through 1. |G| falls monotonically for this loop."""
        magnitude = lambda frequency: abs(self.open_loop(frequency)) - 1.0
        return _falling_root(magnitude, LOWEST, HIGHEST, "open-loop gain")

    def phase_margin(self):
        """180 degrees plus the phase of G at the unity-gain frequency."""
        return float(180.0 + np.degrees(np.angle(self.open_loop(self.unity_gain()))))

    def bandwidth(self):
        """-3 dB frequency of the closed loop, past any peaking."""
        grid = np.logspace(np.log10(LOWEST), np.log10(HIGHEST), 4001)
        above = np.abs(self.closed_loop(grid)) >= 1 / np.sqrt(2)
        if not above[0] or above[-1]:
            raise MeasureError("the closed loop has no -3 dB point in the search range")
        last = int(np.nonzero(above)[0][-1])
        magnitude = lambda frequency: abs(self.closed_loop(frequency)) - 1 / np.sqrt(2)
        return _falling_root(magnitude, grid[last], grid[last + 1], "closed-loop gain")

    def peaking_db(self):
        grid = np.logspace(np.log10(LOWEST), np.log10(HIGHEST), 4001)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))


def _falling_root(function, low, high, what):
    """Root of a function that is positive at low and negative at high, by bisection in log f."""
    if not (function(low) > 0 > function(high)):
        raise MeasureError(f"the {what} does not cross its level between {low:.3g} and {high:.3g} Hz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
        if high / low < 1 + 1e-12:
            break
    return float(np.sqrt(low * high))

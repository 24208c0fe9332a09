# ----------------------------------------------------------------------------
# standin.py   oscillator tap and enable drivers for buffer benches
# ----------------------------------------------------------------------------


def tap(clock, fins=(5, 4)):
    """A pulse through 2 kohm into an inverter of (p, n) fins with 6 fF, as the oscillator's tap.

    The balanced 5:4 inverter gives the 20 to 40 ps edges of the tap. Unequal fins skew
    the duty of in by the transistors' own strength.
    """
    p, n = fins
    return f"""Vpulse pulse 0 {clock}
Rsource pulse drive 2k
Cdrive drive vss 0.5f
Ntap_p in drive vdd vdd pmos_rvt nfin={p} l=20n
Ntap_n in drive vss vss nmos_rvt nfin={n} l=20n
Ctap in vss 6f
"""


def enable(wave):
    """en from a 2 kohm source and two 2-fin inverters, as from the reference-domain logic."""
    return f"""Venable enable 0 {wave}
Renable enable enable_in 2k
Nen1_p enable_mid enable_in vdd vdd pmos_rvt nfin=2 l=20n
Nen1_n enable_mid enable_in vss vss nmos_rvt nfin=2 l=20n
Nen2_p en enable_mid vdd vdd pmos_rvt nfin=2 l=20n
Nen2_n en enable_mid vss vss nmos_rvt nfin=2 l=20n
"""

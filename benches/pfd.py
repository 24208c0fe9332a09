#!/usr/bin/python3
# ----------------------------------------------------------------------------
# pfd.py   detector bench: reset pulse, transfer and enable
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, pfd, spice  # noqa: E402

# ---------------------------------------------------------------- stimulus
PERIOD      = 4e-9
FIRST       = 1e-9
REF_EDGE    = 20e-12     # 0 to 100 %, so about 16 ps from 10 to 90 %
FB_EDGE     = 36e-12     # about 29 ps from 10 to 90 %
FB_HIGH     = 250e-12    # a divider output can be far shorter than half a period
SOURCE_OHMS = "2k"
SWITCH_FINS = 8          # the pump switches, main and dummy
VCTRL       = 0.3
STEP        = "0.5p"
MAX_STEP    = "1p"

# phase error (fb minus ref) of each reference cycle, and what the cycle is for
CYCLES = [
    (0.0,      "settle"),
    (0.0,      "reset"),
    (5e-12,    "transfer"),
    (-5e-12,   "transfer"),
    (20e-12,   "transfer"),
    (-20e-12,  "transfer"),
    (100e-12,  "transfer"),
    (-100e-12, "transfer"),
    (1e-9,     "disable"),
    (-300e-12, "off"),
    (20e-12,   "transfer"),
    (-20e-12,  "transfer"),
]
EN_RISE      = 0.5e-9
EN_FALL      = FIRST + 8 * PERIOD + 300e-12    # while up of the disable cycle is high
EN_RETURN    = FIRST + 9 * PERIOD + 3e-9       # both inputs low, no edge near
EN_SETTLE    = 100e-12
SMALLEST     = 1e-12
STOP         = FIRST + len(CYCLES) * PERIOD - 1e-9


def pulse_train(edges, high, ramp, vdd):
    """PWL points of one pulse of the given high time at each edge, ramps centred on the edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for when, level in ((edge - ramp / 2, 0.0), (edge + ramp / 2, vdd),
                            (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0.0)):
            points.append((when, level))
    return points


def pwl(name, node, points):
    pairs = " ".join(f"{when:.6e} {level:.4f}" for when, level in points)
    return f"{name} {node} 0 pwl({pairs})"


def deck(vdd):
    reference = FIRST + PERIOD * np.arange(len(CYCLES))
    feedback = reference + np.array([error for error, _ in CYCLES])
    enable = [(0.0, 0.0), (EN_RISE, 0.0), (EN_RISE + 20e-12, vdd), (EN_FALL, vdd), (EN_FALL + 20e-12, 0.0),
              (EN_RETURN, 0.0), (EN_RETURN + 20e-12, vdd)]
    return f"""
.options method=trap

* ---------------------------------------------------------------- sources
Vdd  vdd 0 {{vdd}}
{pwl("Vref", "ref_source", pulse_train(reference, PERIOD / 2, REF_EDGE, vdd))}
{pwl("Vfb", "fb_source", pulse_train(feedback, FB_HIGH, FB_EDGE, vdd))}
{pwl("Ven", "en_source", enable)}
Rref ref_source ref {SOURCE_OHMS}
Rfb  fb_source  fb  {SOURCE_OHMS}
Ren  en_source  en  {SOURCE_OHMS}

* ---------------------------------------------------------------- detector and pump switch gates
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Vctrl vctrl 0 {VCTRL}
Nupb_load vctrl upb vctrl vdd pmos_lvt nfin={SWITCH_FINS} l=20n
Nup_load  vctrl up  vctrl vdd pmos_lvt nfin={SWITCH_FINS} l=20n
Ndn_load  vctrl dn  vctrl 0   nmos_lvt nfin={SWITCH_FINS} l=20n
Ndnb_load vctrl dnb vctrl 0   nmos_lvt nfin={SWITCH_FINS} l=20n

.tran {STEP} {STOP:.6e} 0 {MAX_STEP}
.control
run
linearize v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
wrdata pfd.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
echo beatbench_end
.endc
"""


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    spice.run("pfd", deck(vdd))
    wave = spice.read_wrdata(corner["dir"] / "pfd.txt", ["ref", "fb", "en", "up", "upb", "dn", "dnb"], stop=STOP)
    time, half, band = wave["time"], vdd / 2, 0.1 * vdd

    # edges at the pins
    reference = measure.crossings(time, wave["ref"], half, "rise", band)
    feedback = measure.crossings(time, wave["fb"], half, "rise", band)
    if reference.size != len(CYCLES) or feedback.size != len(CYCLES):
        raise measure.MeasureError(f"{reference.size} ref and {feedback.size} fb edges, expected {len(CYCLES)} each")
    up = pfd.pulses(time, wave["up"], half, band)
    down = pfd.pulses(time, wave["dn"], half, band)

    # transfer and reset pulse
    errors, nets = pfd.transfer(reference, feedback, up, down)
    chosen = [index for index, (_, use) in enumerate(CYCLES) if use == "transfer"]
    zero = [index for index, (_, use) in enumerate(CYCLES) if use == "reset"]
    reset = pfd.overlaps(up, down, pfd.windows(reference))[zero]
    for index in chosen:
        print(f"# error {errors[index] * 1e12:8.2f} ps   up - dn {nets[index] * 1e12:8.2f} ps")

    # held off while en is low
    start, stop = EN_FALL + EN_SETTLE, EN_RETURN
    held = all([pfd.held(time, wave["up"], start, stop, band, below=True),
                pfd.held(time, wave["dn"], start, stop, band, below=True),
                pfd.held(time, wave["upb"], start, stop, vdd - band, below=False),
                pfd.held(time, wave["dnb"], start, stop, vdd - band, below=False)])

    # complement timing
    span = 20e-12
    gaps = [pfd.skew(up[:, 0], measure.crossings(time, wave["upb"], half, "fall", band), span),
            pfd.skew(up[:, 1], measure.crossings(time, wave["upb"], half, "rise", band), span),
            pfd.skew(down[:, 0], measure.crossings(time, wave["dnb"], half, "fall", band), span),
            pfd.skew(down[:, 1], measure.crossings(time, wave["dnb"], half, "rise", band), span)]

    # The net width at zero error is the static offset and is printed on its own. It is taken
    # out before the gain is judged, because 0.5 ps of offset reads as 10 % at 5 ps of error.
    offset = float(np.mean(nets[zero] - errors[zero]))
    spice.figure("reset_ps", float(np.min(reset)) * 1e12)
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("gain_error_pct", abs(pfd.deviation(errors[chosen], nets[chosen] - offset, SMALLEST)))
    spice.figure("sign_errors", pfd.sign_errors(errors[chosen], nets[chosen], SMALLEST))
    spice.figure("en_off_ok", 1 if held else 0)
    spice.figure("skew_ps", abs(measure.worst(gaps)) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

#!/usr/bin/python3
# ----------------------------------------------------------------------------
# pump.py   pump bench: currents, leakage, steps and reference spur
# ----------------------------------------------------------------------------
"""Detector, pump and loop filter at the lock point, with the oscillator's gain at the corner.

The oscillator, V-to-I and bias give the band nearest 4.0 GHz at vctrl 0.325 V and that
band's frequency at 0.275, 0.325 and 0.375 V. The parabola through the three points gives
the vctrl where the loop locks at 4.0 GHz and the gain there. DC sweeps give the pump
currents and leakage. Two transients then start the detector, pump and filter block at
the lock vctrl, with the V-to-I on vctrl, preset low and vset held at vss through 2 kohm,
which is the vset block's output with en low. The first has ref and fb edges together,
and the second leads fb by the net charge of a cycle over Icp. The 250 MHz tone on vctrl
is taken where the net charge is zero, on the line through the two runs, and gives the
spur. The gain is the DC slope, so the V-to-I's pole is left out and the spur errs high.
The figures are:

    kvco_mhz_per_v  slope of the fine curve at the lock point
    vctrl_lock_v    vctrl where the band nearest 4.0 GHz runs at 4.0 GHz
    band_4g0        that band
    icp_ua          pump current at code 8 and vctrl 0.325 V
    mismatch_pct    worst up/dn mismatch over the window at codes 6, 8 and 9
    leak_na         leakage into vctrl with en low and both inputs low
    leak_forced_na  the same with either or both inputs held high
    step_mv         worst vctrl step of one cycle with equal edges
    glitch_mv       worst excursion of vctrl within a cycle in lock
    offset_ps       fb edge less ref edge at zero net charge
    ripple_mv       250 MHz amplitude of vctrl at zero net charge
    ref_spur_dbc    reference sideband of that ripple through kvco_mhz_per_v
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, oscillator, pump, spice  # noqa: E402

# ---------------------------------------------------------------- conditions
CODES       = (6, 8, 9)          # round(N/2) for N = 12.8, 16 and 17.6
NOMINAL     = 8
WINDOW      = (0.20, 0.45)
SWEEP_STEP  = 0.025
MIDDLE      = 0.325
SOURCE_OHMS = "2k"

# en-low states for leakage as (up, dn). The detector holds both low in standby, and
# the others show what a stuck input would leak.
LEAK_STATES = ((0, 0), (1, 0), (0, 1), (1, 1))

# ---------------------------------------------------------------- lock runs
PERIOD     = 4e-9
REFERENCE  = 1 / PERIOD
FIRST      = 1e-9
SETTLE     = 2                   # cycles left out while the pulses start
MEASURED   = 4
REF_EDGE   = 20e-12
FB_EDGE    = 36e-12
FB_HIGH    = 250e-12
STEP       = "1p"
MAX_STEP   = "2p"
BEFORE     = (-300e-12, -100e-12)
AFTER      = (300e-12, 500e-12)
SPAN       = (-100e-12, 500e-12) # where the switching disturbs vctrl
MARK       = -200e-12            # quiet point ahead of each reference edge

# ---------------------------------------------------------------- oscillator gain
TARGET     = 4.0e9
GAIN_VCTRL = (0.275, 0.325, 0.375)

# ---------------------------------------------------------------- filter and loads
# C1 and C2 of the filter block, which count the charge of each cycle
C1 = 24.2e-12
C2 = 1.51e-12
FILTER_NODE = "c1"

# The bias block needs more Newton steps than the default to find its operating
# point at ff_cold and at ss, -40 C, and fails there without them.
COMMON = f"""
.options itl1=1000 itl2=1000
Vdd  vdd 0 {{vdd}}

* bias block with the other receivers' diodes
Vbias_en bias_en_source 0 {{vdd}}
Rbias_en bias_en_source bias_en {SOURCE_OHMS}
Xbias bias_en ibias ibias_vtoi ibias_dcc vdd 0 bias
Ndcc_load  ibias_dcc  ibias_dcc  vdd vdd pmos_rvt nfin=4 l=20n
"""

# V-to-I on vctrl, its outputs into the fine ring's six starving devices. Their
# drains go to the far rail, because with drain and source on one rail the
# devices' inner drain nodes left the operating point singular.
VTOI_LOAD = "Xvtoi vctrl en ibias_vtoi pfine nfine vdd 0 vtoi\n" + "".join(
    f"Nfine_p{k} 0   pfine vdd vdd pmos_slvt nfin=56 l=20n\n"
    f"Nfine_n{k} vdd nfine 0   0   nmos_slvt nfin=56 l=20n\n" for k in range(3))


def levels(name, node, value):
    return f"V{name} {node}_source 0 {value:.4f}\nR{name} {node}_source {node} {SOURCE_OHMS}\n"


def code_bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in (3, 2, 1, 0)}


# ---------------------------------------------------------------- DC currents and leakage

def dc_deck(vdd):
    idle = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, **code_bits(NOMINAL)}
    sources = "".join(levels(node, node, value * vdd) for node, value in idle.items())
    steps, files = [], []

    def case(label, settings):
        for node, value in settings.items():
            steps.append(f"alter V{node} dc={value * vdd:.4f}")
        steps.append(f"dc Vctrl {WINDOW[0]} {WINDOW[1]} {SWEEP_STEP}")
        steps.append(f"wrdata {label}.txt i(Vctrl)")
        files.append(label)

    for code in CODES:
        bits = code_bits(code)
        case(f"up{code}", {"en": 1, "up": 1, "upb": 0, "dn": 0, "dnb": 1, **bits})
        case(f"dn{code}", {"en": 1, "up": 0, "upb": 1, "dn": 1, "dnb": 0, **bits})
    for up, down in LEAK_STATES:
        case(f"leak{up}{down}", {"en": 0, "up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down,
                                 **code_bits(NOMINAL)})

    control = "\n".join(steps)
    deck = f"""
{COMMON}
{sources}
Nvtoi_load ibias_vtoi ibias_vtoi vdd vdd pmos_rvt nfin=8 l=20n
Vctrl vctrl 0 {MIDDLE}
Xpump up upb dn dnb en icp3 icp2 icp1 icp0 ibias vctrl vdd 0 pump

.control
{control}
echo beatbench_end
.endc
"""
    return deck, files


def dc_figures(folder, files):
    sweep = {}
    for label in files:
        wave = spice.read_wrdata(folder / f"{label}.txt", ["current"])
        sweep[label] = wave["time"], wave["current"]
    vctrl = sweep[files[0]][0]
    count = int(round((WINDOW[1] - WINDOW[0]) / SWEEP_STEP)) + 1
    if vctrl.size != count or abs(vctrl[0] - WINDOW[0]) > 1e-9 or abs(vctrl[-1] - WINDOW[1]) > 1e-9:
        raise measure.MeasureError(f"the vctrl sweep has {vctrl.size} points from {vctrl[0]} to {vctrl[-1]}")

    # Vctrl takes the up current in at its positive terminal, and gives the down current out
    up = {code: sweep[f"up{code}"][1] for code in CODES}
    down = {code: -sweep[f"dn{code}"][1] for code in CODES}
    for code in CODES:
        for volts, source, sink in zip(vctrl, up[code], down[code]):
            print(f"# code {code}  vctrl {volts:.3f} V  up {source * 1e6:7.3f} uA  dn {sink * 1e6:7.3f} uA")

    mismatch = measure.worst(pump.mismatch_pct(up[code], down[code]) for code in CODES)
    idle = pump.worst_leak(sweep["leak00"][1])
    forced = pump.worst_leak(np.concatenate([sweep[f"leak{up}{down}"][1] for up, down in LEAK_STATES[1:]]))

    def icp(point):
        return 0.5 * (pump.at(vctrl, up[NOMINAL], point) + pump.at(vctrl, down[NOMINAL], point))
    return icp, mismatch, idle, forced


# ---------------------------------------------------------------- lock runs

def pulse_train(edges, high, ramp, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd),
                   (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0.0)]
    return " ".join(f"{when:.6e} {level:.4f}" for when, level in points)


def lock_deck(vdd, shift, start):
    cycles = SETTLE + MEASURED + 1
    reference = FIRST + PERIOD * np.arange(cycles)
    feedback = reference - shift
    stop = FIRST + PERIOD * (cycles - 1) + AFTER[1] + 100e-12
    bits = code_bits(NOMINAL)
    deck = f"""
.options method=trap
{COMMON}
Vref ref_source 0 pwl({pulse_train(reference, PERIOD / 2, REF_EDGE, vdd)})
Vfb  fb_source  0 pwl({pulse_train(feedback, FB_HIGH, FB_EDGE, vdd)})
Rref ref_source ref {SOURCE_OHMS}
Rfb  fb_source  fb  {SOURCE_OHMS}
{levels("en", "en", vdd)}
{"".join(levels(node, node, value * vdd) for node, value in bits.items())}
{levels("preset", "preset", 0.0)}
{levels("vset", "vset", 0.0)}
Xpfd    ref fb en up upb dn dnb vdd 0 pfd
Xpump   up upb dn dnb en icp3 icp2 icp1 icp0 ibias vctrl vdd 0 pump
Xfilter vctrl c1 vset preset vdd 0 filter
{VTOI_LOAD}
.ic v(vctrl)={start:.5f} v({FILTER_NODE})={start:.5f}

.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata lock.txt v(ref) v(up) v(dn) v(vctrl) v({FILTER_NODE})
echo beatbench_end
.endc
"""
    return deck, stop


def lock_run(name, corner, shift, start):
    vdd = corner["vdd"]
    deck, stop = lock_deck(vdd, shift, start)
    folder = corner["dir"] / name
    spice.run(name, deck, folder=folder)
    wave = spice.read_wrdata(folder / "lock.txt", ["ref", "up", "dn", "vctrl", "c1"], stop=stop)
    time, half, band = wave["time"], vdd / 2, 0.1 * vdd

    # every cycle must pump both ways, or the run says nothing about lock
    edges = measure.crossings(time, wave["ref"], half, "rise", band)
    ups = measure.crossings(time, wave["up"], half, "rise", band)
    downs = measure.crossings(time, wave["dn"], half, "rise", band)
    if edges.size != SETTLE + MEASURED + 1 or ups.size != edges.size or downs.size != edges.size:
        raise measure.MeasureError(f"{edges.size} ref edges, {ups.size} up and {downs.size} dn pulses")

    chosen = edges[SETTLE:SETTLE + MEASURED]
    steps = pump.event_steps(time, wave["vctrl"], chosen, BEFORE, AFTER)
    peaks = pump.event_peaks(time, wave["vctrl"], chosen, BEFORE, SPAN)
    marks = np.append(chosen, edges[SETTLE + MEASURED]) + MARK
    charge = pump.filter_charge(time, wave["vctrl"], wave["c1"], C1 * corner["cscale"], C2 * corner["cscale"],
                                marks)
    return time, wave, marks, steps, peaks, charge


# ---------------------------------------------------------------- oscillator gain

def fine_gain(corner):
    """Band nearest TARGET at mid-window, then its lock vctrl and fine gain from three points."""
    folder = corner["dir"] / "kvco"
    band, table = oscillator.find_band("band", TARGET, folder=folder)
    print(f"# band {band}: {table[band].frequency / 1e9:.4f} GHz at vctrl {oscillator.MIDDLE} V", flush=True)
    points = oscillator.fine_curve("fine", band, GAIN_VCTRL, folder=folder)
    for point in points:
        print(f"# band {band}  vctrl {point.vctrl:.3f} V  {point.frequency / 1e9:.4f} GHz", flush=True)
    locked, kvco = pump.lock_gain([point.vctrl for point in points], [point.frequency for point in points], TARGET)
    return band, locked, kvco


def main():
    corner = spice.corner()
    band, locked, kvco = fine_gain(corner)

    deck, files = dc_deck(corner["vdd"])
    spice.run("pump_dc", deck)
    icp, mismatch, leak, forced = dc_figures(corner["dir"], files)

    # equal edges: the step that each event leaves on vctrl
    time, wave, marks, steps, _, charge = lock_run("pump_equal", corner, 0.0, locked)
    for step, packet in zip(steps, charge):
        print(f"# equal edges  step {step * 1e6:8.2f} uV  charge {packet * 1e18:8.2f} aC")
    phasors = [pump.phasor(time, wave["vctrl"], REFERENCE, marks[0], MEASURED)]

    # fb moved by the charge over Icp, then both runs give the tone at zero charge
    shift = pump.lock_shift(float(np.mean(charge)), icp(locked))
    time, wave, marks, steps_locked, peaks, charge_locked = lock_run("pump_locked", corner, shift, locked)
    for step, peak, packet in zip(steps_locked, peaks, charge_locked):
        print(f"# locked       step {step * 1e6:8.2f} uV  peak {peak * 1e6:8.2f} uV  charge {packet * 1e18:8.2f} aC")
    phasors.append(pump.phasor(time, wave["vctrl"], REFERENCE, marks[0], MEASURED))
    ripple, null = pump.null_charge_tone([0.0, shift], [float(np.mean(charge)), float(np.mean(charge_locked))],
                                         phasors)
    print(f"# tone {abs(phasors[0]) * 1e6:.3f} uV with equal edges, {abs(phasors[1]) * 1e6:.3f} uV "
          f"with fb {shift * 1e12:.3f} ps ahead", flush=True)

    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("vctrl_lock_v", locked)
    spice.figure("band_4g0", band)
    spice.figure("icp_ua", icp(MIDDLE) * 1e6)
    spice.figure("mismatch_pct", mismatch)
    spice.figure("leak_na", abs(leak) * 1e9)
    spice.figure("leak_forced_na", abs(forced) * 1e9)
    spice.figure("step_mv", abs(measure.worst(steps)) * 1e3)
    spice.figure("glitch_mv", abs(measure.worst(peaks)) * 1e3)
    spice.figure("offset_ps", -null * 1e12)
    spice.figure("ripple_mv", ripple * 1e3)
    spice.figure("ref_spur_dbc", pump.spur_dbc(kvco, ripple, REFERENCE))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)

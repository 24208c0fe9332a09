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

The mismatch seeds put delvtrand of vtsigma / sqrt(nfin) on every device of the pump and
of the bias block, one draw a device in netlist order, bias first. At the lock vctrl two
operating points, dn on and both outputs on, give each seed's up and dn currents. A
transient of two cycles with vctrl held by a source then gives the current into vctrl at
two fb leads either side of the nominal null, and the filter's impedance at 250 MHz turns
the current's tone at zero net charge into the ripple. With vctrl held, no filter state
carries over from one cycle to the next, so a seed needs no settling cycles. The figures
are:

    kvco_mhz_per_v        slope of the fine curve at the lock point
    vctrl_lock_v          vctrl where the band nearest 4.0 GHz runs at 4.0 GHz
    band_4g0              that band
    icp_ua                pump current at code 8 and vctrl 0.325 V
    mismatch_pct          worst up/dn mismatch over the window at codes 6, 8 and 9
    leak_na               leakage into vctrl with en low and both inputs low
    leak_forced_na        the same with either or both inputs held high
    step_mv               worst vctrl step of one cycle with equal edges
    glitch_mv             worst excursion of vctrl within a cycle in lock
    offset_ps             fb edge less ref edge at zero net charge
    ripple_mv             250 MHz amplitude of vctrl at zero net charge
    ref_spur_nominal_dbc  reference sideband of that ripple through kvco_mhz_per_v
    vt_shift_mv           threshold shift of a 1-fin device with delvtrand = vtsigma, the kit
                          flavour furthest from vtsigma (the run fails beyond 5 %)
    mismatch_sigma_pct    sigma over the seeds of (up - dn) over their mean, at the lock vctrl
    mismatch_mean_pct     mean of the same
    icp_sigma_pct         sigma over the seeds of the pump current over its mean
    ref_spur_dbc          reference sideband of the worst seed, from its held-vctrl runs
    cpu_min               CPU minutes of the bench and its simulations
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, oscillator, pump, restore, spice  # noqa: E402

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
SETTLE     = 1                   # cycle left out while the pulses start
MEASURED   = 2
REF_EDGE   = 20e-12
FB_EDGE    = 36e-12
FB_HIGH    = 250e-12
STEP       = "1p"
MAX_STEP   = "50p"
BEFORE     = (-300e-12, -100e-12)
AFTER      = (300e-12, 500e-12)
SPAN       = (-100e-12, 500e-12) # where the switching disturbs vctrl
MARK       = -200e-12            # quiet point ahead of each reference edge

# ---------------------------------------------------------------- oscillator gain
# The band search measures every band at oscillator.MIDDLE, which gives the middle point
# of the fine curve. The outer two are a band table each, at its own vctrl, because the
# operating point then settles the V-to-I, where a step of vctrl within a run needs 5 ns.
TARGET       = 4.0e9
GAIN_VCTRL   = (0.275, 0.375)
COARSE_CODES = tuple(range(63, 256, 32))
COARSE_SLOT  = 2.0e-9
FINE_CODES   = 4

# ---------------------------------------------------------------- filter and loads
# R1, C1 and C2 of the filter block, which count the charge of each cycle and set the
# impedance at vctrl
R1 = 9.4e3
C1 = 24.2e-12
C2 = 1.51e-12
FILTER_NODE = "c1"

# ---------------------------------------------------------------- mismatch seeds
SEEDS        = tuple(range(1, 9))
HELD_FIRST   = 0.5e-9            # first ref edge of a held-vctrl run
BRACKET      = 4e-12             # fb lead either side of the nominal null
PUMP_NODES   = ("xpump.", "xbias.", "ibias", "bias_en")

# ---------------------------------------------------------------- threshold check
VT_MODELS    = ("nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt", "pmos_slvt")
VT_DRIVE     = 0.25              # |Vgs| at which the shift is read
VT_SWEEP     = (0.18, 0.32, 0.0005)
VT_TOLERANCE = 0.05

# The truncation error sets the transient step: a fraction of a ps through each pulse
# and up to MAX_STEP between them. A fixed 2 ps step read a cycle's charge 17 % low
# against a 1 ps step and took 1.8 times the Newton iterations.
STEP_CONTROL = ".options method=trap chgtol=1e-18 trtol=3"


def common(bias="bias"):
    """Supply and bias block with the other receivers' diodes.

    The bias block needs more Newton steps than the default to find its operating
    point at ff_cold and at ss, -40 C, and fails there without them.
    """
    return f"""
.options itl1=1000 itl2=1000
Vdd  vdd 0 {{vdd}}
Vbias_en bias_en_source 0 {{vdd}}
Rbias_en bias_en_source bias_en {SOURCE_OHMS}
Xbias bias_en ibias ibias_vtoi ibias_dcc vdd 0 {bias}
Ndcc_load  ibias_dcc  ibias_dcc  vdd vdd pmos_rvt nfin=4 l=20n
"""


def pump_on_source(vctrl, bias="bias", pump_name="pump"):
    """Bias and pump with vctrl from a source and the V-to-I's diode on ibias_vtoi."""
    return f"""
{common(bias)}
Nvtoi_load ibias_vtoi ibias_vtoi vdd vdd pmos_rvt nfin=8 l=20n
Vctrl vctrl 0 {vctrl:.5f}
Xpump up upb dn dnb en icp3 icp2 icp1 icp0 ibias vctrl vdd 0 {pump_name}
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
{pump_on_source(MIDDLE)}
{sources}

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


def detector_inputs(vdd, reference, feedback):
    """ref and fb pulses through their sources, with en and the nominal code."""
    bits = code_bits(NOMINAL)
    return f"""
Vref ref_source 0 pwl({pulse_train(reference, PERIOD / 2, REF_EDGE, vdd)})
Vfb  fb_source  0 pwl({pulse_train(feedback, FB_HIGH, FB_EDGE, vdd)})
Rref ref_source ref {SOURCE_OHMS}
Rfb  fb_source  fb  {SOURCE_OHMS}
{levels("en", "en", vdd)}
{"".join(levels(node, node, value * vdd) for node, value in bits.items())}
Xpfd    ref fb en up upb dn dnb vdd 0 pfd
"""


def loop_deck(vdd, reference, shifts, bias="bias", pump_name="pump"):
    """Detector, pump, filter and V-to-I as in lock, fb leading ref by shifts."""
    return f"""
{STEP_CONTROL}
{common(bias)}
{detector_inputs(vdd, reference, reference - np.asarray(shifts))}
{levels("preset", "preset", 0.0)}
{levels("vset", "vset", 0.0)}
Xpump   up upb dn dnb en icp3 icp2 icp1 icp0 ibias vctrl vdd 0 {pump_name}
Xfilter vctrl c1 vset preset vdd 0 filter
{VTOI_LOAD}
"""


def lock_deck(vdd, shift, start, guess):
    cycles = SETTLE + MEASURED + 1
    reference = FIRST + PERIOD * np.arange(cycles)
    stop = FIRST + PERIOD * (cycles - 1) + AFTER[1] + 100e-12
    deck = f"""
{loop_deck(vdd, reference, shift)}
.ic v(vctrl)={start:.5f} v({FILTER_NODE})={start:.5f}
{nodeset_lines(guess, leave=("vctrl", FILTER_NODE))}

.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata lock.txt v(ref) v(up) v(dn) v(vctrl) v({FILTER_NODE})
echo beatbench_end
.endc
"""
    return deck, stop


def lock_run(name, corner, shift, start, guess):
    vdd = corner["vdd"]
    deck, stop = lock_deck(vdd, shift, start, guess)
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

def find_band(folder):
    """Band nearest TARGET at mid-window, and the table of bands measured on the way.

    Every 32nd band places the target, and runs of FINE_CODES bands around it follow until
    the nearest band has measured neighbours on both sides (or is an end of the range).
    """
    table = oscillator.band_table("band_coarse", COARSE_CODES, oscillator.MIDDLE, folder, slots=COARSE_SLOT)
    frequencies = [table[code].frequency for code in COARSE_CODES]
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("the coarse bands do not rise in frequency")
    guess = int(round(np.interp(TARGET, frequencies, COARSE_CODES)))
    print(f"# band {guess} from every 32nd band", flush=True)
    for attempt in range(3):
        first = min(max(guess - FINE_CODES // 2, 0), 256 - FINE_CODES)
        codes = [code for code in range(first, first + FINE_CODES) if code not in table]
        if codes:
            table.update(oscillator.band_table(f"band_fine{attempt}", codes, oscillator.MIDDLE, folder))
        band = min(table, key=lambda code: (abs(table[code].frequency - TARGET), code))
        if all(code in table or not 0 <= code <= 255 for code in (band - 1, band + 1)):
            return band, table
        guess = band
    raise measure.MeasureError(f"no band settles nearest {TARGET / 1e9:g} GHz after three runs")


def fine_gain(corner):
    """Band nearest TARGET at mid-window, then its lock vctrl and fine gain from three points."""
    folder = corner["dir"] / "kvco"
    band, table = find_band(folder)
    print(f"# band {band}: {table[band].frequency / 1e9:.4f} GHz at vctrl {oscillator.MIDDLE} V", flush=True)
    points = sorted([table[band], *(oscillator.band_table(f"fine_{index}", [band], vctrl, folder)[band]
                                    for index, vctrl in enumerate(GAIN_VCTRL))], key=lambda point: point.vctrl)
    for point in points:
        print(f"# band {band}  vctrl {point.vctrl:.3f} V  {point.frequency / 1e9:.4f} GHz", flush=True)
    locked, kvco = pump.lock_gain([point.vctrl for point in points], [point.frequency for point in points], TARGET)
    return band, locked, kvco


# ---------------------------------------------------------------- operating-point guesses
# Each operating point of the pump took 5,000 to 8,000 Newton iterations through gmin
# stepping. The seeds start from the nominal circuit's node voltages instead.

def operating_guess(name, body, folder):
    """Node voltages of the circuit in body at its operating point, as {node: volts}."""
    log = spice.run(name, body + "\n.control\nop\nprint all\necho beatbench_end\n.endc\n", folder=folder)
    values = {node: float(value) for node, value in re.findall(r"(?m)^([a-z_][\w.]*) = ([-+0-9.eE]+)\s*$", log)
              if not node.endswith("_source")}
    if len(values) < 50:
        raise spice.SimulationError(f"{name}: the operating point printed {len(values)} node voltages")
    return values


def nodeset_lines(guess, leave=(), only=""):
    return "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in guess.items()
                     if node not in leave and node.startswith(only))


def run_guessed(name, body, guess, folder, only=""):
    """Run body from guess, and once more without it if Newton fails from there."""
    try:
        return spice.run(name, body.replace("* nodesets", nodeset_lines(guess, only=only)), folder=folder)
    except spice.SimulationError as error:
        print(f"# {name}: {error}; rerun without the guess", flush=True)
        return spice.run(name, body, folder=folder)


# ---------------------------------------------------------------- threshold offset check

def threshold_deck(vdd, vtsigma):
    """A plain 1-fin device of each flavour swept in gate drive, beside one offset by vtsigma."""
    lines = [f"Vdd vdd 0 {vdd:.4f}", f"Vsweep sweep 0 {VT_DRIVE}", f"Vfixed fixed 0 {VT_DRIVE}",
             "Esweep psweep 0 vdd sweep 1", "Efixed pfixed 0 vdd fixed 1"]
    saved = []
    for model in VT_MODELS:
        if model.startswith("n"):
            lines += [f"V{model}_plain vdd d_{model}_plain 0",
                      f"N{model}_plain d_{model}_plain sweep 0 0 {model} nfin=1 l=20n",
                      f"V{model}_offset vdd d_{model}_offset 0",
                      f"N{model}_offset d_{model}_offset fixed 0 0 {model} nfin=1 l=20n delvtrand={vtsigma:.6g}"]
        else:
            lines += [f"V{model}_plain d_{model}_plain 0 0",
                      f"N{model}_plain d_{model}_plain psweep vdd vdd {model} nfin=1 l=20n",
                      f"V{model}_offset d_{model}_offset 0 0",
                      f"N{model}_offset d_{model}_offset pfixed vdd vdd {model} nfin=1 l=20n delvtrand={vtsigma:.6g}"]
        saved += [f"i(V{model}_plain)", f"i(V{model}_offset)"]
    low, high, step = VT_SWEEP
    return "\n".join(lines) + f"""

.control
dc Vsweep {low} {high} {step}
wrdata threshold.txt {" ".join(saved)}
echo beatbench_end
.endc
"""


def threshold_shifts(corner, vtsigma):
    """Shift in gate drive that delvtrand = vtsigma gives each flavour, as {model: volts}."""
    folder = corner["dir"] / "threshold"
    spice.run("threshold", threshold_deck(corner["vdd"], vtsigma), folder=folder)
    names = [f"{model}_{kind}" for model in VT_MODELS for kind in ("plain", "offset")]
    wave = spice.read_wrdata(folder / "threshold.txt", names)
    drive = wave["time"]
    return {model: pump.gate_shift(drive, np.abs(wave[f"{model}_plain"]),
                                   float(np.interp(VT_DRIVE, drive, np.abs(wave[f"{model}_offset"]))), VT_DRIVE)
            for model in VT_MODELS}


# ---------------------------------------------------------------- seeds: currents at the lock point

def seed_cells(netlist, seed, vtsigma):
    """Copies of the bias and pump subcircuits with this seed's offsets, and their names."""
    generator = np.random.default_rng(seed)
    names = (f"bias_seed{seed}", f"pump_seed{seed}")
    bias, _ = restore.with_mismatch(restore.subcircuit(netlist, "bias"), names[0], vtsigma, generator)
    cells, _ = restore.with_mismatch(restore.subcircuit(netlist, "pump"), names[1], vtsigma, generator)
    return bias + "\n" + cells + "\n", names


def state_deck(vdd, cells, names, vctrl, state):
    """Bias and pump at vctrl with dn on (state "dn") or both outputs on (state "both").

    Both on gives up - dn directly. Up alone is not taken, because with the dummy path
    then drawing the down current alone its node falls to vss, and the operating point
    needs 6,000 Newton iterations even from the idle circuit's voltages, against 10 to 30
    for these two states.
    """
    bias, pump_name = names
    up = int(state == "both")
    inputs = {"up": up, "upb": 1 - up, "dn": 1, "dnb": 0, "en": 1, **code_bits(NOMINAL)}
    return f"""
{cells}
{pump_on_source(vctrl, bias, pump_name)}
{"".join(levels(node, node, value * vdd) for node, value in inputs.items())}
"""


def state_current(name, body, guess, folder):
    """Current out of the pump into vctrl, positive for up."""
    control = "\n* nodesets\n.control\nop\nprint i(Vctrl)\necho beatbench_end\n.endc\n"
    log = run_guessed(name, body + control, guess, folder, only=PUMP_NODES)
    return spice.measures(log, ["i(vctrl)"])["i(vctrl)"]


# ---------------------------------------------------------------- seeds: held-vctrl tone

def held_deck(vdd, cells, names, vctrl, shifts):
    """The lock circuit with vctrl held by a source, one cycle for each fb lead in shifts.

    The filter and V-to-I stay, because the filter's leakage (about 10 nA at ss_hot)
    is part of each cycle's charge, and it reaches the source through R1.
    """
    reference = HELD_FIRST + PERIOD * np.arange(len(shifts))
    stop = reference[-1] + PERIOD + MARK + 10e-12
    deck = f"""
{cells}
{loop_deck(vdd, reference, shifts, *names)}
Vctrl vctrl 0 {vctrl:.5f}
"""
    control = f"""
* nodesets
.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata held.txt v(ref) v(up) v(dn) i(Vctrl)
echo beatbench_end
.endc
"""
    return deck, control, reference, stop


def held_cycles(name, corner, cells, names, vctrl, shifts, guess):
    """Net charge and vctrl phasor of each cycle of a held-vctrl run."""
    vdd = corner["vdd"]
    deck, control, reference, stop = held_deck(vdd, cells, names, vctrl, shifts)
    folder = corner["dir"] / "seeds"
    run_guessed(name, deck + control, guess, folder)
    wave = spice.read_wrdata(folder / "held.txt", ["ref", "up", "dn", "current"], stop=stop)
    time, half, band = wave["time"], vdd / 2, 0.1 * vdd
    edges = measure.crossings(time, wave["ref"], half, "rise", band)
    ups = measure.crossings(time, wave["up"], half, "rise", band)
    downs = measure.crossings(time, wave["dn"], half, "rise", band)
    if edges.size != len(shifts) or ups.size != edges.size or downs.size != edges.size:
        raise measure.MeasureError(f"{name}: {edges.size} ref edges, {ups.size} up and {downs.size} dn pulses")
    marks = np.append(reference, reference[-1] + PERIOD) + MARK
    impedance = pump.filter_impedance(REFERENCE, R1 * corner["rscale"], C1 * corner["cscale"],
                                      C2 * corner["cscale"])
    phasors = [impedance * pump.current_phasor(time, wave["current"], REFERENCE, mark) for mark in marks[:-1]]
    return pump.cycle_charges(time, wave["current"], marks), phasors


def held_tone(name, corner, cells, names, vctrl, centre, guess):
    """Ripple at zero net charge and the fb lead there, from cycles either side of centre.

    A null beyond the reach of the two cycles is run once more, centred where the first
    run's charges put it.
    """
    shifts = [centre - BRACKET, centre + BRACKET]
    charges, phasors = held_cycles(name, corner, cells, names, vctrl, shifts, guess)
    try:
        return pump.null_charge_tone(shifts, charges, phasors)
    except measure.MeasureError as error:
        if "too far out" not in str(error):
            raise
    centre = shifts[0] + charges[0] / (charges[0] - charges[1]) * (shifts[1] - shifts[0])
    print(f"# {name}: null at {centre * 1e12:.3f} ps, outside the cycles, rerun there", flush=True)
    shifts = [centre - BRACKET, centre + BRACKET]
    charges, phasors = held_cycles(name, corner, cells, names, vctrl, shifts, guess)
    return pump.null_charge_tone(shifts, charges, phasors)


def main():
    corner = spice.corner()
    if not os.environ.get("SIGNOFF_VTSIGMA"):
        raise measure.MeasureError("SIGNOFF_VTSIGMA is unset, so the mismatch is unknown")
    vtsigma = float(os.environ["SIGNOFF_VTSIGMA"])
    vdd, folder = corner["vdd"], corner["dir"] / "seeds"
    times = {}

    def timed(part, function, *arguments):
        start = spice.cpu_minutes()
        result = function(*arguments)
        times[part] = times.get(part, 0.0) + 60 * (spice.cpu_minutes() - start)
        return result

    # delvtrand against a gate drive shift, one device of each flavour
    offsets = timed("threshold", threshold_shifts, corner, vtsigma)
    for model, shift in offsets.items():
        print(f"# delvtrand {vtsigma * 1e3:g} mV on 1-fin {model}: gate drive {shift * 1e3:+.3f} mV", flush=True)
    furthest = measure.worst(offsets.values(), key=lambda shift: abs(abs(shift) - vtsigma))
    if abs(abs(furthest) - vtsigma) > VT_TOLERANCE * vtsigma:
        raise measure.MeasureError(f"delvtrand {vtsigma * 1e3:g} mV moved a threshold by {furthest * 1e3:.3f} mV")

    band, locked, kvco = timed("kvco", fine_gain, corner)

    deck, files = dc_deck(vdd)
    timed("dc", spice.run, "pump_dc", deck)
    icp, mismatch, leak, forced = dc_figures(corner["dir"], files)

    nominal = ("bias", "pump")
    held_guess = timed("guess", operating_guess, "held_guess",
                       held_deck(vdd, "", nominal, locked, [0.0])[0], folder)

    # equal edges: the step that each event leaves on vctrl
    time, wave, marks, steps, _, charge = timed("lock", lock_run, "pump_equal", corner, 0.0, locked, held_guess)
    for step, packet in zip(steps, charge):
        print(f"# equal edges  step {step * 1e6:8.2f} uV  charge {packet * 1e18:8.2f} aC")
    phasors = [pump.phasor(time, wave["vctrl"], REFERENCE, marks[0], MEASURED)]

    # fb moved by the charge over Icp, then both runs give the tone at zero charge
    shift = pump.lock_shift(float(np.mean(charge)), icp(locked))
    time, wave, marks, steps_locked, peaks, charge_locked = timed("lock", lock_run, "pump_locked", corner, shift,
                                                                  locked, held_guess)
    for step, peak, packet in zip(steps_locked, peaks, charge_locked):
        print(f"# locked       step {step * 1e6:8.2f} uV  peak {peak * 1e6:8.2f} uV  charge {packet * 1e18:8.2f} aC")
    phasors.append(pump.phasor(time, wave["vctrl"], REFERENCE, marks[0], MEASURED))
    ripple, null = pump.null_charge_tone([0.0, shift], [float(np.mean(charge)), float(np.mean(charge_locked))],
                                         phasors)
    print(f"# tone {abs(phasors[0]) * 1e6:.3f} uV with equal edges, {abs(phasors[1]) * 1e6:.3f} uV "
          f"with fb {shift * 1e12:.3f} ps ahead", flush=True)

    # the held-vctrl method on the nominal circuit, against the filter runs
    held_ripple, held_null = timed("held", held_tone, "held_nominal", corner, "", nominal, locked, null, held_guess)
    print(f"# held vctrl, no offsets: ripple {held_ripple * 1e6:.3f} uV at fb {held_null * 1e12:.3f} ps ahead, "
          f"filter runs {ripple * 1e6:.3f} uV at {null * 1e12:.3f} ps", flush=True)

    # seeds
    netlist = corner["netlist"].read_text()
    ups, downs, spurs = [], [], []
    for seed in SEEDS:
        cells, names = seed_cells(netlist, seed, vtsigma)
        down, difference = (timed("seed dc", state_current, f"{state}_seed{seed}",
                                  state_deck(vdd, cells, names, locked, state), held_guess, folder)
                            for state in ("dn", "both"))
        down = -down
        up = down + difference
        seed_ripple, seed_null = timed("held", held_tone, f"held_seed{seed}", corner, cells, names, locked,
                                       null, held_guess)
        spur = pump.spur_dbc(kvco, seed_ripple, REFERENCE)
        print(f"# seed {seed}  up {up * 1e6:7.3f} uA  dn {down * 1e6:7.3f} uA  "
              f"mismatch {pump.signed_mismatch_pct([up], [down])[0]:+6.2f} %  fb {seed_null * 1e12:+7.3f} ps  "
              f"ripple {seed_ripple * 1e6:8.3f} uV  spur {spur:7.1f} dBc",
              flush=True)
        ups.append(up)
        downs.append(down)
        spurs.append(spur)
    seed_mismatch = pump.signed_mismatch_pct(ups, downs)
    currents = 0.5 * (np.array(ups) + np.array(downs))
    print("# cpu s  " + "  ".join(f"{part} {seconds:.1f}" for part, seconds in times.items()), flush=True)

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
    spice.figure("ref_spur_nominal_dbc", pump.spur_dbc(kvco, ripple, REFERENCE))
    spice.figure("vt_shift_mv", abs(furthest) * 1e3)
    spice.figure("mismatch_sigma_pct", restore.sample_sigma(seed_mismatch))
    spice.figure("mismatch_mean_pct", float(np.mean(seed_mismatch)))
    spice.figure("icp_sigma_pct", restore.sample_sigma(currents / np.mean(currents) * 100))
    spice.figure("ref_spur_dbc", measure.worst(spurs, key=float))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

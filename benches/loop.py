#!/usr/bin/python3
# ----------------------------------------------------------------------------
# loop.py   closed-loop bench: fit, settling run, transistor cycles
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import (bandwidth, divider, element, loop, loopcalc, measure, oscillator, params, pfd, pump,  # noqa: E402
                       spice, timing)

# ---------------------------------------------------------------- conditions
N           = 16
CODE        = 8                  # pump code round(N/2), 36 uA
REFERENCE   = 250e6
PERIOD      = 1 / REFERENCE
TARGET      = N * REFERENCE
WINDOW      = (0.20, 0.45)
SOURCE_OHMS = "2k"
REF_EDGE    = 20e-12

# filter values as the filter block draws them
R1 = 9.4e3
C1 = 24.2e-12
C2 = 1.51e-12

# A run at reltol 1e-3 and chgtol 1e-19 gave phase errors within 0.06 ps of this
# setting over 60 cycles at three times the cost. chgtol must stay far below the
# default, or the 0.15 fF wire loads stop limiting the step on a switching edge
# and Newton stalls there with a time step too small. The solver stays ngspice's
# default, SPARSE, because KLU took 17 to 23 % more CPU time on the settling run.
OPTIONS = ".options method=trap reltol=1e-2 chgtol=1e-18 rshunt=1e10"

# ngspice cuts trtol to 1 when a deck holds event-driven parts. The transistor
# run sets it back to 7, which takes a third of the steps. The settling run
# keeps 1, because at 7 Newton stalls on its first fb edge.
XTRTOL = 7


def cpu():
    """CPU seconds of this process and of every finished child (ngspice and its co-simulation)."""
    return 60 * spice.cpu_minutes()


def level(node, volts):
    """A static logic level from a source through the usual source resistance."""
    return f"V{node} {node}_source 0 {volts:.4f}\nR{node} {node}_source {node} {SOURCE_OHMS}\n"


def bits(prefix, code, width, vdd):
    return "".join(level(f"{prefix}{bit}", vdd * ((code >> bit) & 1)) for bit in range(width - 1, -1, -1))


def pulse_train(edges, high, vdd, ramp=REF_EDGE):
    """PWL text of one pulse of the given high time at each edge, ramps centred on the edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd),
                   (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0.0)]
    return "pwl(" + " ".join(f"{when:.6e} {volts:.4f}" for when, volts in points) + ")"


def step_source(node, start, stop, when, vdd, ramp=REF_EDGE):
    """A logic level that moves from start to stop at a time, through the source resistance."""
    wave = f"pwl(0 {start * vdd:.4f} {when:.6e} {start * vdd:.4f} {when + ramp:.6e} {stop * vdd:.4f})"
    return f"V{node} {node}_source 0 {wave}\nR{node} {node}_source {node} {SOURCE_OHMS}\n"


def wires(*nets):
    """Wire load on nets that run between blocks, as every local net of a block carries."""
    return "".join(f"Cw_{net} {net} 0 {{cwire}}\n" for net in nets)


def ports(block):
    """The ports of a block, in order, from the cells that signoff passes in."""
    text = spice.corner()["netlist"].read_text()
    match = re.search(rf"(?mi)^\.subckt\s+{block}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise spice.SimulationError(f"the cells hold no subcircuit {block}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def instance(name, block, supply="vdd", **nets):
    """An instance line with its nets matched to the block's ports by name.

    Buses go as prefixes (band="band" gives band7 .. band0 the nets band7 .. band0), vdd
    goes to supply and vss to ground. A port left unmatched raises, so a block that gains a
    port cannot run with it floating.
    """
    wired = []
    for port in ports(block):
        stem = port.rstrip("0123456789")
        if port == "vdd":
            wired.append(supply)
        elif port == "vss":
            wired.append("0")
        elif port in nets:
            wired.append(nets[port])
        elif stem != port and stem in nets:
            wired.append(nets[stem] + port[len(stem):])
        else:
            raise spice.SimulationError(f"port {port} of {block} has no net in this bench")
    return f"X{name} {' '.join(wired)} {block}\n"


def read_edges(waves, name, vdd, edge="rise"):
    return measure.crossings(waves["time"], waves[name], vdd / 2, edge, 0.1 * vdd)


# ---------------------------------------------------------------- shared netlist parts
def bias_block(vdd_node="vdd"):
    """Bias with the corrector's input diode on its own output, which has no block here."""
    return f"""
{block("bias", vdd_node)}Ndcc_diode ibias_dcc ibias_dcc {vdd_node} {vdd_node} pmos_rvt nfin=4 l=20n
{wires("ibias_cp", "ibias_vtoi", "ibias_dcc")}"""


def fine_ring_load():
    """The fine ring's six starving devices, with drains on their sources, as the V-to-I's load."""
    lines = [f"Nload_p{k} vdd pfine vdd vdd pmos_slvt nfin=56 l=20n\n"
             f"Nload_n{k} 0   nfine 0   0   nmos_slvt nfin=56 l=20n" for k in range(3)]
    return "\n".join(lines) + "\n"


# nets of each block's ports in every deck here
NETS = {
    "pfd":     {"ref": "ref", "fb": "fb", "en": "en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"},
    "pump":    {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "en", "icp": "icp",
                "ibias": "ibias_cp", "vctrl": "vctrl"},
    "filter":  {"vctrl": "vctrl", "c1": "c1", "vset": "vset", "preset": "preset"},
    "vset":    {"code": "code", "en": "en", "vset": "vset"},
    "vcomp":   {"clk": "ref", "swap": "swap", "vctrl": "c1", "vset": "vset", "above": "above"},
    "vtoi":    {"vctrl": "vctrl", "en": "en", "ibias": "ibias_vtoi", "pfine": "pfine", "nfine": "nfine"},
    "dco":     {"band": "band", "pfine": "pfine", "nfine": "nfine", "en": "dco_en", "tap_div": "tap_div",
                "tap_buf": "tap_buf"},
    "divider": {"clk": "tap_div", "mod": "mod", "rstb": "rstb", "fb": "fb"},
    "bias":    {"en": "en", "ibias_cp": "ibias_cp", "ibias_vtoi": "ibias_vtoi", "ibias_dcc": "ibias_dcc"},
    "buffer":  {"in": "tap_buf", "en": "en", "vskew": "vskew", "out": "out", "outb": "outb"},
    "dcc":     {"out": "out", "outb": "outb", "en": "dcc_en", "ibias": "ibias_dcc", "vskew": "vskew"},
}


def block(name, supply="vdd"):
    return instance(name, name, supply, **NETS[name])


# ---------------------------------------------------------------- settling run
# 800 ns to the frequency step, inside the 1 us of the relock row. The filter's zero at
# 0.70 MHz leaves a slow tail of about 230 ns; at 125 cycles the tt run still moved 1.8 ps
# between its last two decades, close to FLAT, and read 8.0 ps against the 10 ps of the
# lock row.
SETTLE_CYCLES = 200
START_LAG     = 110e-12          # fb behind ref at the first reference edge
LEAST_START   = 100e-12
FLAT          = 2e-12            # largest change of the mean error between the last two decades
PRESET_END    = 0.5e-9
SETTLE_STEP   = "100p"

# The reference steps up by 1.5 MHz on the edge after the last settling cycle, 24 MHz at
# the output or 0.10 to 0.14 of the fine range. C1 then climbs 23 to 37 mV (the most at
# ss_hot) and overshoots by a tenth of that, which keeps it about 20 mV inside the top of
# the tracking window (about 50 mV above mid-window) and vctrl inside the element's fit.
# 2 MHz took C1 to within 6 mV of the window's top at ss_hot. The error peaks at 210 to
# 390 ps and decays through the filter's zero, slowest at ss_hot, where 320 cycles bring
# the change between the last two decades to about 0.7 ps.
FREQUENCY_STEP   = 1.5e6
FREQUENCY_CYCLES = 320
STEP_CYCLE       = SETTLE_CYCLES - 1     # the last cycle at the old period
RUN_CYCLES       = SETTLE_CYCLES + FREQUENCY_CYCLES


def settle_deck(character, corner, edges, stop):
    vdd = corner["vdd"]
    card = element.lines("loop", ("pfine", "nfine", "fb", "vdd", "0"), N, latency=2, fref=REFERENCE,
                         tdiv=character["tdiv"], trise=character["fb_ramp"],
                         cpfine=corner["cwire"], cnfine=corner["cwire"], **character["fit"])
    return f"""
{OPTIONS}

* ---------------------------------------------------------------- supply and codes
Vdd vdd 0 {{vdd}}
{level("en", vdd)}{bits("icp", CODE, 4, vdd)}{bits("code", character["settle_code"], VSET_BITS, vdd)}
{step_source("preset", 1, 0, PRESET_END, vdd)}
* ---------------------------------------------------------------- reference
Vref ref_source 0 {pulse_train(edges, PERIOD / 2, vdd)}
Rref ref_source ref {SOURCE_OHMS}

* ---------------------------------------------------------------- blocks on transistors
{bias_block()}
{block("pfd")}{block("pump")}{block("filter")}{block("vset")}{block("vtoi")}{fine_ring_load()}
{wires("ref", "fb", "en", "up", "upb", "dn", "dnb", "vctrl", "vset", "preset")}
* ---------------------------------------------------------------- oscillator and divider, behavioural
{card}
.control
save v(ref) v(fb) v(vctrl) v(nfine)
tran 1p {stop:.6e} 0 {SETTLE_STEP}
wrdata settle.txt v(ref) v(fb) v(vctrl) v(nfine)
echo beatbench_end
.endc
"""


def settle_start(character):
    """Time of the first reference edge: START_LAG ahead of the element's first fb edge."""
    return 0.5 * N / character["f_preset"] + character["tdiv"] - START_LAG


def settle(corner, character):
    """The loop with the phase element in place of oscillator and divider, from a preset start,
    then a step of the reference frequency."""
    folder = corner["dir"] / "settle"
    element.build(folder)
    edges = loop.stepped_edges(settle_start(character), PERIOD, RUN_CYCLES, STEP_CYCLE, FREQUENCY_STEP)
    stop = edges[-1] + 0.75 * PERIOD
    spice.run("settle", settle_deck(character, corner, edges, stop), folder=folder,
              extra_includes=[element.SUBCIRCUIT])
    waves = spice.read_wrdata(folder / "settle.txt", ["ref", "fb", "vctrl", "nfine"], stop=stop)

    vdd = corner["vdd"]
    reference, feedback = read_edges(waves, "ref", vdd), read_edges(waves, "fb", vdd)
    if reference.size != edges.size:
        raise measure.MeasureError(f"{reference.size} reference edges at the detector, {edges.size} sent")
    errors = loop.cycle_errors(reference, feedback)
    vctrl = np.interp(reference, waves["time"], waves["vctrl"])
    span = (float(np.min(waves["vctrl"])), float(np.max(waves["vctrl"])))
    with open(folder / "settle_cycles.csv", "w") as table:
        table.write("cycle,ref_ns,error_ps,vctrl_v\n")
        for cycle, (when, error, volts) in enumerate(zip(reference, errors, vctrl)):
            table.write(f"{cycle},{when * 1e9:.6f},{error * 1e12:.4f},{volts:.6f}\n")

    # Lock, drift and offset are read over the cycles ahead of the frequency step, as they
    # were before the run had one, so the lock rows keep their meaning. The static offset
    # is the mean error over the last ten of them, with the filter's slow tail still in it,
    # up to 0.5 ps a decade.
    phase = errors[:SETTLE_CYCLES]
    return {"errors": errors, "start": errors[0], "lock": loop.lock_error(phase),
            "drift": loop.drift(phase), "span": span, "offset": loop.settled_error(phase),
            "step_drift": loop.drift(errors), "step_lock": loop.lock_error(errors),
            "step_vctrl": float(np.mean(vctrl[-10:]) - np.mean(vctrl[SETTLE_CYCLES - 10:SETTLE_CYCLES]))}


# ---------------------------------------------------------------- model run
# Codes the bench adds to the band table when it has not measured them, so that the model's
# per-bit fit has every bit. The response case runs on one band and reads no other.
BIT_BANDS   = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
MODEL_FILE  = "model_params.txt"
MODEL_CSV   = "model_response.csv"
FMAX_MARGIN = 1.05

ASSUMED = {
    "preset_vctrl_ohm": "1 kOhm, assumed: the case starts vctrl and c1 on vset, so the preset carries no current",
    "preset_c1_ohm": "1 kOhm, assumed, as for vctrl",
    "vcomp_offset_v": "0, assumed: the settling run has no comparator and the case never fires it",
    "vcomp_sigma_v": "0, assumed, as for the offset",
    "vcomp_kick_c": "0, assumed, as for the offset",
    "drift_supply_hz_per_v": "0, assumed: the case holds supply and temperature",
    "drift_temp_hz_per_c": "0, assumed, as for the supply",
    "osc_start_s": "0, assumed: the case starts the ring running at t = 0",
    "divider_fmax_hz": "assumed 5 % above the fastest band measured; the case drops no edges",
}


def model_parameters(corner, character):
    """The model's parameter file as values, notes and header, from what this bench measured."""
    vctrl, hertz = character["element_curve"]
    lock_band = character["band"]
    bands = dict(character["bands"])
    bands[lock_band] = float(np.interp(oscillator.MIDDLE, vctrl, hertz))
    codes = sorted(bands)
    slope, offset = np.polyfit(codes, [bands[code] for code in codes], 1)
    guessed = [code for code in BIT_BANDS if code not in bands]
    for code in guessed:
        bands[code] = float(offset + slope * code)
    pump = character["pump"]
    at_lock = int(np.argmin(np.abs(pump["vctrl"] - character["locked"])))
    values = {
        "corner": corner["name"], "vdd_v": corner["vdd"], "temp_c": corner["temp"], "wire_f": corner["cwire"],
        "fref_hz": REFERENCE,
        "r1_ohm": R1 * corner["rscale"], "c1_f": C1 * corner["cscale"], "c2_f": C2 * corner["cscale"],
        "leak_a": float(pump["idle"][at_lock]), "preset_vctrl_ohm": 1e3, "preset_c1_ohm": 1e3,
        "vset": sorted((code, float(volts)) for code, volts in character["dac"].items()),
        "vcomp_offset_v": 0.0, "vcomp_sigma_v": 0.0, "vcomp_kick_c": 0.0,
        "vtoi_pole_hz": character["pole"], "vctrl_mid_v": oscillator.MIDDLE,
        "band": sorted(bands.items()),
        "fine": [(lock_band, float(volts), float(hz)) for volts, hz in zip(vctrl, hertz)],
        "drift_supply_hz_per_v": 0.0, "drift_temp_hz_per_c": 0.0, "osc_start_s": 0.0,
        "divider_delay_s": character["tdiv"], "divider_start_cycles": character["divider_start"],
        "divider_fmax_hz": FMAX_MARGIN * max(character["bands"].values()),
        "pfd_reset_s": character["pfd_reset"], "pfd_offset_s": -character["pfd_offset"],
        "pump": [(CODE, float(volts), float(up), float(down))
                 for volts, up, down in zip(pump["vctrl"], pump["up"], pump["down"])],
    }
    notes = {
        "r1_ohm": "drawn value times the corner's rscale", "c1_f": "drawn value times the corner's cscale",
        "c2_f": "drawn value times the corner's cscale",
        "leak_a": f"measured, the idle pump into vctrl at {pump['vctrl'][at_lock]:.4f} V",
        "vset": "measured, every DAC code this bench read",
        "vtoi_pole_hz": "measured at lock, lower of pfine and nfine",
        "band": f"measured at vctrl {oscillator.MIDDLE} V, band {lock_band} from the element's fit"
                + (f"\nassumed on the line through the measured bands: {', '.join(map(str, guessed))}"
                   if guessed else ""),
        "fine": "the element's curve: its fit through nfine against vctrl from the V-to-I's DC sweep",
        "divider_delay_s": "measured at 4.0 GHz, N = 16", "divider_start_cycles": "measured",
        "pfd_reset_s": "measured", "pfd_offset_s": "measured, the up less dn width at zero error as a delay of fb",
        "pump": f"measured at code {CODE}, vctrl held",
        **{name: "assumed, see the header" for name in ASSUMED},
    }
    header = ["Written by the loop bench from its runs at this corner, for the response case.",
              "Assumed, not simulated:", *(f"  {name}: {text}" for name, text in ASSUMED.items()),
              "Left out, since the response case visits neither: pump_headroom_v and the noise tables."]
    return values, notes, header


def model_response(corner, character, settled, model=params.MODEL):
    """The model's response case on this bench's parameter file, with the settling run's
    stimulus, as (errors, vctrl) at each reference cycle.

    The start lag is the settling run's first error at the detector, which is START_LAG
    less the reference's delay through its source resistance, so both runs start from the
    same phase step.
    """
    folder = corner["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    values, notes, header = model_parameters(corner, character)
    path = params.write(folder / MODEL_FILE, values, notes, f"{MODEL_FILE}   loop model parameters at "
                        f"{corner['name']}", header)
    table = folder / MODEL_CSV
    table.unlink(missing_ok=True)
    options = {"ratio": N, "band": character["band"], "icp": CODE, "vset_code": character["settle_code"],
               "preset_end_s": PRESET_END, "lag_s": settled["start"], "cycles": RUN_CYCLES,
               "step_cycle": STEP_CYCLE, "step_hz": FREQUENCY_STEP, "out": table}
    params.run_case(path, "response", [f"{name}={value}" for name, value in options.items()], model=model)
    return loop.read_response(table, RUN_CYCLES)


def compare_with_model(corner, character, settled, model=params.MODEL):
    """Run the model on the settling run's stimulus and print how far it lies from the run."""
    errors, vctrl = model_response(corner, character, settled, model)
    phase, frequency = agreement(settled["errors"], errors)
    before, after = slice(SETTLE_CYCLES - 10, SETTLE_CYCLES), slice(-10, None)
    spice.figure("model_lock_error_ps", loop.lock_error(errors[:SETTLE_CYCLES]) * 1e12)
    spice.figure("model_offset_ps", loop.settled_error(errors[:SETTLE_CYCLES]) * 1e12)
    spice.figure("model_step_peak_error_ps", measure.worst(errors[SETTLE_CYCLES:]) * 1e12)
    spice.figure("model_step_vctrl_mv", (np.mean(vctrl[after]) - np.mean(vctrl[before])) * 1e3)
    spice.figure("phase_step_error_pct", phase)
    spice.figure("freq_step_error_pct", frequency)


def agreement(transistors, model):
    """phase_step_error_pct and freq_step_error_pct (see loop.step_error_pct) of the model's
    errors against the settling run's, both over RUN_CYCLES cycles."""
    if len(model) != len(transistors):
        raise measure.MeasureError(f"the model gives {len(model)} cycles and the settling run {len(transistors)}")
    baseline = loop.settled_error(transistors[:SETTLE_CYCLES])
    phase = loop.step_error_pct(model[:SETTLE_CYCLES], transistors[:SETTLE_CYCLES], baseline)
    frequency = loop.step_error_pct(model[SETTLE_CYCLES:], transistors[SETTLE_CYCLES:], baseline)
    return phase, frequency


# ---------------------------------------------------------------- characterisation
BAND_PROBES    = (112, 160, 208)
BAND_ROUNDS    = 4
# The fits start at the window's bottom. At ff_cold the V-to-I nears cut-off below 0.20 V,
# and a point at 0.15 V bent the cubic by 2.8 MHz inside the window. The settling run
# must keep vctrl on the fitted span.
FINE_VCTRL     = (0.20, 0.2625, 0.325, 0.3875, 0.45, 0.50)
FIT_LIMIT      = 1e6
DIVIDER_WORDS  = [16] * 5
DIVIDER_FROM   = 2
VSET_BITS      = 8
VSET_COARSE    = (0, 32, 64, 96, 128, 160, 192, 224, 255)
LOCK_SWEEP_STEP  = 0.005


def band_table(name, codes, folder):
    return oscillator.band_table(name, codes, oscillator.MIDDLE, folder)


def search_band(folder):
    """The band nearest 4.0 GHz at vctrl mid-window: a coarse run, then runs around each new guess."""
    table = band_table("band_coarse", BAND_PROBES, folder)
    for round_number in range(BAND_ROUNDS):
        codes = sorted(table)
        band = min(codes, key=lambda code: (abs(table[code].frequency - TARGET), code))
        bracketed = any(table[code].frequency <= TARGET for code in codes) and \
            any(table[code].frequency >= TARGET for code in codes)
        if {max(band - 1, 0), min(band + 1, 255)} <= set(codes) and bracketed:
            return band, table

        # the next guess from the two measured codes nearest the target, in frequency
        near = sorted(codes, key=lambda code: abs(table[code].frequency - TARGET))[:2]
        slope = (table[near[1]].frequency - table[near[0]].frequency) / (near[1] - near[0])
        if not np.isfinite(slope) or slope <= 0:
            raise measure.MeasureError("the band table does not rise with the code")
        guess = int(np.clip(round(near[0] + (TARGET - table[near[0]].frequency) / slope), 0, 255))
        wanted = sorted({int(np.clip(guess + offset, 0, 255)) for offset in (-1, 0, 1)} - set(codes))
        if not wanted:
            wanted = sorted({max(band - 1, 0), min(band + 1, 255)} - set(codes))
        if not wanted:
            raise measure.MeasureError(f"{TARGET / 1e9:.3f} GHz lies outside the bands")
        table.update(band_table(f"band_{round_number}", wanted, folder))
    raise measure.MeasureError(f"no band brackets {TARGET / 1e9:.3f} GHz after {BAND_ROUNDS} rounds")


def divider_timing(folder, vdd):
    """Clock-to-fb delay at 4.0 GHz, N = 16, the 20 to 80 % rise of fb into the detector, and
    the clock edges counted from the reset's release to the first count."""
    program = divider.compile_sequencer(folder)
    body, stop = divider.source_deck("divider", program, vdd, TARGET, DIVIDER_WORDS)
    clock, fb, wave = divider.run_case("divider", folder / "divider", body, stop, DIVIDER_WORDS, vdd)
    settled = fb[DIVIDER_FROM:len(DIVIDER_WORDS) + 1]
    errors, _ = loop.count_errors(clock, settled, N)
    if errors:
        raise measure.MeasureError(f"the divider miscounts {errors} periods at 4.0 GHz")
    rise = timing.transition_times(wave["time"], wave["fb"], 0.0, vdd, "rise", after=settled[0] - 0.1e-9)
    start = divider.start_cycles(clock, fb, divider.RESET_RELEASE + divider.MOD_EDGE / 2, DIVIDER_WORDS[0])
    return divider.clock_to_fb(clock, settled), float(np.median(rise)), start


def pump_table(folder, vdd, vctrls):
    """Up, down and idle current of the pump at code 8 into vctrl held at each voltage, as
    arrays over vctrls. Idle is what the pump leaks into vctrl with both switches off."""
    states = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "idle": (0, 1, 0, 1)}
    steps = []
    for index, vctrl in enumerate(vctrls):
        steps.append(f"alter Vctrl dc={vctrl:.5f}")
        for name, switches in states.items():
            for node, value in zip(("up", "upb", "dn", "dnb"), switches):
                steps.append(f"alter V{node} dc={value * vdd:.4f}")
            steps += ["op", f"let {name}_{index} = i(Vctrl)", f"print {name}_{index}"]
    body = f"""
{OPTIONS}
Vdd vdd 0 {{vdd}}
{level("en", vdd)}{bits("icp", CODE, 4, vdd)}{"".join(level(node, 0.0) for node in ("up", "upb", "dn", "dnb"))}
{bias_block()}
Nvtoi_diode ibias_vtoi ibias_vtoi vdd vdd pmos_rvt nfin=4 l=20n
{block("pump")}Vctrl vctrl 0 {vctrls[0]:.5f}
.control
{chr(10).join(steps)}
echo beatbench_end
.endc
"""
    log = spice.run("pump_current", body, folder=folder)
    found = spice.measures(log, [f"{name}_{index}" for index in range(len(vctrls)) for name in states])
    table = {name: np.array([found[f"{name}_{index}"] for index in range(len(vctrls))]) for name in states}
    table["down"] = -table["down"]
    if np.any(table["up"] <= 0) or np.any(table["down"] <= 0):
        raise measure.MeasureError("the pump's up and down currents are not all positive")
    return {"vctrl": np.asarray(vctrls, float), **table}


def vtoi_pole(folder, vdd, vctrl):
    """Lower -3 dB frequency from vctrl to pfine and nfine, with the fine ring's starving devices as load."""
    body = f"""
{OPTIONS}
Vdd vdd 0 {{vdd}}
{level("en", vdd)}
{bias_block()}
Vctrl vctrl 0 dc {vctrl:.5f} ac 1
{block("vtoi")}{fine_ring_load()}
.control
ac dec 50 1e5 1e11
let pfine_gain = v(pfine) / v(vctrl)
let nfine_gain = v(nfine) / v(vctrl)
wrdata vtoi_ac.txt pfine_gain nfine_gain
echo beatbench_end
.endc
"""
    spice.run("vtoi_ac", body, folder=folder)
    response = bandwidth.read_ac(folder / "vtoi_ac.txt", ["pfine", "nfine"])
    corners = {name: bandwidth.corner_frequency(response["frequency"], response[name]) for name in ("pfine", "nfine")}
    return bandwidth.lowest(corners)[1]


def element_lock(folder, vdd, fit):
    """vctrl at which the element reaches 4.0 GHz through the V-to-I as the settling run loads it,
    with nfine against vctrl from a DC sweep. Returns that vctrl and the sweep."""
    body = f"""
{OPTIONS}
Vdd vdd 0 {{vdd}}
{level("en", vdd)}
{bias_block()}
Vctrl vctrl 0 {oscillator.MIDDLE}
{block("vtoi")}{fine_ring_load()}
.control
dc Vctrl {FINE_VCTRL[0]} {FINE_VCTRL[-1]} {LOCK_SWEEP_STEP}
wrdata vtoi_dc.txt v(nfine)
echo beatbench_end
.endc
"""
    spice.run("vtoi_dc", body, folder=folder)
    sweep = spice.read_wrdata(folder / "vtoi_dc.txt", ["nfine"])
    frequency = element.frequency(fit, sweep["nfine"])
    found = measure.crossings(sweep["time"], frequency, TARGET, "rise")
    if found.size != 1:
        raise measure.MeasureError(f"the element reaches 4.0 GHz {found.size} times over the vctrl sweep")
    return float(found[0]), sweep


def vset_outputs(folder, vdd, codes, name):
    """The DAC's output at each code, from its operating points."""
    steps = []
    for code in codes:
        steps += [f"alter Vcode{bit} dc={vdd * ((code >> bit) & 1):.4f}" for bit in range(VSET_BITS)]
        steps += ["op", f"let vset_{code} = v(vset)", f"print vset_{code}"]
    body = f"""
{OPTIONS}
Vdd vdd 0 {{vdd}}
{level("en", vdd)}{bits("code", 0, VSET_BITS, vdd)}
{block("vset")}{wires("vset")}
.control
{chr(10).join(steps)}
echo beatbench_end
.endc
"""
    log = spice.run(name, body, folder=folder)
    found = spice.measures(log, [f"vset_{code}" for code in codes])
    return {code: found[f"vset_{code}"] for code in codes}


def vset_code(folder, vdd, target, name="vset_codes"):
    """The DAC code whose output lies nearest target, its output and every output read on
    the way: a coarse pass over the codes, then the codes around the crossing."""
    top = 2 ** VSET_BITS - 1
    coarse = vset_outputs(folder, vdd, VSET_COARSE, f"{name}_coarse")
    volts = np.array([coarse[code] for code in VSET_COARSE])
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the DAC output does not rise with the code")
    guess = int(round(np.interp(target, volts, VSET_COARSE)))
    codes = [code for code in range(guess - 3, guess + 4) if 0 <= code <= top]
    found = vset_outputs(folder, vdd, codes, name)
    best = min(codes, key=lambda code: abs(found[code] - target))
    if best in (codes[0], codes[-1]) and best not in (0, top):
        raise measure.MeasureError(f"the DAC output nearest {target:.4f} V lies beyond the codes tried")
    return best, found[best], {**coarse, **found}


def characterise(corner):
    """Band, fine curve and element fit, gain, divider timing, pump currents, detector and preset code."""
    vdd, folder = corner["vdd"], corner["dir"] / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    band, bands = search_band(folder)

    points = oscillator.fine_curve("fine_curve", band, FINE_VCTRL, folder)
    vctrl = np.array([point.vctrl for point in points])
    frequency = np.array([point.frequency for point in points])
    nfine = np.array([point.nfine for point in points])
    if np.any(np.diff(frequency) <= 0) or np.any(np.diff(nfine) <= 0):
        raise measure.MeasureError("the fine curve does not rise with vctrl")

    # the element takes nfine, the loop calculation takes vctrl
    fit, _ = element.fit_curve(nfine, frequency, nfine[FINE_VCTRL.index(oscillator.MIDDLE)])
    inside = (vctrl >= WINDOW[0] - 1e-9) & (vctrl <= WINDOW[1] + 1e-9)
    fit_error = float(np.max(np.abs(element.frequency(fit, nfine[inside]) - frequency[inside])))
    control, _ = element.fit_curve(vctrl, frequency, oscillator.MIDDLE)
    locked, kvco = loop.cubic_crossing(control, TARGET, FINE_VCTRL[0], FINE_VCTRL[-1])

    # the settling run presets to where the element locks, the transistor run to where the ring does
    element_locked, sweep = element_lock(folder, vdd, fit)
    settle_code, settle_preset, dac = vset_code(folder, vdd, element_locked, "vset_settle")
    code, preset, more = vset_code(folder, vdd, locked)
    dac.update(more)
    f_preset = element.frequency(fit, np.interp(settle_preset, sweep["time"], sweep["nfine"]))

    # the pump at the fit's points and at lock
    pump_vctrl = sorted({*FINE_VCTRL, round(locked, 4)})
    currents = pump_table(folder, vdd, pump_vctrl)
    at_lock = pump_vctrl.index(round(locked, 4))
    icp = 0.5 * (currents["up"][at_lock] + currents["down"][at_lock])

    # a linear ramp spends 60 % of its time between 20 and 80 %
    delay, rise, start = divider_timing(folder, vdd)
    _, reference, feedback, up, down = pfd.bench_run({**corner, "dir": folder}, pfd.ZERO_CYCLES)
    reset, offset = pfd.zero_error(reference, feedback, up, down, pfd.ZERO_CYCLES)
    return {"band": band, "bands": {code: point.frequency for code, point in bands.items()}, "points": points,
            "fit": fit, "fit_error": fit_error, "control": control, "locked": locked, "kvco": kvco,
            "element_curve": (sweep["time"], element.frequency(fit, sweep["nfine"])),
            "tdiv": delay, "fb_ramp": rise / 0.6, "divider_start": start, "pfd_reset": reset, "pfd_offset": offset,
            "icp": icp, "pump": currents, "pole": vtoi_pole(folder, vdd, locked),
            "element_locked": element_locked, "settle_code": settle_code, "f_preset": float(f_preset),
            "vset_code": code, "vset": preset, "dac": dac}


# ---------------------------------------------------------------- transistor run
CYCLES        = 5                # each of the two runs
START_TIMES   = 4                # start error against the static offset
START_AIM     = 1e-12            # aimed beyond the least start error
START_WINDOW  = (10e-12, 30e-12)
WAKE          = 0.1e-9           # dco en rises
RELEASE       = 0.3e-9           # divider rstb rises
FINDER_STOP   = RELEASE + (N + 4) / TARGET    # the first fb edge comes about N + 2 clock periods after release
FINDER_REF    = FINDER_STOP - 0.3e-9          # one reference edge after the first fb edge
CLOCK_FROM    = 1.5e-9           # the ring's period has settled after wake
MARK          = -300e-12         # quiet point ahead of each reference edge and each falling edge
TRANSISTOR_STEP = "2.5p"         # at 5 ps Newton stalls on the ring now and then
FILTER_NODE   = "c1"
MASH_VVP      = "loop_mash.vvp"
BLOCKS = ("pfd", "pump", "filter", "vset", "vcomp", "vtoi", "dco", "divider", "bias", "buffer", "dcc")
WAVES  = ("ref", "fb", "clock", "up", "dn", "vctrl", "c1", *BLOCKS)


def build_mash(folder):
    """Compile the modulator and its integer-mode wrapper for d_cosim into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = (ROOT / "benches" / "loop" / "loop_mash.sv", ROOT / "rtl" / "mash.sv")
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_mash", "-o", str(folder / MASH_VVP),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0 or not (folder / MASH_VVP).is_file():
        raise spice.SimulationError(f"iverilog exit {done.returncode}: {(done.stderr or done.stdout).strip()}")


def mash_cosim(vdd):
    """The modulator from its co-simulation in integer mode, N = 16, clocked by fb and reset with the divider."""
    sources = " ".join(f"mod{bit}_source" for bit in range(4, -1, -1))
    words = " ".join(f"word{bit}" for bit in range(4, -1, -1))
    resistors = "".join(f"Rmod{bit} mod{bit}_source mod{bit} {SOURCE_OHMS}\n" for bit in range(4, -1, -1))
    return f"""
Apins  [rstb fb] [rstb_digital fb_digital] loop_pins
Amash  [rstb_digital fb_digital] [{words}] loop_mash
Amod   [{words}] [{sources}] loop_mod
.model loop_pins adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12
.model loop_mash d_cosim simulation="ivlng" delay=1p sim_args=["{MASH_VVP}" "+n_int={N}"]
.model loop_mod  dac_bridge out_low=0 out_high={vdd:.4f} t_rise={REF_EDGE:g} t_fall={REF_EDGE:g}
{resistors}"""


def transistor_deck(name, character, corner, edges, stop, nodesets=None):
    """The whole loop on transistors. Without nodesets the deck only solves its operating point,
    with the buffer's input on a source at the stopped ring's tap level, and writes it.

    The corrector's en rises with the ring's, because a corrector running from the start
    integrates the stopped ring's static out. Its switches close about 5 ns later, once
    its sense nodes follow out and outb, and vskew holds vdd/2 until then, the settled
    value for a tap duty near 50 %. With en high from the start and its delay node and
    sense nodes given by .ic, the operating point failed.
    """
    vdd = corner["vdd"]
    supplies = "".join(f"Vdd_{block_name} vdd_{block_name} 0 {{vdd}}\n" for block_name in BLOCKS)
    reference = f"pwl(0 0 {stop:.6e} 0)" if edges is None else pulse_train(edges, PERIOD / 2, vdd)
    probes = " ".join(["v(ref) v(fb) v(tap_div) v(up) v(dn) v(vctrl)", f"v({FILTER_NODE})",
                       *(f"i(Vdd_{block_name})" for block_name in BLOCKS)])
    blocks = "".join(block(block_name, f"vdd_{block_name}") for block_name in BLOCKS if block_name != "buffer")
    if nodesets is None:
        blocks += level("buffer_guide", vdd) + instance("buffer", "buffer", "vdd_buffer",
                                                        **{**NETS["buffer"], "in": "buffer_guide"})
        control = f"set filetype=ascii\nop\nwrite {name}.raw all"
    else:
        blocks += block("buffer", "vdd_buffer") + nodesets
        control = f"save {probes}\nset xtrtol={XTRTOL}\ntran 1p {stop:.6e} 0 {TRANSISTOR_STEP}\nwrdata {name}.txt {probes}"
    return f"""
{OPTIONS}

* ---------------------------------------------------------------- supplies, one a block
Vdd vdd 0 {{vdd}}
{supplies}
* ---------------------------------------------------------------- codes and controls
{level("en", vdd)}{step_source("preset", 1, 0, PRESET_END, vdd)}
{bits("band", character["band"], 8, vdd)}{bits("icp", CODE, 4, vdd)}{bits("code", character["vset_code"], VSET_BITS, vdd)}{level("swap", 0.0)}
{step_source("dco_en", 0, 1, WAKE, vdd)}{step_source("dcc_en", 0, 1, WAKE, vdd)}{step_source("rstb", 0, 1, RELEASE, vdd)}
Vref ref_source 0 {reference}
Rref ref_source ref {SOURCE_OHMS}

* ---------------------------------------------------------------- blocks
{blocks}{"" if nodesets is None else f".ic v(vskew)={vdd / 2:.4f}"}
* ---------------------------------------------------------------- next stages outside the loop
* clock tree and a logic flop's input on the comparator
Cout   out  0 20f
Nabove_p above_b above vdd vdd pmos_rvt nfin=2 l=20n
Nabove_n above_b above 0   0   nmos_rvt nfin=2 l=20n
{wires("ref", "fb", "en", "up", "upb", "dn", "dnb", "vctrl", "vset", "preset", "dco_en", "dcc_en", "rstb", "vskew",
       "pfine", "nfine", "tap_div", "tap_buf", "above", "above_b", "swap", "ibias_cp", "ibias_vtoi", "ibias_dcc",
       "out", "outb", *(f"mod{bit}" for bit in range(5)))}
* ---------------------------------------------------------------- modulator
{mash_cosim(vdd)}
.control
{control}
echo beatbench_end
.endc
"""


def guided_nodesets(character, corner):
    """Nodesets for the transistor decks from an operating point solved with the buffer on a source.

    From zero the operating point does not converge with the buffer's latches behind the
    stopped ring's tap, and its nodes end in NaN. With the buffer's input on a source at
    the tap's stop level it converges, and its voltages guide the real decks there.
    """
    folder = corner["dir"] / "guide"
    build_mash(folder)
    spice.run("guide", transistor_deck("guide", character, corner, None, FINDER_STOP), folder=folder)
    voltages = loop.read_operating_point(folder / "guide.raw")
    voltages.pop("v(buffer_guide)", None)
    voltages.pop("v(buffer_guide_source)", None)
    voltages.pop("v(vskew)", None)
    cards = [f"{name}={volts:.6g}" for name, volts in voltages.items()]
    lines = [" ".join(cards[k:k + 8]) for k in range(0, len(cards), 8)]
    return ".nodeset " + "\n+ ".join(lines) + "\n"


def find_landing(character, corner, nodesets):
    """Where the first fb edge lands, how far the phase drifts per reference cycle at the
    preset, and the delay from the reference source to the detector's input.

    The run has one reference edge, after the first fb edge. Up to that fb edge the
    detector is idle and vctrl holds its preset, so the ring's period there gives the drift
    of the transistor runs before the loop corrects it.
    """
    vdd, folder = corner["vdd"], corner["dir"] / "finder"
    build_mash(folder)
    spice.run("finder", transistor_deck("finder", character, corner, [FINDER_REF], FINDER_STOP, nodesets),
              folder=folder)
    waves = spice.read_wrdata(folder / "finder.txt", WAVES, stop=FINDER_STOP)
    landed = read_edges(waves, "fb", vdd)
    landed = landed[landed > RELEASE]
    if landed.size == 0 or landed[0] > FINDER_REF - 0.1e-9:
        raise measure.MeasureError(f"no fb edge between the divider's release and {FINDER_REF * 1e9:.1f} ns")
    reference = read_edges(waves, "ref", vdd)
    if reference.size != 1:
        raise measure.MeasureError(f"{reference.size} reference edges at the detector in the finder, 1 sent")
    clock = read_edges(waves, "clock", vdd)
    drift = loop.cycle_drift(clock[(clock >= CLOCK_FROM) & (clock < landed[0])], N, PERIOD)
    return landed[0], drift, reference[0] - FINDER_REF


def transistor_run(folder, character, corner, nodesets, first_edge):
    """CYCLES reference cycles with every block on transistors, from a first reference edge."""
    vdd, cscale = corner["vdd"], corner["cscale"]
    edges = first_edge + PERIOD * np.arange(CYCLES + 1)
    stop = edges[-1] + 0.5e-9
    build_mash(folder)
    spice.run("transistor", transistor_deck("transistor", character, corner, edges, stop, nodesets), folder=folder)
    waves = spice.read_wrdata(folder / "transistor.txt", WAVES, stop=stop)
    reference = read_edges(waves, "ref", vdd)
    if reference.size != CYCLES + 1:
        raise measure.MeasureError(f"{reference.size} reference edges at the detector, {CYCLES + 1} sent")
    errors = loop.cycle_errors(reference, read_edges(waves, "fb", vdd))

    # The comparator on C1 is clocked by the reference and resets on its falling edge, which
    # leaves 2.0 fC on C1 the first time after the start and -0.08 fC each later time at
    # ff_cold. Neither is the pump's correction, so a cycle's charge is read over the high
    # half of the reference, from ahead of its rising edge to ahead of its falling edge.
    count_errors, counts = loop.count_errors(read_edges(waves, "clock", vdd), reference + errors, N)
    marks = np.column_stack((reference[:CYCLES] + MARK, reference[:CYCLES] + PERIOD / 2 + MARK)).ravel()
    charge = pump.filter_charge(waves["time"], waves["vctrl"], waves["c1"], C1 * cscale, C2 * cscale, marks)[::2]
    power = loop.block_power(waves["time"], {name: waves[name] for name in BLOCKS}, vdd,
                             reference[0], reference[CYCLES])
    with open(folder / "transistor_cycles.csv", "w") as table:
        table.write("cycle,ref_ns,error_ps,count,charge_fc\n")
        for cycle in range(CYCLES):
            table.write(f"{cycle},{reference[cycle] * 1e9:.6f},{errors[cycle] * 1e12:.4f},"
                        f"{counts[cycle]},{charge[cycle] * 1e15:.5f}\n")
    return {"errors": errors, "charge": charge, "count_errors": count_errors,
            "sign_errors": loop.sign_errors(errors[:CYCLES], charge), "clearance": loop.clearance(errors[:CYCLES]),
            "power": power}


def transistor(corner, character, offset):
    """Two runs with every block on transistors, started in lock, one with fb lagging and one
    with fb leading by several times the static offset.

    The runs use the loose reltol of the settling run, which moves the ring by about 0.15 %
    from its characterisation, and the phase drifts by 2 to 3 ps a cycle. The run that
    drifts towards zero starts farther out, so that no cycle of either run comes near the
    offset, where the detector's correction may take either sign.
    """
    nodesets = guided_nodesets(character, corner)
    landed, drift, delay = find_landing(character, corner, nodesets)
    lag, lead = loop.start_errors(offset, drift, START_TIMES, START_WINDOW[0], CYCLES)
    runs = {}
    for name, aim in (("lag", lag + START_AIM), ("lead", lead - START_AIM)):
        folder = corner["dir"] / f"transistor_{name}"
        runs[name] = transistor_run(folder, character, corner, nodesets, landed - aim - delay)
    return {"drift": drift, "least": max(START_TIMES * abs(offset), START_WINDOW[0]), "runs": runs}


# ---------------------------------------------------------------- main
def main():
    corner = spice.corner()
    params.require_model()
    problems = []

    start = cpu()
    character = characterise(corner)
    spice.figure("band", character["band"])
    spice.figure("kvco_mhz_v", character["kvco"] / 1e6)
    spice.figure("vctrl_lock_v", character["locked"])
    spice.figure("fit_error_mhz", character["fit_error"] / 1e6)
    spice.figure("divider_delay_ps", character["tdiv"] * 1e12)
    spice.figure("icp_ua", character["icp"] * 1e6)
    spice.figure("vtoi_pole_mhz", character["pole"] / 1e6)
    spice.figure("pfd_reset_ps", character["pfd_reset"] * 1e12)
    spice.figure("pfd_offset_ps", -character["pfd_offset"] * 1e12)
    spice.figure("vctrl_lock_element_v", character["element_locked"])
    spice.figure("vset_code_settle", character["settle_code"])
    spice.figure("vset_code", character["vset_code"])
    calculation = loopcalc.Loop(character["icp"], R1 * corner["rscale"], C1 * corner["cscale"],
                                C2 * corner["cscale"], character["kvco"], N, pole=character["pole"])
    spice.figure("bandwidth_mhz", calculation.bandwidth() / 1e6)
    spice.figure("pm_deg", calculation.phase_margin())
    spice.figure("time_characterise_s", cpu() - start)
    if character["fit_error"] > FIT_LIMIT:
        problems.append(f"the element misses the fine curve by {character['fit_error'] / 1e6:.2f} MHz")
    if not WINDOW[0] <= character["locked"] <= WINDOW[1]:
        problems.append(f"4.0 GHz needs vctrl {character['locked']:.3f} V, outside the window")

    start = cpu()
    settled = settle(corner, character)
    spice.figure("start_error_ps", settled["start"] * 1e12)
    spice.figure("lock_error_ps", settled["lock"] * 1e12)
    spice.figure("settle_drift_ps", settled["drift"] * 1e12)
    spice.figure("offset_ps", settled["offset"] * 1e12)
    spice.figure("settle_vctrl_min_v", settled["span"][0])
    spice.figure("settle_vctrl_max_v", settled["span"][1])
    spice.figure("step_vctrl_mv", settled["step_vctrl"] * 1e3)
    spice.figure("step_peak_error_ps", measure.worst(settled["errors"][SETTLE_CYCLES:]) * 1e12)
    spice.figure("step_lock_error_ps", settled["step_lock"] * 1e12)
    spice.figure("step_drift_ps", settled["step_drift"] * 1e12)
    spice.figure("time_settle_s", cpu() - start)
    if settled["start"] < LEAST_START:
        problems.append(f"the settling run starts {settled['start'] * 1e12:.1f} ps off, under 100 ps")
    if settled["span"][0] < FINE_VCTRL[0] or settled["span"][1] > FINE_VCTRL[-1]:
        problems.append(f"vctrl runs over {settled['span'][0]:.3f} to {settled['span'][1]:.3f} V in the settling run, "
                        f"beyond the element's fit over {FINE_VCTRL[0]:.2f} to {FINE_VCTRL[-1]:.2f} V")
    if abs(settled["drift"]) > FLAT:
        problems.append(f"the settling run still drifts {settled['drift'] * 1e12:.2f} ps before the frequency step")
    if abs(settled["step_drift"]) > FLAT:
        problems.append(f"the settling run still drifts {settled['step_drift'] * 1e12:.2f} ps at its end, "
                        "after the frequency step")

    start = cpu()
    compare_with_model(corner, character, settled)
    spice.figure("time_model_s", cpu() - start)

    start = cpu()
    run = transistor(corner, character, settled["offset"])
    runs = run["runs"]
    spice.figure("transistor_drift_ps", run["drift"] * 1e12)
    spice.figure("transistor_start_lag_ps", runs["lag"]["errors"][0] * 1e12)
    spice.figure("transistor_start_lead_ps", runs["lead"]["errors"][0] * 1e12)
    spice.figure("count_errors", sum(found["count_errors"] for found in runs.values()))
    spice.figure("sign_errors", sum(found["sign_errors"] for found in runs.values()))
    for name, watts in runs["lag"]["power"].items():
        spice.figure(f"power_{name}_mw", watts * 1e3)
    spice.figure("power_mw", sum(runs["lag"]["power"].values()) * 1e3)
    spice.figure("time_transistor_s", cpu() - start)

    # zero correction of the transistor runs, from the line through both
    zero = loop.zero_charge_error(np.concatenate([found["errors"][:CYCLES] for found in runs.values()]),
                                  np.concatenate([found["charge"] for found in runs.values()]))
    spice.figure("zero_charge_ps", zero * 1e12)
    spice.figure("transistor_clearance_ps", min(found["clearance"] for found in runs.values()) * 1e12)
    for name, side in (("lag", 1), ("lead", -1)):
        first = side * runs[name]["errors"][0]
        if not run["least"] <= first <= START_WINDOW[1]:
            problems.append(f"the {name} run starts {first * 1e12:.1f} ps off, outside "
                            f"{run['least'] * 1e12:.1f} to {START_WINDOW[1] * 1e12:.0f} ps")
        if runs[name]["clearance"] <= max(abs(settled["offset"]), abs(zero)):
            problems.append(f"the {name} run comes within {runs[name]['clearance'] * 1e12:.1f} ps of zero, inside "
                            f"the offset ({settled['offset'] * 1e12:.1f} ps settled, {zero * 1e12:.1f} ps zero charge)")

    for problem in problems:
        print(f"loop: {problem}", file=sys.stderr)
    return 1 if problems else 0


FAILURES = (spice.SimulationError, measure.MeasureError, element.ElementError, params.ParamsError, OSError)


def entry(body=main):
    """Run the bench and give its exit status. A failure prints no further figure, only
    cpu_min."""
    try:
        return body()
    except FAILURES as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())


if __name__ == "__main__":
    sys.exit(entry())

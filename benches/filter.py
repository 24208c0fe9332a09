#!/usr/bin/python3
# ----------------------------------------------------------------------------
# filter.py   filter, preset DAC and comparator bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, restore, spice  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------- conditions
CODES       = 64
BITS        = 6
SOURCE_OHMS = "2k"
PROBE       = 10e-6              # current pushed into vset for its output resistance
ROUT_CODES  = (0, 32, 63)
PATH_CODES  = (0, 9, 18, 27, 32, 36, 45, 54, 63)   # each row and column once, and mid-scale
WINDOW      = (0.20, 0.45)

# ---------------------------------------------------------------- preset runs
# Each case starts both filter nodes at a rail and presets them to the far end
# of the DAC span, which is further than any standby can leave them.
PRESET_CASES = (("low", 0.0, 63), ("high", "vdd", 0))
PRESET_RISE  = 5e-9
HOLD         = 400e-9
AFTER        = 60e-9
EDGE         = 20e-12
TOLERANCE    = 1e-3
LEVEL_HOLD   = 10e-9             # level taken before the release
INJECT_SPAN  = 50e-9
PRESET_STEPS = ("100p", "20p", "5p")

# ---------------------------------------------------------------- comparator runs
PERIOD      = 4e-9               # the 250 MHz reference
FIRST       = 1e-9
CLOCK_EDGE  = 30e-12
DECIDED     = 1.5e-9             # above is read this long after a rising edge
BEFORE_EDGE = 20e-12
KICK_AFTER  = 0.5e-9             # the step is read once the spike has passed
KICK_CODES  = (0, 32, 63)
KICK_SPLIT  = 5e-3               # vctrl above or below vset in the kickback run
KICK_CYCLES = 3
FAST_STEPS  = ("3p", "2p", "1p")
VCTRL_OHMS  = 100                # stiff source into the filter for the offset staircase

# The offset search runs at code 0, where the latch adds most to the input
# pair's offset. Three passes narrow a 24 mV bracket to 0.32 mV.
SEEDS         = tuple(range(1, 11))
OFFSET_CODE   = 0
FIRST_LEVELS  = [-12e-3, -4e-3, 4e-3, 12e-3]
REFINE_LEVELS = 4
PASSES        = 2


# Stacked nodes in the vset decoders float at ff_cold, and the operating points
# of the vset block and of the ten-comparator offset run fail there without a
# path to ground. 10 Gohm on every node moves a tap by less than 10 nV and C1 or
# C2 by under 1 uV in a run. The leakage runs go without it, since it would add
# 45 pA at vctrl.
SHUNT = ".options rshunt=1e10\n"


def supply(here):
    return f"Vdd vdd 0 {here['vdd']}\n"


def code_sources(code, vdd):
    lines = []
    for bit, value in zip(range(BITS - 1, -1, -1), restore.code_bits(code)):
        lines.append(f"Vcode{bit} code{bit}_source 0 {value * vdd}")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def set_code(code, vdd):
    return "".join(f"alter Vcode{bit} dc = {value * vdd}\n"
                   for bit, value in zip(range(BITS - 1, -1, -1), restore.code_bits(code)))


def dac_ports():
    return " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))


def run_with_steps(name, make_body, steps):
    """Run a transient at the first maximum step that ngspice completes.

    ASAP7 on ngspice can stall at a switching edge with 'timestep too small', and a
    smaller step gets through. Any other error is not retried.
    """
    for number, step in enumerate(steps):
        try:
            return spice.run(f"{name}_{number}", make_body(step)), step
        except spice.SimulationError as error:
            text = str(error).lower()
            if "timestep too small" not in text and "aborted" not in text and "before its end" not in text:
                raise
            print(f"note: {name} stalled at a {step} step, rerun smaller", file=sys.stderr, flush=True)
    raise spice.SimulationError(f"{name} stalled at every step in {steps}")


# ---------------------------------------------------------------- DAC
def dac_run(here):
    """Every tap from one operating point, and the output itself at the path codes.

    An operating point of the whole block costs about a second, so the output is
    taken only at codes that pass every row and every column switch, where it must
    equal its tap.
    """
    vdd = here["vdd"]
    control = ["op", *(f"echo tap {code} $&v(xdac.tap{code})" for code in range(CODES))]
    for code in PATH_CODES:
        control += [set_code(code, vdd), "op", f"echo dac {code} $&v(vset)"]
        if code in ROUT_CODES:
            control += [f"alter Iprobe dc = {PROBE}", "op", f"echo loaded {code} $&v(vset)", "alter Iprobe dc = 0"]
    control += ["alter Ven dc = 0", "op", "echo off 0 $&v(vset)"]
    body = (supply(here) + SHUNT + f"Ven en_source 0 {vdd}\nRen en_source en {SOURCE_OHMS}\n" + code_sources(0, vdd)
            + f"Xdac {dac_ports()} en vset vdd 0 vset\nIprobe 0 vset dc 0\n"
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    log = spice.run("dac", body)
    taps, plain, loaded, off = (restore.echoed(log, tag) for tag in ("tap", "dac", "loaded", "off"))
    if len(taps) != CODES or len(plain) != len(PATH_CODES) or len(loaded) != len(ROUT_CODES) or len(off) != 1:
        raise MeasureError("the DAC run did not report every tap and code")
    volts = np.array([taps[str(code)] for code in range(CODES)])
    path = max(abs(plain[str(code)] - volts[code]) for code in PATH_CODES)
    rout = {code: (loaded[str(code)] - plain[str(code)]) / PROBE for code in ROUT_CODES}
    return volts, path, rout, off["0"]


# ---------------------------------------------------------------- leakage
def leak_run(here, with_comparator, dac, rout, off):
    """Current out of vctrl into the filter with preset low, for each case.

    vset is the DAC's own output from the DAC run (off, or at the far code) through
    its output resistance, so no decoder has to settle in this operating point.
    """
    vdd = here["vdd"]
    cases = (("off_low", off, WINDOW[0]), ("off_high", off, WINDOW[1]),
             ("on_low", dac[CODES - 1], WINDOW[0]), ("on_high", dac[0], WINDOW[1]))
    control = []
    for name, held, level in cases:
        control += [f"alter Vset dc = {held}", f"alter Vctrl dc = {level}", "op",
                    "let leak = -i(Vctrl)", f"echo leak {name} $&leak"]
    comparator = ("Vclk clk_source 0 0\nRclk clk_source clk " + SOURCE_OHMS + "\n"
                  "Xcomp_0 clk vctrl vset above vdd 0 vcomp\nNload_p load above vdd vdd pmos_rvt nfin=2 l=20n\n"
                  "Nload_n load above 0 0 nmos_rvt nfin=2 l=20n\n" + holds(here, 1) + ".options noopiter\n") if with_comparator else ""
    body = (supply(here) + f"Vset vset_source 0 {off}\nRset vset_source vset {max(rout.values())}\nCset vset 0 {{1.51p*cscale}}\n"
            + f"Vpreset preset_source 0 0\nRpreset preset_source preset {SOURCE_OHMS}\n"
            + f"Vctrl vctrl 0 {WINDOW[0]}\nXfilter vctrl vset preset vdd 0 filter\n" + comparator
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    log = spice.run("leak_comparator" if with_comparator else "leak", body)
    found = restore.echoed(log, "leak")
    if len(found) != len(cases):
        raise MeasureError("the leakage run did not report every case")
    return found


# ---------------------------------------------------------------- preset
def preset_run(here, case):
    name, start, code = case
    vdd = here["vdd"]
    start = vdd if start == "vdd" else start
    release = PRESET_RISE + HOLD
    stop = release + AFTER

    def body(step):
        return (supply(here) + f"Ven en_source 0 {vdd}\nRen en_source en {SOURCE_OHMS}\n" + code_sources(code, vdd)
                + f"Xdac {dac_ports()} en vset vdd 0 vset\n" + SHUNT
                + f"Vpreset preset_source 0 pwl(0 0 {PRESET_RISE} 0 {PRESET_RISE + EDGE} {vdd} {release} {vdd} {release + EDGE} 0)\n"
                + f"Rpreset preset_source preset {SOURCE_OHMS}\nXfilter vctrl vset preset vdd 0 filter\n"
                + f".ic v(vctrl)={start} v(xfilter.c1node)={start}\n.options method=trap\n.control\n"
                + f"tran 10p {stop} 0 {step}\nwrdata preset_{name}.txt v(vctrl) v(xfilter.c1node) v(vset) v(preset)\n"
                + "echo beatbench_end\n.endc\n")

    run_with_steps(f"preset_{name}", body, PRESET_STEPS)
    wave = spice.read_wrdata(here["dir"] / f"preset_{name}.txt", ["vctrl", "c1node", "vset", "preset"], stop=stop)
    time = wave["time"]
    rises = measure.crossings(time, wave["preset"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["preset"], vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"preset_{name}: preset did not switch once each way")
    held = (time >= falls[0] - LEVEL_HOLD) & (time <= falls[0])
    target = float(np.mean(wave["vset"][held]))
    inside = time <= falls[0]
    settle = max(restore.settling_time(time[inside], wave[node][inside], target, TOLERANCE, rises[0])
                 for node in ("c1node", "vctrl"))
    step = restore.release_step(time, wave["vctrl"], falls[0], LEVEL_HOLD, INJECT_SPAN)
    return settle, step


# ---------------------------------------------------------------- comparator
def clock_source(here, cycles):
    """The reference clock through two kit inverters, shared by the comparators of a run."""
    vdd = here["vdd"]
    return (f"Vclk clk_source 0 pulse(0 {vdd} {FIRST} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE} {PERIOD} {cycles})\n"
            "Nclk1p clkb clk_source vdd vdd pmos_rvt nfin=8 l=20n\nNclk1n clkb clk_source 0 0 nmos_rvt nfin=4 l=20n\n"
            "Nclk2p clk clkb vdd vdd pmos_rvt nfin=32 l=20n\nNclk2n clk clkb 0 0 nmos_rvt nfin=16 l=20n\n"
            "Cclk1 clkb 0 {cwire}\nCclk2 clk 0 {cwire}\n")


def comparator(here, index, comparator_name, vset_volts, vset_ohms):
    """One comparator on the shared clock, with its filter on vctrl, the vset equivalent and a logic load."""
    return (f"Vset_{index} vset_source_{index} 0 {vset_volts}\nRset_{index} vset_source_{index} vset_{index} {vset_ohms}\n"
            f"Cset_{index} vset_{index} 0 {{1.51p*cscale}}\n"
            f"Vpre_{index} pre_source_{index} 0 0\nRpre_{index} pre_source_{index} preset_{index} {SOURCE_OHMS}\n"
            f"Xfilter_{index} vctrl_{index} vset_{index} preset_{index} vdd 0 filter\n"
            f"Xcomp_{index} clk vctrl_{index} vset_{index} above_{index} vdd 0 {comparator_name}\n"
            f"Nload_p{index} load_{index} above_{index} vdd vdd pmos_rvt nfin=2 l=20n\n"
            f"Nload_n{index} load_{index} above_{index} 0 0 nmos_rvt nfin=2 l=20n\n"
            f"Cload_{index} load_{index} 0 {{cwire}}\n")


def holds(here, count):
    """Nodesets that start every hold latch in one state, so the operating point is not metastable."""
    return ".nodeset " + " ".join(f"v(xcomp_{index}.q)=0 v(xcomp_{index}.qb)={here['vdd']}" for index in range(count)) + "\n"


def kick_run(here, dac, rout):
    cases = [(code, sign) for code in KICK_CODES for sign in (1, -1)]
    stop = FIRST + KICK_CYCLES * PERIOD

    def body(step):
        text = supply(here) + clock_source(here, KICK_CYCLES)
        initial = []
        for index, (code, sign) in enumerate(cases):
            text += comparator(here, index, "vcomp", dac[code], rout[code])
            level = dac[code] + sign * KICK_SPLIT
            initial += [f"v(vctrl_{index})={level}", f"v(xfilter_{index}.c1node)={level}"]
        probes = " ".join(f"v(vctrl_{index}) v(vset_{index}) v(above_{index})" for index in range(len(cases)))
        return (text + ".ic " + " ".join(initial) + "\n" + holds(here, len(cases)) + ".options method=trap noopiter\n" + SHUNT
                + f".control\ntran 1p {stop} 0 {step}\nwrdata kick.txt {probes}\necho beatbench_end\n.endc\n")

    run_with_steps("kick", body, FAST_STEPS)
    names = [f"{kind}_{index}" for index in range(len(cases)) for kind in ("vctrl", "vset", "above")]
    wave = spice.read_wrdata(here["dir"] / "kick.txt", names, stop=stop)
    time = wave["time"]
    rises = FIRST + PERIOD * np.arange(1, KICK_CYCLES)
    edges = np.sort(np.concatenate([rises, rises - PERIOD / 2]))
    steps, spans, errors = [], [], 0
    for index, (code, sign) in enumerate(cases):
        steps += list(restore.edge_steps(time, wave[f"vctrl_{index}"], edges, BEFORE_EDGE, KICK_AFTER))
        spans.append(restore.peak_to_peak(time, wave[f"vctrl_{index}"], edges[0] - BEFORE_EDGE, time[-1]))
        decided = np.interp(rises + DECIDED, time, wave[f"above_{index}"]) > here["vdd"] / 2
        errors += int(np.count_nonzero(decided != (sign > 0)))
    return float(np.max(np.abs(steps))), float(max(spans)), errors


def offset_run(here, dac, rout):
    netlist = here["netlist"].read_text()
    text = restore.subcircuit(netlist, "vcomp")
    if not os.environ.get("SIGNOFF_VTSIGMA"):
        raise MeasureError("SIGNOFF_VTSIGMA is unset, so the mismatch is unknown")
    vtsigma = float(os.environ["SIGNOFF_VTSIGMA"])
    variants = []
    for seed in SEEDS:
        variant, _ = restore.with_mismatch(text, f"vcomp_seed{seed}", vtsigma, np.random.default_rng(seed))
        variants.append(variant)
    vset_volts, vset_ohms = dac[OFFSET_CODE], rout[OFFSET_CODE]
    levels = {seed: FIRST_LEVELS for seed in SEEDS}
    bounds, measured = {}, {seed: {} for seed in SEEDS}

    for number in range(1 + PASSES):
        cycles = len(levels[SEEDS[0]]) + 1
        stop = FIRST + cycles * PERIOD

        def body(step, levels=levels, cycles=cycles):
            deck = supply(here) + "\n".join(variants) + "\n" + clock_source(here, cycles)
            for index, seed in enumerate(SEEDS):
                # rising edge 0 is a warm-up at the first level, then one level each cycle
                level = [levels[seed][max(cycle - 1, 0)] for cycle in range(cycles)]
                points = [0.0, vset_volts + level[0]]
                for cycle in range(1, cycles):
                    change = FIRST + cycle * PERIOD - PERIOD / 4
                    points += [change, vset_volts + level[cycle - 1], change + EDGE, vset_volts + level[cycle]]
                pwl = " ".join(f"{value:.9g}" for value in points)
                deck += comparator(here, index, f"vcomp_seed{seed}", vset_volts, vset_ohms)
                deck += f"Vctrl_{index} ctrl_source_{index} 0 pwl({pwl})\nRctrl_{index} ctrl_source_{index} vctrl_{index} {VCTRL_OHMS}\n"
            probes = " ".join(f"v(vctrl_{index}) v(vset_{index}) v(above_{index})" for index in range(len(SEEDS)))
            return (deck + holds(here, len(SEEDS)) + ".options method=trap noopiter\n" + SHUNT
                    + f".control\ntran 1p {stop} 0 {step}\nwrdata offset_{number}.txt {probes}\necho beatbench_end\n.endc\n")

        run_with_steps(f"offset_{number}", body, FAST_STEPS)
        names = [f"{kind}_{index}" for index in range(len(SEEDS)) for kind in ("vctrl", "vset", "above")]
        wave = spice.read_wrdata(here["dir"] / f"offset_{number}.txt", names, stop=stop)
        time = wave["time"]
        rises = FIRST + PERIOD * np.arange(1, cycles)
        for index, seed in enumerate(SEEDS):
            difference = (np.interp(rises - BEFORE_EDGE, time, wave[f"vctrl_{index}"])
                          - np.interp(rises - BEFORE_EDGE, time, wave[f"vset_{index}"]))
            decided = list(np.interp(rises + DECIDED, time, wave[f"above_{index}"]) > here["vdd"] / 2)
            measured[seed].update(zip(levels[seed], difference))
            if number == 0:
                low, high = restore.trip_bracket(levels[seed], decided)
                bounds[seed] = (levels[seed][low], levels[seed][high])
            else:
                bounds[seed] = restore.narrow(*bounds[seed], levels[seed], decided)
            levels[seed] = restore.refine(*bounds[seed], REFINE_LEVELS)
    found = {seed: 0.5 * (measured[seed][bounds[seed][0]] + measured[seed][bounds[seed][1]]) for seed in SEEDS}
    offsets = np.array([found[seed] for seed in SEEDS])
    return restore.sample_sigma(offsets), float(np.mean(offsets)), vtsigma


# ---------------------------------------------------------------- main
def main():
    here = spice.corner()

    dac, path, rout, off = dac_run(here)
    step, inl = restore.dac_linearity(dac)
    spice.figure("dac_step_mv", step * 1e3)
    spice.figure("dac_inl_lsb", abs(inl) + path / step)  # taps' INL plus the worst output-to-tap error
    spice.figure("dac_low_v", dac[0])
    spice.figure("dac_high_v", dac[-1])
    spice.figure("dac_rout_ohm", max(rout.values()))

    leaks = leak_run(here, False, dac, rout, off)
    with_comparator = leak_run(here, True, dac, rout, off)
    spice.figure("leak_na", max(abs(value) for value in leaks.values()) * 1e9)
    spice.figure("vcomp_leak_na", max(abs(with_comparator[name] - leaks[name]) for name in leaks) * 1e9)

    settles, steps = [], []
    for case in PRESET_CASES:
        settle, injection = preset_run(here, case)
        settles.append(settle)
        steps.append(injection)
    spice.figure("preset_settle_ns", max(settles) * 1e9)
    spice.figure("injection_mv", max(abs(value) for value in steps) * 1e3)

    kick, spike, errors = kick_run(here, dac, rout)
    spice.figure("kickback_mv", kick * 1e3)
    spice.figure("kickback_peak_mv", spike * 1e3)
    spice.figure("vcomp_decision_errors", errors)

    sigma, mean, vtsigma = offset_run(here, dac, rout)
    print(f"note: offset from {len(SEEDS)} seeds ({SEEDS[0]} to {SEEDS[-1]}), delvtrand {vtsigma * 1e3:g} mV / sqrt(nfin) "
          f"on every vcomp device, at code {OFFSET_CODE}", flush=True)
    spice.figure("vcomp_offset_mv_sigma", sigma * 1e3)
    spice.figure("vcomp_offset_mv_mean", mean * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)

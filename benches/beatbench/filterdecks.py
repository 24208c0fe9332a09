# ----------------------------------------------------------------------------
# filterdecks.py   filter, vset DAC and comparator decks
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from . import measure, pump, restore, spice
from .measure import MeasureError

# ---------------------------------------------------------------- conditions
BITS        = 8
CODES       = 2 ** BITS
SOURCE_OHMS = "2k"
WINDOW      = (0.20, 0.45)
C1          = 24.2e-12
C2          = 1.51e-12
COUT        = "{1.51p*cscale}"

# Stacked nodes in the gates and the comparator's latch float at ff_cold, and
# operating points fail there without a path to ground. 10 Gohm on every node moves
# a DAC output by less than 10 nV and C1 or C2 by under 1 uV in a run. The leakage
# runs go without it, since it would add 45 pA at vctrl.
SHUNT = ".options rshunt=1e10\n"

# ---------------------------------------------------------------- DAC runs
CODE_HOLD  = 16e-9               # the logic's four reference cycles
CODE_EDGE  = 20e-12
READ_AHEAD = 50e-12
COUNT_STEP = "2n"
PROBE      = 10e-6               # current pushed into vset for its output resistance
ROUT_CODES = (0, 128, 255)

# The DAC steps across its whole span with the comparator on its output, firing and
# swapping as the logic runs it: the code and swap change on clk's falling edge and
# clk rises again 16 ns later, where vset is read. The final level is read before
# the next firing.
SETTLE_CODES  = (0, 255, 0)
SETTLE_START  = 8e-9
SETTLE_HOLD   = 32e-9
SETTLE_READ   = 16e-9
SETTLE_FINAL  = 27.5e-9
SETTLE_LEVEL  = 128              # c1 sits at this code's output
SETTLE_STEPS  = ("20p", "10p", "5p")

# ---------------------------------------------------------------- preset runs
# Each case starts both filter nodes at a rail and presets them to the far end
# of the DAC span, which is further than any standby can leave them.
PRESET_CASES = (("low", 0.0, CODES - 1), ("high", "vdd", 0))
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
CLOCK_OHMS  = 500
DECIDED     = 1.5e-9             # above is read this long after a rising edge
BEFORE_EDGE = 20e-12

# ASAP7 on ngspice stalls with 'timestep too small' at the latch's edges once the
# maximum step passes about 20 ps with trap or 30 ps with gear. Gear at 20 ps ran
# every case tried, and smaller steps are the fallback.
COMPARATOR_OPTIONS = ".options method=gear chgtol=1e-18 noopiter\n"
FAST_STEPS         = ("20p", "10p", "5p")

# kick: fire once with the straight inputs, swap, fire once crossed
KICK_CODES  = (0, CODES - 1)
KICK_SPLIT  = 5e-3               # c1 above or below vset
KICK_SWAP   = 7e-9
KICK_FIRES  = (FIRST, FIRST + 2 * PERIOD)
KICK_SETTLE = 1.5e-9             # after the falling edge, for the net charge
KICK_STOP   = FIRST + 3.5 * PERIOD

# offset: a successive approximation on vset each way, at the DAC's bottom
SEEDS        = tuple(range(1, 11))
OFFSET_CODE  = 0
DECISIONS    = 9
FIRST_STEP   = 4e-3              # reaches 8.9 mV, above 7 sigma of the pair
STEP_RATIO   = 0.55              # above 0.5, so a step lost to lag is won back
UPDATE       = (0.6e-9, 1.6e-9)  # after each rising edge, once above is held
UPDATE_RAMP  = 50e-12
INTEGRATOR   = 1e-12

# The search drives vset through 100 ohm into Cout, so that each step settles within
# the low phase, where the logic waits 16 ns through the DAC's own output resistance
# (vset_settle_mv). The inputs are sampled while clk is low, so the source resistance
# does not reach the decision.
SEARCH_OHMS  = 100


def supply(here):
    return f"Vdd vdd 0 {here['vdd']}\n"


def level(node, volts):
    return f"V{node} {node}_source 0 {volts:.6g}\nR{node} {node}_source {node} {SOURCE_OHMS}\n"


def dac_ports():
    return " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))


def code_sources(code, vdd):
    return "".join(level(f"code{bit}", value * vdd)
                   for bit, value in zip(range(BITS - 1, -1, -1), restore.code_bits(code, BITS)))


def set_code(code, vdd):
    return "".join(f"alter Vcode{bit} dc = {value * vdd}\n"
                   for bit, value in zip(range(BITS - 1, -1, -1), restore.code_bits(code, BITS)))


def code_waves(codes, changes, vdd):
    """One PWL source a bit, through the source resistance, for codes[0] and then codes[k]
    from changes[k - 1] on."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        value = (codes[0] >> bit) & 1
        points = [(0.0, value)]
        for code, when in zip(codes[1:], changes):
            new = (code >> bit) & 1
            if new != value:
                points += [(when, value), (when + CODE_EDGE, new)]
                value = new
        pwl = " ".join(f"{when:.9g} {state * vdd:.4f}" for when, state in points)
        lines.append(f"Vcode{bit} code{bit}_source 0 pwl({pwl})\nRcode{bit} code{bit}_source code{bit} {SOURCE_OHMS}\n")
    return "".join(lines)


def wires(*nets):
    return "".join(f"Cw_{net} {net} 0 {{cwire}}\n" for net in nets)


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


def in_range(values, vdd, what):
    """Operating-point voltages must lie between the rails; ngspice can report a
    diverged Newton as a number."""
    for key, value in values.items():
        if not -0.05 <= value <= vdd + 0.05:
            raise MeasureError(f"{what} {key} reads {value:.4g} V, outside the rails")
    return values


# ---------------------------------------------------------------- DAC
def dac_transfer(here):
    """Output at every code, from one transient counting up with CODE_HOLD a code."""
    vdd = here["vdd"]
    changes = CODE_HOLD * np.arange(1, CODES)
    stop = CODE_HOLD * CODES
    body = (supply(here) + SHUNT + level("en", vdd) + code_waves(list(range(CODES)), changes, vdd)
            + f"Xdac {dac_ports()} en vset vdd 0 vset\n" + wires("vset", "en")
            + f".options method=trap chgtol=1e-18\n.control\ntran 10p {stop:.9g} 0 {COUNT_STEP}\n"
            + "wrdata count.txt v(vset)\necho beatbench_end\n.endc\n")
    spice.run("count", body)
    wave = spice.read_wrdata(here["dir"] / "count.txt", ["vset"], stop=stop)
    return np.interp(CODE_HOLD * np.arange(1, CODES + 1) - READ_AHEAD, wave["time"], wave["vset"])


def dac_points(here):
    """Output resistance at ROUT_CODES, and the output with en low, from operating points."""
    vdd = here["vdd"]
    control = []
    for code in ROUT_CODES:
        control += [set_code(code, vdd), "op", f"echo plain {code} $&v(vset)",
                    f"alter Iprobe dc = {PROBE}", "op", f"echo loaded {code} $&v(vset)", "alter Iprobe dc = 0"]
    control += ["alter Ven dc = 0", "op", "echo off 0 $&v(vset)"]
    body = (supply(here) + SHUNT + level("en", vdd) + code_sources(0, vdd)
            + f"Xdac {dac_ports()} en vset vdd 0 vset\nIprobe 0 vset dc 0\n"
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    log = spice.run("dac", body)
    plain, loaded, off = (in_range(restore.echoed(log, tag), vdd, tag) for tag in ("plain", "loaded", "off"))
    if len(plain) != len(ROUT_CODES) or len(loaded) != len(ROUT_CODES) or len(off) != 1:
        raise MeasureError("the DAC run did not report every code")
    rout = {code: (loaded[str(code)] - plain[str(code)]) / PROBE for code in ROUT_CODES}
    if min(rout.values()) <= 0:
        raise MeasureError("the DAC output did not rise under the probe current")
    return rout, off["0"]


def settle_run(here, dac):
    """vset against its final level 16 ns after each code change, comparator and filter attached."""
    vdd = here["vdd"]
    changes = SETTLE_START + SETTLE_HOLD * np.arange(len(SETTLE_CODES) - 1)
    stop = changes[-1] + SETTLE_HOLD
    fires = sorted([*(changes - PERIOD), *(changes + SETTLE_READ)])
    clock = [(0.0, 0.0)]
    for rise in fires:
        clock += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + PERIOD, vdd), (rise + PERIOD + CLOCK_EDGE, 0.0)]
    swap = [(0.0, 0.0)]
    for number, when in enumerate(changes):
        swap += [(when, number % 2 * vdd), (when + CODE_EDGE, (number + 1) % 2 * vdd)]
    held = dac[SETTLE_LEVEL]

    def body(step):
        return (supply(here) + SHUNT + level("en", vdd) + code_waves(SETTLE_CODES, changes, vdd)
                + f"Xdac {dac_ports()} en vset vdd 0 vset\n"
                + "Vclk clk_source 0 pwl(" + " ".join(f"{when:.9g} {volts:.4f}" for when, volts in clock) + ")\n"
                + f"Rclk clk_source clk {CLOCK_OHMS}\n"
                + "Vswap swap_source 0 pwl(" + " ".join(f"{when:.9g} {volts:.4f}" for when, volts in swap) + ")\n"
                + f"Rswap swap_source swap {SOURCE_OHMS}\n" + level("preset", 0.0)
                + "Xfilter vctrl c1 vset preset vdd 0 filter\nXcomp clk swap c1 vset above vdd 0 vcomp\n"
                + "Nload_p load above vdd vdd pmos_rvt nfin=2 l=20n\nNload_n load above 0 0 nmos_rvt nfin=2 l=20n\n"
                + wires("vset", "en", "clk", "swap", "preset", "vctrl", "above", "load")
                + f".ic v(vctrl)={held} v(c1)={held} v(xcomp.q)=0 v(xcomp.qb)={vdd}\n" + COMPARATOR_OPTIONS
                + f".control\ntran 1p {stop:.9g} 0 {step}\nwrdata settle.txt v(vset)\necho beatbench_end\n.endc\n")

    run_with_steps("settle", body, SETTLE_STEPS)
    wave = spice.read_wrdata(here["dir"] / "settle.txt", ["vset"], stop=stop)
    errors = restore.settling_errors(wave["time"], wave["vset"], changes, SETTLE_READ - BEFORE_EDGE, SETTLE_FINAL)
    return float(np.max(np.abs(errors)))


# ---------------------------------------------------------------- leakage
# The comparator's output latch is bistable while clk is low, but gmin stepping keeps a
# nodeset for its first step only, so every corner solved the latch at its metastable
# point, and at ss -40 C gmin stepping ran to NaN in the last case. The leakage with the
# comparator is therefore solved in two runs. The first holds q and qb by sources, with
# the shunt, and passes each case's node voltages on as a nodeset. The second solves
# each case free of both by Newton from there. The shunt has pulled the comparator's
# floating nodes (tail, arm1, qbmid) towards ground by up to 0.15 V, and Newton takes
# hundreds of iterations to bring them back, far more than ngspice's default of 100.
LATCH_HOLD   = {"xcomp.q": 0.0, "xcomp.qb": 1.0}   # of vdd
LATCH_MARGIN = 0.1                                 # of vdd, from either rail
NEWTON_LIMIT = 5000                                # ss -40 C took up to 484


def leak_cases(dac, off):
    return (("off_low", off, WINDOW[0]), ("off_high", off, WINDOW[1]),
            ("on_low", dac[CODES - 1], WINDOW[0]), ("on_high", dac[0], WINDOW[1]))


def leak_circuit(here, with_comparator, rout, held, volts):
    """The filter with preset low, vset at held through the DAC's output resistance and
    vctrl at volts, and the comparator on c1 with clk low if asked."""
    vdd = here["vdd"]
    comparator = (level("clk", 0.0) + level("swap", 0.0)
                  + "Xcomp clk swap c1 vset above vdd 0 vcomp\nNload_p load above vdd vdd pmos_rvt nfin=2 l=20n\n"
                  "Nload_n load above 0 0 nmos_rvt nfin=2 l=20n\n") if with_comparator else ""
    return (supply(here) + f"Vset vset_source 0 {held}\nRset vset_source vset {max(rout.values())}\nCset vset 0 {COUT}\n"
            + level("preset", 0.0) + f"Vctrl vctrl 0 {volts}\nXfilter vctrl c1 vset preset vdd 0 filter\n" + comparator)


def printed_points(log, tag):
    """Node voltages that a deck printed with 'print all' between the lines 'TAG_begin CASE'
    and 'TAG_end CASE', as {case: {node: volts}}. Device-internal nodes and branch currents
    (names with #) are left out."""
    found = {}
    blocks = re.findall(rf"(?ms)^{re.escape(tag)}_begin (\S+)\s*$(.*?)^{re.escape(tag)}_end \1\s*$", log)
    if len(blocks) != len(re.findall(rf"(?m)^{re.escape(tag)}_begin ", log)):
        raise MeasureError(f"a {tag} block has no end")
    for case, block in blocks:
        if case in found:
            raise MeasureError(f"{tag} {case} appears twice")
        nodes = {}
        for line in filter(None, (line.strip() for line in block.splitlines())):
            match = re.fullmatch(r"(\S+) = (\S+)", line)
            if not match:
                raise MeasureError(f"{tag} {case}: unreadable line '{line}'")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{tag} {case}: {match[1]} is not a number: {match[2]}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{tag} {case}: {match[1]} is not a number: {match[2]}")
            if "#" not in match[1]:
                nodes[match[1]] = value
        if not nodes:
            raise MeasureError(f"{tag} {case} printed no node")
        found[case] = nodes
    return found


def nodesets(nodes):
    return "".join(f".nodeset v({node})={volts:.10g}\n" for node, volts in nodes.items())


def latch_states(q, qb, vdd):
    """Cases whose latch did not settle with q low and qb high, each within LATCH_MARGIN
    of vdd from its rail."""
    if set(q) != set(qb):
        raise MeasureError("the latch was not reported for every case")
    return sorted(case for case in q if not (q[case] < LATCH_MARGIN * vdd and qb[case] > (1 - LATCH_MARGIN) * vdd))


def leak_run(here, with_comparator, dac, rout, off):
    """Current out of vctrl into the filter with preset low, for each case.

    vset is the DAC's own output from the DAC runs (off, or at the far code) through its
    output resistance, so no gate has to settle in this operating point. The comparator
    sits on c1 with clk low, so its input switches are closed.
    """
    cases = leak_cases(dac, off)
    if with_comparator:
        return comparator_leak(here, cases, rout)
    control = []
    for name, held, volts in cases:
        control += [f"alter Vset dc = {held}", f"alter Vctrl dc = {volts}", "op",
                    "let leak = -i(Vctrl)", f"echo leak {name} $&leak"]
    body = (leak_circuit(here, False, rout, off, WINDOW[0])
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    found = restore.echoed(spice.run("leak", body), "leak")
    if len(found) != len(cases):
        raise MeasureError("the leakage run did not report every case")
    return found


def comparator_leak(here, cases, rout):
    """The comparator's leakage cases, each solved free from a solution with its latch held."""
    vdd = here["vdd"]
    holds = "".join(f"Vhold_{node.split('.')[-1]} {node} 0 {share * vdd}\n" for node, share in LATCH_HOLD.items())
    control = []
    for name, held, volts in cases:
        control += [f"alter Vset dc = {held}", f"alter Vctrl dc = {volts}", "op",
                    f"echo held_begin {name}", "print all", f"echo held_end {name}"]
    body = (leak_circuit(here, True, rout, cases[0][1], cases[0][2]) + holds + SHUNT + ".options noopiter\n"
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    points = printed_points(spice.run("leak_comparator_held", body), "held")
    if set(points) != {name for name, _, _ in cases}:
        raise MeasureError("the held leakage run did not report every case")

    found, q, qb = {}, {}, {}
    for name, held, volts in cases:
        body = (leak_circuit(here, True, rout, held, volts) + nodesets(points[name]) + f".options itl1={NEWTON_LIMIT}\n"
                + ".control\nop\nlet leak = -i(Vctrl)\n"
                + f"echo leak {name} $&leak\necho latch_q {name} $&v(xcomp.q)\necho latch_qb {name} $&v(xcomp.qb)\n"
                + "echo beatbench_end\n.endc\n")
        log = spice.run(f"leak_comparator_{name}", body)
        for into, tag in ((found, "leak"), (q, "latch_q"), (qb, "latch_qb")):
            value = restore.echoed(log, tag)
            if list(value) != [name]:
                raise MeasureError(f"leak_comparator_{name} did not report {tag}")
            into.update(value)
    lost = latch_states(q, qb, vdd)
    if lost:
        raise MeasureError(f"the comparator's latch left its held state in {', '.join(lost)}")
    return found


# ---------------------------------------------------------------- preset
def preset_run(here, case):
    name, start, code = case
    vdd = here["vdd"]
    start = vdd if start == "vdd" else start
    release = PRESET_RISE + HOLD
    stop = release + AFTER

    def body(step):
        return (supply(here) + level("en", vdd) + code_sources(code, vdd)
                + f"Xdac {dac_ports()} en vset vdd 0 vset\n" + SHUNT
                + f"Vpreset preset_source 0 pwl(0 0 {PRESET_RISE} 0 {PRESET_RISE + EDGE} {vdd} {release} {vdd} {release + EDGE} 0)\n"
                + f"Rpreset preset_source preset {SOURCE_OHMS}\nXfilter vctrl c1 vset preset vdd 0 filter\n"
                + wires("vset", "en", "preset")
                + f".ic v(vctrl)={start} v(c1)={start}\n.options method=trap\n.control\n"
                + f"tran 10p {stop} 0 {step}\nwrdata preset_{name}.txt v(vctrl) v(c1) v(vset) v(preset)\n"
                + "echo beatbench_end\n.endc\n")

    run_with_steps(f"preset_{name}", body, PRESET_STEPS)
    wave = spice.read_wrdata(here["dir"] / f"preset_{name}.txt", ["vctrl", "c1", "vset", "preset"], stop=stop)
    time = wave["time"]
    rises = measure.crossings(time, wave["preset"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["preset"], vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"preset_{name}: preset did not switch once each way")
    held = (time >= falls[0] - LEVEL_HOLD) & (time <= falls[0])
    target = float(np.mean(wave["vset"][held]))
    inside = time <= falls[0]
    settle = max(restore.settling_time(time[inside], wave[node][inside], target, TOLERANCE, rises[0])
                 for node in ("c1", "vctrl"))
    step = restore.release_step(time, wave["vctrl"], falls[0], LEVEL_HOLD, INJECT_SPAN)
    return settle, step


# ---------------------------------------------------------------- comparator
def comparator(index, comparator_name, vset_source, vset_ohms, swap_source):
    """One comparator with its filter on c1, the DAC's Thevenin equivalent on vset (the source
    line given, then its resistance and Cout), its own clock resistor, its swap level and a
    logic load on above."""
    return (vset_source + f"Rset_{index} vset_source_{index} vset_{index} {vset_ohms}\nCset_{index} vset_{index} 0 {COUT}\n"
            + swap_source + f"Rswap_{index} swap_source_{index} swap_{index} {SOURCE_OHMS}\n"
            + f"Vpre_{index} pre_source_{index} 0 0\nRpre_{index} pre_source_{index} preset_{index} {SOURCE_OHMS}\n"
            + f"Rclk_{index} clk_source clk_{index} {CLOCK_OHMS}\n"
            + f"Xfilter_{index} vctrl_{index} c1_{index} vset_{index} preset_{index} vdd 0 filter\n"
            + f"Xcomp_{index} clk_{index} swap_{index} c1_{index} vset_{index} above_{index} vdd 0 {comparator_name}\n"
            + f"Nload_p{index} load_{index} above_{index} vdd vdd pmos_rvt nfin=2 l=20n\n"
            + f"Nload_n{index} load_{index} above_{index} 0 0 nmos_rvt nfin=2 l=20n\n"
            + wires(*(f"{net}_{index}" for net in ("vset", "swap", "preset", "clk", "vctrl", "above", "load"))))


def clock_pulses(rises, vdd, high=PERIOD / 2):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + high, vdd), (rise + high + CLOCK_EDGE, 0.0)]
    return "Vclk clk_source 0 pwl(" + " ".join(f"{when:.9g} {volts:.4f}" for when, volts in points) + ")\n"


def initial(index, volts, vdd):
    return f"v(vctrl_{index})={volts} v(c1_{index})={volts} v(xcomp_{index}.q)=0 v(xcomp_{index}.qb)={vdd}"


def kick_run(here, dac, rout):
    """Charge into the filter over one firing each way and over a swap, at both ends of the window."""
    vdd = here["vdd"]
    cases = [(code, sign) for code in KICK_CODES for sign in (1, -1)]

    def body(step):
        text = supply(here) + clock_pulses(KICK_FIRES, vdd, PERIOD)
        start = []
        for index, (code, sign) in enumerate(cases):
            text += comparator(index, "vcomp", f"Vset_{index} vset_source_{index} 0 {dac[code]}\n", rout[code],
                               f"Vswap_{index} swap_source_{index} 0 pwl(0 0 {KICK_SWAP} 0 {KICK_SWAP + CODE_EDGE} {vdd})\n")
            start.append(initial(index, dac[code] + sign * KICK_SPLIT, vdd))
        probes = " ".join(f"v(vctrl_{index}) v(c1_{index}) v(vset_{index}) v(above_{index})" for index in range(len(cases)))
        return (text + ".ic " + " ".join(start) + "\n" + COMPARATOR_OPTIONS + SHUNT
                + f".control\ntran 1p {KICK_STOP} 0 {step}\nwrdata kick.txt {probes}\necho beatbench_end\n.endc\n")

    run_with_steps("kick", body, FAST_STEPS)
    names = [f"{kind}_{index}" for index in range(len(cases)) for kind in ("vctrl", "c1", "vset", "above")]
    wave = spice.read_wrdata(here["dir"] / "kick.txt", names, stop=KICK_STOP)
    time = wave["time"]
    c1, c2 = C1 * here["cscale"], C2 * here["cscale"]
    first, second = KICK_FIRES
    marks = [first - BEFORE_EDGE, first + PERIOD - BEFORE_EDGE, first + PERIOD + KICK_SETTLE,
             second - BEFORE_EDGE, second + PERIOD + KICK_SETTLE]
    net, held, swapped, vset_kick, errors = [], [], [], [], 0
    for index, (code, sign) in enumerate(cases):
        charge = pump.filter_charge(time, wave[f"vctrl_{index}"], wave[f"c1_{index}"], c1, c2, marks)
        held.append(charge[0])
        net += [charge[0] + charge[1], charge[3]]
        swapped.append(charge[2])
        for rise in KICK_FIRES:
            vset_kick.append(restore.peak_to_peak(time, wave[f"vset_{index}"], rise - BEFORE_EDGE, rise + PERIOD + KICK_SETTLE))
        decided = np.interp(np.array(KICK_FIRES) + DECIDED, time, wave[f"above_{index}"]) > vdd / 2
        errors += int(decided[0] != (sign > 0)) + int(decided[1] != (sign < 0))
    return {"net": measure.worst(net), "held": measure.worst(held), "swap": measure.worst(swapped),
            "vset": max(vset_kick), "errors": errors}


def search_updates():
    """The integrator's rate envelope: after decision n (from 1) a step of FIRST_STEP * STEP_RATIO**(n - 1)."""
    points = [(0.0, 0.0)]
    width = UPDATE[1] - UPDATE[0]
    for number in range(1, DECISIONS):
        rate = FIRST_STEP * STEP_RATIO ** (number - 1) / (width - UPDATE_RAMP)
        start = FIRST + (number - 1) * PERIOD + UPDATE[0]
        points += [(start, 0.0), (start + UPDATE_RAMP, rate), (start + width - UPDATE_RAMP, rate), (start + width, 0.0)]
    return "Venvelope envelope 0 pwl(" + " ".join(f"{when:.9g} {rate:.9g}" for when, rate in points) + ")\n"


def offset_search(here, variant, name, c1_volts):
    """Trip points of one comparator variant with straight and with crossed inputs."""
    vdd = here["vdd"]
    stop = FIRST + DECISIONS * PERIOD
    rises = FIRST + PERIOD * np.arange(DECISIONS)

    def body(step):
        text = supply(here) + variant + "\n" + clock_pulses(rises, vdd) + search_updates()
        start = []
        for index, swap in enumerate((0, 1)):
            # a decision for c1 above vset raises vset; above means the opposite when crossed
            sign = 1 - 2 * swap
            source = (f"Bsearch_{index} 0 level_{index} I = {INTEGRATOR} * V(envelope) * {sign} * "
                      f"tanh(50 * (V(above_{index}) - {vdd / 2}))\nClevel_{index} level_{index} 0 {INTEGRATOR}\n"
                      f"Eset_{index} vset_source_{index} 0 level_{index} 0 1\n")
            text += comparator(index, name, source, SEARCH_OHMS, f"Vswap_{index} swap_source_{index} 0 {swap * vdd}\n")
            start.append(initial(index, c1_volts, vdd) + f" v(level_{index})={c1_volts}")
        probes = " ".join(f"v(c1_{index}) v(vset_{index}) v(above_{index})" for index in range(2))
        return (text + ".ic " + " ".join(start) + "\n" + COMPARATOR_OPTIONS + SHUNT
                + f".control\ntran 1p {stop:.9g} 0 {step}\nwrdata {name}.txt {probes}\necho beatbench_end\n.endc\n")

    run_with_steps(name, body, FAST_STEPS)
    names = [f"{kind}_{index}" for index in range(2) for kind in ("c1", "vset", "above")]
    wave = spice.read_wrdata(here["dir"] / f"{name}.txt", names, stop=stop)
    time = wave["time"]
    trips, widths = [], []
    for index, swap in enumerate((0, 1)):
        levels = (np.interp(rises - BEFORE_EDGE, time, wave[f"c1_{index}"])
                  - np.interp(rises - BEFORE_EDGE, time, wave[f"vset_{index}"]))
        decided = (np.interp(rises + DECIDED, time, wave[f"above_{index}"]) > vdd / 2) != bool(swap)
        low, high = restore.search_bracket(levels, decided)
        trips.append(0.5 * (low + high))
        widths.append(high - low)
    return trips, max(widths)


def offset_run(here, dac, seeds=SEEDS):
    if not os.environ.get("SIGNOFF_VTSIGMA"):
        raise MeasureError("SIGNOFF_VTSIGMA is unset, so the mismatch is unknown")
    vtsigma = float(os.environ["SIGNOFF_VTSIGMA"])
    text = restore.subcircuit(here["netlist"].read_text(), "vcomp")
    straight, crossed, widths = [], [], []
    for seed in seeds:
        name = f"vcomp_seed{seed}"
        variant, _ = restore.with_mismatch(text, name, vtsigma, np.random.default_rng(seed))
        trips, width = offset_search(here, variant, name, dac[OFFSET_CODE])
        straight.append(trips[0])
        crossed.append(trips[1])
        widths.append(width)
    offsets, residuals = restore.swap_average(straight, crossed)
    return offsets, residuals, max(widths), vtsigma


# ---------------------------------------------------------------- ripple
RIPPLE_N       = 17.6
RIPPLE_ICP     = 4.5e-6 * 9      # code round(N / 2)
RIPPLE_CYCLES  = 20000
RIPPLE_SETTLE  = 1000
REFERENCE      = 250e6


def ripple(here):
    fraction = int(round((RIPPLE_N % 1) * 2 ** 24))
    offsets = restore.mash_offsets(fraction, RIPPLE_CYCLES)
    return restore.c1_ripple(offsets, fraction / 2 ** 24, RIPPLE_ICP / here["rscale"], 1 / (RIPPLE_N * REFERENCE),
                             9.4e3 * here["rscale"], C1 * here["cscale"], C2 * here["cscale"], 1 / REFERENCE,
                             RIPPLE_SETTLE)

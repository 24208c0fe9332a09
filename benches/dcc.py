#!/usr/bin/python3
# ----------------------------------------------------------------------------
# dcc.py   corrector bench: corrected duty under mismatch, settling, hold
# ----------------------------------------------------------------------------
"""The corrector closes its loop around the buffer at 4.0 GHz, with the bias block's
ibias_dcc as its current and the 20 fF clock tree on out.

The stand-in for the oscillator's tap is a pulse through 2 kohm into an inverter with
unequal fins, so its duty is skewed by the transistors: 5:8 fins give the low input duty
and 7:3 the high one. en reaches the buffer and the corrector through two 2-fin
inverters, as from the logic.

The low input duty runs from vskew at vdd/2 with en low for 1.2 ns, through en rising
and the corrector's reopening, to a settled state, and gives the settling time. The
high one runs the same way from vskew as far above vdd/2 as the low one settled below
it. The duty of out at vdd/2 is taken cycle by cycle, and the settled duty of a run is
the mean of its last 6 cycles. A run counts as settled when vskew moves by less than
0.5 mV/ns between the halves of those cycles, which with the slowest loop, at ss_hot,
leaves at most about 0.15 % of duty to go. A run still moving faster after its last
piece fails. Every later run starts from the voltages of a nominal run's last point, a
whole number of periods from its start, so that the clock continues in phase.

The mismatch seeds put delvtrand of vtsigma / sqrt(nfin) (SIGNOFF_VTSIGMA, 15 mV for one
fin) on every device of the corrector, the buffer and the bias block, one draw a device
in netlist order from the seed's own generator, corrector first. A loop settles where
the sensed difference mean(out - outb) equals its amplifier's offset. Each seed's buffer
runs open, with vskew held and a copy of the sense network alone on out and outb, first
at the nominal settled vskew and then at up to three more values found by steps with
the nominal slope of that difference, or along the line through the last two runs where
they lie 3 mV or more apart, until the difference is within 0.3 mV of the seed's offset.
Its closed loop then starts one step further on, with the nominal sense nodes moved by
half the change of offset each way, and lasts 8 cycles under the same settling check.
While vskew moves faster it goes on from its last point in further runs of 8 cycles, up
to five in all. DCC_SEEDS sets the number of seeds (10 when unset).

The figures are:

    duty_min_pct           least settled duty of out over every seed and both input duties
    duty_max_pct           greatest of the same
    duty_low_nominal_pct   settled duty of the nominal circuit, low input duty
    duty_high_nominal_pct  the same, high input duty
    settle_ns              low input duty: from en rising, vskew starting at vdd/2, to the end
                           of the last cycle whose duty lies more than 0.5 % from the settled
                           duty; the corrector's reopening delay is included
    offset_sigma_mv        sample sigma over the seeds of the difference of out and outb at
                           which the amplifier's output current is zero, out and outb driven
                           about vdd/2 and vskew held at vdd/2, sense network, loads and bias
                           included
    hold_drift_mv          vskew 0.25 ns after the output switches close again less vskew
                           before en falls, over 300 ns of en low (low input duty); the tap
                           stops for all but the first 1 ns and the last 1.2 ns of that time,
                           since the gated buffer and the held corrector do not depend on it
    power_uw               corrector at 4.0 GHz, low input duty settled: its own supply and
                           the power that its sense network draws from out and outb
    in_duty_low_pct        duty of the buffer's input, low stand-in
    in_duty_high_pct       the same, high stand-in
    ripple_mv              peak-to-peak of vskew over the settled cycles, worse input duty
    offset_mean_mv         mean of the seeds' offsets
    reopen_error_pct       largest distance of a cycle's duty from the settled duty after the
                           switches close again in the hold run
    idle_na                corrector's supply current while held, tap stopped
    duty_error_3sigma_pct  worse input duty: distance of the seeds' mean duty from 50 % plus
                           three sample sigmas
    cpu_min                CPU minutes of the bench and its simulations
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import correction, measure, restore, spice, standin, timing  # noqa: E402

# ---------------------------------------------------------------- conditions
FREQUENCY   = 4.0e9
PERIOD      = 1.0 / FREQUENCY
LOAD        = "20f"
TAPS        = {"low": (5, 8), "high": (7, 3)}
SENSE_NODES = ("sp1", "sp2", "sp", "sn1", "sn2", "sn")
TOLERANCE   = 0.5                # % of duty, for the settling time
WINDOW      = 6                  # settled cycles at the end of a closed-loop run
SLOPE_LIMIT = 0.5e6              # V/s of vskew over the window
EN_EDGE     = 30e-12

# en moves three quarters of a period after a clock edge, so that it reaches the buffer
# half a period from the fall of in, where the buffer's synchronising latch closes. An
# edge near that point left the latch unresolved for long enough that the step fell
# below the minimum at ff_cold.
EN_PHASE    = 0.75 * PERIOD
EN_RISE     = 4 * PERIOD + EN_PHASE

# ---------------------------------------------------------------- run lengths
ACQUIRE_CYCLES = 80              # first piece of a nominal run, from vskew at vdd/2
EXTEND_CYCLES  = 32              # each further piece
EXTENSIONS     = 2
ACQUIRE_LIMIT  = 0.1e6           # V/s of vskew that ends a nominal run early
CHECK_CYCLES   = 8               # every other closed-loop run
CHECK_PIECES   = 5               # closed-loop runs of a seed at most, each of CHECK_CYCLES
OPEN_CYCLES    = 6
OPEN_MEASURED  = 4               # last cycles of an open-loop run
VSKEW_STEP     = 0.01            # V, for the nominal slope
SEED_RUNS      = 3               # open-loop steps at most after the first run, to find where a seed settles
SECANT_SPAN    = 3e-3            # V between two runs for a step along the line through them
ERROR_LIMIT    = 0.3e-3          # V of sensed difference that ends the search
SEED_COUNT     = int(os.environ.get("DCC_SEEDS", "10"))

# ---------------------------------------------------------------- hold runs
HOLD_FALL     = 6 * PERIOD + EN_PHASE   # en falls, after the cycles that set vskew before it
HOLD_TIME     = 300e-9           # en low
CLOCK_AFTER   = 1e-9             # tap runs on after en falls
OFF_TIME      = 10e-9            # en low until the corrector has turned off
CLOCK_BEFORE  = 4 * PERIOD + EN_PHASE   # tap starts again this far ahead of en rising
REOPEN_CYCLES = 36               # after en rises
AFTER_CLOSE   = 0.25e-9          # vskew read from here after the switches close
QUIET_STEP    = "1n"
FALL_STEP     = "4p"             # the tap stops 1 ns into the 11.7 ns of this run
IDLE_FROM     = 50e-9            # supply current read from here in the quiet run

# ---------------------------------------------------------------- offset sweep
SWEEP       = (-0.02, 0.02, 0.002)
OFFSET_GRID = (0.15, 0.025)      # V, vskew from here to vdd less this, and its step

# The truncation error sets the step up to MAX_STEP. With reltol 2e-3 and steps up to
# 4 ps, vskew wandered by 0.5 mV peak to peak at ff_cold, enough to fail the settling
# check now and then; 2 ps cut that to 0.1 mV for 12 % more time, where reltol 1e-3
# cut it as far for 40 % more.
OPTIONS  = ".options method=trap rshunt=1e10 chgtol=1e-18 reltol=2e-3"
STEP     = "0.2p"
MAX_STEP = "2p"

CLOSED = {"in": "v(in)", "out": "v(out)", "outb": "v(outb)", "vskew": "v(vskew)", "en": "v(en)",
          "link": "v(xdcc.link)", "supply": "i(Vdcc)", "sense_out": "i(Vsense_out)",
          "sense_outb": "i(Vsense_outb)"}
OPEN = {"in": "v(in)", "out": "v(out)", "outb": "v(outb)"}


def ps(seconds):
    return f"{seconds * 1e12:.3f}p"


def ns(seconds):
    return f"{seconds * 1e9:.6f}n"


# ---------------------------------------------------------------- deck parts
def steady_clock():
    return f"pulse(0 {{vdd}} {ps(PERIOD / 4)} 30p 30p {ps(PERIOD / 2 - 30e-12)} {ps(PERIOD)})"


def clock_until(vdd, stop):
    """The steady pulse as a PWL that stops after the last whole cycle before stop."""
    points = [(0.0, 0.0)]
    for cycle in range(int(np.floor(stop / PERIOD))):
        rise = cycle * PERIOD + PERIOD / 4
        points += [(rise, 0.0), (rise + 30e-12, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + 30e-12, 0.0)]
    return "pwl(" + " ".join(f"{when:.15e} {level:.4f}" for when, level in points) + ")"


def supplies(vdd):
    return f"Vsupply vdd 0 {vdd:.4f}\nVbuffer vdd vbuffer 0\nVdcc vdd vdcc 0\nVground vss 0 0\n"


def corrector(names, vdd):
    """Buffer, corrector and bias with the measuring sources, the bias block's other legs
    on their receivers' diodes."""
    buffer, dcc, bias = names
    return supplies(vdd) + f"""
Xbuffer in en vskew out outb vbuffer vss {buffer}
Vsense_out out out_dcc 0
Vsense_outb outb outb_dcc 0
Xdcc out_dcc outb_dcc en ibias_dcc vskew vdcc vss {dcc}
Xbias vdd ibias_cp ibias_vtoi ibias_dcc vdd vss {bias}
Ncp_load ibias_cp ibias_cp vdd vdd pmos_rvt nfin=4 l=20n
Nvtoi_load ibias_vtoi ibias_vtoi vdd vdd pmos_rvt nfin=8 l=20n
Cload out vss {LOAD}
"""


def sense_load(netlist):
    """The corrector's sense network alone, its nodes renamed load_*, on out and outb."""
    lines = []
    for line in restore.subcircuit(netlist, "dcc").splitlines():
        words = line.split()
        if not words or not re.match(r"(?i)(rsense|csense|cw_s[pn])", words[0]):
            continue
        nodes = [{"out": "out", "outb": "outb", "vss": "vss"}.get(node, f"load_{node}") for node in words[1:3]]
        lines.append(" ".join([words[0][0] + "load_" + words[0][1:], *nodes, *words[3:]]))
    if len(lines) < 2 * len(SENSE_NODES):
        raise spice.SimulationError(f"the corrector's sense network has {len(lines)} elements")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- run state
def internal_nodes(netlist, cell, instance):
    """Nodes inside one instance of a subcircuit, as ngspice names them."""
    lines = [line for line in restore.subcircuit(netlist, cell).splitlines() if line.strip()]
    ports = set(lines[0].split()[2:])
    nodes = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0].upper() not in "NRC":
            continue
        for node in words[1:5] if words[0][0].upper() == "N" else words[1:3]:
            if node not in ports and node != "0" and f"{instance}.{node}" not in nodes:
                nodes.append(f"{instance}.{node}")
    return nodes


def phase_nodes(netlist):
    """Nodes whose voltages carry the clock's phase: the stand-in, en and the buffer."""
    return ["drive", "in", "enable_in", "enable_mid", "en", "out", "outb",
            *internal_nodes(netlist, "buffer", "xbuffer")]


def state_lines(state, leave=()):
    return "".join(f".ic v({node})={volts:.6f}\n" for node, volts in state.items() if node not in leave)


def as_load(state):
    """A closed-loop state with the sense nodes renamed for the sense network's copy."""
    return {node.replace("xdcc.", "load_"): volts for node, volts in state.items() if node != "vskew"}


def control(name, stop, vectors, max_step, keep):
    """The transient, its vectors and the voltages of keep at its last point."""
    last = "".join(f"print v({node})[last]\n" for node in keep)
    return f"""
.control
tran {STEP} {ps(stop)} 0 {max_step}
wrdata {name}.txt {" ".join(vectors.values())}
let last = length(time) - 1
{last}echo beatbench_end
.endc
"""


def final_state(log, keep):
    """Voltages printed by control for the nodes in keep, as {node: volts}."""
    state = {}
    for node in keep:
        match = re.search(rf"(?mi)^v\({re.escape(node)}\)\[last\]\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise spice.SimulationError(f"the run printed no final voltage of {node}")
        state[node] = float(match[1])
    return state


def simulate(name, body, stop, corner, vectors=CLOSED, max_step=MAX_STEP, keep=()):
    """Run a transient and read its vectors and final state.

    At ff_cold Newton now and then failed at en's edges with the step at its minimum,
    from one saved state and not from another. Such a run is repeated once with half the
    maximum step, which has always passed.
    """
    begin = spice.cpu_minutes()
    try:
        log = spice.run(name, OPTIONS + "\n" + body + control(name, stop, vectors, max_step, keep))
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        shorter = f"{float(max_step.rstrip('pn')) / 2:g}{max_step[-1]}"
        print(f"# {name}: {error}; run again with steps up to {shorter}", flush=True)
        log = spice.run(name, OPTIONS + "\n" + body + control(name, stop, vectors, shorter, keep))
    print(f"# {name}: {60 * (spice.cpu_minutes() - begin):.1f} s of CPU for {stop * 1e9:.2f} ns", flush=True)
    return spice.read_wrdata(corner["dir"] / f"{name}.txt", list(vectors), stop=stop), final_state(log, keep)


# ---------------------------------------------------------------- closed loop
def window_duty(wave, vdd, name):
    """Duty of the last WINDOW whole cycles, their span and the drift rate of vskew over it."""
    time, level = wave["time"], vdd / 2
    rises, duties = timing.cycle_duties(time, wave["out"], level, time[-1] - (WINDOW + 1.5) * PERIOD)
    if duties.size < WINDOW:
        raise measure.MeasureError(f"{name}: {duties.size} whole cycles at the end, {WINDOW} expected")
    span = (rises[-WINDOW - 1], rises[-1])
    duty = float(np.mean(duties[-WINDOW:]))
    rate = correction.drift_rate(time, wave["vskew"], *span)
    print(f"# {name}: duty {duty:.3f} %, vskew {wave['vskew'][-1] * 1e3:.2f} mV moving {rate * 1e-6:+.3f} mV/ns",
          flush=True)
    return duty, span, rate


def settled(wave, vdd, name):
    """Duty of the last WINDOW whole cycles, with the settling check, and their span."""
    duty, span, rate = window_duty(wave, vdd, name)
    if abs(rate) > SLOPE_LIMIT:
        raise measure.MeasureError(f"{name}: vskew still moves {rate * 1e-6:+.3f} mV/ns at the end, "
                                   f"beyond {SLOPE_LIMIT * 1e-6:.2f}")
    return duty, span


def nominal(corner, duty, keep, vskew):
    """From vskew held with en low, through en rising, to the settled state.

    The run goes on in pieces of EXTEND_CYCLES, each from the voltages of keep at the end
    of the one before, until vskew moves by less than ACQUIRE_LIMIT over the last WINDOW
    cycles or EXTENSIONS pieces are done, and the last piece must then pass the settling
    check.
    """
    vdd, level = corner["vdd"], corner["vdd"] / 2
    wave_en = f"pwl(0 0 {ns(EN_RISE)} 0 {ns(EN_RISE + EN_EDGE)} {vdd:.4f})"
    parts = corrector(("buffer", "dcc", "bias"), vdd)
    body = standin.tap(steady_clock(), TAPS[duty]) + standin.enable(wave_en) + parts + f".ic v(vskew)={vskew:.5f}\n"
    wave, state = simulate(f"nominal_{duty}", body, ACQUIRE_CYCLES * PERIOD, corner, keep=keep)
    en_rise = measure.crossings(wave["time"], wave["en"], level, "rise")
    if en_rise.size != 1:
        raise measure.MeasureError(f"nominal {duty}: en rises {en_rise.size} times, once expected")

    ends, duties, begin = [], [], 0.0
    for piece in range(EXTENSIONS + 1):
        time = wave["time"]
        rises, values = timing.cycle_duties(time, wave["out"], level, en_rise[0] if piece == 0 else 0.0)
        ends.append(rises[1:] + begin)
        duties.append(values)
        rate = correction.drift_rate(time, wave["vskew"], rises[-WINDOW - 1], rises[-1])
        if abs(rate) < ACQUIRE_LIMIT or piece == EXTENSIONS:
            break
        begin += time[-1]
        body = standin.tap(steady_clock(), TAPS[duty]) + standin.enable(f"dc {vdd:.4f}") + parts + state_lines(state)
        wave, state = simulate(f"nominal_{duty}_{piece + 1}", body, EXTEND_CYCLES * PERIOD, corner, keep=keep)

    time = wave["time"]
    final, window = settled(wave, vdd, f"nominal {duty}")
    product = wave["out"] * wave["sense_out"] + wave["outb"] * wave["sense_outb"]
    power = vdd * timing.window_mean(time, wave["supply"], *window) + timing.window_mean(time, product, *window)
    return {
        "duty": final,
        "state": state,
        "settle": correction.settle_time(np.concatenate(ends), np.concatenate(duties), final, TOLERANCE, en_rise[0]),
        "in_duty": timing.duty_cycle(time, wave["in"], level, after=window[0] - PERIOD),
        "ripple": correction.ripple(time, wave["vskew"], *window),
        "power": power,
    }


# ---------------------------------------------------------------- hold
def hold(corner, start, every):
    """From the settled state: en low for HOLD_TIME, then high until the loop has reopened.

    The hold is three runs, each from the voltages of every node at the end of the one
    before: en falling until the corrector has turned off, the tap stopped, and the tap
    starting again ahead of en rising. Newton failed on the corrector's own edges, as it
    turns off and on, at steps of 20 ps or more, so only the middle run takes long steps.
    """
    vdd = corner["vdd"]
    quiet = HOLD_TIME - OFF_TIME - CLOCK_BEFORE
    rising = CLOCK_BEFORE + REOPEN_CYCLES * PERIOD
    parts = corrector(("buffer", "dcc", "bias"), vdd)
    wave_en = f"pwl(0 {vdd:.4f} {ns(HOLD_FALL)} {vdd:.4f} {ns(HOLD_FALL + EN_EDGE)} 0)"
    body = standin.tap(clock_until(vdd, HOLD_FALL + CLOCK_AFTER), TAPS["low"]) + standin.enable(wave_en) + parts
    fall, state = simulate("hold_fall", body + state_lines(start["state"]), HOLD_FALL + OFF_TIME, corner,
                           max_step=FALL_STEP, keep=every)
    body = standin.tap("dc 0", TAPS["low"]) + standin.enable("dc 0") + parts
    middle, state = simulate("hold_quiet", body + state_lines(state), quiet, corner, max_step=QUIET_STEP, keep=every)
    wave_en = f"pwl(0 0 {ns(CLOCK_BEFORE)} 0 {ns(CLOCK_BEFORE + EN_EDGE)} {vdd:.4f})"
    body = standin.tap(steady_clock(), TAPS["low"]) + standin.enable(wave_en) + parts
    rise, _ = simulate("hold_rise", body + state_lines(state), rising, corner)
    level = vdd / 2

    falls = measure.crossings(fall["time"], fall["en"], level, "fall")
    rises = measure.crossings(rise["time"], rise["en"], level, "rise")
    if falls.size != 1 or rises.size != 1:
        raise measure.MeasureError(f"hold: en falls {falls.size} and rises {rises.size} times, once each expected")
    closes = measure.crossings(rise["time"], rise["link"], level, "rise")
    closes = closes[closes > rises[0]]
    if closes.size == 0 or closes[0] + AFTER_CLOSE + 4 * PERIOD > rising:
        raise measure.MeasureError("hold: the output switches do not close again within the run")
    before = timing.window_mean(fall["time"], fall["vskew"], falls[0] - 4 * PERIOD, falls[0])
    after = timing.window_mean(rise["time"], rise["vskew"], closes[0] + AFTER_CLOSE,
                               closes[0] + AFTER_CLOSE + 4 * PERIOD)
    _, duties = timing.cycle_duties(rise["time"], rise["out"], level, closes[0])
    print(f"# hold: vskew {before * 1e3:.3f} mV before en falls, {fall['vskew'][-1] * 1e3:.3f} mV "
          f"{OFF_TIME * 1e9:.0f} ns later, {rise['vskew'][0] * 1e3:.3f} mV {quiet * 1e9:.0f} ns later, "
          f"{after * 1e3:.3f} mV after the switches close {(closes[0] - rises[0]) * 1e9:.2f} ns after en rises",
          flush=True)
    return {
        "drift": after - before,
        "reopen": measure.worst(duties - start["duty"]),
        "idle": timing.window_mean(middle["time"], middle["supply"], IDLE_FROM, quiet),
    }


# ---------------------------------------------------------------- settling point
def open_loop(corner, name, cells, buffer, load, duty, vskew, state, offset):
    """The sensed difference mean(out - outb) over the last OPEN_MEASURED cycles with
    vskew held, less offset(vskew), and the state at the end, the sense network's copy
    standing for the corrector's sense nodes."""
    vdd, stop = corner["vdd"], OPEN_CYCLES * PERIOD
    body = (cells + standin.tap(steady_clock(), TAPS[duty]) + standin.enable(f"dc {vdd:.4f}") + supplies(vdd)
            + f"Vskew vskew 0 {vskew:.6f}\nXbuffer in en vskew out outb vbuffer vss {buffer}\n"
            + f"Cload out vss {LOAD}\n" + load + state_lines(as_load(state)))
    keep = list(as_load(state))
    wave, final = simulate(name, body, stop, corner, OPEN, keep=keep)
    time = wave["time"]
    sensed = timing.window_mean(time, wave["out"] - wave["outb"], time[-1] - OPEN_MEASURED * PERIOD, time[-1])
    return sensed - offset(vskew), {node.replace("load_", "xdcc."): volts for node, volts in final.items()}


def slope_at(corner, name, cells, buffer, load, duty, vskew, state, offset):
    """The error at vskew and its slope over VSKEW_STEP above it, and the state at vskew."""
    error, found = open_loop(corner, f"{name}_0", cells, buffer, load, duty, vskew, state, offset)
    stepped, _ = open_loop(corner, f"{name}_1", cells, buffer, load, duty, vskew + VSKEW_STEP, state, offset)
    return error, (stepped - error) / VSKEW_STEP, found


def settling_point(corner, name, cells, buffer, load, duty, vskew, error, state, offset, slope, runs):
    """Where a loop settles, by steps from an error at vskew.

    Each step runs the loop open at the new vskew, until the error there is under
    ERROR_LIMIT or after runs runs, and the answer is one more step. A step uses the line
    through the last two runs where they lie SECANT_SPAN or more apart, and slope
    otherwise, because the error of one run carries 0.2 mV or so of the simulator's
    noise, too much for a line over a small step. Returns the answer, the state, and
    vskew and the error of the last run.
    """
    points, errors = [vskew], [error]

    def step():
        if len(points) > 1 and abs(points[-1] - points[-2]) >= SECANT_SPAN:
            try:
                return correction.settling_vskew(points[-2:], errors[-2:])
            except measure.MeasureError:
                pass
        return correction.settling_vskew(points[-1:], errors[-1:], slope)

    for run in range(runs):
        if abs(errors[-1]) < ERROR_LIMIT:
            break
        points.append(step())
        error, state = open_loop(corner, f"{name}_{run}", cells, buffer, load, duty, points[-1], state, offset)
        errors.append(error)
    answer = step()
    print(f"# {name}: " + ", ".join(f"{value * 1e3:+.3f} mV at {point * 1e3:.2f} mV" for point, value
                                    in zip(points, errors)) + f", start at {answer * 1e3:.2f} mV", flush=True)
    return answer, state, points[-1], errors[-1]


def closed_check(corner, name, cells, names, duty, vskew, state, shift, keep):
    """The loop from vskew and state, with the sense nodes moved by half of shift each
    way, en high throughout, and its settled duty.

    A loop whose vskew still moves beyond SLOPE_LIMIT at the end of a piece of
    CHECK_CYCLES goes on in another from the voltages of keep at its last point, up to
    CHECK_PIECES pieces in all.
    """
    vdd = corner["vdd"]
    begin = dict(state)
    for node in SENSE_NODES:
        begin[f"xdcc.{node}"] += shift / 2 if node.startswith("sp") else -shift / 2
    begin["vskew"] = vskew
    body = cells + standin.tap(steady_clock(), TAPS[duty]) + standin.enable(f"dc {vdd:.4f}") + corrector(names, vdd)

    def piece(index):
        nonlocal begin
        label = name if index == 0 else f"{name}_{index}"
        wave, begin = simulate(label, body + state_lines(begin), CHECK_CYCLES * PERIOD, corner, keep=keep)
        duty_found, _, rate = window_duty(wave, vdd, label)
        return rate, duty_found

    try:
        return correction.until_settled(piece, SLOPE_LIMIT, CHECK_PIECES)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None


# ---------------------------------------------------------------- seeds
def seed_cells(netlist, seed, vtsigma):
    """Copies of the buffer, corrector and bias with this seed's offsets, and their names."""
    generator = np.random.default_rng(seed)
    names = {"buffer": f"buffer_seed{seed}", "dcc": f"dcc_seed{seed}", "bias": f"bias_seed{seed}"}
    texts = [restore.with_mismatch(restore.subcircuit(netlist, cell), names[cell], vtsigma, generator)[0]
             for cell in ("dcc", "buffer", "bias")]
    return "\n".join(texts) + "\n", (names["buffer"], names["dcc"], names["bias"])


# ---------------------------------------------------------------- offsets
def renumber(node, index):
    """The node of copy index that corresponds to node of copy 0 (xdcc0.tail, ibias0)."""
    return re.sub(r"0(\.|$)", lambda match: f"{index}{match[1]}", node, count=1)


def offset_deck(vdd, copies, steps):
    """Every copy of the corrector with its own bias, out and outb driven about vdd/2 by
    Vd, and vskew held by one source. The bias block needs more Newton steps than the
    default to find its operating point."""
    lines = [".options rshunt=1e10 itl1=1000 itl2=1000",
             f"Vsupply vdd 0 {vdd:.4f}", "Vground vss 0 0", f"Venable en 0 {vdd:.4f}", "Vd vd 0 0",
             f"Vskew vskew 0 {vdd / 2:.5f}",
             f"Eout out 0 vol='{vdd / 2:.5f} + v(vd) / 2'", f"Eoutb outb 0 vol='{vdd / 2:.5f} - v(vd) / 2'"]
    for index, (dcc, bias) in enumerate(copies):
        lines += [f"Xbias{index} en cp{index} vtoi{index} ibias{index} vdd vss {bias}",
                  f"Ncp{index} cp{index} cp{index} vdd vdd pmos_rvt nfin=4 l=20n",
                  f"Nvtoi{index} vtoi{index} vtoi{index} vdd vdd pmos_rvt nfin=8 l=20n",
                  f"Vout{index} vskew vskew{index} 0",
                  f"Xdcc{index} out outb en ibias{index} vskew{index} vdd vss {dcc}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(steps) + "\necho beatbench_end\n.endc\n"


def sweep_steps(label, vskew, count):
    low, high, step = SWEEP
    currents = " ".join(f"i(Vout{index})" for index in range(count))
    return [f"alter Vskew dc={vskew:.6f}", f"dc Vd {low} {high} {step}", f"wrdata offset_{label}.txt {currents}"]


def crossings_of(corner, label, count):
    names = [f"copy{index}" for index in range(count)]
    sweep = spice.read_wrdata(corner["dir"] / f"offset_{label}.txt", names)
    return np.array([correction.zero_crossing(sweep["time"], -sweep[name]) for name in names])


def nominal_offsets(corner):
    """The nominal corrector's offset against vskew, as a function, and the voltages of
    its operating point. The offset is the difference of out and outb at which the
    output current is zero. One nested sweep covers the grid, because each sweep of its
    own started with 1.5 s of gmin stepping."""
    vdd = corner["vdd"]
    grid = np.arange(OFFSET_GRID[0], vdd - OFFSET_GRID[0] + 1e-9, OFFSET_GRID[1])
    low, high, step = SWEEP
    steps = ["op", "print all", f"dc Vd {low} {high} {step} Vskew {grid[0]:.6f} {grid[-1]:.6f} {OFFSET_GRID[1]}",
             "wrdata offset_grid.txt i(Vout0)"]
    begin = spice.cpu_minutes()
    log = spice.run("offset_nominal", offset_deck(vdd, [("dcc", "bias")], steps))
    print(f"# offset_nominal: {60 * (spice.cpu_minutes() - begin):.1f} s of CPU", flush=True)
    guide = {node: float(volts) for node, volts in re.findall(r"(?m)^((?:xdcc|xbias)0\.\S+|(?:cp|vtoi|ibias|vskew)0)"
                                                            r" = ([-+0-9.eE]+)\s*$", log)}
    if len(guide) < 50:
        raise spice.SimulationError(f"the operating point printed {len(guide)} node voltages")
    count = int(round((high - low) / step)) + 1
    table = measure.load_table(corner["dir"] / "offset_grid.txt", 2, error=spice.SimulationError)
    if table.shape[0] != count * grid.size:
        raise spice.SimulationError(f"the offset sweep has {table.shape[0]} rows, {count * grid.size} expected")
    sweeps = table.reshape(grid.size, count, 2)
    values = np.array([correction.zero_crossing(sweep[:, 0], -sweep[:, 1]) for sweep in sweeps])
    for vskew, value in zip(grid, values):
        print(f"# nominal offset {value * 1e3:+.3f} mV at vskew {vskew * 1e3:.0f} mV", flush=True)
    return (lambda vskew: float(np.interp(vskew, grid, values))), guide


def seed_offsets(corner, cells, copies, guide):
    """Offset of every copy with vskew at vdd/2. Each copy took 1.5 s of gmin stepping on
    its own, so every copy starts from the nominal operating point."""
    lines = [f".nodeset v({renumber(node, index)})={volts:.6g}" for index in range(len(copies))
             for node, volts in guide.items()]
    steps = sweep_steps("seeds", corner["vdd"] / 2, len(copies))
    begin = spice.cpu_minutes()
    spice.run("offset_seeds", cells + "\n".join(lines) + "\n" + offset_deck(corner["vdd"], copies, steps))
    print(f"# offset_seeds: {60 * (spice.cpu_minutes() - begin):.1f} s of CPU", flush=True)
    return crossings_of(corner, "seeds", len(copies))


# ---------------------------------------------------------------- main
def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    if not os.environ.get("SIGNOFF_VTSIGMA"):
        raise measure.MeasureError("SIGNOFF_VTSIGMA is unset, so the mismatch is unknown")
    vtsigma = float(os.environ["SIGNOFF_VTSIGMA"])
    if SEED_COUNT < 2:
        raise measure.MeasureError(f"DCC_SEEDS is {SEED_COUNT}, two or more are needed")
    netlist = corner["netlist"].read_text()
    phase = phase_nodes(netlist)
    keep = phase + ["vskew", *(f"xdcc.{node}" for node in SENSE_NODES)]
    every = keep + [node for cell in ("dcc", "bias") for node in internal_nodes(netlist, cell, f"x{cell}")
                    if node not in keep] + ["ibias_dcc", "ibias_cp", "ibias_vtoi"]
    load = sense_load(netlist)
    offset, guide = nominal_offsets(corner)

    # The low input duty starts from vdd/2 and gives the settling time. The high one
    # starts as far above vdd/2 as the low one settled below it, to save time.
    runs = {"low": nominal(corner, "low", keep, vdd / 2)}
    runs["high"] = nominal(corner, "high", keep, vdd - runs["low"]["state"]["vskew"])
    held = hold(corner, runs["low"], every)
    states = {duty: run["state"] for duty, run in runs.items()}
    settled_vskew = {duty: state["vskew"] for duty, state in states.items()}
    slopes = {duty: slope_at(corner, f"open_{duty}", "", "buffer", load, duty, settled_vskew[duty], states[duty],
                             offset)[1] for duty in TAPS}

    # seeds, each started where its own loop settles
    seeds = [seed_cells(netlist, seed, vtsigma) for seed in range(1, SEED_COUNT + 1)]
    spread = seed_offsets(corner, "".join(text for text, _ in seeds),
                          [("dcc", "bias")] + [(names[1], names[2]) for _, names in seeds], guide)
    duties = {duty: [] for duty in TAPS}
    for seed, (text, names) in enumerate(seeds, start=1):
        moved = spread[seed] - spread[0]
        print(f"# seed {seed}: offset {moved * 1e3:+.3f} mV from nominal", flush=True)

        def seed_offset(vskew):
            return offset(vskew) + moved

        for duty in TAPS:
            name = f"seed{seed}_{duty}"
            error, state = open_loop(corner, f"open_{name}", text, names[0], load, duty, settled_vskew[duty],
                                     states[duty], seed_offset)
            start, state, _, _ = settling_point(corner, f"search_{name}", text, names[0], load, duty,
                                                settled_vskew[duty], error, state, seed_offset, slopes[duty],
                                                SEED_RUNS)

            # the nominal sense nodes, whose mean difference is the nominal offset there
            state.update({node: volts for node, volts in states[duty].items() if node.startswith("xdcc.")})
            shift = seed_offset(start) - offset(settled_vskew[duty])
            duties[duty].append(closed_check(corner, name, text, names, duty, start, state, shift, keep))

    every_duty = duties["low"] + duties["high"]
    spice.figure("duty_min_pct", min(every_duty))
    spice.figure("duty_max_pct", max(every_duty))
    spice.figure("duty_low_nominal_pct", runs["low"]["duty"])
    spice.figure("duty_high_nominal_pct", runs["high"]["duty"])
    spice.figure("settle_ns", runs["low"]["settle"] * 1e9)
    spice.figure("offset_sigma_mv", restore.sample_sigma(spread[1:]) * 1e3)
    spice.figure("hold_drift_mv", held["drift"] * 1e3)
    spice.figure("power_uw", runs["low"]["power"] * 1e6)
    spice.figure("in_duty_low_pct", runs["low"]["in_duty"])
    spice.figure("in_duty_high_pct", runs["high"]["in_duty"])
    spice.figure("ripple_mv", max(run["ripple"] for run in runs.values()) * 1e3)
    spice.figure("offset_mean_mv", float(np.mean(spread[1:])) * 1e3)
    spice.figure("reopen_error_pct", held["reopen"])
    spice.figure("idle_na", held["idle"] * 1e9)
    spice.figure("duty_error_3sigma_pct", max(correction.three_sigma_error(values) for values in duties.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dcc: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

# ----------------------------------------------------------------------------
# buffer.py   output buffer duty, skew, edges, power and gate
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import gating, spice, standin, timing  # noqa: E402
from beatbench.measure import MeasureError, crossings, worst  # noqa: E402

# ---------------------------------------------------------------- settings
FREQUENCY   = 4.0e9
TOP         = 4.4e9
CYCLES      = 14
SETTLE      = 5
LOAD        = "20f"
LOAD_BAR    = "2f"
RAIL_MARGIN = 0.1
SLOPE_STEP  = 0.05

# ---------------------------------------------------------------- gate sweep
PHASES       = 20        # en edges over one period at TOP, plus the first again a period on
LEAD         = 2.5       # cycles before en falls
LOW          = 5         # cycles that en stays low
TAIL         = 4         # cycles after en rises
ALLOWED      = 2         # cycles from an en edge until out must obey it
SHORTEST     = 0.4       # narrowest whole pulse, in periods
QUIET        = 0.1       # out stays below this share of vdd while gated
HALVINGS     = 16        # bisection steps round each decision point
FIT_NEAREST  = 2         # tau fit skips offsets within this many final brackets
FIT_FARTHEST = 1e-12     # and beyond this, where the latch hardly lingers
EN_EDGE      = 30e-12

CONVERGENCE = ".options method=trap rshunt=1e10 chgtol=1e-18"


def ps(seconds):
    return f"{seconds * 1e12:.3f}p"


def deck(name, frequency, vskew, stop, enable, probes=()):
    """The buffer behind a kit inverter that stands in for the oscillator's tap, en from
    inverters as from the logic. out carries the clock tree and outb the corrector's input."""
    period = 1.0 / frequency
    clock = f"pulse(0 {{vdd}} {ps(period / 4)} 30p 30p {ps(period / 2 - 30e-12)} {ps(period)})"
    vectors = " ".join(("v(in) v(out) v(outb) i(Vbuffer) v(en)", *probes))
    return f"""
{CONVERGENCE}
Vsupply vdd 0 {{vdd}}
Vbuffer vdd vbuffer 0
Vground vss 0 0
Vskew vskew 0 {vskew:.4f}
{standin.tap(clock)}{standin.enable(enable)}Xbuffer in en vskew out outb vbuffer vss buffer
Cload out vss {LOAD}
Cbar outb vss {LOAD_BAR}
.control
tran 0.2p {ps(stop)} 0 1p
wrdata {name}.txt {vectors}
echo beatbench_end
.endc
"""


def simulate(name, frequency, vskew, corner):
    stop = CYCLES / frequency
    spice.run(name, deck(name, frequency, vskew, stop, f"dc {corner['vdd']:.4f}"))
    data = spice.read_wrdata(corner["dir"] / f"{name}.txt", ["in", "out", "outb", "supply", "en"], stop=stop)
    return data, SETTLE / frequency


def duty(corner, name, frequency, vskew):
    data, after = simulate(name, frequency, vskew, corner)
    return timing.duty_cycle(data["time"], data["out"], corner["vdd"] / 2, after=after)


# ---------------------------------------------------------------- gate cases
def gate_case(corner, name, fall, rise):
    """en falls at fall and rises at rise, at TOP with vskew at vdd/2.

    Returns the runt count, whether out stayed low while gated, the latency and the first
    clock rise that obeys each en edge, and the sync latch's resolution time at the fall
    of in nearest each en edge.
    """
    vdd, period = corner["vdd"], 1.0 / TOP
    stop = rise + TAIL * period
    enable = (f"pwl(0 {vdd:.4f} {fall:.15e} {vdd:.4f} {fall + EN_EDGE:.15e} 0 "
              f"{rise:.15e} 0 {rise + EN_EDGE:.15e} {vdd:.4f})")
    spice.run(name, deck(name, TOP, vdd / 2, stop, enable, probes=("v(xbuffer.sync)",)))
    data = spice.read_wrdata(corner["dir"] / f"{name}.txt", ["in", "out", "outb", "supply", "en", "sync"],
                             stop=stop)
    time, level = data["time"], vdd / 2

    en_falls, en_rises = crossings(time, data["en"], level, "fall"), crossings(time, data["en"], level, "rise")
    if en_falls.size != 1 or en_rises.size != 1:
        raise MeasureError(f"{name}: en shows {en_falls.size} falls and {en_rises.size} rises, not one each")
    en_fall, en_rise = en_falls[0], en_rises[0]

    # pulses on out and the clock rises they answer
    start, end = 1.5 * period, stop - period
    pulses = gating.excursions(time, data["out"], 0.0, vdd, start, end)
    begins = pulses["begin"][pulses["whole"]]
    rises = crossings(time, data["in"], level, "rise")
    clock = rises[(rises >= start) & (rises + period <= end)]
    flags = gating.passed(clock, begins, period)
    before = clock < en_rise
    latency_fall = gating.gate_latency(clock[before], flags[before], en_fall, False, period)
    latency_rise = gating.gate_latency(clock, flags, en_rise, True, period)

    # out quiet over every whole period from ALLOWED cycles after en falls
    answered = clock[flags & (clock < en_fall)]
    if answered.size == 0:
        raise MeasureError(f"{name}: no whole pulse before en falls")
    delay = np.median(begins[np.searchsorted(begins, answered)] - answered)
    windows = [(first + delay, second + delay) for first, second in zip(rises[:-1], rises[1:])
               if first >= en_fall + ALLOWED * period and second <= en_rise]
    quiet = gating.stays_low(time, data["out"], QUIET * vdd, windows)

    # sync latch resolution from the closing fall of in
    closings = crossings(time, data["in"], level, "fall")
    resolve = {}
    for edge, when in (("fall", en_fall), ("rise", en_rise)):
        closing = closings[np.argmin(np.abs(closings - when))]
        resolve[edge] = gating.resolution_time(time, data["sync"], 0.0, vdd, closing, closing + period / 2)

    return {
        "runts": gating.runt_count(pulses, SHORTEST * period),
        "quiet": quiet,
        "latency": {"fall": latency_fall, "rise": latency_rise},
        "obeys": {"fall": en_fall + latency_fall * period, "rise": en_rise + latency_rise * period},
        "resolve": resolve,
    }


def gate_sweep(corner):
    """en edges at PHASES + 1 phases over a period, then a bisection round each decision point.

    Both decision points are bisected in the same runs, the fall of en in its own bracket
    and the rise in its own.
    """
    period = 1.0 / TOP
    cases = []

    def run(fall, rise):
        case = gate_case(corner, f"buffer_gate_{len(cases)}", fall, rise)
        case["edges"] = {"fall": fall, "rise": rise}
        cases.append(case)
        return case

    sweep = []
    for k in range(PHASES + 1):
        fall = LEAD * period + k * period / PHASES
        sweep.append(run(fall, fall + LOW * period))

    # the obeying clock rise moves on a period where an edge passes its decision point
    brackets = {}
    for edge in ("fall", "rise"):
        slots = [case["obeys"][edge] for case in sweep]
        jumps = [k for k in range(PHASES) if slots[k + 1] - slots[k] > period / 2]
        if len(jumps) != 1:
            raise MeasureError(f"en {edge}: {len(jumps)} decision points in one period, expected one")
        k = jumps[0]
        brackets[edge] = [sweep[k]["edges"][edge], sweep[k + 1]["edges"][edge], slots[k]]

    trials = {"fall": [], "rise": []}
    for _ in range(HALVINGS):
        middle = {edge: (low + high) / 2 for edge, (low, high, _) in brackets.items()}
        case = run(middle["fall"], middle["rise"])
        for edge, bracket in brackets.items():
            trials[edge].append((middle[edge], case["resolve"][edge]))
            early = abs(case["obeys"][edge] - bracket[2]) < period / 2
            bracket[0 if early else 1] = middle[edge]

    # tau from the metastable trials, near but not on the decision point
    taus = []
    for edge, (low, high, _) in brackets.items():
        offsets = np.array([when for when, _ in trials[edge]]) - (low + high) / 2
        times = np.array([resolve for _, resolve in trials[edge]])
        near = ((np.abs(offsets) >= FIT_NEAREST * (high - low)) & (np.abs(offsets) <= FIT_FARTHEST)
                & (times > 0))
        taus.append(gating.metastability_tau(offsets[near], times[near]))

    return {
        "runt_pulses": sum(case["runts"] for case in cases),
        "gated_ok": float(all(case["quiet"] for case in cases)),
        "gate_latency_cycles": worst(value for case in cases for value in case["latency"].values()),
        "gate_resolve_ps": worst(value for case in cases for value in case["resolve"].values()) * 1e12,
        "gate_tau_ps": worst(taus) * 1e12,
        "gate_cases": len(cases),
    }


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    middle = vdd / 2
    figures = {}

    # vskew at mid-supply: duty, delay, edges and power
    data, after = simulate("buffer_mid", FREQUENCY, middle, corner)
    time, level = data["time"], vdd / 2
    figures["duty_pct"] = timing.duty_cycle(time, data["out"], level, after=after)
    figures["outb_duty_pct"] = timing.duty_cycle(time, data["outb"], level, after=after)
    figures["in_duty_pct"] = timing.duty_cycle(time, data["in"], level, after=after)
    last = time[-1] - 1.0 / FREQUENCY
    delays = []
    for edge in ("rise", "fall"):
        source = crossings(time, data["in"], level, edge)
        source = source[(source >= after) & (source < last)]
        delays.extend(timing.edge_delay(source, crossings(time, data["out"], level, edge), 1.0 / FREQUENCY))
    figures["delay_ps"] = np.mean(delays) * 1e12
    figures["rise_ps"] = np.mean(timing.transition_times(time, data["out"], 0.0, vdd, "rise", after)) * 1e12
    figures["fall_ps"] = np.mean(timing.transition_times(time, data["out"], 0.0, vdd, "fall", after)) * 1e12
    in_edges = [timing.transition_times(time, data["in"], 0.0, vdd, edge, after) for edge in ("rise", "fall")]
    figures["in_edge_ps"] = np.mean(np.concatenate(in_edges)) * 1e12
    whole = after + np.floor((time[-1] - after) * FREQUENCY) / FREQUENCY
    figures["power_mw"] = vdd * timing.window_mean(time, data["supply"], after, whole) * 1e3

    # skew range and the slope about mid-supply
    low, high = RAIL_MARGIN, vdd - RAIL_MARGIN
    sweep = {vskew: duty(corner, f"buffer_{index}", FREQUENCY, vskew)
             for index, vskew in enumerate((low, middle - SLOPE_STEP, middle + SLOPE_STEP, high))}
    duties = [figures["duty_pct"], *sweep.values()]
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)
    figures["duty_slope_pct_per_v"] = ((sweep[middle + SLOPE_STEP] - sweep[middle - SLOPE_STEP])
                                       / (2 * SLOPE_STEP))

    # the top of the oscillator's range at both ends of vskew
    top = [duty(corner, f"buffer_top_{index}", TOP, vskew) for index, vskew in enumerate((low, high))]
    figures["top_duty_min_pct"] = min(top)
    figures["top_duty_max_pct"] = max(top)

    for name, value in figures.items():
        spice.figure(name, value)

    # en toggled at every phase of the top frequency
    for name, value in gate_sweep(corner).items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

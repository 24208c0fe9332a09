# ----------------------------------------------------------------------------
# oscillator.py   dco and V-to-I decks, band table and fine curve
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from . import bandwidth, measure, spice

# ---------------------------------------------------------------- conditions
WINDOW      = (0.20, 0.45)     # vctrl
MIDDLE      = 0.325
RANGE       = (3.2e9, 4.4e9)
SOURCE_OHMS = 2e3
WIRE_LOAD   = 1e-15
EDGE        = 20e-12
MAX_STEP    = 4e-12            # 5 ps lets Newton stall on the kit's gate-current model
RETRY_STEP  = 2.5e-12          # a run that stalls all the same is rerun once at this step
CHUNK       = 32               # most slots in one run, so that a rerun costs little
WAKE        = 0.1e-9           # en rises, the ring leaves its stop state
FIRST       = 1.0e-9           # first slot, after the wake
SLOT        = 1.15e-9          # one band code, two periods or more measured down to 2.5 GHz
SETTLE      = 0.3e-9           # select lines and ring settle after a code change
PERIODS     = 2.3              # periods measured in a slot sized to its frequency
FINE_SLOT   = 6.5e-9           # one vctrl point
# The V-to-I's bias capacitors settle after a vctrl step. Its pole is 166 MHz at
# ss_hot, a time constant of 0.96 ns; 5 ns is 5.2 time constants, so a reading
# holds less than 0.6 % of the last step. At 2 ns a point at ss_hot still read
# 10 MHz short of where it settled.
FINE_SETTLE = 5.0e-9
NODES       = ("v(xdco.n0)", "v(xdco.n1)", "v(xdco.n2)")
RING_NODES  = ("n0", "n1", "n2")
AC_SWEEP    = "dec 40 1e6 1e11"

# The kit's devices do not limit Newton's steps, so from a poor first guess an operating
# point can run off to NaN. One converged stop state per run folder, found by the first of
# these option sets that works, seeds every later run through .nodeset. RSHUNT gives the
# inner nodes of idle stacks, which leak almost nothing when cold, a path to ground; its
# 70 pA at vdd is far below any current of the circuit.
RSHUNT = "rshunt=1e10"
GUESS_OPTIONS = ("", "itl1=400", "gmin=1e-10 itl1=400", "noopiter itl1=400")
_guesses = {}


class Point(dict):
    """One measured slot: code, vctrl, frequency (Hz), power (W) of the dco, pfine and nfine (V)."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


# ---------------------------------------------------------------- measurements

def slot_starts(slots, first=FIRST):
    """Start time of each slot of the given durations, the first at first."""
    slots = np.asarray(slots, float)
    return first + np.concatenate([[0.0], np.cumsum(slots)[:-1]])


def slot_windows(slots, settle, first=FIRST):
    """(start, end) of the part of each slot that is measured, after settle."""
    slots = list(slots)
    if not slots or any(not 0 <= settle < slot for slot in slots):
        raise measure.MeasureError("need one or more slots, each longer than the settle")
    return [(start + settle, start + slot) for start, slot in zip(slot_starts(slots, first), slots)]


def slots_for(frequencies, settle=SETTLE, periods=PERIODS):
    """Slot durations that hold settle and then the given number of periods of each frequency."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasureError("frequencies must be positive numbers")
    return list(settle + periods / frequencies)


def window_frequency(edge_sets, window):
    """Frequency fitted to several sets of edges inside a window, one period shared by all.

    Each set (the rising or the falling edges of one node) advances one period an edge, with
    its own offset, and the period is the least-squares slope over every set. Six sets of a
    three-stage ring give six times the edges of one, which matters in a window of a few
    periods. A set with fewer than two edges in the window, fewer than six edges in all, or
    a set whose spacing strays more than a quarter from the fitted period (a missed or extra
    edge) raises.
    """
    spans, slopes, weights = [], 0.0, 0.0
    for edges in edge_sets:
        edges = np.asarray(edges, float)
        inside = edges[(edges >= window[0]) & (edges < window[1])]
        if inside.size < 2:
            raise measure.MeasureError(f"{inside.size} edges in {window[0]:.3g} to {window[1]:.3g} s, the ring is not running")
        if np.any(np.diff(inside) <= 0):
            raise measure.MeasureError("edges do not increase")
        index = np.arange(inside.size) - 0.5 * (inside.size - 1)
        slopes += float(np.sum(index * (inside - inside.mean())))
        weights += float(np.sum(index ** 2))
        spans.append(inside)
    if sum(inside.size for inside in spans) < 6:
        raise measure.MeasureError("fewer than six edges in the window, the ring is not running")
    period = slopes / weights
    for inside in spans:
        if np.any(np.abs(np.diff(inside) / period - 1) > 0.25):
            raise measure.MeasureError("an edge is missing or extra, the spacing strays from the period")
    return 1.0 / period


def window_mean(time, values, window):
    """Time average of a sampled waveform over a window, by the trapezoid rule."""
    time, values = measure.waveform(time, values)
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError("the window does not lie inside the waveform")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    points = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    return float(np.trapezoid(samples, points) / (end - start))


def _table(table, name):
    if not table:
        raise measure.MeasureError(f"the {name} table is empty")
    codes = sorted(table)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise measure.MeasureError(f"the {name} table skips codes")
    values = np.array([table[code] for code in codes], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError(f"the {name} table holds a frequency that is not a positive number")
    return codes


def band_span(low, high, bottom=RANGE[0], top=RANGE[1]):
    """The run of bands that covers bottom to top, as (first, last) codes.

    low and high map each code of one unbroken run to its frequency at the two ends of the
    vctrl window. The span starts at the highest code whose low end is at or below bottom
    and ends at the first code after it whose high end reaches top. Where the table does not
    reach that far, the span ends at the table's own edge, so the caller reads a miss.
    """
    codes = _table(low, "low-end")
    if _table(high, "high-end") != codes:
        raise measure.MeasureError("the two ends of the band table hold different codes")
    below = [code for code in codes if low[code] <= bottom]
    first = below[-1] if below else codes[0]
    last = next((code for code in codes if code > first and high[code] >= top), codes[-1])
    return first, last


def median_step(low, high, span):
    """Median band step over the span, each step the mean of the steps at the two window ends."""
    first, last = span
    if last <= first:
        raise measure.MeasureError("a span of one band has no step")
    steps = [0.5 * (low[code + 1] - low[code] + high[code + 1] - high[code]) for code in range(first, last)]
    step = float(np.median(steps))
    if step <= 0:
        raise measure.MeasureError("the band step is not positive, the bands run backwards")
    return step


def least_overlap(low, high, span, step, bottom=RANGE[0], top=RANGE[1]):
    """Least overlap of adjacent bands inside bottom to top, as a share of step, with its code.

    The overlap of bands k and k + 1 is the high end of k less the low end of k + 1, and a
    negative overlap is a gap. A pair whose overlap or gap lies wholly outside bottom to top
    is left out. Returns (share, k).
    """
    first, last = span
    if step <= 0:
        raise measure.MeasureError("the band step must be positive")

    def inside(code):
        ends = (high[code], low[code + 1])
        return max(ends) >= bottom and min(ends) <= top

    pairs = [code for code in range(first, last) if inside(code)]
    if not pairs:
        raise measure.MeasureError("no pair of bands lies inside the range")
    shares = {code: (high[code] - low[code + 1]) / step for code in pairs}
    worst = min(shares, key=lambda code: (shares[code], code))
    return shares[worst], worst


def nearest_band(low, high, target):
    """The code whose mid-window frequency, the mean of both ends, lies nearest target."""
    codes = _table(low, "low-end")
    return min(codes, key=lambda code: (abs(0.5 * (low[code] + high[code]) - target), code))


def at_frequency(frequencies, values, target):
    """A value interpolated linearly in frequency to target between two points that straddle it."""
    (f1, f2), (v1, v2) = frequencies, values
    if f1 == f2:
        raise measure.MeasureError("two points at one frequency give no slope")
    share = (target - f1) / (f2 - f1)
    if not -0.5 <= share <= 1.5:
        raise measure.MeasureError("the target lies far outside the two points")
    return v1 + share * (v2 - v1)


def code_at(placing, frequency):
    """Code at which the placing run crosses frequency, by linear interpolation, or an end."""
    codes = sorted(placing)
    values = [placing[code].frequency for code in codes]
    if frequency <= values[0]:
        return codes[0]
    for (below, low), (above, high) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if low <= frequency <= high and high > low:
            return below + (frequency - low) / (high - low) * (above - below)
    return codes[-1]


def frequency_at(placing, code):
    """Frequency of code from the placing run, linear between its codes and beyond its ends."""
    codes = sorted(placing)
    values = [placing[each].frequency for each in codes]
    index = min(max(np.searchsorted(codes, code) - 1, 0), len(codes) - 2)
    below, above = codes[index], codes[index + 1]
    return values[index] + (code - below) * (values[index + 1] - values[index]) / (above - below)


# ---------------------------------------------------------------- decks

def _levels(times, values, vdd):
    """PWL text that holds each value from its time, with EDGE-long ramps."""
    points = [f"0 {values[0] * vdd:.4f}"]
    for time, before, value in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{time:.5e} {before * vdd:.4f} {time + EDGE:.5e} {value * vdd:.4f}")
    return " ".join(points)


def deck(name, vdd, codes, vctrls, slots, stop, probes=(), step=MAX_STEP, guess=""):
    """Deck body: bias, V-to-I and dco with its next stages, band code and vctrl set per slot.

    The dco has its own supply (vdco) so that its power is read alone. en wakes the ring at
    WAKE, after which slot k of slots holds codes[k] and vctrls[k]. Band lines and
    vctrl come through SOURCE_OHMS. tap_div drives the divider's clock gate and tap_buf the
    buffer's input stage. wrdata writes time, v(tap_div), i(vdco), v(pfine), v(nfine), the
    three ring nodes and the extra probes. guess holds .nodeset lines for the operating
    point.
    """
    times = [0.0] + list(slot_starts(slots)[1:])
    sources = []
    for bit in range(7, -1, -1):
        values = [(code >> bit) & 1 for code in codes]
        sources.append(f"Vband{bit} band{bit}_source 0 pwl({_levels(times, values, vdd)})\n"
                       f"Rband{bit} band{bit}_source band{bit} {SOURCE_OHMS:g}\n")
    volts = [value / vdd for value in vctrls]
    vectors = " ".join(["v(tap_div)", "i(vdco)", "v(pfine)", "v(nfine)", *NODES, *probes])
    bands = " ".join(f"band{bit}" for bit in range(7, -1, -1))
    return f"""
.options method=trap {RSHUNT}
{guess}
* ---------------------------------------------------------------- supplies
Vdd   vdd  0 {{vdd}}
Vdco  vdco 0 {{vdd}}
Ven   en_source 0 pwl(0 0 {WAKE:.4e} 0 {WAKE + EDGE:.4e} {vdd:.4f})
Ren   en_source en {SOURCE_OHMS:g}
Von   on_source 0 {{vdd}}
Ron   on_source on {SOURCE_OHMS:g}

* ---------------------------------------------------------------- bias and V-to-I
Xbias  on ibias_cp ibias_vtoi ibias_dcc vdd 0 bias
Npcp   ibias_cp  ibias_cp  vdd vdd pmos_rvt nfin=2 l=20n
Npdcc  ibias_dcc ibias_dcc vdd vdd pmos_rvt nfin=2 l=20n
Vvctrl vctrl_source 0 pwl({_levels(times, volts, vdd)})
Rvctrl vctrl_source vctrl {SOURCE_OHMS:g}
Cvctrl vctrl 0 {WIRE_LOAD:g}
Xvtoi  vctrl on ibias_vtoi pfine nfine vdd 0 vtoi

* ---------------------------------------------------------------- band code
{"".join(sources)}
* ---------------------------------------------------------------- oscillator
Xdco {bands} pfine nfine en tap_div tap_buf vdco 0 dco

* ---------------------------------------------------------------- next stages
* divider clock gate with rstb high, then its 4:3 driver into cell 0
Npdclk  div_b     tap_div vdd vdd pmos_rvt nfin=2 l=20n
Npdrst  div_b     on      vdd vdd pmos_rvt nfin=2 l=20n
Nndclk  div_b     tap_div div_g 0 nmos_rvt nfin=3 l=20n
Nndrst  div_g     on      0   0 nmos_rvt nfin=3 l=20n
Npdck   div_ck    div_b   vdd vdd pmos_rvt nfin=4 l=20n
Nndck   div_ck    div_b   0   0 nmos_rvt nfin=3 l=20n
Cdiv    div_ck    0 {{1.8f*cscale}}
* buffer input inverter into its skew stage
Npbuf   buf_a     tap_buf vdd vdd pmos_rvt nfin=5 l=20n
Nnbuf   buf_a     tap_buf 0   0 nmos_rvt nfin=4 l=20n
Cbuf    buf_a     0 {{0.9f*cscale}}

.control
tran {step:g} {stop:.9e} 0 {step:g}
wrdata {name}.txt {vectors}
echo beatbench_end
.endc
"""


def run_slots(name, codes, vctrls, slots=SLOT, settle=SETTLE, folder=None):
    """Run transients with a code and a vctrl per slot and measure every slot.

    slots is one duration for all or a list with one for each code. Returns a Point for
    each slot: frequency over the settled part from the edges of the three ring nodes
    (tap_div must show as many), the dco's mean power, and the mean pfine and nfine. Slots
    are shared evenly among runs of CHUNK or fewer. A run that stops on too small a time
    step is rerun once at RETRY_STEP, and a line starting with # says so. A slot where the
    ring or its tap does not run raises.
    """
    codes, vctrls = list(codes), list(vctrls)
    slots = list(slots) if np.ndim(slots) else [float(slots)] * len(codes)
    if len(codes) != len(vctrls) or len(codes) != len(slots) or not codes:
        raise measure.MeasureError("give one vctrl and one slot for each code")
    if any(not 0 <= code <= 255 for code in codes):
        raise measure.MeasureError("band codes run 0 to 255")
    corner = spice.corner()
    folder = Path(folder or corner["dir"])
    guess = operating_guess(folder, corner["vdd"])
    points = []
    runs = -(-len(codes) // CHUNK)
    bounds = [round(index * len(codes) / runs) for index in range(runs + 1)]
    for index, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        part = f"{name}_{index}" if runs > 1 else name
        chosen = slice(start, end)
        try:
            points += _run_chunk(part, codes[chosen], vctrls[chosen], slots[chosen], settle, folder, MAX_STEP, guess)
        except spice.SimulationError as error:
            if "imestep too small" not in str(error):
                raise
            print(f"# {part}: stalled at a {MAX_STEP * 1e12:g} ps step, rerun at {RETRY_STEP * 1e12:g} ps", flush=True)
            points += _run_chunk(part, codes[chosen], vctrls[chosen], slots[chosen], settle, folder, RETRY_STEP, guess)
    return points


def operating_guess(folder, vdd):
    """.nodeset lines from the stop state at band 128 and mid-window, run once per folder.

    Each option set of GUESS_OPTIONS is tried in turn until the operating point converges.
    All node voltages of the circuit, the devices' inner nodes left out, become the guess.
    """
    key = str(Path(folder).resolve())
    if key not in _guesses:
        body = deck("guess", vdd, [128], [MIDDLE], [1e-9], 1e-9)
        body = body[:body.index(".control")] + ".control\nop\nprint all\necho beatbench_end\n.endc\n"
        failures = []
        for options in GUESS_OPTIONS:
            try:
                log = spice.run("guess", body.replace(f".options method=trap {RSHUNT}",
                                                      f".options method=trap {RSHUNT} {options}", 1), folder=folder)
            except spice.SimulationError as error:
                failures.append(str(error))
                continue
            values = re.findall(r"(?m)^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)\s*$", log)
            lines = [f".nodeset v({node})={float(value):.6g}" for node, value in values
                     if not node.endswith("_source")]
            if len(lines) < 50:
                raise spice.SimulationError(f"the stop state printed {len(lines)} node voltages")
            _guesses[key] = "\n".join(lines)
            break
        else:
            raise spice.SimulationError(f"no operating point of the stop state converged: {failures[-1]}")
    return _guesses[key]


def _run_chunk(name, codes, vctrls, slots, settle, folder, step, guess):
    vdd = spice.corner()["vdd"]
    stop = FIRST + sum(slots) + 5 * step
    spice.run(name, deck(name, vdd, codes, vctrls, slots, stop, step=step, guess=guess), folder=folder)
    nodes = ["n0", "n1", "n2"]
    wave = spice.read_wrdata(folder / f"{name}.txt", ["tap_div", "current", "pfine", "nfine", *nodes], stop=stop)
    edges = [measure.crossings(wave["time"], wave[node], vdd / 2, edge, 0.1 * vdd)
             for node in nodes for edge in ("rise", "fall")]
    tap = measure.crossings(wave["time"], wave["tap_div"], vdd / 2, "rise", 0.1 * vdd)
    points = []
    for code, vctrl, window in zip(codes, vctrls, slot_windows(slots, settle)):
        tap_count = np.count_nonzero((tap >= window[0]) & (tap < window[1]))
        node_count = np.count_nonzero((edges[0] >= window[0]) & (edges[0] < window[1]))
        if abs(tap_count - node_count) > 1:
            raise measure.MeasureError(f"tap_div gives {tap_count} edges where the ring gives {node_count}")
        points.append(Point(code=code, vctrl=vctrl,
                            frequency=window_frequency(edges, window),
                            power=-vdd * window_mean(wave["time"], wave["current"], window),
                            pfine=window_mean(wave["time"], wave["pfine"], window),
                            nfine=window_mean(wave["time"], wave["nfine"], window)))
    return points


# ---------------------------------------------------------------- uses

def band_table(name, codes, vctrl, folder=None, slots=SLOT):
    """Frequency, power and biases of each code at one vctrl, as {code: Point}.

    slots is one duration or one for each code (see slots_for). Two periods of each edge
    set must fit in a slot after SETTLE.
    """
    points = run_slots(name, codes, [vctrl] * len(codes), slots=slots, folder=folder)
    return {point.code: point for point in points}


def fine_curve(name, band, vctrls=np.linspace(WINDOW[0], WINDOW[1], 6), folder=None):
    """f against vctrl at one band, with pfine and nfine at each point, in one run.

    Each point is held for FINE_SLOT and measured after FINE_SETTLE, so the V-to-I's bias
    capacitors have settled. Returns a list of Points in the order given.
    """
    vctrls = [float(value) for value in vctrls]
    return run_slots(name, [band] * len(vctrls), vctrls, slots=FINE_SLOT, settle=FINE_SETTLE, folder=folder)


def find_band(name, target, vctrl=MIDDLE, folder=None):
    """The band whose frequency at vctrl lies nearest target, with the Points measured.

    A coarse run over every 16th code from 63 locates the target and a second run measures
    the eight codes around it. Targets below code 63 are out of reach of this search (under
    1.5 GHz at every corner). Returns (band, {code: Point}).
    """
    coarse = band_table(f"{name}_coarse", list(range(63, 256, 16)), vctrl, folder, slots=2.0e-9)
    codes = sorted(coarse)
    guess = codes[-1]
    for below, above in zip(codes[:-1], codes[1:]):
        low, high = coarse[below].frequency, coarse[above].frequency
        if low <= target <= high:
            guess = round(below + (target - low) / (high - low) * (above - below))
            break
    else:
        if target < coarse[codes[0]].frequency:
            guess = codes[0]
    first = min(max(guess - 4, 0), 248)
    fine = band_table(f"{name}_fine", list(range(first, first + 8)), vctrl, folder)
    table = {**coarse, **fine}
    band = min(table, key=lambda code: (abs(table[code].frequency - target), code))
    return band, table


# ---------------------------------------------------------------- V-to-I at the lock point

def ring_bias(band, folder):
    """Mean voltage of each ring node over whole periods at band and mid-window, and the
    ring's start latency: from en crossing half the supply to the first rise of tap_div."""
    vdd = spice.corner()["vdd"]
    guess = operating_guess(folder, vdd)
    slot = SLOT
    for step in (MAX_STEP, RETRY_STEP):
        stop = FIRST + slot + 5 * step
        try:
            spice.run("lock", deck("lock", vdd, [band], [MIDDLE], [slot], stop, probes=("v(en)",),
                                   step=step, guess=guess), folder=folder)
            break
        except spice.SimulationError as error:
            if "imestep too small" not in str(error) or step == RETRY_STEP:
                raise
            print(f"# lock: stalled at a {step * 1e12:g} ps step, rerun at {RETRY_STEP * 1e12:g} ps",
                  flush=True)
    wave = spice.read_wrdata(folder / "lock.txt", ["tap_div", "current", "pfine", "nfine", *RING_NODES, "en"],
                             stop=stop)
    rises = measure.crossings(wave["time"], wave["n0"], vdd / 2, "rise", 0.1 * vdd)
    rises = rises[rises >= slot_windows([slot], SETTLE)[0][0]]
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising edges of n0 after the settle, need three or more")
    holds = [window_mean(wave["time"], wave[node], (rises[0], rises[-1])) for node in RING_NODES]
    return holds, start_latency(wave["time"], wave["en"], wave["tap_div"], vdd)


def start_latency(time, en, tap, vdd):
    """Time from the first rise of en through half the supply to the first rise of the tap after it."""
    wake = measure.crossings(time, en, vdd / 2, "rise", 0.1 * vdd)
    if wake.size != 1:
        raise measure.MeasureError(f"en rises {wake.size} times, not once")
    edges = measure.crossings(time, tap, vdd / 2, "rise", 0.1 * vdd)
    edges = edges[edges > wake[0]]
    if edges.size == 0:
        raise measure.MeasureError("the tap never rises after en")
    return float(edges[0] - wake[0])


def vtoi_response(band, holds, folder):
    """AC response from vctrl to pfine and nfine, with the ring nodes held at holds."""
    vdd = spice.corner()["vdd"]
    body = deck("vtoi_ac", vdd, [band], [MIDDLE], [1e-9], 1e-9,
                           guess=operating_guess(folder, vdd))
    body = body[:body.index(".control")]
    for pattern, line in ((r"(?m)^Ven .*$", "Ven   en_source 0 {vdd}"),
                          (r"(?m)^Vvctrl .*$", f"Vvctrl vctrl_source 0 dc {MIDDLE} ac 1")):
        body, count = re.subn(pattern, line, body)
        if count != 1:
            raise spice.SimulationError(f"the oscillator deck holds {count} lines matching {pattern}")
    holding = [f"Vhold{index} xdco.{node} 0 dc {volts:.6f}" for index, (node, volts) in enumerate(zip(RING_NODES, holds))]
    control = [".control", f"ac {AC_SWEEP}",
               "let pfine_gain = v(pfine) / v(vctrl)", "let nfine_gain = v(nfine) / v(vctrl)",
               "wrdata vtoi_ac.txt pfine_gain nfine_gain", "echo beatbench_end", ".endc"]
    spice.run("vtoi_ac", "\n".join([body, *holding, *control]), folder=folder)
    return bandwidth.read_ac(folder / "vtoi_ac.txt", ["pfine", "nfine"])

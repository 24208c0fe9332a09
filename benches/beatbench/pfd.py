# ----------------------------------------------------------------------------
# pfd.py   detector deck, pulse widths, transfer and hold
# ----------------------------------------------------------------------------
import numpy as np

from . import spice
from .measure import MeasureError, crossings, pair_edges, worst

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
# zero error alone, for the reset pulse and offset
ZERO_CYCLES  = CYCLES[:2] + [(0.0, "reset")]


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


def stop_time(cycles):
    return FIRST + len(cycles) * PERIOD - 1e-9


def deck(vdd, cycles=CYCLES):
    """The detector deck with one reference cycle for each entry of cycles. en falls in
    the ninth cycle and returns in the tenth, so a shorter list keeps it high."""
    reference = FIRST + PERIOD * np.arange(len(cycles))
    feedback = reference + np.array([error for error, _ in cycles])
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

.tran {STEP} {stop_time(cycles):.6e} 0 {MAX_STEP}
.control
run
linearize v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
wrdata pfd.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb)
echo beatbench_end
.endc
"""



def pulses(time, volts, level, hysteresis=0.0):
    """(rise, fall) times of every high pulse that starts and ends inside the record.

    A fall before the first rise is the tail of a pulse that began earlier and is left out.
    A pulse still high at the end of the record raises, because its width is unknown.
    """
    rises = crossings(time, volts, level, "rise", hysteresis)
    falls = crossings(time, volts, level, "fall", hysteresis)
    if rises.size:
        falls = falls[falls > rises[0]]
    if falls.size < rises.size:
        raise MeasureError("a pulse is still high at the end of the record")
    pairs = np.column_stack([rises, falls[:rises.size]]) if rises.size else np.zeros((0, 2))
    if np.any(pairs[:, 1] <= pairs[:, 0]) or np.any(pairs[1:, 0] <= pairs[:-1, 1]):
        raise MeasureError("rising and falling edges do not alternate")
    return pairs


def windows(reference_edges):
    """One window for each reference edge, from half a period before it to half a period after."""
    reference_edges = np.asarray(reference_edges, float)
    if reference_edges.size < 2 or np.any(np.diff(reference_edges) <= 0):
        raise MeasureError("need two or more increasing reference edges")
    half = 0.5 * np.median(np.diff(reference_edges))
    return np.column_stack([reference_edges - half, reference_edges + half])


def widths(pairs, frames):
    """Total width of the pulses that rise in each window, 0 where none does."""
    pairs, frames = np.asarray(pairs, float).reshape(-1, 2), np.asarray(frames, float)
    total = np.zeros(len(frames))
    for index, (start, stop) in enumerate(frames):
        inside = (pairs[:, 0] >= start) & (pairs[:, 0] < stop)
        total[index] = np.sum(pairs[inside, 1] - pairs[inside, 0])
    return total


def overlaps(up_pairs, down_pairs, frames):
    """Time for which up and dn are both high in each window: the reset pulse at zero error."""
    up_pairs, down_pairs = np.asarray(up_pairs, float).reshape(-1, 2), np.asarray(down_pairs, float).reshape(-1, 2)
    both = np.zeros(len(frames))
    for index, (start, stop) in enumerate(frames):
        ups = up_pairs[(up_pairs[:, 0] >= start) & (up_pairs[:, 0] < stop)]
        downs = down_pairs[(down_pairs[:, 0] >= start) & (down_pairs[:, 0] < stop)]
        for up in ups:
            for down in downs:
                both[index] += max(0.0, min(up[1], down[1]) - max(up[0], down[0]))
    return both


def transfer(reference_edges, feedback_edges, up_pairs, down_pairs):
    """Phase error (fb minus ref) and net width (up minus dn) for each reference cycle."""
    errors = pair_edges(reference_edges, feedback_edges)
    frames = windows(reference_edges)
    return errors, widths(up_pairs, frames) - widths(down_pairs, frames)


def deviation(errors, nets, smallest):
    """Worst deviation of the net width from the error, as a percentage of that error.

    Cycles with an error below smallest in size are left out, since the ratio means nothing there.
    """
    errors, nets = np.asarray(errors, float), np.asarray(nets, float)
    if errors.shape != nets.shape:
        raise MeasureError("errors and net widths differ in length")
    chosen = np.abs(errors) >= smallest
    if not np.any(chosen):
        raise MeasureError("no cycle has an error large enough to judge the gain")
    return worst(100.0 * (nets[chosen] - errors[chosen]) / np.abs(errors[chosen]))


def sign_errors(errors, nets, smallest):
    """Cycles whose net width is zero or has the opposite sign to an error of at least smallest."""
    errors, nets = np.asarray(errors, float), np.asarray(nets, float)
    if errors.shape != nets.shape or errors.size == 0:
        raise MeasureError("errors and net widths must be equal-length and not empty")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise MeasureError("an error or width is not a number")
    chosen = np.abs(errors) >= smallest
    return int(np.sum(np.sign(nets[chosen]) != np.sign(errors[chosen])))


def held(time, volts, start, stop, level, below):
    """True if volts stays below (or above) level at every sample from start to stop."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or not np.all(np.isfinite(volts)):
        raise MeasureError("garbled waveform")
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    part = volts[inside]
    return bool(np.all(part < level) if below else np.all(part > level))


def skew(true_edges, complement_edges, span):
    """Worst time from each edge of a true output to the nearest opposite edge of its complement.

    Positive means the complement is late. An edge with no complement edge within span raises.
    """
    true_edges, complement_edges = np.asarray(true_edges, float), np.asarray(complement_edges, float)
    if true_edges.size == 0 or complement_edges.size == 0:
        raise MeasureError("no edges to compare")
    gaps = []
    for edge in true_edges:
        nearest = complement_edges[np.argmin(np.abs(complement_edges - edge))]
        if abs(nearest - edge) > span:
            raise MeasureError(f"edge at {edge:.4g} s has no complement edge within {span:.3g} s")
        gaps.append(nearest - edge)
    return worst(gaps)


# ---------------------------------------------------------------- bench run
def bench_run(corner, cycles=CYCLES):
    """Run the detector deck at the corner, and return its waveforms, the ref and fb edges at
    the pins and the up and dn pulses."""
    vdd = corner["vdd"]
    spice.run("pfd", deck(vdd, cycles), folder=corner["dir"])
    wave = spice.read_wrdata(corner["dir"] / "pfd.txt", ["ref", "fb", "en", "up", "upb", "dn", "dnb"],
                             stop=stop_time(cycles))
    time, half, band = wave["time"], vdd / 2, 0.1 * vdd
    reference = crossings(time, wave["ref"], half, "rise", band)
    feedback = crossings(time, wave["fb"], half, "rise", band)
    if reference.size != len(cycles) or feedback.size != len(cycles):
        raise MeasureError(f"{reference.size} ref and {feedback.size} fb edges, expected {len(cycles)} each")
    return wave, reference, feedback, pulses(time, wave["up"], half, band), pulses(time, wave["dn"], half, band)


def zero_error(reference, feedback, up, down, cycles=CYCLES):
    """Reset pulse (the shortest overlap of up and dn) and static offset (net width less
    the error) over the reset cycles of the run."""
    errors, nets = transfer(reference, feedback, up, down)
    zero = [index for index, (_, use) in enumerate(cycles) if use == "reset"]
    if not zero or len(errors) != len(cycles):
        raise MeasureError("the run does not hold the zero-error cycles of the deck")
    reset = overlaps(up, down, windows(reference))[zero]
    return float(np.min(reset)), float(np.mean(nets[zero] - errors[zero]))

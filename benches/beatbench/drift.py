# ----------------------------------------------------------------------------
# drift.py   band drift and lock margin over temperature and supply
# ----------------------------------------------------------------------------
import re
from collections import namedtuple

import numpy as np

from . import measure, oscillator, spice
from .measure import MeasureError

Curve = namedtuple("Curve", "low middle high")

ANALYSIS_TEMP = re.compile(r"(?m)^\s*Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")
SUPPLY_MEAS   = "supply_mean"


# ---------------------------------------------------------------- deck at a condition

def at_condition(body, temperature, supply):
    """A transient deck body moved to its own temperature and supply.

    The .temp line comes after signoff's header, so it is the one ngspice uses. Every {vdd}
    of the body becomes the supply, and a measure of the mean of v(vdd) is added so that
    check_condition can read back what the run used.
    """
    if ".control" not in body or "echo beatbench_end" not in body:
        raise MeasureError("the body has no control block to add the supply measure to")
    body = body.replace("{vdd}", f"{supply:.4f}")
    body = body.replace("echo beatbench_end", f"meas tran {SUPPLY_MEAS} avg v(vdd)\necho beatbench_end", 1)
    return f".temp {temperature:g}\n{body}"


def check_condition(log, temperature, supply, tolerance=1e-3):
    """Raise unless every analysis of the log ran at temperature and v(vdd) averaged supply."""
    temperatures = [float(value) for value in ANALYSIS_TEMP.findall(log)]
    if not temperatures:
        raise MeasureError("the log gives no analysis temperature")
    if any(abs(value - temperature) > 1e-6 for value in temperatures):
        raise MeasureError(f"the run used {temperatures[0]:g} C, not {temperature:g} C")
    match = re.search(rf"(?mi)^\s*{SUPPLY_MEAS}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise MeasureError("the log gives no supply measure")
    used = float(match[1])
    if not np.isfinite(used) or abs(used - supply) > tolerance:
        raise MeasureError(f"the run used a supply of {used:.4f} V, not {supply:.4f} V")
    return temperatures[0], used


# ---------------------------------------------------------------- drift

def fine_curve(low, middle, high):
    """A band's frequencies at the low end, middle and high end of the vctrl window."""
    values = np.array([low, middle, high], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a frequency of the fine curve is not a positive number")
    if not low < middle < high:
        raise MeasureError("the fine curve does not rise with vctrl")
    return Curve(*(float(value) for value in values))


def slope(first, second):
    """Slope of y between two points (x, y), the second less the first over their span."""
    (x1, y1), (x2, y2) = first, second
    if not np.all(np.isfinite([x1, y1, x2, y2])):
        raise MeasureError("a point of the slope is not a number")
    if x1 == x2:
        raise MeasureError("two points at one x give no slope")
    return (y2 - y1) / (x2 - x1)


def band_step(frequencies, band):
    """Band step at band from {code: frequency} at one vctrl, the mean of its steps to the
    neighbours that the table holds."""
    if band not in frequencies:
        raise MeasureError(f"the table does not hold band {band}")
    steps = []
    if band - 1 in frequencies:
        steps.append(frequencies[band] - frequencies[band - 1])
    if band + 1 in frequencies:
        steps.append(frequencies[band + 1] - frequencies[band])
    if not steps:
        raise MeasureError(f"the table holds no neighbour of band {band}")
    step = float(np.mean(steps))
    if not np.isfinite(step) or step <= 0:
        raise MeasureError("the band step is not positive")
    return step


def lock_move(calibrated, arrived, step):
    """How far the lock point moves when the conditions change after calibration.

    calibrated and arrived are Curves of one band. The loop was locked at the middle of the
    window under the first and, under the second, must find that frequency again. move is
    the change of the mid-window frequency, steps is move in band steps, and share is move
    in size over the half of the arrived fine range on the side the loop must use (the high
    half when the ring slows). A share beyond 1 puts vctrl at its end and loses lock.
    """
    if not np.isfinite(step) or step <= 0:
        raise MeasureError("the band step must be positive")
    move = arrived.middle - calibrated.middle
    room = arrived.high - arrived.middle if move < 0 else arrived.middle - arrived.low
    return {"move": move, "steps": move / step, "share": abs(move) / room}


def worst_move(moves):
    """The move of a {name: lock_move} map with the largest share, as (name, move)."""
    if not moves:
        raise MeasureError("no moves to pick the worst from")
    if not all(np.isfinite(move["share"]) for move in moves.values()):
        raise MeasureError("a share is not a number")
    name = max(sorted(moves), key=lambda key: moves[key]["share"])
    return name, moves[name]


# ---------------------------------------------------------------- held band

def held_point(name, band, vctrl, temperature, supply, guess, folder):
    """Frequency, power and biases of band at one vctrl, temperature and supply."""
    slot = oscillator.SLOT
    for step in (oscillator.MAX_STEP, oscillator.RETRY_STEP):
        stop = oscillator.FIRST + slot + 5 * step
        body = oscillator.deck(name, supply, [band], [vctrl], [slot], stop, step=step, guess=guess)
        try:
            log = spice.run(name, at_condition(body, temperature, supply), folder=folder)
            break
        except spice.SimulationError as error:
            if "imestep too small" not in str(error) or step == oscillator.RETRY_STEP:
                raise
            print(f"# {name}: stalled at a {step * 1e12:g} ps step, rerun at "
                  f"{oscillator.RETRY_STEP * 1e12:g} ps", flush=True)
    check_condition(log, temperature, supply)

    wave = spice.read_wrdata(folder / f"{name}.txt", ["tap_div", "current", "pfine", "nfine", *oscillator.RING_NODES], stop=stop)
    time = wave["time"]
    edges = [measure.crossings(time, wave[node], supply / 2, edge, 0.1 * supply)
             for node in oscillator.RING_NODES for edge in ("rise", "fall")]
    tap = measure.crossings(time, wave["tap_div"], supply / 2, "rise", 0.1 * supply)
    window = oscillator.slot_windows([slot], oscillator.SETTLE)[0]
    tap_count = np.count_nonzero((tap >= window[0]) & (tap < window[1]))
    node_count = np.count_nonzero((edges[0] >= window[0]) & (edges[0] < window[1]))
    if abs(tap_count - node_count) > 1:
        raise measure.MeasureError(f"{name}: tap_div gives {tap_count} edges where the ring gives {node_count}")
    return oscillator.Point(code=band, vctrl=vctrl,
                            frequency=oscillator.window_frequency(edges, window),
                            power=-supply * oscillator.window_mean(time, wave["current"], window),
                            pfine=oscillator.window_mean(time, wave["pfine"], window),
                            nfine=oscillator.window_mean(time, wave["nfine"], window))

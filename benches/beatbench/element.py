# ----------------------------------------------------------------------------
# element.py   phase element card, co-simulation build and curve fit
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SUBCIRCUIT = ROOT / "benches" / "loop" / "phase_element.sp"
SOURCES = (ROOT / "benches" / "loop" / "mash_cosim.sv", ROOT / "rtl" / "mash.sv")
VVP = "mash_cosim.vvp"
ONE = 1 << 24


class ElementError(RuntimeError):
    pass


# ---------------------------------------------------------------- co-simulation
def build(folder):
    """Compile the modulator and its wrapper into folder and probe the result.

    ngspice lowercases the file name in sim_args, so the name is lower case and the deck must
    run in folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP
    done = _tool(["iverilog", "-g2012", "-s", "mash_cosim", "-o", str(target), *map(str, SOURCES)])
    if done.returncode != 0:
        raise ElementError(f"iverilog exit {done.returncode}: {(done.stderr or done.stdout).strip()}")
    probe(target)
    return target


def probe(path):
    """Run the compiled wrapper alone in vvp and raise unless it answers.

    ngspice can hang instead of failing when d_cosim is given a file that vvp cannot load, so
    every deck that uses the element is preceded by this check.
    """
    path = Path(path)
    if not path.is_file():
        raise ElementError(f"{path}: no such file")
    done = _tool(["vvp", "-n", str(path), "+probe"])
    if done.returncode != 0 or "mash_cosim probe" not in done.stdout:
        message = (done.stdout + done.stderr).strip().splitlines()
        raise ElementError(f"{path}: vvp exit {done.returncode}: {message[0] if message else 'no answer'}")


def _tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ElementError(f"{command[0]} cannot run: {error}") from None


# ---------------------------------------------------------------- deck lines
def word(ratio):
    """{N_int, F} of a ratio, F rounded to the nearest 2^-24."""
    if not np.isfinite(ratio):
        raise ElementError(f"ratio {ratio} is not a number")
    whole = int(round(ratio * ONE))
    return whole // ONE, whole % ONE


def lines(name, nodes, n_int, fraction=0, latency=1, fref=250e6, trace=False, **params):
    """The co-simulation card and the instance, from one word so that the two agree.

    nodes is (pfine, nfine, fb, vdd, vss). params go to the subcircuit (v0, fit0 to fit3, tdiv,
    trise, rout, cpfine, cnfine). A mod registered at fb edge j sets the count that begins at
    edge j + latency - 1. With trace the wrapper writes mash_trace.txt in the run folder, one
    line an fb edge: edge number, mod registered there, time in ps. Call build() for the run
    folder first.
    """
    def whole(value, low, top, what):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= top:
            raise ElementError(f"{what} {value!r} is not an integer from {low} to {top}")
        return int(value)

    n_int = whole(n_int, 9, 29, "N_int")
    fraction = whole(fraction, 0, ONE - 1, "F")
    latency = whole(latency, 1, 8, "latency")
    if isinstance(fref, bool) or not (np.isfinite(float(fref)) and 1e7 <= float(fref) <= 1e10):
        raise ElementError(f"reference {fref!r} Hz is out of range")
    if len(nodes) != 5:
        raise ElementError(f"{len(nodes)} nodes, the element has pfine nfine fb vdd vss")
    known = {"v0", "fit0", "fit1", "fit2", "fit3", "tdiv", "trise", "rout", "cpfine", "cnfine"}
    for key, value in params.items():
        if key not in known:
            raise ElementError(f"the element has no parameter {key}")
        if isinstance(value, bool) or not np.isfinite(float(value)):
            raise ElementError(f"parameter {key} = {value!r} is not a number")
    if params.get("tdiv", 60e-12) <= 2e-12 + params.get("trise", 20e-12) / 2:
        raise ElementError("tdiv must exceed 2 ps plus half of trise")

    arguments = [VVP, f"+n_int={n_int}", f"+fraction={fraction}", f"+latency={latency}",
                 f"+ref_period={round(1e12 / float(fref))}"] + (["+trace"] if trace else [])
    card = (".model phase_element_mash d_cosim simulation=\"ivlng\" delay=1p\n"
            "+ sim_args=[" + " ".join(f'"{argument}"' for argument in arguments) + "]")
    settings = [f"fref={float(fref):.12g}", f"n_int={n_int}", f"fraction={fraction}"]
    settings += [f"{key}={float(value):.12g}" for key, value in params.items()]
    instance = f"X{name} {' '.join(nodes)} phase_element " + " ".join(settings)
    return f"{card}\n{instance}\n"


# ---------------------------------------------------------------- fit
def fit_curve(volts, freqs, v0):
    """Cubic f(v) = fit0 + fit1 u + fit2 u^2 + fit3 u^3 with u = v - v0, by least squares.

    Returns the subcircuit parameters v0 and fit0 to fit3 and the largest residual in Hz.
    """
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.ndim != 1 or volts.shape != freqs.shape:
        raise ElementError("voltages and frequencies must be equal-length vectors")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs)) and np.isfinite(v0)):
        raise ElementError("the curve holds values that are not numbers")
    if np.unique(volts).size < 4:
        raise ElementError(f"{np.unique(volts).size} distinct voltages, a cubic needs four or more")
    if np.any(freqs <= 0):
        raise ElementError("a frequency is not positive")
    offset = volts - v0
    scale = np.max(np.abs(offset)) or 1.0
    coefficients = np.polynomial.polynomial.polyfit(offset / scale, freqs, 3)
    fit = {"v0": float(v0)}
    for order, value in enumerate(coefficients):
        fit[f"fit{order}"] = float(value / scale ** order)
    model = np.polynomial.polynomial.polyval(offset / scale, coefficients)
    return fit, float(np.max(np.abs(model - freqs)))


def frequency(fit, volts):
    """The fitted frequency at volts, as the subcircuit computes it."""
    u = np.asarray(volts, float) - fit["v0"]
    return fit["fit0"] + fit["fit1"] * u + fit["fit2"] * u ** 2 + fit["fit3"] * u ** 3

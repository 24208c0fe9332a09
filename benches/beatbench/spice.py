# ----------------------------------------------------------------------------
# spice.py   ngspice decks run under signoff's corner header
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .measure import load_table, named_values

END_MARK = "beatbench_end"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|is not a valid .* line|"
                    r"could not find|unknown subckt|unknown model", re.I | re.M)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's name and parameters, as signoff sets them for a command bench."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run under signoff: {', '.join(missing)} unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
        "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
        "cwire": float(os.environ.get("SIGNOFF_CWIRE", "0.15e-15")),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def run(name, body, folder=None, extra_includes=()):
    """Write NAME.sp (header, cells, body) in the run folder, run it, and return the log text.

    body holds the circuit and a .control block. The block must end with 'echo beatbench_end',
    because ngspice can abort a transient on ASAP7 and still exit 0.
    """
    here = corner()
    folder = Path(folder or here["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    includes = [here["header"], here["netlist"], *extra_includes]
    text = "\n".join([f"* {name} at {here['name']}",
                      *(f'.include "{Path(path).resolve()}"' for path in includes),
                      body.strip(), ".end", ""])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice exit {done.returncode}: {bad[0] if bad else 'no message'}")
    if END_MARK not in log:
        raise SimulationError(f"{deck}: the run stopped before its end")
    return log


def read_wrdata(path, names, stop=None):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' first.

    wrdata writes a time column before every vector. A time can repeat, because a deck with
    event-driven parts solves the circuit again at each digital event and a step can be
    shorter than the printed digits. The last row of a repeated time is kept. A cut or ragged
    file, time columns that disagree, a time that goes back, or a last time short of stop (a
    transient that aborted) raises.
    """
    table = load_table(path, 2 * len(names), error=SimulationError)
    if np.any(table[:, 2::2] != table[:, :1]):
        raise SimulationError(f"{path}: the time columns disagree")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path}: time runs backwards")
    table = table[np.append(step > 0, True)]
    time = table[:, 0]
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path}: ends at {time[-1]:.4g} s, before {stop:.4g} s")
    return {"time": time, **{name: table[:, 2 * k + 1] for k, name in enumerate(names)}}


def measures(log, names):
    """Values of .meas results named in names, from a log. A failed or absent one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?mi)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"measure {name} failed or is absent")
        found[name] = float(match[1])
    return found


def cpu_minutes():
    """CPU minutes of this process and of every finished child (ngspice, the model)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def figure(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def read_figures(lines):
    """'name = number' lines as {name: value}, and the other lines in their order.

    A name given twice or a value that is not a finite number raises MeasureError.
    """
    figures, others = [], []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures.append(match.groups())
        else:
            others.append(line)
    return named_values(figures), others

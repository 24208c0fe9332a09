# ----------------------------------------------------------------------------
# cputable.py   CPU minutes of each bench of a sign-off run
# ----------------------------------------------------------------------------
import re
from pathlib import Path

FIGURE = re.compile(r"^cpu_min\s*=\s*(\S+)\s*$", re.M)


class TableError(RuntimeError):
    pass


def read_minutes(log):
    """The last cpu_min figure that a bench printed into its log."""
    log = Path(log)
    if not log.is_file():
        raise TableError(f"{log}: no such log")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        raise TableError(f"{log}: the bench printed no cpu_min")
    try:
        minutes = float(found[-1])
    except ValueError:
        raise TableError(f"{log}: cpu_min is not a number: {found[-1]}") from None
    if not minutes >= 0 or minutes == float("inf"):
        raise TableError(f"{log}: cpu_min {found[-1]} is not a time")
    return minutes


def collect(run):
    """{bench: {corner: minutes}} from every command log under run/spec/BENCH/CORNER/."""
    logs = sorted(Path(run).glob("spec/*/*/command.log"))
    if not logs:
        raise TableError(f"{run}: no bench logs under spec/")
    minutes = {}
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        minutes.setdefault(bench, {})[corner] = read_minutes(log)
    return minutes


def render(minutes):
    """A text table of minutes by bench and corner, with each bench's sum and the total."""
    corners = sorted({corner for row in minutes.values() for corner in row})
    width = max(len(name) for name in [*minutes, "total"])
    lines = [f"{'bench':<{width}}" + "".join(f"{corner:>10}" for corner in corners) + f"{'sum':>10}"]
    for bench in sorted(minutes):
        cells = [f"{minutes[bench][corner]:10.2f}" if corner in minutes[bench] else f"{'':>10}"
                 for corner in corners]
        lines.append(f"{bench:<{width}}" + "".join(cells) + f"{sum(minutes[bench].values()):10.2f}")
    total = sum(sum(row.values()) for row in minutes.values())
    lines.append(f"{'total':<{width}}" + " " * 10 * len(corners) + f"{total:10.2f}")
    return "\n".join(lines), total

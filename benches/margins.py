#!/usr/bin/python3
# ----------------------------------------------------------------------------
# margins.py   row margins at doubled wire loads and at the crossings
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench.cputable import TableError, read_minutes  # noqa: E402
from beatbench.spice import read_figures  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RUN_LINE      = re.compile(r"^(\S+) (\S.*?): (.*)$")
FIGURE_ITEM   = re.compile(r"^[A-Za-z_]\w*=\S+$")
MORE_ITEMS    = re.compile(r" and \d+ more$")
SAME_LOAD     = 1e-6

BLOCKS = {"pfd": "pfd", "pump": "pump", "filter": "filter, vset, vcomp", "dco": "vtoi, dco",
          "divider": "divider", "bias": "bias", "buffer": "buffer", "dcc": "dcc"}


class MarginError(RuntimeError):
    pass


# ---------------------------------------------------------------- configuration
def load_config(path, root=None):
    """Rows and benches of a configuration and its includes, as {'rows': [...], 'benches': {...}}."""
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    rows, benches = [], {}
    pending, seen = [path], set()
    while pending:
        current = pending.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"{current}: {error}") from error
        include = data.get("include", [])
        pending.extend(root / name for name in ([include] if isinstance(include, str) else include))
        rows.extend(make_row(entry, current) for entry in data.get("spec", []))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
    return {"rows": rows, "benches": benches}


def make_row(entry, source):
    name = entry.get("name")
    figure = entry.get("figure", "")
    if not name or "." not in figure:
        raise MarginError(f"{source}: row {name or '(unnamed)'} has no BENCH.FIGURE")
    if "min" not in entry and "max" not in entry:
        raise MarginError(f"{source}: row {name} has neither min nor max")
    return {"name": name, "figure": figure, "bench": figure.split(".", 1)[0],
            "min": entry.get("min"), "max": entry.get("max"), "unit": entry.get("unit", ""),
            "stretch": bool(entry.get("stretch", False)), "corners": entry.get("corners")}


def feeding_benches(config):
    """Benches that feed a row and take the transistor corners, in the configuration's order."""
    wanted = {row["bench"] for row in config["rows"]}
    return [name for name, bench in config["benches"].items()
            if name in wanted and "no_corners" not in bench]


def skip_reason(config, bench, chosen):
    entry = config["benches"].get(bench)
    if entry is None:
        return "no bench of that name in the configuration"
    if "no_corners" in entry:
        return entry["no_corners"]
    if bench not in chosen:
        return "bench not in this run"
    return None


def held_at(row, corner):
    return row["corners"] is None or corner in row["corners"]


# ---------------------------------------------------------------- figures
def parse_where(where):
    """'ss_hot cwire=3e-16' as ('ss_hot', {'cwire': 3e-16})."""
    words = where.split()
    if not words or "=" in words[0]:
        raise MarginError(f"no corner in '{where}'")
    settings = {}
    for word in words[1:]:
        name, _, text = word.partition("=")
        try:
            settings[name] = float(text)
        except ValueError:
            raise MarginError(f"garbled setting '{word}' in '{where}'") from None
    return words[0], settings


def read_values(path):
    """signoff's values.csv as {(row, where): [value, ...]}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise MarginError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise MarginError(f"{path}:{line_number}: garbled line {','.join(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MarginError(f"{path}:{line_number}: value '{fields[2]}' is not a finite number")
        parse_where(fields[1])
        values.setdefault((fields[0], fields[1]), []).append(value)
    return values


def read_runs(path, benches):
    """signoff's printout as {(bench, where): failure}, None for a bench that ran.

    signoff shortens a long list of figures to its first ones and 'and N more'.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error
    runs = {}
    for line in lines:
        match = RUN_LINE.match(line)
        if not match or match[1] not in benches:
            continue
        items = MORE_ITEMS.sub("", match[3]).split(", ")
        runs[match[1], match[2]] = None if all(FIGURE_ITEM.match(item) for item in items) else match[3]
    return runs


def run_minutes(run, bench):
    """The last cpu_min in the bench's one run folder under RUN, or None."""
    logs = list((Path(run) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        return None
    try:
        return read_minutes(logs[0])
    except TableError:
        return None


def logged_figures(folder, runs, rows):
    """Figures of rows that values.csv leaves out, from each bench run's own command.log.

    signoff sim leaves rows held at some corners (corners = [...]) out of values.csv when
    the corners are set on its command line, though the bench printed their figures. A
    run's folder is its corner and settings joined by underscores (ss_hot_cwire_3e-16).
    Returns {(row, where): [value]}; a figure printed twice or not a finite number raises.
    """
    found = {}
    for (bench, where), failure in runs.items():
        log = Path(folder) / "spec" / bench / re.sub(r"[ =]", "_", where) / "command.log"
        if failure or not log.exists():
            continue
        try:
            printed, _ = read_figures(log.read_text().splitlines())
        except ValueError as error:
            raise MarginError(f"{log}: {error}") from None
        for row in rows:
            name = row["figure"].split(".", 1)[1]
            if row["bench"] == bench and name in printed:
                found[row["name"], where] = [printed[name]]
    return found


def joined_runs(folders, benches, rows=()):
    """Values and printouts of a sweep taken in several runs, as read_values and read_runs give them.

    A bench run at the same corner and load in two of the runs is refused, since it is not
    known which one stands. A row's figure that values.csv lacks is taken from the bench's log.
    """
    values, runs = {}, {}
    for folder in folders:
        listed = read_values(folder / "spec" / "values.csv")
        printed = read_runs(folder.with_suffix(".log"), benches)
        for key, found in logged_figures(folder, printed, rows).items():
            listed.setdefault(key, found)
        for key, found in listed.items():
            values.setdefault(key, []).extend(found)
        for key, failure in printed.items():
            if key in runs:
                raise MarginError(f"{folder}: bench {key[0]} at '{key[1]}' was run twice")
            runs[key] = failure
    return values, runs


# ---------------------------------------------------------------- margins
def margin(row, value):
    """Distance of value inside the row's limit, negative when missed."""
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def row_title(row):
    return f"{row['name']} (stretch)" if row["stretch"] else row["name"]


def number(value, signed=False):
    if value is None:
        return "missing"
    text = f"{value:+.4g}" if signed else f"{value:.4g}"
    return "0" if text in ("+0", "-0") else text


def markdown(header, lines):
    rows = [header, ["---"] * len(header), *lines]
    return ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# ---------------------------------------------------------------- wire loads
def load_label(load):
    return f"{load * 1e15:.2f} fF"


def find_load(settings, loads):
    cwire = settings.get("cwire")
    for load in loads:
        if cwire is not None and abs(cwire - load) <= SAME_LOAD * load:
            return load
    return None


def by_load(entries, loads):
    """{(key, corner, load): [entry, ...]} from {(key, where): entry}, at the listed loads only."""
    found = {}
    for (key, where), entry in entries.items():
        corner, settings = parse_where(where)
        load = find_load(settings, loads)
        if load is not None:
            found.setdefault((key, corner, load), []).append(entry)
    return found


def wire_table(config, values, runs, benches, corners, loads):
    """Markdown lines and the list of failures of the wire-load sweep."""
    labels = [load_label(load) for load in loads]
    figures = by_load(values, loads)
    failures, lines, skipped = [], [], []

    for row in config["rows"]:
        reason = skip_reason(config, row["bench"], benches)
        held = [corner for corner in corners if held_at(row, corner)]
        if reason or not held:
            skipped.append((row, reason or f"held at {', '.join(row['corners'])} only"))
            continue
        for corner in held:
            cells, margins = [], []
            for load, label in zip(loads, labels):
                got = sum(figures.get((row["name"], corner, load), []), [])
                value = worst(row, got) if got else None
                margins.append(None if value is None else margin(row, value))
                cells += [number(value), number(margins[-1], signed=True)]
                if value is None:
                    failures.append(f"{row['name']} at {corner}, {label}: no figure")
                elif margins[-1] < 0 and not row["stretch"]:
                    failures.append(f"{row['name']} at {corner}, {label}: {number(value)} "
                                    f"against {limit_text(row)}")
            move = None if None in margins else margins[1] - margins[0]
            lines.append([row_title(row), limit_text(row), corner, *cells, number(move, signed=True),
                          status(margins, labels)])

    header = ["Row", "Limit", "Corner", f"At {labels[0]}", "Margin", f"At {labels[1]}", "Margin",
              "Move", "Status"]
    text = [f"Row margins at wire loads of {labels[0]} and {labels[1]}, positive when met.", "",
            *markdown(header, lines)]
    text += run_lines(runs, benches, corners, loads, failures)
    if skipped:
        text += ["", "Rows not taken:", ""]
        text += [f"- {row_title(row)} ({row['figure']}): {reason}" for row, reason in skipped]
    return text, failures


def status(margins, labels):
    words = []
    for value, label in zip(margins, labels):
        if value is None:
            words.append(f"missing at {label}")
        elif value < 0:
            words.append(f"missed at {label}")
    return ", ".join(words) or "met"


def run_lines(runs, benches, corners, loads, failures):
    """Crashed and absent bench runs of the sweep, also added to failures."""
    done = by_load(runs, loads)
    text = []
    for bench in benches:
        for corner in corners:
            for load in loads:
                label = load_label(load)
                results = done.get((bench, corner, load))
                if not results:
                    problem = "no result in signoff's printout"
                else:
                    problem = next((failure for failure in results if failure), None)
                if problem:
                    text.append(f"- {bench} at {corner}, {label}: {problem}")
                    failures.append(f"bench {bench} at {corner}, {label}: {problem}")
    return ["", "Bench runs that failed:", "", *text] if text else []


# ---------------------------------------------------------------- crossings
def crossing_table(config, crossings, benches):
    """Markdown lines and failures; crossings is [(name, values, runs, {bench: cpu_min})]."""
    failures, run_rows, row_rows = [], [], []
    for name, values, runs, minutes in crossings:
        wheres = {where for (bench, where) in runs if bench in benches}
        if len(wheres) > 1:
            raise MarginError(f"crossing {name} has several settings: {', '.join(sorted(wheres))}")
        where = wheres.pop() if wheres else None
        corner = parse_where(where)[0] if where else None

        for bench in benches:
            failure = runs.get((bench, where), "no result in signoff's printout")
            spent = minutes.get(bench)
            run_rows.append([name, where or "unknown", bench, BLOCKS.get(bench, bench),
                             f"crashed: {failure}" if failure else "ran",
                             "" if spent is None else number(spent)])
            if failure:
                failures.append(f"{name}: bench {bench} crashed: {failure}")

            for row in config["rows"]:
                if row["bench"] != bench or (corner and not held_at(row, corner)):
                    continue
                got = values.get((row["name"], where)) if where else None
                value = worst(row, got) if got else None
                distance = None if value is None else margin(row, value)
                if value is None:
                    verdict = "missing"
                    failures.append(f"{name}: {row['name']} has no figure")
                elif distance < 0:
                    verdict = "missed (stretch)" if row["stretch"] else "missed"
                    if not row["stretch"]:
                        failures.append(f"{name}: {row['name']} = {number(value)} against "
                                        f"{limit_text(row)}")
                else:
                    verdict = "met"
                row_rows.append([name, row_title(row), row["figure"], limit_text(row), number(value),
                                 number(distance, signed=True), verdict])

    text = ["Bench runs at each crossing.", "",
            *markdown(["Crossing", "Where", "Bench", "Blocks", "Result", "CPU min"], run_rows),
            "", "Rows judged at each crossing, margin positive when met.", "",
            *markdown(["Crossing", "Row", "Figure", "Limit", "Value", "Margin", "Status"], row_rows)]
    return text, failures


# ---------------------------------------------------------------- output
def finish(text, failures, table):
    text = text + ["", f"{len(failures)} failures" + (":" if failures else "."), ""]
    text += [f"- {failure}" for failure in failures]
    table = Path(table)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    print(f"table written to {table}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="margins.py")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("benches")
    listing.add_argument("config")
    wire = commands.add_parser("wire")
    wire.add_argument("config")
    wire.add_argument("runs", nargs="+")
    wire.add_argument("--benches", required=True)
    wire.add_argument("--corners", required=True)
    wire.add_argument("--loads", required=True)
    wire.add_argument("--table", required=True)
    crossing = commands.add_parser("crossings")
    crossing.add_argument("config")
    crossing.add_argument("runs", nargs="+")
    crossing.add_argument("--benches", required=True)
    crossing.add_argument("--table", required=True)
    options = parser.parse_args(argv)

    try:
        config = load_config(options.config)
        if options.command == "benches":
            print(" ".join(feeding_benches(config)))
            return 0
        benches = options.benches.split()
        if not benches:
            raise MarginError("no bench given")
        if options.command == "wire":
            loads = [float(text) for text in options.loads.split(",")]
            if len(loads) != 2:
                raise MarginError("the sweep takes exactly two loads")
            values, runs = joined_runs(map(Path, options.runs), benches, config["rows"])
            text, failures = wire_table(config, values, runs, benches,
                                        options.corners.split(","), loads)
        else:
            crossings = []
            for run in map(Path, options.runs):
                crossings.append((run.name, read_values(run / "spec" / "values.csv"),
                                  read_runs(run.with_suffix(".log"), benches),
                                  {bench: run_minutes(run, bench) for bench in benches}))
            text, failures = crossing_table(config, crossings, benches)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    return finish(text, failures, options.table)


if __name__ == "__main__":
    sys.exit(main())

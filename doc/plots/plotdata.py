# ----------------------------------------------------------------------------
# plotdata.py   data of the datasheet's plots, from sign-off runs
# ----------------------------------------------------------------------------
import csv
import datetime
import importlib.util
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import params, spice  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402

# the loop bench's stimulus, from the bench itself
_SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop_bench)

MODEL_FILE = "model_params.txt"

BAND_LINE = re.compile(r"^# band\s+(\d+): (\S+) to (\S+) GHz, ")
SPAN_LINE = re.compile(r"^# span (\d+) to (\d+), ")
TRADE_NAME = re.compile(r"^(relock_ns|jitter_ps)_icp(\d+)$")


class PlotDataError(ValueError):
    pass


# ---------------------------------------------------------------- runs
def bench_folder(run, bench, corner):
    """A bench's folder at a corner inside a sign-off run (RUN/spec/BENCH/CORNER)."""
    folder = Path(run) / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise PlotDataError(f"{folder}: no command.log, so no {bench} run at {corner} here")
    return folder


def corner_folders(runs, bench, corners):
    """{corner: (run, folder)} with each corner's folder from the one run that holds it.
    A corner that no run holds, or that two hold, raises."""
    found = {}
    for corner in corners:
        holding = [run for run in runs if (Path(run) / "spec" / bench / corner / "command.log").is_file()]
        if len(holding) != 1:
            raise PlotDataError(f"{len(holding)} of the runs {', '.join(map(str, runs))} hold {bench} at {corner}")
        found[corner] = (holding[0], bench_folder(holding[0], bench, corner))
    return found


def run_label(run):
    """The run's folder, relative to the project where it lies inside, and the date of its logs."""
    run = Path(run).resolve()
    logs = list(run.glob("spec/*/*/command.log"))
    if not logs:
        raise PlotDataError(f"{run}: no bench logs under spec/")
    newest = max(log.stat().st_mtime for log in logs)
    day = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).date().isoformat()
    try:
        name = run.relative_to(ROOT).as_posix()
    except ValueError:
        name = run.name
    return f"run {name} of {day}"


def figures(folder):
    """The 'name = number' figures of a bench's command.log."""
    log = Path(folder) / "command.log"
    try:
        found, _ = spice.read_figures(log.read_text().splitlines())
    except OSError as error:
        raise PlotDataError(f"{log}: {error}") from None
    except MeasureError as error:
        raise PlotDataError(f"{log}: {error}") from None
    return found


def read_columns(path, header):
    """A CSV file with exactly the given header, as {column: [float, ...]}. A missing file,
    another header, a short row or a field that is not a finite number raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotDataError(f"{path}: {error}") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != list(header):
        raise PlotDataError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 2:
        raise PlotDataError(f"{path}: no rows")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotDataError(f"{path}:{number}: {len(row)} fields, not {len(header)}")
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotDataError(f"{path}:{number}: '{field}' is not a finite number")
            columns[name].append(value)
    return columns


# ---------------------------------------------------------------- dco bench
def band_table(folder):
    """The dco bench's band table from its log: codes, frequency in Hz at each end of the
    vctrl window, and the span of bands that covers the output range."""
    log = Path(folder) / "command.log"
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise PlotDataError(f"{log}: {error}") from None
    table, span = {}, None
    for number, line in enumerate(lines, start=1):
        if line.startswith("# band"):
            match = BAND_LINE.match(line)
            if not match:
                raise PlotDataError(f"{log}:{number}: garbled band line '{line}'")
            code = int(match[1])
            try:
                low, high = float(match[2]) * 1e9, float(match[3]) * 1e9
            except ValueError:
                raise PlotDataError(f"{log}:{number}: garbled band line '{line}'") from None
            if not (0 < low < math.inf and 0 < high < math.inf) or code > 255 or code in table:
                raise PlotDataError(f"{log}:{number}: band {code} repeated or out of range")
            table[code] = (low, high)
        elif line.startswith("# span"):
            match = SPAN_LINE.match(line)
            if not match:
                raise PlotDataError(f"{log}:{number}: garbled span line '{line}'")
            span = (int(match[1]), int(match[2]))
    if len(table) < 2:
        raise PlotDataError(f"{log}: fewer than two bands")
    if span is None or span[0] not in table or span[1] not in table or span[0] >= span[1]:
        raise PlotDataError(f"{log}: no span inside the band table")
    codes = sorted(table)
    return {"codes": codes, "low": [table[code][0] for code in codes], "high": [table[code][1] for code in codes],
            "span": span}


# ---------------------------------------------------------------- loop bench
def settling(folder):
    """The settling run's error and vctrl at each reference edge, and the model's response
    to the same stimulus, as the loop bench wrote them."""
    run = read_columns(Path(folder) / "settle" / "settle_cycles.csv", ("cycle", "ref_ns", "error_ps", "vctrl_v"))
    model = read_columns(Path(folder) / "model" / "model_response.csv", ("cycle", "ref_s", "error_s", "vctrl_v"))
    if len(model["cycle"]) != len(run["cycle"]):
        raise PlotDataError(f"{folder}: the model gives {len(model['cycle'])} cycles and the settling run "
                            f"{len(run['cycle'])}")
    if len(run["cycle"]) <= loop_bench.STEP_CYCLE:
        raise PlotDataError(f"{folder}: the settling run ends before its frequency step")
    return {"time_ns": run["ref_ns"], "error_ps": run["error_ps"], "vctrl_v": run["vctrl_v"],
            "model_time_ns": [value * 1e9 for value in model["ref_s"]],
            "model_error_ps": [value * 1e12 for value in model["error_s"]], "model_vctrl_v": model["vctrl_v"],
            "step_ns": run["ref_ns"][loop_bench.STEP_CYCLE], "step_hz": loop_bench.FREQUENCY_STEP}


# ---------------------------------------------------------------- model cases
def model_file(run, corner):
    """The parameter file that the model bench wrote at a corner."""
    path = bench_folder(run, "model", corner) / MODEL_FILE
    if not path.is_file():
        raise PlotDataError(f"{path.parent}: no {MODEL_FILE}")
    return path


def table_case(parameters, case, header, options=(), model=params.MODEL):
    """Run a model case that writes a table, and return its columns and printed figures."""
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch) / f"{case}.csv"
        try:
            printed, _ = params.run_case(parameters, case, [*options, f"out={out}"], model=model)
        except params.ParamsError as error:
            raise PlotDataError(str(error)) from None
        return read_columns(out, header), printed


def noise(parameters, model=params.MODEL):
    """Output phase noise of each source and their sum in dBc/Hz, and the jitter terms."""
    header = ("offset_hz", "oscillator_dbc", "pump_dbc", "r1_dbc", "vtoi_dbc", "reference_dbc", "sum_dbc")
    return table_case(parameters, "noise", header, model=model)


def spectrum(parameters, model=params.MODEL):
    """Power in 1 MHz against offset from 4.0 GHz, spread off and on, and the peaks."""
    return table_case(parameters, "spectrum", ("offset_hz", "off_db", "on_db"), model=model)


def trade_points(printed):
    """(code, relock in ns, jitter in ps) of each pump code from the trade case's figures.
    A code with one figure and not the other raises."""
    found = {}
    for name, value in printed.items():
        match = TRADE_NAME.match(name)
        if match:
            found.setdefault(int(match[2]), {})[match[1]] = value
    if not found:
        raise PlotDataError("the trade case printed no pump code")
    points = []
    for code in sorted(found):
        if set(found[code]) != {"relock_ns", "jitter_ps"}:
            raise PlotDataError(f"pump code {code} has {', '.join(found[code])} alone")
        points.append((code, found[code]["relock_ns"], found[code]["jitter_ps"]))
    return points


def trade(parameters, model=params.MODEL):
    try:
        printed, _ = params.run_case(parameters, "trade", model=model)
    except params.ParamsError as error:
        raise PlotDataError(str(error)) from None
    return trade_points(printed)

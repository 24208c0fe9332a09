# ----------------------------------------------------------------------------
# params.py   the loop model's parameter file
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "beatspread_model"
FORMAT = ("beatspread-model", "1")


class ParamsError(ValueError):
    pass


# ---------------------------------------------------------------- keys
# name, fields, required, table; in the order and groups of the file
SECTIONS = (
    ("conditions", (("corner", 1, True, False), ("vdd_v", 1, True, False), ("temp_c", 1, True, False),
                    ("wire_f", 1, True, False), ("fref_hz", 1, True, False))),
    ("filter", (("r1_ohm", 1, True, False), ("c1_f", 1, True, False), ("c2_f", 1, True, False),
                ("leak_a", 1, True, False), ("preset_vctrl_ohm", 1, True, False),
                ("preset_c1_ohm", 1, True, False), ("vset", 2, True, True))),
    ("comparator", (("vcomp_offset_v", 1, True, False), ("vcomp_sigma_v", 1, True, False),
                    ("vcomp_kick_c", 1, True, False))),
    ("oscillator", (("vtoi_pole_hz", 1, True, False), ("vctrl_mid_v", 1, True, False), ("band", 2, True, True),
                    ("fine", 3, True, True), ("drift_supply_hz_per_v", 1, True, False),
                    ("drift_temp_hz_per_c", 1, True, False), ("osc_start_s", 1, True, False))),
    ("divider and detector", (("divider_delay_s", 1, True, False), ("divider_start_cycles", 1, True, False),
                              ("divider_fmax_hz", 1, True, False), ("pfd_reset_s", 1, True, False),
                              ("pfd_offset_s", 1, True, False))),
    ("pump", (("pump", 4, True, True), ("pump_headroom_v", 2, False, False))),
    ("noise", (("osc_noise", 2, False, True), ("pump_noise", 2, False, True), ("vtoi_noise", 2, False, True),
               ("ref_noise", 2, False, True))),
)
KEYS = {name: (fields, required, table) for _, keys in SECTIONS for name, fields, required, table in keys}
RULE = "# " + "-" * 76


def _fields(name, value):
    """A record's fields as a tuple, checked against the key's count and for finite numbers."""
    fields = KEYS[name][0]
    if name == "corner":
        if not isinstance(value, str) or not re.fullmatch(r"\w+", value):
            raise ParamsError(f"corner must be one word, not {value!r}")
        return (value,)
    row = tuple(value) if isinstance(value, (tuple, list)) else (value,)
    if len(row) != fields:
        raise ParamsError(f"'{name}' takes {fields} fields, not {len(row)}")
    for field in row:
        if isinstance(field, bool) or not isinstance(field, (int, float)) or not math.isfinite(field):
            raise ParamsError(f"'{name}' holds {field!r}, which is not a finite number")
    return row


def _number(value):
    return str(value) if isinstance(value, (int, str)) else f"{value:.10g}"


# ---------------------------------------------------------------- writing
def text(values, notes=None, title="", header=()):
    """The file as text: banner, header comments, then every key in the model's order.

    values maps each key to a number (a word for corner, a tuple for two-field scalars)
    or, for a table, a list of rows. notes maps a key to a comment, written after a scalar
    or as the line above a table. An unknown or missing key, a row of the wrong length or
    a number that is not finite raises, so no half-written file reaches the model.
    """
    notes = notes or {}
    unknown = sorted(set(values) - set(KEYS)) + sorted(set(notes) - set(KEYS))
    if unknown:
        raise ParamsError(f"unknown keys: {', '.join(unknown)}")
    missing = [name for name, (_, required, _) in KEYS.items() if required and name not in values]
    if missing:
        raise ParamsError(f"missing keys: {', '.join(missing)}")

    lines = [RULE, f"# {title}".rstrip(), RULE, *(f"# {line}".rstrip() for line in header),
             f"format {' '.join(FORMAT)}"]
    width = max(len(name) for name in KEYS)
    for section, keys in SECTIONS:
        present = [key for key in keys if key[0] in values]
        if not present:
            continue
        lines += ["", f"# {'-' * 64} {section}"]
        for name, _, _, table in present:
            if table:
                rows = [_fields(name, row) for row in values[name]]
                if not rows:
                    raise ParamsError(f"'{name}' has no rows")
                if name in notes:
                    lines += [""] + [f"# {line}" for line in notes[name].splitlines()]
                cells = [[_number(field) for field in row] for row in rows]
                widths = [max(len(row[k]) for row in cells) for k in range(len(cells[0]))]
                lines += [f"{name:<10}  " + "  ".join(cell.rjust(size) for cell, size in zip(row, widths))
                          for row in cells]
            else:
                record = f"{name:<{width}}  " + "  ".join(_number(field) for field in _fields(name, values[name]))
                lines.append(f"{record:<48}  # {notes[name]}" if name in notes else record)
    return "\n".join(lines) + "\n"


def write(path, values, notes=None, title="", header=()):
    """Write the file at path (see text) and return the path."""
    path = Path(path)
    path.write_text(text(values, notes, title or f"{path.name}   loop model parameters", header))
    return path


# ---------------------------------------------------------------- reading
def read(path):
    """A parameter file as the values that text() takes, comments dropped.

    A missing file, an unknown key, a repeated scalar, a wrong field count or a field that
    is not a number raises. The model's own reader stays the judge of tables and ranges.
    """
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    values, first = {}, True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, fields = words[0], words[1:]
        if first:
            if key != "format" or tuple(fields) != FORMAT:
                raise ParamsError(f"{path}:{number}: the first record must be 'format {' '.join(FORMAT)}'")
            first = False
            continue
        if key not in KEYS:
            raise ParamsError(f"{path}:{number}: unknown key '{key}'")
        count, _, table = KEYS[key]
        if len(fields) != count:
            raise ParamsError(f"{path}:{number}: '{key}' takes {count} fields, not {len(fields)}")
        if key == "corner":
            parsed = fields[0]
        else:
            try:
                row = tuple(int(field) if re.fullmatch(r"[-+]?\d+", field) else float(field) for field in fields)
            except ValueError:
                raise ParamsError(f"{path}:{number}: '{key}' holds a field that is not a number") from None
            parsed = row if count > 1 else row[0]
        if table:
            values.setdefault(key, []).append(parsed)
        elif key in values:
            raise ParamsError(f"{path}:{number}: '{key}' given twice")
        else:
            values[key] = parsed
    if first:
        raise ParamsError(f"{path}: holds no records")
    return values


# ---------------------------------------------------------------- the model's verdict
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def require_model(model=MODEL):
    """Raise at once when the model is not built, before a bench spends its first simulation."""
    model = Path(model)
    if not model.is_file():
        raise ParamsError(f"{model.relative_to(ROOT) if model.is_relative_to(ROOT) else model} is missing: "
                          "build the model first (make model)")


def run_case(path, case, options=(), model=MODEL):
    """Run one case of the model on the file, and return its figures in the order printed
    and its notes. A missing model, a file or option it refuses, a line it prints that is
    neither a figure nor a note, or a figure that is not a number raises."""
    model = Path(model)
    require_model(model)
    done = subprocess.run([str(model), str(path), case, *options], capture_output=True, text=True)
    if done.returncode != 0:
        raise ParamsError(f"the model refuses {path} ({case}): {(done.stderr or done.stdout).strip()}")
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("note: "):
            notes.append(line[len("note: "):])
            continue
        match = FIGURE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or match[1] in figures:
            raise ParamsError(f"the model's {case} case printed {line!r}")
        figures[match[1]] = value
    return figures, notes


def check(path, model=MODEL):
    """Have the model read the file and build its parts, and return its summary figures."""
    figures, _ = run_case(path, "check", model=model)
    wanted = ("band_rows", "fine_rows", "pump_codes", "vset_rows", "noise_rows")
    if any(name not in figures for name in wanted):
        raise ParamsError(f"the model's check of {path} printed no summary")
    return {name: figures[name] for name in wanted}

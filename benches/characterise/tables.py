#!/usr/bin/python3
# ----------------------------------------------------------------------------
# tables.py   kit tables from the kit_mos and kit_delay runs
# ----------------------------------------------------------------------------
import argparse
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import kit, measure  # noqa: E402

CONFIG = "signoff/beatspread.toml"
END_MARK = "beatbench_end"
LIMITS = ROOT / "signoff" / "beatspread.limits.toml"
OUTPUT = ROOT / "doc" / "kit_tables.rst"
CORNERS = ("tt", "ss_hot", "ff_cold")

FLAVOURS = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")
FINS = (2, 4, 8)
MOS_NAMES = [f"{prefix}_{flavour}" for flavour in FLAVOURS for prefix in ("id", "id2", "id3")]
MOS_NAMES += [f"id_{kind}f{count}" for kind in "np" for count in FINS]
GATE_NAMES = ["vg"] + [f"ig_{flavour}" for flavour in FLAVOURS]
TARGETS = (5, 10, 15, 20)
THRESHOLD_CURRENT = 1e-6
DRAIN_STEP = 0.02
TRIODE_VDS = 0.1

INVERTERS = ("i1f1", "i2f1", "i4f1", "i1f4", "i2f4", "i4f4", "l2f4", "s2f4")
RATIO_SWEEP = {2: "p2", 3: "p3", 4: "i4f4", 5: "p5", 6: "p6", 7: "p7"}
RATIO_NMOS_FINS = 4
NANDS = ("a1", "a2", "b1", "b2")
GATES = INVERTERS[:6] + ("p2", "p3", "p5", "p6", "p7") + INVERTERS[6:] + NANDS
GATE_FIGURES = ("tphl_ps", "tplh_ps", "tf_ps", "tr_ps", "cin_ff", "energy_fj")
SWITCHES = ("t1", "t2")
SWITCH_FIGURES = ("tplh_ps", "tphl_ps", "stage_tphl_ps", "stage_tplh_ps", "tf_ps", "tr_ps")
DELAY_NAMES = [f"{figure}_{gate}" for gate in GATES for figure in GATE_FIGURES]
DELAY_NAMES += [f"{figure}_{switch}" for switch in SWITCHES for figure in SWITCH_FIGURES]


# ---------------------------------------------------------------- runs

def simulate(bench, corner):
    """Run one bench at one corner through signoff and return its run folder."""
    started = time.monotonic()
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - started
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise kit.KitError(f"signoff sim {bench} --corner {corner} exited {done.returncode}")
    folder = ROOT / "build" / "signoff" / f"beatspread.sim.{bench}" / "spec" / bench / corner
    log = folder / "run.log"
    if not log.is_file() or END_MARK not in log.read_text(errors="replace"):
        raise kit.KitError(f"{log}: the run did not reach its end")
    print(f"{bench} {corner}: {elapsed:.1f} s", flush=True)
    return folder


# ---------------------------------------------------------------- devices

def curve_figures(vgs, current, low, high):
    gm = kit.derivative(vgs, current)
    gds = (high - low) / DRAIN_STEP
    if np.any(current[1:] <= 0):
        raise kit.KitError("drain current is not positive over the sweep")
    return gm, gm / current, gds


def devices(folder, vdd):
    """Per-fin figures of every flavour and stack from one kit_mos run."""
    sat = kit.read_columns(folder / "mos_sat.dat", MOS_NAMES)
    low = kit.read_columns(folder / "mos_low.dat", MOS_NAMES)
    high = kit.read_columns(folder / "mos_high.dat", MOS_NAMES)
    lin = kit.read_columns(folder / "mos_lin.dat", MOS_NAMES)
    gate = kit.read_columns(folder / "mos_gate.dat", GATE_NAMES)
    vgs = sat["scale"]
    for other in (low, high, lin):
        if other["scale"].shape != vgs.shape or np.any(np.abs(other["scale"] - vgs) > 1e-9):
            raise kit.KitError(f"{folder}: the drain sweeps do not share one VGS grid")
    if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-6:
        raise kit.KitError(f"{folder}: VGS runs {vgs[0]:.4g} to {vgs[-1]:.4g} V, not 0 to {vdd} V")

    figures = {}
    for flavour in FLAVOURS:
        ramp, cgg = kit.gate_capacitance(gate["scale"], gate["vg"], gate[f"ig_{flavour}"])
        entry = {
            "vt": kit.threshold(vgs, sat[f"id_{flavour}"], THRESHOLD_CURRENT),
            "ion": sat[f"id_{flavour}"][-1],
            "ron": TRIODE_VDS / lin[f"id_{flavour}"][-1],
            "cgg_off": cgg[0],
            "cgg_on": kit.at_value(ramp, cgg, vdd),
        }
        for stack, prefix in ((1, "id"), (2, "id2"), (3, "id3")):
            name = f"{prefix}_{flavour}"
            gm, gm_id, gds = curve_figures(vgs, sat[name], low[name], high[name])
            for target in TARGETS:
                point = kit.gm_over_id_point(vgs[1:], gm_id[1:], target)
                if point is None:
                    entry[stack, target] = None
                    continue
                found = {"vgs": point,
                         "id": kit.at_value(vgs, sat[name], point),
                         "gain": kit.at_value(vgs, gm, point) / kit.at_value(vgs, gds, point)}
                if stack == 1:
                    found["cgg"] = kit.at_value(ramp, cgg, point)
                    found["ft"] = target * found["id"] / (2 * math.pi * found["cgg"])
                entry[stack, target] = found
        figures[flavour] = entry

    scaling = []
    for kind, flavour in (("n", "nmos_rvt"), ("p", "pmos_rvt")):
        for where in (-1, int(np.searchsorted(vgs, figures[flavour]["vt"]))):
            currents = [sat[f"id_{kind}f{count}"][where] for count in FINS]
            scaling.append(kit.worst_scaling(FINS, currents, sat[f"id_{flavour}"][where]))
    figures["scaling"] = measure.worst(scaling)
    return figures


# ---------------------------------------------------------------- gates

def gates(folder):
    """Delays, slews, input charge and energy from one kit_delay run."""
    values = kit.read_results(folder / "delay_results.txt", DELAY_NAMES)
    for name, value in values.items():
        if value <= 0:
            raise kit.KitError(f"{folder}: {name} = {value}, a figure that must be positive")
    sizes = sorted(RATIO_SWEEP)
    for kind, rise, fall in (("edges", "tr_ps", "tf_ps"), ("delays", "tplh_ps", "tphl_ps")):
        skew = [values[f"{rise}_{RATIO_SWEEP[size]}"] - values[f"{fall}_{RATIO_SWEEP[size]}"] for size in sizes]
        point = kit.balance_point(sizes, skew)
        values[f"balance_{kind}"] = None if point is None else point / RATIO_NMOS_FINS
    if values["balance_edges"] is None:
        raise kit.KitError(f"{folder}: rise and fall edges do not balance within the p fins swept")
    return values


# ---------------------------------------------------------------- document

def pick(point, key, scale=1.0):
    return None if point is None else point[key] * scale


def number(value, digits=3):
    if value is None:
        return "beyond vdd"
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{places}f}"


def table(headers, rows):
    cells = [list(headers)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule, ""])


def section(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n"


def mean(values, names):
    return sum(values[name] for name in names) / len(names)


def document(corners, device, gate):
    tt, slow, fast = (corners[name] for name in CORNERS)
    mos, dly = device, gate
    out = []
    out.append(".. Generated by make kit-tables from the kit_mos and kit_delay runs. Do not edit by hand.\n")
    out.append(section("Kit tables", "="))
    out.append(
        "These tables hold the device and gate figures from which the blocks of beatspread are "
        "sized. They are generated by ``make kit-tables`` from the schematic-level runs of the "
        "benches kit_mos and kit_delay at the corners tt, ss_hot and ff_cold, on the kit's "
        "BSIM-CMG cards at L = 20 nm, and must not be edited by hand. No layout or extraction "
        "enters any figure.\n")

    out.append(section("1. Corners"))
    out.append("The runs use the corners of the specification, listed below.\n")
    out.append(table(("Corner", "Process", "vdd (V)", "Temperature (°C)", "rscale", "cscale"),
                     [(name, corners[name]["process"], f"{corners[name]['vdd']:.3f}", corners[name]["temp"],
                       corners[name]["params"]["rscale"], corners[name]["params"]["cscale"])
                      for name in CORNERS]))

    out.append(section("2. Devices"))
    out.append(
        "Each device is a single fin with source and body tied, and every current is per fin. "
        "gm is the numeric derivative of ID over a 5 mV sweep of \\|VGS\\| at \\|VDS\\| = vdd/2, and gds "
        f"is the change of ID over \\|VDS\\| = vdd/2 ± {1000 * DRAIN_STEP / 2:.0f} mV. Cgg is the gate "
        "current divided by the slope of a falling gate ramp of vdd per ns, at \\|VDS\\| = vdd/2. "
        f"The threshold VT is the \\|VGS\\| at which ID reaches {THRESHOLD_CURRENT * 1e6:.0f} µA per fin "
        "at \\|VDS\\| = vdd/2.\n")

    out.append(section("2.1 Threshold, drive and gate capacitance", "~"))
    out.append(
        f"The table below gives VT at each corner, the saturation current Ion at \\|VGS\\| = vdd and "
        f"\\|VDS\\| = vdd/2, the on-resistance of one fin at \\|VGS\\| = vdd and \\|VDS\\| = "
        f"{TRIODE_VDS * 1000:.0f} mV, and Cgg at \\|VGS\\| = 0 and at vdd.\n")
    rows = []
    for flavour in FLAVOURS:
        rows.append((flavour,
                     *(number(mos[name][flavour]["vt"] * 1000) for name in CORNERS),
                     *(number(mos[name][flavour]["ion"] * 1e6) for name in CORNERS),
                     number(mos["tt"][flavour]["ron"] / 1000),
                     number(mos["tt"][flavour]["cgg_off"] * 1e18),
                     number(mos["tt"][flavour]["cgg_on"] * 1e18)))
    out.append(table(("Device", "VT tt (mV)", "VT ss_hot", "VT ff_cold", "Ion tt (µA)", "Ion ss_hot",
                      "Ion ff_cold", "Ron tt (kΩ)", "Cgg 0 tt (aF)", "Cgg vdd tt"), rows))
    scaling = measure.worst(mos[name]["scaling"] for name in CORNERS)
    out.append(
        f"The current of 2, 4 and 8 fins of nmos_rvt and pmos_rvt is that of one fin times the fin "
        f"count to within {abs(scaling) * 100:.1g} %, at \\|VGS\\| = VT and at vdd, at every corner.\n")

    out.append(section("2.2 gm/ID", "~"))
    out.append(
        "The table below gives the bias of a single fin at four values of gm/ID, with the current at "
        "each corner and the intrinsic gain, Cgg and transit frequency fT = gm/(2π Cgg) at tt.\n")
    rows = []
    for flavour in FLAVOURS[:4]:
        for target in TARGETS:
            point = mos["tt"][flavour][1, target]
            rows.append((flavour, target,
                         number(pick(point, "vgs", 1000)),
                         *(number(pick(mos[name][flavour][1, target], "id", 1e6)) for name in CORNERS),
                         number(pick(point, "gain")),
                         number(pick(point, "cgg", 1e18)),
                         number(pick(point, "ft", 1 / 1e9))))
    out.append(table(("Device", "gm/ID (1/V)", "\\|VGS\\| tt (mV)", "ID tt (µA)", "ID ss_hot", "ID ff_cold",
                      "gm/gds tt", "Cgg tt (aF)", "fT tt (GHz)"), rows))
    if any("beyond vdd" in row for row in rows):
        out.append("A gm/ID marked \"beyond vdd\" is not reached below \\|VGS\\| = vdd.\n")

    out.append(section("2.3 Stacked devices", "~"))
    out.append(
        "The kit fixes L, so a longer channel is made of single fins in series with their gates "
        "tied. The table below gives such stacks at \\|VDS\\| = vdd/2 across the whole stack, at tt. "
        "A single fin is in section 2.2.\n")
    rows = []
    for flavour in FLAVOURS[:4]:
        for stack in (2, 3):
            cells = [flavour, stack]
            for target in (10, 15):
                point = mos["tt"][flavour][stack, target]
                cells += [number(pick(point, "vgs", 1000)), number(pick(point, "id", 1e6)),
                          number(pick(point, "gain"))]
            rows.append(cells)
    out.append(table(("Device", "Fins in series", "\\|VGS\\| at 10 (mV)", "ID at 10 (µA)", "gm/gds at 10",
                      "\\|VGS\\| at 15 (mV)", "ID at 15 (µA)", "gm/gds at 15"), rows))

    out.append(section("3. Gates"))
    out.append(
        "Every gate under test is driven by an inverter of its own size, which is fed by an ideal "
        "pulse through a shaping inverter, and it drives its load, each load carrying one more gate. "
        f"Every net carries cwire ({tt['params']['cwire'] * 1e15:.2f} fF). Delays are taken from 50 % "
        "to 50 % of vdd and slews from 20 % to 80 %. The input capacitance Cin is the charge into "
        "the input over one edge, Miller charge included, divided by vdd and averaged over both edges. "
        "The energy is half of that drawn from the gate's own supply over one cycle. Every device "
        "is rvt unless the table says otherwise, and n and p have equal fins.\n")

    out.append(section("3.1 Inverters", "~"))
    out.append(
        "The table below gives inverter delays for a fanout of one (FO1) and four (FO4) inverters of "
        "the same size. tp is the mean of tpHL and tpLH.\n")
    rows = []
    labels = {"i": "rvt", "l": "lvt", "s": "slvt"}
    for gate_name in INVERTERS:
        rows.append((labels[gate_name[0]], gate_name[1], f"FO{gate_name[3]}",
                     number(dly["tt"][f"tphl_ps_{gate_name}"]), number(dly["tt"][f"tplh_ps_{gate_name}"]),
                     *(number(mean(dly[name], (f"tphl_ps_{gate_name}", f"tplh_ps_{gate_name}")))
                       for name in CORNERS[1:]),
                     number(dly["tt"][f"tf_ps_{gate_name}"]), number(dly["tt"][f"tr_ps_{gate_name}"]),
                     number(dly["tt"][f"cin_ff_{gate_name}"]), number(dly["tt"][f"energy_fj_{gate_name}"])))
    out.append(table(("Flavour", "Fins", "Load", "tpHL tt (ps)", "tpLH tt (ps)", "tp ss_hot", "tp ff_cold",
                      "Fall tt (ps)", "Rise tt (ps)", "Cin tt (fF)", "Energy tt (fJ)"), rows))
    cin_per_fin = {name: dly[name]["cin_ff_i4f4"] / 8 * 1000 for name in CORNERS}
    out.append(
        "The input capacitance of an inverter is "
        + ", ".join(f"{number(cin_per_fin[name])} aF per fin at {name}" for name in CORNERS)
        + ", counting n and p fins together.\n")

    out.append(section("3.2 Balanced p:n ratio", "~"))
    low, high = min(RATIO_SWEEP), max(RATIO_SWEEP)
    out.append(
        f"An rvt inverter of {RATIO_NMOS_FINS} n fins was swept over {low} to {high} p fins, in FO4 of its "
        "own shape. The table below gives the p:n ratio at which the rise and fall times are equal, "
        "and the ratio at which tpLH equals tpHL, both interpolated between fin counts.\n")
    outside = f"outside {low}:{RATIO_NMOS_FINS} to {high}:{RATIO_NMOS_FINS}"
    rows = [(name, number(dly[name]["balance_edges"]),
             outside if dly[name]["balance_delays"] is None else number(dly[name]["balance_delays"]))
            for name in CORNERS]
    out.append(table(("Corner", "p:n for equal edges", "p:n for equal delays"), rows))
    below = int(math.floor(dly["tt"]["balance_edges"] * RATIO_NMOS_FINS))
    near = [size for size in RATIO_SWEEP if below <= size <= below + 1]
    out.append("The whole-fin inverters either side of the balance at tt are given below.\n")
    rows = [(f"{size}:{RATIO_NMOS_FINS}",
             *(number(dly["tt"][f"{figure}_{RATIO_SWEEP[size]}"]) for figure in ("tphl_ps", "tplh_ps", "tf_ps", "tr_ps")))
            for size in near]
    out.append(table(("p:n fins", "tpHL (ps)", "tpLH (ps)", "Fall (ps)", "Rise (ps)"), rows))

    out.append(section("3.3 Transmission gate", "~"))
    out.append(
        "A transmission gate of n and p fins in parallel, both on, is driven by an inverter of the "
        "same fins and drives an inverter of the same fins, as in one oscillator stage. The table "
        "below gives the delay of the gate alone (input to output) and of the stage (inverter input "
        "to gate output).\n")
    rows = []
    for switch in SWITCHES:
        rows.append((switch[1],
                     number(dly["tt"][f"tphl_ps_{switch}"]), number(dly["tt"][f"tplh_ps_{switch}"]),
                     *(number(mean(dly[name], (f"tphl_ps_{switch}", f"tplh_ps_{switch}"))) for name in CORNERS[1:]),
                     *(number(mean(dly[name], (f"stage_tphl_ps_{switch}", f"stage_tplh_ps_{switch}")))
                       for name in CORNERS)))
    out.append(table(("Fins", "Gate tpHL tt (ps)", "Gate tpLH tt", "Gate tp ss_hot", "Gate tp ff_cold",
                      "Stage tp tt (ps)", "Stage tp ss_hot", "Stage tp ff_cold"), rows))

    out.append(section("3.4 NAND2", "~"))
    out.append(
        "A NAND2 with its other input high drives one NAND2 of the same size (FO1). Input a drives "
        "the nmos at the output and input b the one at vss. The table below gives its delays, input "
        "capacitance and energy.\n")
    rows = []
    for nand in NANDS:
        rows.append((nand[0], nand[1], number(dly["tt"][f"tphl_ps_{nand}"]), number(dly["tt"][f"tplh_ps_{nand}"]),
                     *(number(mean(dly[name], (f"tphl_ps_{nand}", f"tplh_ps_{nand}"))) for name in CORNERS[1:]),
                     number(dly["tt"][f"cin_ff_{nand}"]), number(dly["tt"][f"energy_fj_{nand}"])))
    out.append(table(("Input", "Fins", "tpHL tt (ps)", "tpLH tt (ps)", "tp ss_hot", "tp ff_cold",
                      "Cin tt (fF)", "Energy tt (fJ)"), rows))
    return "\n".join(out)


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="Write the kit tables from kit_mos and kit_delay runs.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise kit.KitError(f"{LIMITS}: no corner {', '.join(missing)}")

    device, gate = {}, {}
    for name in CORNERS:
        device[name] = devices(simulate("kit_mos", name), corners[name]["vdd"])
        gate[name] = gates(simulate("kit_delay", name))

    text = document(corners, device, gate)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.output.with_suffix(".partial")
    partial.write_text(text)
    os.replace(partial, arguments.output)
    print(f"wrote {arguments.output.relative_to(ROOT) if arguments.output.is_relative_to(ROOT) else arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"tables.py: {error}")

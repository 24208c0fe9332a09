#!/usr/bin/python3
# ----------------------------------------------------------------------------
# plots.py   the datasheet's plots from sign-off runs
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotdata  # noqa: E402
from plotdata import PlotDataError  # noqa: E402
from beatbench.oscillator import RANGE, WINDOW  # noqa: E402

# ---------------------------------------------------------------- conditions
CORNERS      = ("tt", "ss_hot", "ff_cold")
COLOURS      = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
SIZE         = (7.0, 4.6)
DPI          = 110
LOOP_CORNER  = "tt"
MODEL_CORNER = "ss_hot"
SOURCES      = (("oscillator_dbc", "ring", "tab:blue"), ("vtoi_dbc", "V-to-I", "tab:orange"),
                ("r1_dbc", "R1", "tab:green"), ("pump_dbc", "pump", "tab:red"),
                ("reference_dbc", "reference (assumed floor)", "tab:purple"))
TERMS        = {"oscillator_dbc": "jitter_osc_ps", "vtoi_dbc": "jitter_vtoi_ps", "r1_dbc": "jitter_r1_ps",
                "pump_dbc": "jitter_pump_ps", "reference_dbc": "jitter_ref_ps"}


def save(figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Written by doc/plots/plots.py (make plots). {caption}"})
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size / 1024:.0f} kB)")


# ---------------------------------------------------------------- tuning curves
def tuning(runs, path):
    folders = plotdata.corner_folders(runs, "dco", CORNERS)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, folder) in folders.items():
        table = plotdata.band_table(folder)
        low = [hz / 1e9 for hz in table["low"]]
        high = [hz / 1e9 for hz in table["high"]]
        axes.fill_between(table["codes"], low, high, color=COLOURS[corner], alpha=0.25, linewidth=0)
        axes.plot(table["codes"], low, color=COLOURS[corner], linewidth=1, label=corner)
        axes.plot(table["codes"], high, color=COLOURS[corner], linewidth=1, linestyle="--")
    for hz in RANGE:
        axes.axhline(hz / 1e9, color="0.4", linewidth=0.8, linestyle=":")
    axes.set_xlabel("band code")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title("Band table at both ends of the vctrl window")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    labels = sorted({plotdata.run_label(run) for run, _ in folders.values()})
    save(figure, "Schematic: dco bench (oscillator, V-to-I and bias on transistors) at tt, ss_hot and ff_cold, "
                 + "; ".join(labels) + f". Solid at vctrl {WINDOW[0]:.2f} V, dashed at {WINDOW[1]:.2f} V, "
                 "dotted lines at 3.2 and 4.4 GHz.", path)


# ---------------------------------------------------------------- lock transient
def settling(run, path):
    folder = plotdata.bench_folder(run, "loop", LOOP_CORNER)
    data = plotdata.settling(folder)
    figure, (error, vctrl) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] + 0.6), sharex=True)
    error.plot(data["time_ns"], data["error_ps"], color="tab:blue", linewidth=1, label="settling run")
    error.plot(data["model_time_ns"], data["model_error_ps"], color="tab:orange", linewidth=1, linestyle="--",
               label="model, same stimulus")
    error.set_ylabel("fb less ref (ps)")
    error.legend(fontsize=7)
    vctrl.plot(data["time_ns"], data["vctrl_v"], color="tab:blue", linewidth=1, label="settling run")
    vctrl.plot(data["model_time_ns"], data["model_vctrl_v"], color="tab:orange", linewidth=1, linestyle="--",
               label="model, same stimulus")
    vctrl.set_ylabel("vctrl (V)")
    vctrl.set_xlabel("time (ns)")
    for axes in (error, vctrl):
        axes.axvline(data["step_ns"], color="0.4", linewidth=0.8, linestyle=":")
        axes.grid(alpha=0.3)
    error.annotate(f"reference +{data['step_hz'] / 1e6:g} MHz", (data["step_ns"], 0), xytext=(6, 12),
                   textcoords="offset points", fontsize=7)
    error.set_title(f"Lock transient at {LOOP_CORNER}, 4.0 GHz, N = 16, with a reference frequency step")
    save(figure, f"Loop bench's settling run at {LOOP_CORNER}, {plotdata.run_label(run)}: detector, pump, "
                 "filter, vset, V-to-I and bias on the schematic, oscillator and divider as a phase-domain "
                 "element fitted at the corner. Dashed: the model's response case on the parameter file that "
                 "the loop bench wrote at the corner.", path)


# ---------------------------------------------------------------- phase noise
def noise(run, path):
    parameters = plotdata.model_file(run, MODEL_CORNER)
    table, printed = plotdata.noise(parameters)
    offsets = table["offset_hz"]
    figure, axes = plt.subplots(figsize=SIZE)
    for column, name, colour in SOURCES:
        axes.semilogx(offsets, table[column], color=colour, linewidth=1,
                      label=f"{name}, {printed[TERMS[column]]:.2f} ps")
    axes.semilogx(offsets, table["sum_dbc"], color="black", linewidth=1.8, label="sum")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {MODEL_CORNER}, 4.0 GHz, N = 16, integer mode")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, title="rms jitter, 10 kHz to 100 MHz", title_fontsize=7)
    save(figure, f"Model estimate from the impulse sensitivity and .noise of the schematic blocks, on the "
                 f"model bench's parameter file at {MODEL_CORNER}, {plotdata.run_label(run)}. Total "
                 f"{printed['jitter_ps']:.2f} ps with the comparator's kick ({printed['jitter_kick_ps']:.2f} ps, "
                 "deterministic, not in the plot).", path)


# ---------------------------------------------------------------- relock against jitter
def trade(run, path):
    parameters = plotdata.model_file(run, MODEL_CORNER)
    points = plotdata.trade(parameters)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([jitter for _, _, jitter in points], [relock for _, relock, _ in points], color="tab:blue",
              marker="o", linewidth=1)
    for code, relock, jitter in points:
        axes.annotate(str(code), (jitter, relock), xytext=(5, 4), textcoords="offset points", fontsize=8)
    axes.set_xlabel("rms jitter, 10 kHz to 100 MHz (ps)")
    axes.set_ylabel("relock time, worst wake phase (ns)")
    axes.set_title(f"Relock time against jitter over the pump code at {MODEL_CORNER}, 4.0 GHz")
    axes.grid(alpha=0.3)
    save(figure, f"Model on the model bench's parameter file at {MODEL_CORNER}, {plotdata.run_label(run)} "
                 "(make trade). Each point is labelled with its pump code, and code 8 is the setting at N = 16. "
                 "Jitter is an estimate from the "
                 "impulse sensitivity and .noise, with the comparator's kick.", path)


# ---------------------------------------------------------------- spread spectrum
def spectrum(run, path):
    parameters = plotdata.model_file(run, MODEL_CORNER)
    table, printed = plotdata.spectrum(parameters)
    offsets = [hz / 1e6 for hz in table["offset_hz"]]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(offsets, table["off_db"], color="0.4", linewidth=1, label="spread off")
    axes.plot(offsets, table["on_db"], color="tab:blue", linewidth=1.2, label="spread on, 0.5 % down at 32 kHz")
    axes.set_ylim(max(min(table["on_db"]) - 10, -80), 5)
    axes.set_xlabel("offset from 4.0 GHz (MHz)")
    axes.set_ylabel("power in 1 MHz (dB of the carrier)")
    axes.set_title(f"Output spectrum at 4.0 GHz, {MODEL_CORNER}, 1 MHz resolution bandwidth")
    axes.annotate(f"peak {printed['peak_reduction_db']:.2f} dB lower", (-10, max(table["on_db"])), xytext=(0, 8),
                  textcoords="offset points", ha="center", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, f"Model with the Verilated logic on the model bench's parameter file at {MODEL_CORNER}, "
                 f"{plotdata.run_label(run)}. Noiseless run, two profile periods each. The spread_reduction "
                 "row takes the lower of this reduction and that at 3.25 GHz.", path)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from sign-off runs")
    parser.add_argument("--dco", nargs="+", required=True, help="runs that hold the dco bench at tt, ss_hot, ff_cold")
    parser.add_argument("--loop", required=True, help="run that holds the loop bench at tt")
    parser.add_argument("--model", required=True, help="run that holds the model bench at ss_hot")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    plots = ((tuning, arguments.dco, "tuning.png"), (settling, arguments.loop, "lock.png"),
             (noise, arguments.model, "phase_noise.png"), (trade, arguments.model, "trade.png"),
             (spectrum, arguments.model, "spectrum.png"))
    failed = 0
    for function, run, name in plots:
        try:
            function(run, out / name)
        except PlotDataError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/python3
# ----------------------------------------------------------------------------
# dco_noise.py   ring phase noise from the ISF and .noise
# ----------------------------------------------------------------------------
"""Phase noise of the dco at the 4.0 GHz band, an estimate from simulated sensitivities.

ngspice's devices are silent in a transient, so the noise is built from two runs. A
transient with KICKS small charge kicks into ring node n0, spread over the phases of the
cycle, gives the phase shift per unit charge (the impulse sensitivity function over
q_max). A .noise run at each of PHASES bias points of one cycle, with the three ring nodes
held at their transient voltages, gives the noise current into n0 at the offset and where
it is white, flicker included. The two combine as in Hajimiri and Lee, the three nodes
adding alike. The V-to-I and the bias block are in both runs, so their noise counts.

    l1mhz_dbc_hz   single-sideband phase noise at 1 MHz offset
    fom_dbc_hz     L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), with the dco's power
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, oscillator, phasenoise, spice  # noqa: E402

# ---------------------------------------------------------------- conditions
TARGET  = 4.0e9
OFFSET  = 1e6
WHITE   = 200e6            # above the flicker corner, far below the ring's poles
KICKS   = 24
SPACING = 4                # periods between kicks
GUARD   = 1.5              # periods after a kick before its segment is fitted
CHARGE  = 10e-15           # near 3 % of q_max, within the linear range
WIDTH   = 2e-12            # kick duration, under a hundredth of a period
SETTLE  = 2e-9             # ring and V-to-I settle before the first kick
STEP    = 1.25e-12         # 200 points a cycle
PHASES  = 24


def kick_source(times):
    """PWL current into n0: a trapezoid of CHARGE at each time."""
    height = CHARGE / (0.75 * WIDTH)
    points = ["0 0"]
    for time in times:
        points.append(f"{time:.6e} 0 {time + WIDTH / 4:.6e} {height:.6e} "
                      f"{time + WIDTH * 3 / 4:.6e} {height:.6e} {time + WIDTH:.6e} 0")
    return f"Ikick 0 xdco.n0 pwl({' '.join(points)})\n"


def isf_run(band, frequency, vdd, folder):
    """The kicked transient. Returns the waveforms, the kick times and the stop time."""
    period = 1 / frequency
    start = oscillator.FIRST + SETTLE
    kicks = [start + k * (SPACING + 1 / KICKS) * period for k in range(KICKS)]
    stop = kicks[-1] + (SPACING + 1) * period
    guess = oscillator.operating_guess(folder, vdd)
    body = oscillator.deck("isf", vdd, [band], [oscillator.MIDDLE], [stop], stop, step=STEP, guess=guess)
    body = body.replace(".control", kick_source(kicks) + ".control", 1)
    spice.run("isf", body, folder=folder)
    names = ["tap_div", "current", "pfine", "nfine", "n0", "n1", "n2"]
    return spice.read_wrdata(folder / "isf.txt", names, stop=stop), kicks


def noise_deck(band, vdd, holds, guess):
    """.noise of the biased dco at each set of held ring-node voltages, one file per phase."""
    body = oscillator.deck("noise", vdd, [band], [oscillator.MIDDLE], [1e-9], 1e-9, guess=guess)
    body = re.sub(r"(?m)^Ven .*$", "Ven   en_source 0 {vdd}", body[:body.index(".control")])
    lines = [body,
             "Vhold0 xdco.n0 0 dc 0 ac 1", "Vhold1 xdco.n1 0 dc 0", "Vhold2 xdco.n2 0 dc 0",
             "Hsense sense 0 Vhold0 1", "Rsense sense 0 1meg",
             ".control"]
    for index, volts in enumerate(holds):
        for node, value in enumerate(volts):
            lines.append(f"alter Vhold{node} dc={value:.6f}")
        lines.append(f"noise v(sense) Vhold0 lin 2 {OFFSET:g} {WHITE:g}")
        lines.append(f"wrdata noise{index}.txt noise1.onoise_spectrum")
        lines.append("destroy all")
    lines += ["echo beatbench_end", ".endc"]
    return "\n".join(lines)


def read_noise(path):
    """(PSD at OFFSET, PSD at WHITE) from one wrdata file of onoise_spectrum, in A^2/Hz."""
    table = spice.read_wrdata(path, ["spectrum"])
    frequency, spectrum = table["time"], table["spectrum"]
    if frequency.size != 2 or not np.allclose(frequency, [OFFSET, WHITE], rtol=1e-6):
        raise measure.MeasureError(f"{path}: the noise run did not give {OFFSET:g} and {WHITE:g} Hz")
    return spectrum[0] ** 2, spectrum[1] ** 2


def main():
    corner = spice.corner()
    vdd, folder = corner["vdd"], corner["dir"]

    # band for 4.0 GHz at mid-window
    band, table = oscillator.find_band("search", TARGET)
    frequency = table[band].frequency
    print(f"# band {band}: {frequency / 1e9:.4f} GHz at vctrl {oscillator.MIDDLE} V", flush=True)

    # impulse sensitivity
    wave, kicks = isf_run(band, frequency, vdd, folder)
    time = wave["time"]
    edges = {(node, edge): measure.crossings(time, wave[node], vdd / 2, edge, 0.1 * vdd)
             for node in ("n0", "n1", "n2") for edge in ("rise", "fall")}
    period = 1 / frequency
    phases, sensitivity = phasenoise.kick_response(list(edges.values()), kicks, CHARGE, period,
                                                   GUARD * period, edges[("n0", "rise")])
    quiet = (oscillator.FIRST + 1e-9, kicks[0])
    frequency = oscillator.window_frequency(list(edges.values()), quiet)
    power = -vdd * oscillator.window_mean(time, wave["current"], quiet)
    for phase, value in sorted(zip(phases, sensitivity)):
        print(f"# kick at {phase / (2 * math.pi):.3f} of a period: {value:.4g} rad/C", flush=True)

    # bias points over the last clean period before the first kick
    rises = edges[("n0", "rise")]
    last = rises[rises < kicks[0] - period][-1]
    at = last + np.arange(PHASES) * period / PHASES
    holds = [[float(np.interp(moment, time, wave[node])) for node in ("n0", "n1", "n2")] for moment in at]
    spice.run("noise", noise_deck(band, vdd, holds, oscillator.operating_guess(folder, vdd)), folder=folder)
    near, white = zip(*(read_noise(folder / f"noise{index}.txt") for index in range(PHASES)))
    bias_phases = 2 * math.pi * np.arange(PHASES) / PHASES
    for phase, volts, low, high in zip(bias_phases, holds, near, white):
        print(f"# bias at {phase / (2 * math.pi):.3f}: n0 {volts[0]:.3f} V, noise into n0 "
              f"{math.sqrt(low) * 1e12:.3f} pA/rtHz at 1 MHz, {math.sqrt(high) * 1e12:.3f} at {WHITE / 1e6:g} MHz", flush=True)

    response = phasenoise.periodic_interpolation(phases, sensitivity, bias_phases)
    noise = phasenoise.phase_noise(response, near, white, OFFSET)
    print(f"# {frequency / 1e9:.4f} GHz, dco {power * 1e3:.2f} mW", flush=True)
    spice.figure("l1mhz_dbc_hz", noise)
    spice.figure("fom_dbc_hz", phasenoise.figure_of_merit(noise, frequency, OFFSET, power))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

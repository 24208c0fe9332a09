# ----------------------------------------------------------------------------
# ringnoise.py   kicked and .noise runs of the ring
# ----------------------------------------------------------------------------
import math
import re

import numpy as np

from . import measure, oscillator, phasenoise, spice

# ---------------------------------------------------------------- conditions
WHITE   = 200e6            # above the flicker corner, far below the ring's poles
KICKS   = 24
SPACING = 4                # periods between kicks
GUARD   = 1.5              # periods after a kick before its segment is fitted
CHARGE  = 10e-15           # near 3 % of q_max, within the linear range
WIDTH   = 2e-12            # kick duration, under a hundredth of a period
SETTLE  = 2e-9             # ring and V-to-I settle before the first kick
STARTUP = 1e-9             # start-up after FIRST, left out of the fit and the windows
STEP    = 1.25e-12         # 200 points a cycle
PHASES  = 24
NODES   = ("n0", "n1", "n2")
SWEEP   = "dec 10 1e4 1e9"


def kick_source(times):
    """PWL current into n0: a trapezoid of CHARGE at each time."""
    height = CHARGE / (0.75 * WIDTH)
    points = ["0 0"]
    for time in times:
        points.append(f"{time:.6e} 0 {time + WIDTH / 4:.6e} {height:.6e} "
                      f"{time + WIDTH * 3 / 4:.6e} {height:.6e} {time + WIDTH:.6e} 0")
    return f"Ikick 0 xdco.n0 pwl({' '.join(points)})\n"


def isf_run(band, frequency, vdd, folder, kicks=KICKS, spacing=SPACING):
    """The kicked transient. Returns the waveforms and the kick times."""
    period = 1 / frequency
    start = oscillator.FIRST + SETTLE
    times = [start + k * (spacing + 1 / kicks) * period for k in range(kicks)]
    stop = times[-1] + (spacing + 1) * period
    guess = oscillator.operating_guess(folder, vdd)
    body = oscillator.deck("isf", vdd, [band], [oscillator.MIDDLE], [stop], stop, step=STEP, guess=guess)
    body = body.replace(".control", kick_source(times) + ".control", 1)
    spice.run("isf", body, folder=folder)
    names = ["tap_div", "current", "pfine", "nfine", *NODES]
    return spice.read_wrdata(folder / "isf.txt", names, stop=stop), times


def impulse_sensitivity(band, frequency, vdd, folder, kicks=KICKS, spacing=SPACING):
    """Phase shift per unit charge into n0 over the cycle, from one kicked transient.

    Returns the kicks' phases and sensitivities, the sensitivity read at PHASES bias
    phases of one period (response), the three ring node voltages at those phases (holds),
    and the frequency and dco power measured before the first kick.
    """
    wave, times = isf_run(band, frequency, vdd, folder, kicks, spacing)
    time = wave["time"]
    edges = {(node, edge): measure.crossings(time, wave[node], vdd / 2, edge, 0.1 * vdd)
             for node in NODES for edge in ("rise", "fall")}
    period = 1 / frequency
    quiet = (oscillator.FIRST + STARTUP, times[0])
    phases, sensitivity = phasenoise.kick_response(list(edges.values()), times, CHARGE, period,
                                                   GUARD * period, edges[("n0", "rise")], quiet[0])

    # bias points over the last clean period before the first kick
    rises = edges[("n0", "rise")]
    last = rises[rises < times[0] - period][-1]
    at = last + np.arange(PHASES) * period / PHASES
    holds = [[float(np.interp(moment, time, wave[node])) for node in NODES] for moment in at]
    bias_phases = 2 * math.pi * np.arange(PHASES) / PHASES
    return {"phases": phases, "sensitivity": sensitivity, "holds": holds, "bias_phases": bias_phases,
            "response": phasenoise.periodic_interpolation(phases, sensitivity, bias_phases),
            "frequency": oscillator.window_frequency(list(edges.values()), quiet),
            "power": -vdd * oscillator.window_mean(time, wave["current"], quiet)}


def noise_deck(band, vdd, holds, guess):
    """.noise of the biased dco at each set of held ring-node voltages, one file a bias point."""
    body = oscillator.deck("noise", vdd, [band], [oscillator.MIDDLE], [1e-9], 1e-9, guess=guess)
    body = re.sub(r"(?m)^Ven .*$", "Ven   en_source 0 {vdd}", body[:body.index(".control")])
    lines = [body,
             "Vhold0 xdco.n0 0 dc 0 ac 1", "Vhold1 xdco.n1 0 dc 0", "Vhold2 xdco.n2 0 dc 0",
             "Hsense sense 0 Vhold0 1", "Rsense sense 0 1meg",
             ".control"]
    for index, volts in enumerate(holds):
        for node, value in enumerate(volts):
            lines.append(f"alter Vhold{node} dc={value:.6f}")
        lines.append(f"noise v(sense) Vhold0 {SWEEP}")
        lines.append(f"wrdata noise{index}.txt noise1.onoise_spectrum")
        lines.append("destroy all")
    lines += ["echo beatbench_end", ".endc"]
    return "\n".join(lines)


def spectrum_at(frequency, psd, wanted):
    """PSD at each wanted frequency, interpolated on log scales inside the sweep."""
    frequency, psd = measure.vector(frequency, "frequency", 2), measure.vector(psd, "PSD", 2)
    wanted = measure.vector(wanted, "wanted frequencies")
    if frequency.size != psd.size or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("the sweep must rise from above zero and pair with its PSD")
    if np.any(psd <= 0):
        raise measure.MeasureError("a PSD of the sweep is not positive")
    if np.any(wanted < frequency[0] * (1 - 1e-9)) or np.any(wanted > frequency[-1] * (1 + 1e-9)):
        raise measure.MeasureError(f"a wanted frequency lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(psd)))


def node_noise(band, vdd, holds, folder, offsets):
    """Noise current PSD into n0 at each bias point, at each offset and at WHITE.

    Returns an array of PSDs, one row a bias point and one column an offset, and the
    white PSD of each bias point, in A^2/Hz.
    """
    wanted = [*offsets, WHITE]
    spice.run("noise", noise_deck(band, vdd, holds, oscillator.operating_guess(folder, vdd)), folder=folder)
    table = []
    for index in range(len(holds)):
        sweep = spice.read_wrdata(folder / f"noise{index}.txt", ["spectrum"])
        table.append(spectrum_at(sweep["time"], sweep["spectrum"] ** 2, wanted))
    table = np.array(table)
    return table[:, :-1], table[:, -1]

#!/usr/bin/python3
# ----------------------------------------------------------------------------
# dco_noise.py   ring phase noise from the ISF and .noise
# ----------------------------------------------------------------------------
"""Phase noise of the dco at the 4.0 GHz band, an estimate from simulated sensitivities.

ngspice's devices are silent in a transient, so the noise is built from two runs. A
transient with 24 small charge kicks into ring node n0, spread over the phases of the
cycle, gives the phase shift per unit charge (the impulse sensitivity function over
q_max). A .noise run at each of 24 bias points of one cycle, with the three ring nodes
held at their transient voltages, gives the noise current into n0 at the offset and where
it is white, flicker included. The two combine as in Hajimiri and Lee, the three nodes
adding alike. The V-to-I and the bias block are in both runs, so their noise counts.

    l1mhz_dbc_hz   single-sideband phase noise at 1 MHz offset
    fom_dbc_hz     L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), with the dco's power
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, oscillator, phasenoise, ringnoise, spice  # noqa: E402

# ---------------------------------------------------------------- conditions
TARGET  = 4.0e9
OFFSET  = 1e6


def main():
    corner = spice.corner()
    vdd, folder = corner["vdd"], corner["dir"]

    # band for 4.0 GHz at mid-window
    band, table = oscillator.find_band("search", TARGET)
    frequency = table[band].frequency
    print(f"# band {band}: {frequency / 1e9:.4f} GHz at vctrl {oscillator.MIDDLE} V", flush=True)

    # impulse sensitivity and the node noise at each bias point
    isf = ringnoise.impulse_sensitivity(band, frequency, vdd, folder)
    for phase, value in sorted(zip(isf["phases"], isf["sensitivity"])):
        print(f"# kick at {phase / (2 * math.pi):.3f} of a period: {value:.4g} rad/C", flush=True)
    near, white = ringnoise.node_noise(band, vdd, isf["holds"], folder, [OFFSET])
    for phase, volts, low, high in zip(isf["bias_phases"], isf["holds"], near[:, 0], white):
        print(f"# bias at {phase / (2 * math.pi):.3f}: n0 {volts[0]:.3f} V, noise into n0 "
              f"{math.sqrt(low) * 1e12:.3f} pA/rtHz at 1 MHz, {math.sqrt(high) * 1e12:.3f} at "
              f"{ringnoise.WHITE / 1e6:g} MHz", flush=True)

    frequency, power = isf["frequency"], isf["power"]
    response = isf["response"]
    noise = phasenoise.phase_noise(response, near[:, 0], white, OFFSET)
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

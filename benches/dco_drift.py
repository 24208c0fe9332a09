#!/usr/bin/python3
# ----------------------------------------------------------------------------
# dco_drift.py   band drift over temperature and supply
# ----------------------------------------------------------------------------
"""Drift of the 4.0 GHz band of the dco, through the V-to-I and the bias block.

The band is found at the corner's own temperature and supply with vctrl at 0.325 V, and
is then held while the temperature moves to -40 and 125 C at the corner's supply, and
the supply to 0.665 and 0.735 V at the corner's temperature. At each condition the band
runs at vctrl 0.20, 0.325 and 0.45 V, each point in a run of its own so that the V-to-I
starts settled. The figures are:

    drift_mhz_per_c     mid-window frequency at 125 C less that at -40 C, over 165 C
    drift_mhz_per_mv    mid-window frequency at 0.735 V less that at 0.665 V, over 70 mV
    fine_range_mhz      fine range over the vctrl window at the corner
    worst_move_steps    the largest move of the lock point, in band steps at the corner
    worst_move_share    that move over the half of the fine range, at the condition that
                        arrives, on the side the loop must use

A move is the change of the mid-window frequency when the part is calibrated at one end
of the temperature or supply range and the other end then arrives. A share above 1 runs
vctrl to the end of its window, and the loop loses lock until the band is searched again.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import drift, measure, oscillator, spice  # noqa: E402

# ---------------------------------------------------------------- conditions
TARGET      = 4.0e9
TEMPERATURE = (-40.0, 125.0)
SUPPLY      = (0.665, 0.735)
VCTRLS      = {"low": oscillator.WINDOW[0], "middle": oscillator.MIDDLE, "high": oscillator.WINDOW[1]}


def main():
    corner = spice.corner()
    folder = corner["dir"]
    own = (round(corner["temp"], 3), round(corner["vdd"], 4))

    # band for 4.0 GHz at mid-window
    band, table = oscillator.find_band("search", TARGET)
    step = drift.band_step({code: point.frequency for code, point in table.items()}, band)
    print(f"# band {band}: {table[band].frequency / 1e9:.4f} GHz at vctrl {oscillator.MIDDLE} V, "
          f"step {step / 1e6:.2f} MHz", flush=True)

    # the band held at each condition
    conditions = {"corner": own,
                  "cold": (TEMPERATURE[0], own[1]), "hot": (TEMPERATURE[1], own[1]),
                  "low": (own[0], SUPPLY[0]), "high": (own[0], SUPPLY[1])}
    guess = oscillator.operating_guess(folder, corner["vdd"])
    curves = {}
    for label, condition in conditions.items():
        if condition in curves:
            continue
        temperature, supply = condition
        points = {end: drift.held_point(f"{label}_{end}", band, vctrl, temperature, supply, guess, folder)
                  for end, vctrl in VCTRLS.items()}
        curves[condition] = drift.fine_curve(*(points[end].frequency for end in VCTRLS))
        print(f"# {temperature:5g} C {supply:.3f} V: " +
              ", ".join(f"{points[end].frequency / 1e9:.4f}" for end in VCTRLS) +
              f" GHz at vctrl {', '.join(f'{vctrl:g}' for vctrl in VCTRLS.values())} V, "
              f"fine range {(curves[condition].high - curves[condition].low) / 1e6:.1f} MHz, "
              f"pfine {points['middle'].pfine:.3f} V, nfine {points['middle'].nfine:.3f} V, "
              f"{points['middle'].power * 1e3:.2f} mW", flush=True)

    # calibrated at one end, the other end arrives
    ends = {"cold to hot": ("cold", "hot"), "hot to cold": ("hot", "cold"),
            "high to low supply": ("high", "low"), "low to high supply": ("low", "high")}
    moves = {}
    for name, (first, second) in ends.items():
        moves[name] = drift.lock_move(curves[conditions[first]], curves[conditions[second]], step)
        print(f"# {name}: {moves[name]['move'] / 1e6:+.1f} MHz, {moves[name]['steps']:+.2f} steps, "
              f"{moves[name]['share']:.2f} of the half fine range", flush=True)
    name, worst = drift.worst_move(moves)
    print(f"# worst move: {name}", flush=True)

    cold, hot = curves[conditions["cold"]], curves[conditions["hot"]]
    low, high = curves[conditions["low"]], curves[conditions["high"]]
    spice.figure("drift_mhz_per_c", drift.slope((TEMPERATURE[0], cold.middle), (TEMPERATURE[1], hot.middle)) / 1e6)
    spice.figure("drift_mhz_per_mv", drift.slope((SUPPLY[0] * 1e3, low.middle), (SUPPLY[1] * 1e3, high.middle)) / 1e6)
    spice.figure("fine_range_mhz", (curves[own].high - curves[own].low) / 1e6)
    spice.figure("worst_move_steps", worst["steps"])
    spice.figure("worst_move_share", worst["share"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco_drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

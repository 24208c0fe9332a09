#!/usr/bin/python3
# ----------------------------------------------------------------------------
# dco.py   oscillator bench: band table, fine gain and power
# ----------------------------------------------------------------------------
"""Band table of the dco through the V-to-I and the bias block, at one corner.

A first run measures the binary carries 127/128 and 191/192, band 255 and codes every 32
from 64 at vctrl 0.20 V, which places the range. The carry 63/64 lies below 3.2 GHz at
every corner and is not measured. Two runs then measure every band from just below
3.18 GHz to just above 4.4 GHz, one at each end of the vctrl window, and further runs
widen the span where it did not reach. Every frequency is fitted to the edges of the
three ring nodes over 2.3 periods after the code has settled. The figures are:

    fmin_ghz        low end of the lowest band of the span, the highest band that reaches
                    3.2 GHz at vctrl 0.20 V
    fmax_ghz        high end of the highest band of the span, the first that reaches 4.4 GHz
                    at vctrl 0.45 V
    overlap_pct     least overlap of adjacent bands within 3.2 to 4.4 GHz, as a share of
                    the median band step of the span
    kvco_mhz_per_v  fine range of the 4.0 GHz band over the 0.25 V window
    fine_steps      that fine range in median band steps
    f_top_ghz       band 255 at vctrl 0.20 V
    band_4g0        the band whose mid-window frequency lies nearest 4.0 GHz
    power_mw        the dco alone at that band, interpolated to 4.0 GHz
    vtoi_pole_mhz   the lower of the -3 dB frequencies from vctrl to pfine and to nfine

The V-to-I's response is an AC run at band_4g0 and vctrl 0.325 V, with the fine ring's
starving gates as its load. A short transient there gives the mean of each ring node over
whole periods, and the AC run holds the nodes at those voltages, so the fine ring sits at
the mean bias of the running ring.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import bandwidth, measure, oscillator, spice  # noqa: E402

# ---------------------------------------------------------------- conditions
PLACING      = [64, 96, 127, 128, 160, 191, 192, 224, 255]
PLACING_SLOT = 1.7e-9        # code 64 runs near 1.6 GHz at ss_hot
BOTTOM       = 3.18e9        # lowest frequency the table covers
FINE         = 120e6         # least fine range expected, which sets where the table ends
TARGET       = 4.0e9
MARGIN       = 2             # codes measured beyond the estimate at each end
EXTEND       = 6             # codes added where the span runs into the table's edge
ATTEMPTS     = 3


def measured(name, codes, table, placing):
    """Measure codes at both ends of the window and add them to table (code: (low, high)).

    Each slot holds oscillator.PERIODS periods at the frequency that the placing run gives
    for its code at the low end, 10 % lower for safety.
    """
    codes = [code for code in codes if code not in table and 0 <= code <= 255]
    if not codes:
        return False
    slots = oscillator.slots_for([0.9 * oscillator.frequency_at(placing, code) for code in codes])
    low = oscillator.band_table(f"{name}_low", codes, oscillator.WINDOW[0], slots=slots)
    high = oscillator.band_table(f"{name}_high", codes, oscillator.WINDOW[1], slots=slots)
    for code in codes:
        table[code] = (low[code], high[code])
    return True


def main():
    placing = oscillator.band_table("placing", PLACING, oscillator.WINDOW[0], slots=PLACING_SLOT)
    for low, high in ((127, 128), (191, 192)):
        step = placing[high].frequency - placing[low].frequency
        print(f"# carry {low}/{high} at vctrl 0.20 V: {placing[low].frequency / 1e9:.4f} to "
              f"{placing[high].frequency / 1e9:.4f} GHz, step {step / 1e6:.1f} MHz", flush=True)

    # every band of the range at both ends
    first = max(int(np.floor(oscillator.code_at(placing, BOTTOM))) - MARGIN, 0)
    last = min(int(np.ceil(oscillator.code_at(placing, oscillator.RANGE[1] - FINE))) + MARGIN, 255)
    table = {}
    measured("table", range(first, last + 1), table, placing)
    for attempt in range(ATTEMPTS):
        codes = sorted(table)
        low = {code: table[code][0].frequency for code in codes}
        high = {code: table[code][1].frequency for code in codes}
        span = oscillator.band_span(low, high)
        wider = []
        if span[0] == codes[0] and low[codes[0]] > oscillator.RANGE[0]:
            wider += range(codes[0] - EXTEND, codes[0])
        if span[1] == codes[-1] and high[codes[-1]] < oscillator.RANGE[1]:
            wider += range(codes[-1] + 1, codes[-1] + EXTEND + 1)
        if not measured(f"wider{attempt}", wider, table, placing):
            break

    codes = sorted(table)
    low = {code: table[code][0].frequency for code in codes}
    high = {code: table[code][1].frequency for code in codes}
    for code in codes:
        below, above = table[code]
        print(f"# band {code:3d}: {below.frequency / 1e9:.4f} to {above.frequency / 1e9:.4f} GHz, "
              f"pfine {below.pfine:.3f} to {above.pfine:.3f} V, nfine {below.nfine:.3f} to {above.nfine:.3f} V, "
              f"{below.power * 1e3:.2f} to {above.power * 1e3:.2f} mW", flush=True)

    span = oscillator.band_span(low, high)
    step = oscillator.median_step(low, high, span)
    share, worst = oscillator.least_overlap(low, high, span, step)
    inside = {code: low[code] for code in range(span[0], span[1] + 1)}
    band = oscillator.nearest_band(inside, {code: high[code] for code in inside}, TARGET)
    fine = high[band] - low[band]
    below, above = table[band]
    power = oscillator.at_frequency((below.frequency, above.frequency), (below.power, above.power), TARGET)
    print(f"# span {span[0]} to {span[1]}, median step {step / 1e6:.2f} MHz, least overlap at {worst}/{worst + 1}",
          flush=True)

    spice.figure("fmin_ghz", low[span[0]] / 1e9)
    spice.figure("fmax_ghz", high[span[1]] / 1e9)
    spice.figure("overlap_pct", 100 * share)
    spice.figure("kvco_mhz_per_v", fine / (oscillator.WINDOW[1] - oscillator.WINDOW[0]) / 1e6)
    spice.figure("fine_steps", fine / step)
    spice.figure("f_top_ghz", placing[255].frequency / 1e9)
    spice.figure("band_4g0", band)
    spice.figure("power_mw", power * 1e3)

    # V-to-I response at the lock point
    folder = spice.corner()["dir"]
    holds, _ = oscillator.ring_bias(band, folder)
    response = oscillator.vtoi_response(band, holds, folder)
    corners = {name: bandwidth.corner_frequency(response["frequency"], response[name]) for name in ("pfine", "nfine")}
    print(f"# V-to-I at band {band}, vctrl {oscillator.MIDDLE} V, ring held at its mean bias "
          f"{', '.join(f'{volts:.3f}' for volts in holds)} V: " +
          ", ".join(f"{name} {response[name][0].real:+.3f} V/V, -3 dB at {corners[name] / 1e6:.0f} MHz"
                    for name in corners), flush=True)
    spice.figure("vtoi_pole_mhz", bandwidth.lowest(corners)[1] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

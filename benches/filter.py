#!/usr/bin/python3
# ----------------------------------------------------------------------------
# filter.py   filter, preset DAC and comparator bench
# ----------------------------------------------------------------------------
"""Loop filter, vset DAC and comparator at one corner, and the restore error they leave.

Every figure but c1_ripple_mv comes from transistor runs of the three blocks:

    vset_low_v, vset_high_v  DAC output at codes 0 and 255, from one transient that counts
                             through every code with 16 ns a code, read at each code's end
    vset_step_mv             largest step between two codes inside the vctrl window
    vset_step_least_mv       smallest step over all codes (the run fails if one falls)
    vset_rout_ohm            DAC output resistance, worst of codes 0, 128 and 255 (operating points)
    vset_settle_mv           distance from the final level 16 ns after a full-scale code change,
                             with the comparator firing and swapping on vset and the filter on c1
    leak_na, vcomp_leak_na   current into the filter with preset low, and what the comparator adds
    preset_settle_ns         vctrl and c1 from a rail to within 1 mV of the DAC through the preset
    injection_mv             vctrl step when preset opens
    kick_fc                  net charge one firing (clk high one reference cycle) leaves in the
                             filter, worst of both ends of the window, both input orders and both
                             decisions, from C1 v(c1) + C2 v(vctrl)
    kick_edge_fc             charge held in the filter while clk is high
    kick_swap_fc             charge a change of swap leaves in the filter
    vset_kick_mv             largest excursion of vset during a firing
    vcomp_decision_errors    wrong decisions in the kick run, whose answers are known
    vcomp_offset_mv_sigma    input offset over the seeds, each from a search each way
    vcomp_residual_mv_mean,  what is left of the offset after averaging the two searches
    vcomp_residual_mv_sigma
    c1_ripple_mv             MASH ripple on C1 at N = 17.6 (computed, not simulated)
    restore_error_3sigma_mv  one DAC step, plus the residual's mean and 3 sigma, plus the ripple
    cpu_min                  CPU minutes of the bench and its simulations

The offset runs put delvtrand of vtsigma / sqrt(nfin) on every comparator device, one draw
a seed, and search each seed with a successive approximation on vset: an integrator in the
bench moves vset by a shrinking step after each decision, through 100 ohm into Cout, while
the filter holds c1 at the DAC's code-0 level. The trip point each way is
taken between the closest levels decided either way. One deck runs a seed, because the seeds
decide at different instants and a deck of all of them steps at every seed's edges.

The ripple is computed from the modulator's sequence at N = 17.6 with the pump current that
the loop is designed for there (4.5 uA a code, code 9, following 1/R), the filter at the corner
and the exact sharing of charge through R1 between reference edges, and is the largest
distance of C1 from its mean at the edges. The DAC step counts whole, because the average of
two codes found by truncating searches lies up to one step below c1.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import filterdecks as decks, measure, restore, spice  # noqa: E402
from beatbench.measure import MeasureError  # noqa: E402


# ---------------------------------------------------------------- main
def main():
    here = spice.corner()
    times = {}

    def timed(part, function, *arguments):
        start = spice.cpu_minutes()
        result = function(*arguments)
        times[part] = 60 * (spice.cpu_minutes() - start)
        return result

    dac = timed("count", decks.dac_transfer, here)
    low, high, step, least = restore.dac_steps(dac, decks.WINDOW)
    rout, off = timed("dac", decks.dac_points, here)
    spice.figure("vset_low_v", low)
    spice.figure("vset_high_v", high)
    spice.figure("vset_step_mv", step * 1e3)
    spice.figure("vset_step_least_mv", least * 1e3)
    spice.figure("vset_rout_ohm", max(rout.values()))
    spice.figure("vset_settle_mv", timed("settle", decks.settle_run, here, dac) * 1e3)

    leaks = timed("leak", decks.leak_run, here, False, dac, rout, off)
    with_comparator = timed("leak_comparator", decks.leak_run, here, True, dac, rout, off)
    spice.figure("leak_na", max(abs(value) for value in leaks.values()) * 1e9)
    spice.figure("vcomp_leak_na", max(abs(with_comparator[name] - leaks[name]) for name in leaks) * 1e9)

    settles, injections = [], []
    for case in decks.PRESET_CASES:
        settle, injection = timed(f"preset_{case[0]}", decks.preset_run, here, case)
        settles.append(settle)
        injections.append(injection)
    spice.figure("preset_settle_ns", max(settles) * 1e9)
    spice.figure("injection_mv", measure.worst(injections) * 1e3)

    kick = timed("kick", decks.kick_run, here, dac, rout)
    spice.figure("kick_fc", kick["net"] * 1e15)
    spice.figure("kick_edge_fc", kick["held"] * 1e15)
    spice.figure("kick_swap_fc", kick["swap"] * 1e15)
    spice.figure("vset_kick_mv", kick["vset"] * 1e3)
    spice.figure("vcomp_decision_errors", kick["errors"])

    offsets, residuals, width, vtsigma = timed("offset", decks.offset_run, here, dac)
    spice.figure("vcomp_offset_mv_sigma", restore.sample_sigma(offsets) * 1e3)
    spice.figure("vcomp_offset_mv_mean", float(np.mean(offsets)) * 1e3)
    spice.figure("vcomp_residual_mv_mean", float(np.mean(residuals)) * 1e3)
    spice.figure("vcomp_residual_mv_sigma", restore.sample_sigma(residuals) * 1e3)
    spice.figure("vcomp_search_width_mv", width * 1e3)

    c1_ripple = timed("ripple", decks.ripple, here)
    spice.figure("c1_ripple_mv", c1_ripple * 1e3)
    spice.figure("restore_error_3sigma_mv", restore.restore_error(step, residuals, c1_ripple) * 1e3)
    print(f"note: offsets from {len(decks.SEEDS)} seeds ({decks.SEEDS[0]} to {decks.SEEDS[-1]}), delvtrand {vtsigma * 1e3:g} mV / sqrt(nfin) "
          f"on every vcomp device, c1 at the DAC's code {decks.OFFSET_CODE}", flush=True)
    print("note: restore error = worst DAC step (simulated) + |mean| + 3 sigma of the residual offset over the seeds "
          "(simulated) + MASH ripple on C1 at N = 17.6 (computed, not simulated)", flush=True)
    for part, seconds in times.items():
        spice.figure(f"time_{part}_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

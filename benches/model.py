#!/usr/bin/python3
# ----------------------------------------------------------------------------
# model.py   model bench: block figures at the corner, then the loop model
# ----------------------------------------------------------------------------
"""Characterises every block at the corner, writes the model's parameter file and runs its rows.

Every value of the file comes from a transistor run of this bench at the corner, except
those listed in ASSUMED, which the file's header and its comments repeat. The runs are:

    band table      bands at vctrl 0.325 V: a placing run, then every code from below
                    3.184 GHz (3.2 GHz less the spread) to above 4.4 GHz, since the band
                    step registers are worked out from every step in that range
    fine curves     the bands nearest 3.2, 4.0 and 4.4 GHz at vctrl 0.10 to 0.55 V, one
                    run a vctrl so that the V-to-I starts settled; every other band takes
                    the curve of the nearest of these, as the model does
    V-to-I pole     AC from vctrl to pfine and nfine with the ring held at its mean bias
    start latency   en to the first rise of tap_div at the 4.0 GHz band
    drift           the 4.0 GHz band at 0.665 and 0.735 V, and at -40 and 125 C
    pump table      up and down current of nine codes over vctrl, to 25 mV from the rails
    leakage         the idle pump into vctrl at 0.325 V, plus the filter bench's leakage
                    of the filter with preset low and the comparator on c1, with vset on
                    at either end of its span (vset is on in every state but off)
    filter          R1, C1 and C2 from the filter's admittance at 1 kHz and 100 MHz, and
                    the preset switches from operating points with vset held ideal
    vset DAC        every code (filter bench's transient)
    comparator      kick of one firing (filter bench's kick run), and the offset over
                    four seeds (filter bench's search)
    divider         clock-to-fb delay and start count at 4.0 GHz, N = 16
    detector        reset pulse and static offset at zero phase error
    noise (ss_hot)  the ring's impulse sensitivity and .noise, the pump's output noise with
                    both sources on times the reset pulse's share of a period, and the
                    V-to-I's noise (nfine less pfine) referred to vctrl

The model's rows case then runs on the file, and each figure it prints is printed here
under its own name. The bench fails when the model is missing, refuses the file, or prints
no figure for a row of the specification or of the project.
"""
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import (bandwidth, blockdecks, blockfit, divider, drift, filterdecks, measure, oscillator,  # noqa: E402
                       params, pfd, phasenoise, restore, ringnoise, spice)

# ---------------------------------------------------------------- conditions
REFERENCE    = 250e6
SPAN         = (3.184e9, 4.4e9)                       # 3.2 GHz less the spread, and 4.4 GHz
MARGIN       = 2                                      # codes measured beyond each end of the span
EXTEND       = 3                                      # codes added each side of an end still open
FINE_TARGETS = (3.2e9, 4.0e9, 4.4e9)
PLACING      = [64, 96, 128, 160, 192, 224, 255]
FINE_VCTRL   = (0.10, 0.20, 0.45, 0.55)
ROUNDS       = 2
SUPPLY       = (0.665, 0.735)
TEMPERATURE  = (-40.0, 125.0)
PUMP_CODES   = [2, 4, 6, 7, 8, 9, 10, 12, 14]         # round(N/2) of every case, and the trade's sweep
PUMP_RAIL    = 0.025
PUMP_STEP    = 0.05
PUMP_FLOOR   = 50e-9                                  # a reading below zero by less is the rail's leakage
LOCK_CODE    = 8
FILTER_AC    = (1e3, 1e8)
OFFSET_SEEDS = filterdecks.SEEDS[:4]                  # 9 s a seed; the filter bench runs ten
MODULI       = [16] * 2
NOISE_AT     = "ss_hot"
OFFSETS      = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
KICKS        = 16
SPACING      = 3.5                                    # kicks at 16 phases, 2.06 periods fitted after each
FMAX_MARGIN  = 1.05

ASSUMED = {
    "divider_fmax_hz": "assumed 5 % above band 255 at vctrl 0.325 V, since the divider row counts at band 255",
    "ref_noise": "assumed: a reference timing noise floor of 1e-34 s^2/Hz (0.1 ps rms over 100 MHz), not simulated",
}
REF_NOISE = 1e-34

# rows the bench must see a figure for; the jitter rows only with noise rows
ROWS = ("relock_ns", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "peak_reduction_db", "deviation_pct",
        "track_rise_pct", "track_losses", "carry_reversals")
NOISE_ROWS = ("jitter_ps", "jitter_spread_ps")


def note(text):
    print(f"# {text}", flush=True)


# ---------------------------------------------------------------- oscillator
def band_rows(folder):
    """Bands at mid-window: the placing run, then every code from below the output range
    to above it, widened until both ends of the range lie between measured neighbours."""
    placing = oscillator.band_table("placing", PLACING, oscillator.MIDDLE, folder,
                                    slots=oscillator.slots_for([ring_guess(code) for code in PLACING]))
    table = dict(placing)
    first = math.floor(oscillator.code_at(placing, SPAN[0])) - MARGIN
    last = math.ceil(oscillator.code_at(placing, SPAN[1])) + MARGIN
    wanted = list(range(first, last + 1))
    for round_number in range(ROUNDS + 1):
        codes = sorted(set(wanted) - set(table))
        if codes:
            slots = oscillator.slots_for([0.9 * oscillator.frequency_at(placing, code) for code in codes])
            table.update(oscillator.band_table(f"bands{round_number}", codes, oscillator.MIDDLE, folder, slots=slots))
        frequencies = {code: point.frequency for code, point in table.items()}
        open_ends = [end for end in SPAN if blockfit.bracket(frequencies, end) is None]
        if not open_ends:
            return table
        wanted = blockfit.codes_around(table, open_ends, reach=EXTEND)
    raise measure.MeasureError(f"no pair of bands holds {open_ends[0] / 1e9:.3f} GHz after {ROUNDS} rounds")


def ring_guess(code):
    """A frequency below that of code at every corner, from the slowest ring (ss_hot)."""
    return 0.85 * (0.54e9 + 20.4e6 * code)


def fine_rows(table, folder):
    """Fine curves of the bands nearest FINE_TARGETS, each cut where it stops rising."""
    frequencies = {code: point.frequency for code, point in table.items()}
    bands = sorted({blockfit.nearest(frequencies, target) for target in FINE_TARGETS})
    curves = {band: {oscillator.MIDDLE: table[band].frequency} for band in bands}
    slots = oscillator.slots_for([0.75 * frequencies[band] for band in bands])
    for vctrl in FINE_VCTRL:
        points = oscillator.band_table(f"fine_{round(vctrl * 1e3)}mv", bands, vctrl, folder, slots=slots)
        for band in bands:
            curves[band][vctrl] = points[band].frequency
    rows = []
    for band in bands:
        vctrls, values = blockfit.rising_part(list(curves[band]), list(curves[band].values()), oscillator.MIDDLE)
        note(f"fine curve of band {band}: " + ", ".join(f"{volts:.3f} V {hz / 1e9:.4f}" for volts, hz in
                                                         zip(vctrls, values)) + " GHz")
        rows += [(band, float(volts), float(hz)) for volts, hz in zip(vctrls, values)]
    return bands, rows


def drift_slopes(band, own, here, folder):
    """Mid-window frequency of band against supply and temperature, in Hz/V and Hz/C. own is
    the band's frequency at the corner, which stands for the end of a range that the corner
    sits at."""
    guess = oscillator.operating_guess(folder, here["vdd"])
    points = {}
    for label, temperature, supply in (("low", here["temp"], SUPPLY[0]), ("high", here["temp"], SUPPLY[1]),
                                       ("cold", TEMPERATURE[0], here["vdd"]), ("hot", TEMPERATURE[1], here["vdd"])):
        if (temperature, supply) == (here["temp"], here["vdd"]):
            points[label] = own
            continue
        points[label] = drift.held_point(f"drift_{label}", band, oscillator.MIDDLE, temperature, supply, guess,
                                         folder).frequency
    note("drift of band {}: {}".format(band, ", ".join(f"{label} {hz / 1e9:.4f} GHz" for label, hz in points.items())))
    return (drift.slope((SUPPLY[0], points["low"]), (SUPPLY[1], points["high"])),
            drift.slope((TEMPERATURE[0], points["cold"]), (TEMPERATURE[1], points["hot"])))


# ---------------------------------------------------------------- pump, filter, comparator
def pump_rows(here):
    top = here["vdd"] - PUMP_RAIL
    count = int(math.floor((top - PUMP_RAIL) / PUMP_STEP + 1e-9))
    table, idle = blockdecks.pump_table(here, PUMP_CODES, (PUMP_RAIL, PUMP_RAIL + count * PUMP_STEP, PUMP_STEP),
                                        LOCK_CODE)
    rows = []
    for code, (vctrl, up, down) in table.items():
        up, down = blockfit.pump_currents(up, down, PUMP_FLOOR)
        rows += [(code, round(float(volts), 4), float(source), float(sink)) for volts, source, sink in zip(vctrl, up, down)]
    return rows, table, float(np.interp(oscillator.MIDDLE, *idle))


def leakage(here, dac, pump_idle):
    """Current into vctrl in lock: the idle pump's, and the filter's with preset low and
    the comparator on c1 through the filter bench's run. vset is on in every state but off,
    so the cases with vset on count, the worse of vset at either far end of its span."""
    rout, off = filterdecks.dac_points(here)
    filter_leak = filterdecks.leak_run(here, True, dac, rout, off)
    return pump_idle - measure.worst(value for case, value in filter_leak.items() if case.startswith("on_")), rout


def comparator_rows(here, dac, rout):
    """Kick of one firing and the offset over the seeds, through the filter bench's runs."""
    kick = filterdecks.kick_run(here, dac, rout)
    if kick["errors"]:
        raise measure.MeasureError(f"the comparator decided wrong {kick['errors']} times in the kick run")
    offsets, _, _, vtsigma = filterdecks.offset_run(here, dac, OFFSET_SEEDS)
    return kick["net"], offsets, vtsigma


# ---------------------------------------------------------------- divider and detector
def divider_rows(here):
    folder = here["dir"] / "divider"
    program = divider.compile_sequencer(folder)
    body, stop = divider.source_deck("divider", program, here["vdd"], 16 * REFERENCE, MODULI)
    clock, fb, _ = divider.run_case("divider", folder, body, stop, MODULI, here["vdd"])
    errors = divider.modulus_errors(divider.period_counts(clock, fb, len(MODULI) - 1), MODULI[1:])
    if errors:
        raise measure.MeasureError(f"the divider miscounts {errors} periods at 4.0 GHz")
    release = divider.RESET_RELEASE + divider.MOD_EDGE / 2
    return divider.clock_to_fb(clock, fb), divider.start_cycles(clock, fb, release, MODULI[0])


# ---------------------------------------------------------------- noise
def noise_rows(here, band, frequency, holds, reset):
    """The four noise tables of the model at the lock band."""
    vdd, folder = here["vdd"], here["dir"]
    isf = ringnoise.impulse_sensitivity(band, frequency, vdd, folder, KICKS, SPACING)
    near, white = ringnoise.node_noise(band, vdd, isf["holds"], folder, OFFSETS)
    ring = [(offset, phasenoise.phase_noise(isf["response"], near[:, k], white, offset))
            for k, offset in enumerate(OFFSETS)]
    note("ring at {:.4f} GHz, {:.2f} mW, mean sensitivity {:.3f} rad/pC: ".format(
         isf["frequency"] / 1e9, isf["power"] * 1e3, np.mean(np.abs(isf["sensitivity"])) * 1e-12)
         + ", ".join(f"L({offset:g} Hz) = {value:.1f} dBc/Hz" for offset, value in ring))

    sweep, pump = blockdecks.pump_noise(here, LOCK_CODE, oscillator.MIDDLE)
    share = blockfit.reset_share(reset, REFERENCE)
    pump_psd = ringnoise.spectrum_at(sweep, pump["current"], OFFSETS) * share
    sweep, vtoi = blockdecks.vtoi_noise(band, holds, folder)
    vtoi_psd = ringnoise.spectrum_at(sweep, vtoi["voltage"], OFFSETS)
    return {"osc_noise": ring,
            "pump_noise": [(offset, float(value)) for offset, value in zip(OFFSETS, pump_psd)],
            "vtoi_noise": [(offset, float(value)) for offset, value in zip(OFFSETS, vtoi_psd)],
            "ref_noise": [(OFFSETS[0], REF_NOISE), (OFFSETS[-1], REF_NOISE)]}, ring


# ---------------------------------------------------------------- main
def main():
    here = spice.corner()
    folder = here["dir"]
    params.require_model()
    values, notes, times = {}, dict(ASSUMED), {}

    def timed(part, function, *arguments):
        start = spice.cpu_minutes()
        result = function(*arguments)
        times[part] = times.get(part, 0.0) + 60 * (spice.cpu_minutes() - start)
        return result

    # oscillator
    table = timed("bands", band_rows, folder)
    frequencies = {code: point.frequency for code, point in table.items()}
    bands, fine = timed("fine", fine_rows, table, folder)
    lock_band = blockfit.nearest(frequencies, 16 * REFERENCE)
    holds, start = timed("vtoi", oscillator.ring_bias, lock_band, folder)
    response = timed("vtoi", oscillator.vtoi_response, lock_band, holds, folder)
    corners = {name: bandwidth.corner_frequency(response["frequency"], response[name]) for name in ("pfine", "nfine")}
    pole = bandwidth.lowest(corners)[1]
    per_volt, per_degree = timed("drift", drift_slopes, lock_band, frequencies[lock_band], here, folder)
    values.update(band=sorted((code, point.frequency) for code, point in table.items()), fine=fine,
                  vtoi_pole_hz=pole, vctrl_mid_v=oscillator.MIDDLE, osc_start_s=start,
                  drift_supply_hz_per_v=per_volt, drift_temp_hz_per_c=per_degree,
                  divider_fmax_hz=FMAX_MARGIN * table[255].frequency)
    notes.update(band=f"measured at vctrl {oscillator.MIDDLE} V, every code the bench ran",
                 fine=f"measured at bands {', '.join(map(str, bands))}, each cut where it stops rising",
                 vtoi_pole_hz=f"measured at band {lock_band}, lower of pfine and nfine",
                 osc_start_s=f"measured at band {lock_band}, en to the first rise of tap_div",
                 drift_supply_hz_per_v=f"measured at band {lock_band}, {SUPPLY[0]} to {SUPPLY[1]} V",
                 drift_temp_hz_per_c=f"measured at band {lock_band}, {TEMPERATURE[0]:g} to {TEMPERATURE[1]:g} C")

    # pump, filter, vset and comparator
    pump, currents, pump_idle = timed("pump", pump_rows, here)
    dac = timed("vset", filterdecks.dac_transfer, here)
    leak, rout = timed("filter", leakage, here, dac, pump_idle)
    admittance = timed("filter", blockdecks.filter_admittance, here, FILTER_AC)
    r1, c1, c2 = blockfit.filter_elements(FILTER_AC[0], admittance[0], FILTER_AC[1], admittance[1])
    impedance = timed("filter", blockdecks.preset_impedance, here, oscillator.MIDDLE)
    preset_vctrl, preset_c1, _ = blockfit.preset_resistances(impedance)
    kick, offsets, vtsigma = timed("vcomp", comparator_rows, here, dac, rout)
    values.update(pump=pump, r1_ohm=r1, c1_f=c1, c2_f=c2, leak_a=leak,
                  preset_vctrl_ohm=preset_vctrl, preset_c1_ohm=preset_c1,
                  vset=[(code, float(volts)) for code, volts in enumerate(dac)],
                  vcomp_offset_v=measure.worst(offsets), vcomp_sigma_v=restore.sample_sigma(offsets),
                  vcomp_kick_c=kick)
    notes.update(pump="measured, vctrl to 25 mV from each rail; readings below zero within "
                      f"{PUMP_FLOOR * 1e9:g} nA (the rail's leakage) are set to zero",
                 leak_a=f"measured: idle pump at code {LOCK_CODE} and {oscillator.MIDDLE} V, and the filter bench's "
                        "leakage of filter and comparator with vset on at either end of its span, the worse",
                 r1_ohm=f"measured from the admittance at {FILTER_AC[0]:g} and {FILTER_AC[1]:g} Hz",
                 preset_vctrl_ohm="measured with vset ideal, the DAC's output resistance left out",
                 preset_c1_ohm="measured with vset ideal, the DAC's output resistance left out",
                 vcomp_offset_v=f"measured, the largest of {len(offsets)} seeds",
                 vcomp_sigma_v=f"measured over {len(offsets)} seeds, delvtrand {vtsigma * 1e3:g} mV / sqrt(nfin)",
                 vcomp_kick_c="measured, worst net charge of one firing")

    # divider and detector
    delay, start_count = timed("divider", divider_rows, here)
    _, reference, feedback, up, down = timed("pfd", pfd.bench_run, here, pfd.ZERO_CYCLES)
    reset, offset = pfd.zero_error(reference, feedback, up, down, pfd.ZERO_CYCLES)
    values.update(divider_delay_s=delay, divider_start_cycles=start_count, pfd_reset_s=reset, pfd_offset_s=-offset)
    notes.update(divider_delay_s="measured at 4.0 GHz, N = 16, sine-driven clock",
                 divider_start_cycles="measured, clock edges from rstb to the first count",
                 pfd_offset_s="measured, the up less dn width at zero error taken as a delay of fb")

    # noise
    ring = None
    if here["name"] == NOISE_AT:
        noise, ring = timed("noise", noise_rows, here, lock_band, frequencies[lock_band], holds, reset)
        values.update(noise)
        notes.update(osc_noise=f"measured at band {lock_band}: {KICKS} kicks and .noise at "
                               f"{ringnoise.PHASES} bias points",
                     pump_noise=f"measured at code {LOCK_CODE}, both sources on, times the reset pulse's share",
                     vtoi_noise="measured, nfine less pfine referred to vctrl, bias included")

    values.update(corner=here["name"], vdd_v=here["vdd"], temp_c=here["temp"], wire_f=here["cwire"],
                  fref_hz=REFERENCE)
    path = params.write(folder / "model_params.txt", values, notes,
                        f"model_params.txt   loop model parameters at {here['name']}",
                        ["Written by the model bench from its transistor runs at this corner.",
                         "Assumed, not simulated:", *(f"  {name}: {text}" for name, text in ASSUMED.items()),
                         "R1's noise is the model's own 4kTR at temp_c."])
    summary = params.check(path)
    note(f"{path} holds {summary['band_rows']:g} bands, {summary['fine_rows']:g} fine rows, "
         f"{summary['pump_codes']:g} pump codes")

    # block figures
    lock_vctrl = oscillator.MIDDLE
    vctrls, hertz = zip(*[(volts, hz) for band, volts, hz in fine if band == lock_band])
    span = np.interp([lock_vctrl - 0.025, lock_vctrl + 0.025], vctrls, hertz)
    spice.figure("band_4g0", lock_band)
    spice.figure("kvco_mhz_per_v", (span[1] - span[0]) / 0.05 / 1e6)
    spice.figure("vtoi_pole_mhz", pole / 1e6)
    spice.figure("osc_start_ps", start * 1e12)
    spice.figure("drift_mhz_per_mv", per_volt / 1e9)
    spice.figure("drift_mhz_per_c", per_degree / 1e6)
    _, up_lock, down_lock = currents[LOCK_CODE]
    spice.figure("icp_ua", 1e6 * 0.5 * (np.interp(lock_vctrl, currents[LOCK_CODE][0], up_lock)
                                        + np.interp(lock_vctrl, currents[LOCK_CODE][0], down_lock)))
    spice.figure("leak_na", leak * 1e9)
    spice.figure("r1_kohm", r1 / 1e3)
    spice.figure("c1_pf", c1 * 1e12)
    spice.figure("c2_pf", c2 * 1e12)
    spice.figure("preset_vctrl_kohm", preset_vctrl / 1e3)
    spice.figure("preset_c1_kohm", preset_c1 / 1e3)
    spice.figure("vcomp_sigma_mv", values["vcomp_sigma_v"] * 1e3)
    spice.figure("vcomp_kick_fc", kick * 1e15)
    spice.figure("divider_delay_ps", delay * 1e12)
    spice.figure("divider_start_cycles", start_count)
    spice.figure("pfd_reset_ps", reset * 1e12)
    spice.figure("pfd_offset_ps", -offset * 1e12)
    if ring:
        spice.figure("l1mhz_dbc_hz", dict(ring)[1e6])

    # the model's rows
    for part, seconds in times.items():
        spice.figure(f"time_{part}_s", seconds)
    figures, model_notes = params.run_case(path, "rows")
    wanted = ROWS + (NOISE_ROWS if values.get("osc_noise") else ())
    missing = [name for name in wanted if name not in figures]
    for name, value in figures.items():
        spice.figure(name, value)
    for text in model_notes:
        print(f"note: {text}", flush=True)
    if missing:
        raise params.ParamsError(f"the model printed no figure for {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, params.ParamsError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())

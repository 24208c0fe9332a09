// ----------------------------------------------------------------------------
// tracking.cpp   band tracking through supply drift
// ----------------------------------------------------------------------------
#include "cases/tracking.h"

#include <cmath>
#include <vector>

#include "cases/chip.h"
#include "cases/spread.h"
#include "error.h"
#include "measure/tracking.h"
#include "oscillator.h"

namespace {

constexpr long   settle        = 256;
constexpr double hold_s        = 20e-6;
constexpr double carry_drift   = 2.5;   // median band steps of drift
constexpr long   carry_periods = 10;
constexpr long   ramp_periods  = 3;

// a step up moves the filter a cycle ahead of the band, and the loop has
// settled from a step within about 2 us
constexpr long excursion_before = 4;
constexpr long excursion_after  = 512;

struct Trace {
    std::vector<double> phase;
    std::vector<int> bands;
    long losses = 0;
    bool was_locked = true;
};

void follow(Chip& chip, Trace& trace) {
    chip.simulator.on_reference = [&trace](const Sample& sample) {
        trace.phase.push_back(sample.phase);
        trace.bands.push_back(sample.band);
        if (trace.was_locked && !sample.locked) ++trace.losses;
        trace.was_locked = sample.locked;
    };
}

// phase (cycles) against a constant programmed ratio
TrackFigures figures_of(const Trace& trace, const std::vector<double>& phase, double ratio, double fref) {
    TrackFigures figures;
    const std::vector<double> ratios(phase.size() - 1, ratio);
    figures.rise_pct = measure::largest_rise_pct(phase, ratios);
    figures.fall_pct = measure::largest_fall_pct(phase, ratios);
    figures.excursion_s = measure::step_excursion(phase, ratios, trace.bands, excursion_before, excursion_after) /
                          (ratio * fref);
    figures.ripple_pct = measure::rise_away_pct(phase, ratios, trace.bands, excursion_before, excursion_after);
    figures.losses = trace.losses;
    figures.reversals = measure::band_reversals(trace.bands);
    for (size_t k = 1; k < trace.bands.size(); ++k)
        if (trace.bands[k] != trace.bands[k - 1]) ++figures.steps;
    return figures;
}

// calibrate at one end, then ramp to the other and hold, through the given drift input
TrackFigures ramp(const Parameters& parameters, double ratio, double from, double to, double ramp_s,
                  void (Oscillator::*set)(const Curve&)) {
    Settings settings = chip_settings(parameters, ratio);
    Chip chip(parameters, settings);
    (chip.simulator.oscillator().*set)(Curve({0.0}, {from}, Curve::Ends::hold));
    chip.calibrate(false, true);
    chip.simulator.run(settle);

    const double start = chip.simulator.now();
    (chip.simulator.oscillator().*set)(Curve({start, start + ramp_s}, {from, to}, Curve::Ends::hold));
    Trace trace;
    follow(chip, trace);
    chip.simulator.run(std::lround((ramp_s + hold_s) * parameters.fref));
    return figures_of(trace, trace.phase, ratio, parameters.fref);
}

}  // namespace

TrackFigures supply_ramp(const Parameters& parameters, double ratio, double from_v, double to_v, double ramp_s) {
    return ramp(parameters, ratio, from_v, to_v, ramp_s, &Oscillator::set_supply);
}

TrackFigures temperature_ramp(const Parameters& parameters, double ratio, double from_c, double to_c, double ramp_s) {
    return ramp(parameters, ratio, from_c, to_c, ramp_s, &Oscillator::set_temperature);
}

TrackFigures carry_crossing(const Parameters& parameters) {
    Oscillator oscillator(parameters);
    Settings wide = chip_settings(parameters, 16.0);

    // the band below the table's largest step in the output range
    int below = -1;
    for (int band = 0; band < 255; ++band) {
        double step = oscillator.band_frequency(band + 1) - oscillator.band_frequency(band);
        if (oscillator.band_frequency(band) >= 3.2e9 && oscillator.band_frequency(band + 1) <= 4.4e9 &&
            (below < 0 || step > oscillator.band_frequency(below + 1) - oscillator.band_frequency(below)))
            below = band;
    }
    if (below < 0) throw ModelError(parameters.file + ": no band step lies within 3.2 to 4.4 GHz");
    const double ratio = std::round(oscillator.band_frequency(below) / parameters.fref * 1e4) / 1e4;
    if (parameters.drift_supply == 0) throw ModelError(parameters.file + ": no supply drift to move the band with");

    // a supply move that slows the ring by carry_drift median steps, so the band must step up
    const double move = -carry_drift * wide.median_step / parameters.drift_supply;
    Settings settings = chip_settings(parameters, ratio);
    const long period = 2 * static_cast<long>(settings.half_period);
    Chip chip(parameters, settings);
    chip.calibrate(true, true);
    if (chip.logic.controls().band != below)
        throw ModelError("the carry case calibrated to band " + std::to_string(chip.logic.controls().band) + ", not " +
                         std::to_string(below));
    chip.simulator.run(settle);

    const double start = chip.simulator.now();
    const double ramp = static_cast<double>(ramp_periods * period) / parameters.fref;
    chip.simulator.oscillator().set_supply(
        Curve({start, start + ramp}, {parameters.vdd, parameters.vdd + move}, Curve::Ends::hold));
    Trace trace;
    follow(chip, trace);
    chip.simulator.run(carry_periods * period);

    // The spread lowers the programmed frequency along its triangle, so the
    // output is judged against the triangle fitted to the record.
    std::vector<double> residue = profile_removed(trace.phase, settings);
    std::vector<double> phase(residue.size());
    for (size_t k = 0; k < residue.size(); ++k) phase[k] = ratio * static_cast<double>(k) + residue[k];
    TrackFigures figures = figures_of(trace, phase, ratio, parameters.fref);
    if (trace.bands.back() <= below)
        throw ModelError("the carry case never stepped across band " + std::to_string(below) + " to " + std::to_string(below + 1));
    return figures;
}

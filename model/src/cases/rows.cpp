// ----------------------------------------------------------------------------
// rows.cpp   the model's rows of the specification
// ----------------------------------------------------------------------------
#include "cases/rows.h"

#include <cmath>
#include <ctime>
#include <ostream>
#include <string>
#include <vector>

#include "cases/figures.h"
#include "cases/jitter.h"
#include "cases/loop_response.h"
#include "cases/relock.h"
#include "cases/settings.h"
#include "cases/spread.h"
#include "cases/tracking.h"
#include "logic.h"
#include "measure/worst.h"

namespace {

const std::vector<double> relock_ratios = {12.8, 16.0, 17.6};
const std::vector<double> range_ratios  = {12.8, 16.0, 17.6};
const std::vector<double> spread_ratios = {16.0, 13.0};
constexpr double jitter_ratio = 16.0;
constexpr double supply_low   = 0.665;
constexpr double supply_high  = 0.735;
constexpr double supply_ramp_s = 100e-6;

// output frequency in MHz, to name a figure
std::string megahertz(double ratio, const Parameters& parameters) {
    return std::to_string(std::lround(ratio * parameters.fref / 1e6));
}

double cpu_seconds() {
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

}  // namespace

int rows_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    options.finish();

    // ---------------------------------------------------------------- relock
    double start = cpu_seconds();
    std::vector<double> relock;
    for (double ratio : relock_ratios) {
        Settings settings = chip_settings(parameters, ratio);
        std::vector<double> phases;
        for (int phase = 0; phase < wake_phases; ++phase) phases.push_back(relock_time(parameters, settings, phase));
        print_figure(figures, "relock_" + megahertz(ratio, parameters) + "_ns", measure::largest(phases) * 1e9);
        relock.insert(relock.end(), phases.begin(), phases.end());
    }
    print_figure(figures, "relock_ns", measure::largest(relock) * 1e9);
    print_figure(figures, "time_relock_s", cpu_seconds() - start);

    // ---------------------------------------------------------------- bandwidth and margin
    start = cpu_seconds();
    std::vector<double> bandwidths, margins;
    for (double ratio : range_ratios) {
        LoopResponse response(parameters, ratio);
        bandwidths.push_back(response.bandwidth());
        margins.push_back(response.phase_margin());
        print_figure(figures, "bw_" + megahertz(ratio, parameters) + "_mhz", bandwidths.back() / 1e6);
        print_figure(figures, "pm_" + megahertz(ratio, parameters) + "_deg", margins.back());
    }
    print_figure(figures, "bw_min_mhz", measure::smallest(bandwidths) / 1e6);
    print_figure(figures, "bw_max_mhz", measure::largest(bandwidths) / 1e6);
    print_figure(figures, "pm_min_deg", measure::smallest(margins));
    print_figure(figures, "time_loop_s", cpu_seconds() - start);

    // ---------------------------------------------------------------- spread
    start = cpu_seconds();
    std::vector<double> reductions, deviations, residues;
    for (double ratio : spread_ratios) {
        SpreadFigures spread = spread_figures(parameters, ratio);
        reductions.push_back(spread.reduction_db());
        deviations.push_back(spread.deviation_pct);
        residues.push_back(spread.residue);
        print_figure(figures, "peak_reduction_" + megahertz(ratio, parameters) + "_db", reductions.back());
        print_figure(figures, "deviation_" + megahertz(ratio, parameters) + "_pct", deviations.back());
    }
    print_figure(figures, "peak_reduction_db", measure::smallest(reductions));
    print_figure(figures, "deviation_pct", measure::farthest_from(deviations, 0.5));
    print_figure(figures, "time_spread_s", cpu_seconds() - start);

    // ---------------------------------------------------------------- jitter
    start = cpu_seconds();
    const int icp = static_cast<int>(std::lround(jitter_ratio / 2));
    if (parameters.has_noise()) {
        JitterTerms terms = jitter_terms(parameters, jitter_ratio, icp);
        print_jitter_terms(figures, terms);

        // the spread's own residue at 16.000 beside the random estimate
        double spread_total = std::sqrt(residues.front() * residues.front() + terms.total() * terms.total());
        print_figure(figures, "jitter_spread_ps", spread_total * 1e12);
        print_note(figures, "jitter is an estimate from the impulse sensitivity and .noise of the blocks, shaped by "
                            "the loop linearised at the model's lock point; the model's runs are noiseless, and no "
                            "figure here is random jitter read from them");
        print_note(figures, "jitter_spread_ps adds the deterministic residue of the spread run, profile removed, to "
                            "that estimate");
    } else {
        print_figure(figures, "jitter_kick_ps", kick_jitter(parameters, jitter_ratio, icp) * 1e12);
        print_note(figures, "no noise rows, so no jitter_ps or jitter_spread_ps: the jitter estimate needs "
                            "osc_noise, pump_noise, vtoi_noise and ref_noise");
    }
    print_figure(figures, "spread_residue_ps", measure::largest(residues) * 1e12);
    print_figure(figures, "time_jitter_s", cpu_seconds() - start);

    // ---------------------------------------------------------------- band tracking
    start = cpu_seconds();
    TrackFigures falling = supply_ramp(parameters, 16.0, supply_high, supply_low, supply_ramp_s);
    TrackFigures rising = supply_ramp(parameters, 16.0, supply_low, supply_high, supply_ramp_s);
    print_figure(figures, "track_rise_pct", measure::largest({falling.rise_pct, rising.rise_pct}));
    print_figure(figures, "track_fall_pct", measure::largest({falling.fall_pct, rising.fall_pct}));
    print_figure(figures, "track_excursion_ps", measure::largest({falling.excursion_s, rising.excursion_s}) * 1e12);
    print_figure(figures, "track_losses", static_cast<double>(falling.losses + rising.losses));
    print_figure(figures, "track_steps", static_cast<double>(falling.steps + rising.steps));
    TrackFigures carry = carry_crossing(parameters);
    print_figure(figures, "carry_rise_pct", carry.rise_pct);
    print_figure(figures, "carry_fall_pct", carry.fall_pct);
    print_figure(figures, "carry_excursion_ps", carry.excursion_s * 1e12);
    print_figure(figures, "carry_ripple_pct", carry.ripple_pct);
    print_figure(figures, "carry_losses", static_cast<double>(carry.losses));
    print_figure(figures, "carry_reversals", static_cast<double>(carry.reversals));
    print_figure(figures, "carry_band_steps", static_cast<double>(carry.steps));
    print_figure(figures, "time_tracking_s", cpu_seconds() - start);
    print_figure(figures, "logic_domain_errors", static_cast<double>(Logic::all_domain_errors()));
    return 0;
}

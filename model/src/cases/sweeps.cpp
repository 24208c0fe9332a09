// ----------------------------------------------------------------------------
// sweeps.cpp   calibration over the range and drift over the ranges
// ----------------------------------------------------------------------------
#include "cases/sweeps.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <string>

#include "cases/chip.h"
#include "cases/figures.h"
#include "cases/tracking.h"
#include "error.h"

namespace {

// the V-to-I's linear range
constexpr double window_low  = 0.20;
constexpr double window_high = 0.45;
constexpr double least_margin = 20e-3;

}  // namespace

int calibration_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    const double from = options.number("from_hz", 3.2e9);
    const double to = options.number("to_hz", 4.4e9);
    const double step = options.number("step_hz", 5e6);
    options.finish();
    if (!(from > 0 && to >= from && step > 0)) throw ModelError("calibration: need 0 < from_hz <= to_hz and step_hz > 0");

    long targets = 0, failed = 0, narrow = 0;
    double worst = window_high - window_low;
    for (double hz = from; hz <= to * (1 + 1e-12); hz += step, ++targets) {
        Settings settings = chip_settings(parameters, hz / parameters.fref);
        Chip chip(parameters, settings);
        try {
            chip.calibrate(true, false);
        } catch (const ModelError& error) {
            print_note(figures, "no lock at " + std::to_string(hz / 1e6) + " MHz: " + error.what());
            ++failed;
            continue;
        }

        // vctrl over one period of the profile
        double low = window_high, high = window_low;
        chip.simulator.on_reference = [&](const Sample& sample) {
            low = std::min(low, sample.vctrl);
            high = std::max(high, sample.vctrl);
        };
        chip.simulator.run(2 * static_cast<long>(settings.half_period));
        double margin = std::min(low - window_low, window_high - high);
        if (margin < least_margin) ++narrow;
        worst = std::min(worst, margin);
    }
    print_figure(figures, "calibration_targets", static_cast<double>(targets));
    print_figure(figures, "calibration_failures", static_cast<double>(failed));
    print_figure(figures, "calibration_narrow", static_cast<double>(narrow));
    print_figure(figures, "calibration_margin_mv", worst * 1e3);
    return 0;
}

int drift_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    const double ratio = options.number("ratio", 16.0);
    options.finish();
    struct Run {
        const char* name;
        bool supply;
        double from, to, span;
    };
    Settings settings = chip_settings(parameters, ratio);
    print_figure(figures, "window_upper_code", settings.upper_code);
    print_figure(figures, "window_lower_code", settings.lower_code);
    print_figure(figures, "step_up_start", settings.step_code);
    print_figure(figures, "step_down_start", settings.down_code);
    print_figure(figures, "step_up_bound", settings.up_bound);
    print_figure(figures, "step_down_bound", settings.down_bound);
    print_figure(figures, "step_carry_up_bound", settings.carry_up_bound);
    print_figure(figures, "step_carry_down_bound", settings.carry_down_bound);
    print_figure(figures, "step_carry_bit", settings.carry_bit);
    print_figure(figures, "step_up_guard", settings.up_guard);
    print_figure(figures, "step_down_guard", settings.down_guard);
    print_figure(figures, "step_pull_64ths", settings.pull);
    print_figure(figures, "step_preset_cycles", settings.preset_cycles);
    print_figure(figures, "step_halving_cycles", settings.halving_cycles);
    print_figure(figures, "step_lead_cycles", settings.lead_cycles);

    const Run runs[] = {{"supply_down", true, 0.735, 0.665, 100e-6}, {"supply_up", true, 0.665, 0.735, 100e-6},
                        {"temp_up", false, -40.0, 125.0, 1e-3}, {"temp_down", false, 125.0, -40.0, 1e-3}};
    for (const Run& run : runs) {
        TrackFigures result = run.supply ? supply_ramp(parameters, ratio, run.from, run.to, run.span)
                                         : temperature_ramp(parameters, ratio, run.from, run.to, run.span);
        const std::string name = run.name;
        print_figure(figures, name + "_rise_pct", result.rise_pct);
        print_figure(figures, name + "_fall_pct", result.fall_pct);
        print_figure(figures, name + "_excursion_ps", result.excursion_s * 1e12);
        print_figure(figures, name + "_losses", static_cast<double>(result.losses));
        print_figure(figures, name + "_steps", static_cast<double>(result.steps));
        print_figure(figures, name + "_reversals", static_cast<double>(result.reversals));
    }
    return 0;
}

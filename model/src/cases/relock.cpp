// ----------------------------------------------------------------------------
// relock.cpp   relock from standby
// ----------------------------------------------------------------------------
#include "cases/relock.h"

#include <cmath>
#include <vector>

#include "cases/chip.h"
#include "error.h"
#include "measure/settle.h"

namespace {

constexpr long   settle_in_lock = 512;
constexpr long   entry_limit    = 20000;
constexpr double standby_time   = 1.0;
constexpr long   after_wake     = 750;
constexpr long   more           = 250;
constexpr long   longest        = 3000;
constexpr size_t settled_count  = 100;
constexpr double tolerance      = 10e-12;
constexpr double flat           = 1e-12;   // mean of the last cycles against the cycles before them

double mean(const std::vector<double>& values, size_t from, size_t count) {
    double sum = 0;
    for (size_t k = from; k < from + count; ++k) sum += values[k];
    return sum / static_cast<double>(count);
}

}  // namespace

double relock_time(const Parameters& parameters, const Settings& settings, int phase) {
    const double output_hz = settings.ratio * parameters.fref;
    // The ring's first edge after wake at eight points across one oscillator period,
    // centred on the measured start latency.
    SimulatorOptions options;
    options.start_phase = (phase + 0.5) / wake_phases - 0.5;

    Chip chip(parameters, settings, options);
    chip.calibrate(false, false);
    chip.simulator.run(settle_in_lock);

    chip.set_control(false, false, true);
    chip.run_until([&chip] { return chip.logic.state() == Chip::standby; }, entry_limit, "standby");
    chip.simulator.skip(std::lround(standby_time * parameters.fref));

    // the wake request lands on the next reference edge
    const double request = chip.simulator.reference().edge(chip.simulator.next_cycle());
    chip.set_control(false, false, false);
    std::vector<double> times, errors;
    chip.simulator.on_reference = [&](const Sample& sample) {
        times.push_back(sample.time);
        errors.push_back(sample.phase / output_hz - sample.time);
    };
    // a slow loop runs on until its settled value stops moving
    chip.simulator.run(after_wake);
    for (long cycles = after_wake;; cycles += more) {
        const size_t last = errors.size() - settled_count, before = last - settled_count;
        if (std::fabs(mean(errors, last, settled_count) - mean(errors, before, settled_count)) < flat) break;
        if (cycles >= longest) throw ModelError("relock: the phase still moves " + std::to_string(longest) + " cycles after wake");
        chip.simulator.run(more);
    }
    return measure::settle_time(times, errors, request, tolerance, settled_count);
}

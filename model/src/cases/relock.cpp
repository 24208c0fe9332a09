// ----------------------------------------------------------------------------
// relock.cpp   relock from standby
// ----------------------------------------------------------------------------
#include "cases/relock.h"

#include <cmath>
#include <vector>

#include "cases/chip.h"
#include "measure/settle.h"

namespace {

constexpr long   settle_in_lock = 512;
constexpr long   entry_limit    = 20000;
constexpr double standby_time   = 1.0;
constexpr long   after_wake     = 750;
constexpr size_t settled_count  = 100;
constexpr double tolerance      = 10e-12;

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
    chip.simulator.run(after_wake);
    return measure::settle_time(times, errors, request, tolerance, settled_count);
}

// ----------------------------------------------------------------------------
// temperature.cpp   a temperature ramp with band tracking off and on
// ----------------------------------------------------------------------------
#include <cmath>
#include <string>
#include <vector>

#include "bench.h"
#include "cases/settings.h"
#include "measure/lock.h"
#include "measure/slip.h"
#include "measure/worst.h"
#include "watch.h"

namespace {

// the V-to-I's linear range
constexpr double window_low  = 0.20;
constexpr double window_high = 0.45;

// A chip calibrated at one temperature, then taken to another over a ramp and
// held there. The ring drifts by the parameter file's figure per degree.
class RampRun {
public:
    RampRun(const Bench& bench, Options& options)
        : parameters(bench.parameters), ratio(options.number("ratio", 16)), spread(options.whole("spread", 1) != 0),
          from_c(options.number("from_c", 25)), to_c(options.number("to_c", 125)),
          ramp_s(options.number("ramp_us", 1000) * 1e-6), hold_s(options.number("hold_us", 100) * 1e-6),
          run(parameters, chip_settings(parameters, ratio), bench.options()) {
        options.finish();
    }

    bool go(bool tracking, Outcome& outcome) {
        Chip& chip = run.chip;
        Oscillator& oscillator = chip.simulator.oscillator();
        oscillator.set_temperature(Curve({0.0}, {from_c}, Curve::Ends::hold));
        if (!run.start(spread, tracking, lock_limit) || !chip.logic.controls().locked) {
            outcome.fail("no lock at " + std::to_string(from_c) + " C, sequencer state " +
                         std::to_string(chip.logic.state()));
            return false;
        }
        run.watch.run(settle_in_lock);

        from = run.watch.cycles.size();
        first_cycle = chip.simulator.next_cycle();
        const double start = chip.simulator.now();
        oscillator.set_temperature(Curve({start, start + ramp_s}, {from_c, to_c}, Curve::Ends::hold));
        chip.simulator.on_fb = [this](double time) { fb.push_back(time); };
        run.watch.run(std::lround((ramp_s + hold_s) * parameters.fref));
        chip.simulator.on_fb = nullptr;
        return true;
    }

    // the reference edge that ends watched cycle from + k
    double edge(std::size_t k) const { return run.chip.simulator.reference().edge(first_cycle + static_cast<long>(k)); }

    const Cycle& cycle(std::size_t k) const { return run.watch.cycles[from + k]; }
    std::size_t cycles() const { return run.watch.cycles.size() - from; }

    // the band a search picks for the ring as it is at a given time
    int band_at(double time) {
        Oscillator& oscillator = run.chip.simulator.oscillator();
        return oscillator.nearest_band(ratio * parameters.fref / (1 + oscillator.drift(time)));
    }

    const Parameters& parameters;
    const double ratio;
    const bool   spread;
    const double from_c, to_c, ramp_s, hold_s;
    Run run;
    std::size_t from = 0;
    long first_cycle = 0;
    std::vector<double> fb;
};

}  // namespace

// With tracking off the drift outruns the fine range, so fb slips. The lock
// detector must see it within a window, and the search that follows must land
// on the band that the hotter ring needs.
Outcome temperature_loss_case(const Bench& bench, Options& options) {
    RampRun record(bench, options);
    Outcome outcome;
    if (!record.go(false, outcome)) return outcome;

    // fb is judged up to the first search, which resets the divider
    std::size_t searched = record.cycles();
    for (std::size_t k = 0; k < record.cycles(); ++k)
        if (record.cycle(k).state == Chip::search) {
            searched = k;
            break;
        }
    std::vector<double> ref, fb;
    for (std::size_t k = 0; k < searched; ++k) ref.push_back(record.edge(k));
    for (double time : record.fb)
        if (time < record.edge(searched)) fb.push_back(time);
    const long slip = measure::first_slip(ref, fb, lock_window);

    std::vector<bool> locked;
    for (std::size_t k = 0; k < record.cycles(); ++k) locked.push_back(record.cycle(k).locked);
    const measure::LockFlags flags = measure::lock_flags(locked);
    if (slip < 0 || flags.first_fall < 0) {
        outcome.fail(slip < 0 ? "fb never slipped a whole cycle" : "lock was never lost");
        outcome.show("slip_cycle", static_cast<double>(slip));
        outcome.show("loss_cycle", static_cast<double>(flags.first_fall));
        return outcome;
    }

    // The last search's band against the nearest for the ring as it was when that
    // search ended. One band either way is allowed, because the ring drifts about
    // 0.4 of a step over a search and the final compare resolves 1 count in 1024.
    std::size_t last_search = 0;
    for (std::size_t k = 0; k < record.cycles(); ++k)
        if (record.cycle(k).state == Chip::search) last_search = k;
    const int band = record.run.chip.logic.controls().band;
    const double end = record.edge(record.cycles() - 1);

    outcome.within("loss_after_slip_cycles", static_cast<double>(flags.first_fall - slip), 0, lock_window);
    outcome.equal("loss_bit", (record.run.chip.logic.read(Logic::status) & Logic::loss_seen) != 0, 1);
    outcome.equal("relocked", flags.last, 1);
    outcome.within("band_error", band - record.band_at(record.edge(last_search + 1)), -1, 1);
    outcome.show("slip_us", static_cast<double>(slip) / bench.parameters.fref * 1e6);
    outcome.show("losses", static_cast<double>(flags.falls));
    outcome.show("start_band", record.cycle(0).band);
    outcome.show("band", band);
    outcome.show("band_at_end_temperature", record.band_at(end));
    outcome.show("vctrl_end_v", record.cycle(record.cycles() - 1).vctrl);
    return outcome;
}

// With tracking on the band follows the drift, and vctrl stays in the V-to-I's range.
Outcome temperature_track_case(const Bench& bench, Options& options) {
    RampRun record(bench, options);
    Outcome outcome;
    if (!record.go(true, outcome)) return outcome;

    std::vector<bool> locked;
    std::vector<double> vctrl;
    long steps = 0;
    for (std::size_t k = 0; k < record.cycles(); ++k) {
        locked.push_back(record.cycle(k).locked);
        vctrl.push_back(record.cycle(k).vctrl);
        if (k > 0 && record.cycle(k).band != record.cycle(k - 1).band) ++steps;
    }
    const measure::LockFlags flags = measure::lock_flags(locked);
    const double end = record.edge(record.cycles() - 1);

    outcome.equal("losses", static_cast<double>(flags.falls), 0);
    outcome.at_least("vctrl_low_v", measure::smallest(vctrl), window_low);
    outcome.at_most("vctrl_high_v", measure::largest(vctrl), window_high);
    outcome.equal("locked_at_end", flags.last, 1);
    outcome.show("steps", static_cast<double>(steps));
    outcome.show("start_band", record.cycle(0).band);
    outcome.show("band", record.run.chip.logic.controls().band);
    outcome.show("band_at_end_temperature", record.band_at(end));
    return outcome;
}

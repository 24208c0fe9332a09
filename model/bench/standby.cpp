// ----------------------------------------------------------------------------
// standby.cpp   standby entry, a hold with the ring stopped, and wake
// ----------------------------------------------------------------------------
#include <cmath>
#include <string>

#include "bench.h"
#include "cases/settings.h"
#include "measure/gate.h"
#include "watch.h"

namespace {

constexpr long entry_limit  = 20000;
constexpr long relock_limit = 20000;
constexpr long after        = 1024;

}  // namespace

Outcome standby_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const double hold = options.number("hold_us", 10) * 1e-6;
    options.finish();

    const Parameters& p = bench.parameters;
    Run run(p, chip_settings(p, ratio), bench.options());
    Outcome outcome;
    if (!run.lock(outcome, false)) return outcome;
    run.watch.run(settle_in_lock);
    Chip& chip = run.chip;
    const int band = chip.logic.controls().band;
    const size_t entry = run.watch.cycles.size();

    chip.set_control(false, false, true);
    if (!run.watch.run_until([&chip] { return chip.logic.state() == Chip::standby; }, entry_limit)) {
        outcome.fail("standby not reached, sequencer state " + std::to_string(chip.logic.state()));
        return outcome;
    }
    const Controls& parked = chip.logic.controls();
    const int left_on = parked.dco_en + parked.divider_rstb + parked.pump_en + parked.buffer_en + parked.dcc_en +
                        !parked.preset;
    chip.simulator.skip(std::lround(hold * p.fref));

    // wake, counted from the write
    chip.set_control(false, false, false);
    const size_t wake = run.watch.cycles.size();
    const bool relocked = run.watch.run_until([&chip] { return chip.logic.controls().locked; }, relock_limit);
    const size_t relock = run.watch.cycles.size();
    run.watch.run(after);

    long searching = 0, gate_delay = -1;
    for (size_t k = wake; k < run.watch.cycles.size(); ++k) {
        if (run.watch.cycles[k].state == Chip::search) ++searching;
        if (gate_delay < 0 && run.watch.cycles[k].buffer_en) gate_delay = static_cast<long>(k - wake);
    }
    const double limit = ratio + chip.settings.largest_step / p.fref;
    const measure::GateFigures gate = measure::gate_figures(run.watch.gate(entry), limit);
    outcome.equal("left_on_in_standby", left_on, 0);
    outcome.equal("relocked", relocked, 1);
    outcome.equal("search_cycles", static_cast<double>(searching), 0);
    outcome.equal("band_change", chip.logic.controls().band - band, 0);
    outcome.within("gate_delay_cycles", static_cast<double>(gate_delay), 0, 2);
    outcome.equal("over_frequency", static_cast<double>(gate.over_frequency), 0);
    outcome.equal("runts", static_cast<double>(gate.runts), 0);
    outcome.show("relock_us", static_cast<double>(relock - wake) / p.fref * 1e6);
    return outcome;
}

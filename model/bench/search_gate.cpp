// ----------------------------------------------------------------------------
// search_gate.cpp   no trial band reaches clk_out
// ----------------------------------------------------------------------------
#include "bench.h"
#include "cases/settings.h"
#include "measure/gate.h"
#include "watch.h"

// A cold start, then a recalibration asked for while locked, with the spread on.
Outcome search_gate_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 12.8);
    options.finish();

    const Parameters& p = bench.parameters;
    Run run(p, chip_settings(p, ratio), bench.options());
    Outcome outcome;
    Chip& chip = run.chip;
    if (run.lock(outcome, true)) {
        run.watch.run(settle_in_lock);
        uint32_t control = Logic::enable | Logic::spread_en | Logic::recalibrate;
        if (chip.settings.fractional) control |= Logic::fractional;
        chip.logic.write(Logic::control, control);
        run.watch.run_until([&chip] { return chip.logic.state() == Chip::search; }, settle_in_lock);
        if (run.lock(outcome, true)) run.watch.run(settle_in_lock);
    }

    // ring cycles in a reference cycle one band step above the programmed frequency
    const double limit = ratio + chip.settings.largest_step / p.fref;
    const measure::GateFigures gate = measure::gate_figures(run.watch.gate(), limit);
    long trials = 0;
    for (const Cycle& cycle : run.watch.cycles)
        if (cycle.state == Chip::search && cycle.ring_cycles > limit) ++trials;
    outcome.equal("open_in_search", static_cast<double>(gate.open_in_search), 0);
    outcome.equal("over_frequency", static_cast<double>(gate.over_frequency), 0);
    outcome.equal("runts", static_cast<double>(gate.runts), 0);
    outcome.show("fast_trial_cycles", static_cast<double>(trials));
    return outcome;
}

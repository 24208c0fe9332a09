// ----------------------------------------------------------------------------
// loss.cpp   loss of lock after missing reference edges, and recalibration
// ----------------------------------------------------------------------------
#include "bench.h"
#include "cases/settings.h"
#include "measure/gate.h"
#include "measure/lock.h"
#include "watch.h"

namespace {

constexpr long relock_limit = 80000;

}  // namespace

Outcome loss_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const long missing = options.whole("missing_edges", 2);
    options.finish();

    const Parameters& p = bench.parameters;
    Run run(p, chip_settings(p, ratio), bench.options());
    Outcome outcome;
    if (!run.lock(outcome, false)) return outcome;
    run.watch.run(settle_in_lock);

    // The reference drops edges, so fb gains that many cycles on it at once and
    // the loss falls at a known cycle. A drift past the fine range is the
    // temperature cases' own.
    Chip& chip = run.chip;
    chip.simulator.reference().phase_step(chip.simulator.next_cycle() + 1, static_cast<double>(missing) / p.fref);
    const size_t from = run.watch.cycles.size();
    const bool relocked = run.watch.run_until([&chip] {
        return (chip.logic.read(Logic::status) & Logic::loss_seen) && chip.logic.controls().locked;
    }, relock_limit);

    const measure::LockFlags flags = measure::lock_flags(run.watch.locked(from));
    const double limit = ratio + chip.settings.largest_step / p.fref;
    const measure::GateFigures gate = measure::gate_figures(run.watch.gate(from), limit);
    outcome.equal("loss_bit", (chip.logic.read(Logic::status) & Logic::loss_seen) != 0, 1);
    outcome.within("loss_cycles", static_cast<double>(flags.first_fall), 0, lock_window);
    outcome.equal("relocked", relocked, 1);
    outcome.equal("band", chip.logic.controls().band, chip.simulator.oscillator().nearest_band(ratio * p.fref));
    outcome.equal("open_in_search", static_cast<double>(gate.open_in_search), 0);
    outcome.show("relock_us", static_cast<double>(run.watch.cycles.size() - from) / p.fref * 1e6);
    return outcome;
}

// ----------------------------------------------------------------------------
// divider_drops.cpp   a divider that drops edges above a fitted fmax
// ----------------------------------------------------------------------------
#include "bench.h"
#include "cases/settings.h"
#include "error.h"
#include "oscillator.h"
#include "watch.h"

namespace {

// four searches, each with its sweep, and room to spare
constexpr long start_limit = 120000;
constexpr long after       = 2048;
constexpr int  first_trial = 128;

}  // namespace

Outcome divider_drops_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    options.finish();

    // fmax between the right band's upper neighbour and the search's first trial,
    // so that every trial above the target reads half its count
    Parameters p = bench.parameters;
    Oscillator oscillator(p);
    const int right = oscillator.nearest_band(ratio * p.fref);
    if (right + 1 >= first_trial)
        throw ModelError("divider_drops: the target's band lies at or above the first trial band");
    p.divider_fmax = 0.5 * (oscillator.band_frequency(right + 1) + oscillator.band_frequency(first_trial));

    SimulatorOptions simulator = bench.options();
    simulator.divider_drops = true;
    Run run(p, chip_settings(p, ratio), simulator);
    run.start(false, false, start_limit);
    run.watch.run(after);

    long wrong = 0, searching = 0;
    for (const Cycle& cycle : run.watch.cycles) {
        if (cycle.pump_en && cycle.band != right) ++wrong;
        if (cycle.state == Chip::search) ++searching;
    }
    Outcome outcome;
    outcome.equal("wrong_band_closed_cycles", static_cast<double>(wrong), 0);
    outcome.show("state", run.chip.logic.state());
    outcome.show("band", run.chip.logic.controls().band);
    outcome.show("search_cycles", static_cast<double>(searching));
    outcome.show("fmax_ghz", p.divider_fmax / 1e9);
    return outcome;
}

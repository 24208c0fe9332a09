// ----------------------------------------------------------------------------
// tracking.cpp   band tracking through a supply ramp and across a carry
// ----------------------------------------------------------------------------
#include "bench.h"
#include "cases/tracking.h"

namespace {

// bound on the output's rise at a band step (row track_rise)
constexpr double largest_rise_pct = 0.1;

}  // namespace

Outcome supply_ramp_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const double from = options.number("from_v", 0.735);
    const double to = options.number("to_v", 0.665);
    const double ramp = options.number("ramp_us", 100) * 1e-6;
    options.finish();

    TrackFigures figures = supply_ramp(bench.parameters, ratio, from, to, ramp);
    Outcome outcome;
    outcome.at_most("rise_pct", figures.rise_pct, largest_rise_pct);
    outcome.equal("losses", static_cast<double>(figures.losses), 0);
    outcome.equal("reversals", static_cast<double>(figures.reversals), 0);
    outcome.show("steps", static_cast<double>(figures.steps));
    return outcome;
}

// Ten profile periods with the spread on and the band walked across the table's
// largest step: no band change may undo the one before.
Outcome carry_case(const Bench& bench, Options& options) {
    options.finish();
    TrackFigures figures = carry_crossing(bench.parameters);
    Outcome outcome;
    outcome.equal("reversals", static_cast<double>(figures.reversals), 0);
    outcome.equal("losses", static_cast<double>(figures.losses), 0);
    outcome.show("steps", static_cast<double>(figures.steps));
    outcome.show("rise_pct", figures.rise_pct);
    return outcome;
}

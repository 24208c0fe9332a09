// ----------------------------------------------------------------------------
// calibration.cpp   cold start and calibration at one target
// ----------------------------------------------------------------------------
#include <algorithm>
#include <vector>

#include "bench.h"
#include "cases/settings.h"
#include "measure/lock.h"
#include "measure/worst.h"
#include "oscillator.h"
#include "vset.h"
#include "watch.h"

namespace {

constexpr long settle = 256;

}  // namespace

Outcome calibration_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const bool spread = options.whole("spread", 1) != 0;
    options.finish();

    const Parameters& p = bench.parameters;
    Run run(p, chip_settings(p, ratio), bench.options());
    Outcome outcome;
    if (!run.lock(outcome, spread)) return outcome;
    const double lock_us = static_cast<double>(run.watch.cycles.size()) / p.fref * 1e6;

    // vctrl over one period of the profile
    const Settings& settings = run.chip.settings;
    run.watch.run(settle);
    const size_t from = run.watch.cycles.size();
    run.watch.run(2 * static_cast<long>(settings.half_period));
    std::vector<double> vctrl;
    for (size_t k = from; k < run.watch.cycles.size(); ++k) vctrl.push_back(run.watch.cycles[k].vctrl);
    VsetDac dac(p.vset);
    const double margin = std::min(measure::smallest(vctrl) - dac.volts(settings.lower_code),
                                   dac.volts(settings.upper_code) - measure::largest(vctrl));

    outcome.equal("band", run.chip.logic.controls().band, Oscillator(p).nearest_band(ratio * p.fref));
    outcome.at_least("vctrl_margin_mv", margin * 1e3, 0);
    outcome.equal("losses", static_cast<double>(measure::lock_flags(run.watch.locked(from)).falls), 0);
    outcome.show("lock_us", lock_us);
    outcome.show("coincident_edges", static_cast<double>(run.chip.simulator.edge_order().draws()));
    return outcome;
}

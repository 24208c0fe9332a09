// ----------------------------------------------------------------------------
// hold.cpp   a long hold in lock with the modulator running
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdint>

#include "bench.h"
#include "cases/settings.h"
#include "measure/lock.h"
#include "watch.h"

Outcome hold_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const bool spread = options.whole("spread", 1) != 0;
    const double hold_s = options.number("hold_us", 400) * 1e-6;
    options.finish();

    const Parameters& p = bench.parameters;
    Run run(p, chip_settings(p, ratio), bench.options());
    Outcome outcome;
    if (!run.lock(outcome, spread)) return outcome;
    run.watch.run(settle_in_lock);

    // the count as read less the cycles since the hold began, as a 16-bit difference
    Chip& chip = run.chip;
    const size_t from = run.watch.cycles.size();
    const std::uint32_t first = chip.logic.fb_count();
    long lowest = 0, highest = 0;
    const long cycles = std::lround(hold_s * p.fref);
    for (long k = 1; k <= cycles; ++k) {
        run.watch.run(1);
        const auto difference = static_cast<std::int16_t>(chip.logic.fb_count() - first - static_cast<std::uint32_t>(k));
        lowest = std::min<long>(lowest, difference);
        highest = std::max<long>(highest, difference);
    }

    const measure::LockFlags flags = measure::lock_flags(run.watch.locked(from));
    outcome.equal("losses", static_cast<double>(flags.falls), 0);
    outcome.equal("loss_bit", (chip.logic.read(Logic::status) & Logic::loss_seen) != 0, 0);
    outcome.equal("locked_at_end", flags.last, 1);
    outcome.show("count_values", static_cast<double>(highest - lowest + 1));
    outcome.show("windows", static_cast<double>(cycles / lock_window));
    return outcome;
}

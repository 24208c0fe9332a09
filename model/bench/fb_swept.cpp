// ----------------------------------------------------------------------------
// fb_swept.cpp   fb swept around ref in lock, the ratio word rewritten
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>

#include "measure/lock.h"
#include "measure/ratio.h"
#include "straight.h"

namespace {

constexpr long lock_limit = 20000;

}  // namespace

Outcome fb_swept_case(const Bench& bench, Options& options) {
    const long windows = options.whole("windows", 10000);
    const double sweep = options.number("sweep_ps", 320) * 1e-12;
    const long sweep_cycles = options.whole("sweep_cycles", 6400);
    const double low = options.number("ratio_low", 15.99);
    const double high = options.number("ratio_high", 16.01);
    const long switch_cycles = options.whole("switch_cycles", 5000);
    options.finish();

    // fb at fref, its edge moved by a triangle of +-sweep about ref
    const double period = static_cast<double>(sweep_cycles) / bench.parameters.fref;
    auto offset = [sweep, period](double time) {
        double place = time / period;
        return sweep * (4 * std::fabs(place - std::floor(place + 0.5)) - 1);
    };
    Straight straight(bench, 1.0, offset);
    straight.enable(low, true);

    Outcome outcome;
    if (!straight.run_until([&straight] { return straight.logic.controls().locked; }, lock_limit)) {
        outcome.fail("no lock in " + std::to_string(lock_limit) + " cycles");
        return outcome;
    }
    const size_t from = straight.locked.size();
    for (long done = 0, turn = 0; done < windows * lock_window; done += switch_cycles, ++turn) {
        straight.write_ratio(turn % 2 ? low : high);
        straight.run(std::min(switch_cycles, windows * lock_window - done));
    }

    const std::vector<bool> after(straight.locked.begin() + static_cast<long>(from), straight.locked.end());
    const long error = measure::count_error(straight.counted, straight.read, count_latency, count_bits);
    outcome.equal("false_losses", static_cast<double>(measure::lock_flags(after).falls), 0);
    outcome.equal("loss_bit", (straight.logic.read(Logic::status) & Logic::loss_seen) != 0, 0);
    outcome.at_most("count_error", static_cast<double>(std::labs(error)), 1);
    outcome.equal("moduli_outside",
                  static_cast<double>(measure::moduli_outside(straight.moduli, straight.lowest(), straight.highest())), 0);
    outcome.show("windows", static_cast<double>(after.size() / lock_window));
    outcome.show("coincident_edges", static_cast<double>(straight.drive.order().draws()));
    return outcome;
}

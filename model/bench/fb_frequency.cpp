// ----------------------------------------------------------------------------
// fb_frequency.cpp   fb at a fixed multiple of fref, straight into the logic
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>

#include "measure/lock.h"
#include "measure/ratio.h"
#include "straight.h"

Outcome fb_frequency_case(const Bench& bench, Options& options) {
    const double fb_ratio = options.number("fb_ratio", 1);
    const long cycles = options.whole("cycles", 20000);
    options.finish();

    Straight straight(bench, fb_ratio);
    straight.enable(16.0, false);
    straight.run(cycles);

    Outcome outcome;
    const long error = measure::count_error(straight.counted, straight.read, count_latency, count_bits);
    outcome.at_most("count_error", static_cast<double>(std::labs(error)), 1);
    outcome.equal("locks", static_cast<double>(measure::lock_flags(straight.locked).rises), 0);
    outcome.equal("moduli_outside",
                  static_cast<double>(measure::moduli_outside(straight.moduli, straight.lowest(), straight.highest())), 0);
    outcome.show("fb_edges", static_cast<double>(straight.drive.fb_passed()));
    return outcome;
}

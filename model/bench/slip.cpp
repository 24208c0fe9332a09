// ----------------------------------------------------------------------------
// slip.cpp   a loop slipping one cycle in a given number
// ----------------------------------------------------------------------------
#include "measure/lock.h"
#include "straight.h"

Outcome slip_case(const Bench& bench, Options& options) {
    const double every = options.number("slip_every", 400);
    const long cycles = options.whole("cycles", 40000);
    options.finish();

    // the fb phase falls behind ref steadily, one whole cycle in every `every`
    Straight straight(bench, 1.0 - 1.0 / every);
    straight.enable(16.0, false);
    straight.run(cycles);

    Outcome outcome;
    outcome.equal("locks", static_cast<double>(measure::lock_flags(straight.locked).rises), 0);
    outcome.show("windows", static_cast<double>(cycles) / lock_window);
    return outcome;
}

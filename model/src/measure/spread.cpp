// ----------------------------------------------------------------------------
// spread.cpp   deviation of a down-spread clock
// ----------------------------------------------------------------------------
#include "measure/spread.h"

#include <algorithm>

#include "error.h"
#include "measure/check.h"

namespace measure {

double spread_deviation_pct(const std::vector<double>& phase, double period, size_t window) {
    if (window < 1) throw ModelError("spread: the window must hold one sample or more");
    finite(phase, "spread phase", 2 * window + 1);
    if (!(period > 0)) throw ModelError("spread: the sample period must be positive");
    double highest = 0.0, lowest = 0.0;
    for (size_t k = 0; k + window < phase.size(); ++k) {
        double hz = (phase[k + window] - phase[k]) / (static_cast<double>(window) * period);
        if (!(hz > 0)) throw ModelError("spread: the phase does not advance");
        highest = k == 0 ? hz : std::max(highest, hz);
        lowest = k == 0 ? hz : std::min(lowest, hz);
    }
    return 100.0 * (highest - lowest) / highest;
}

}  // namespace measure

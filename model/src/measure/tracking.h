// ----------------------------------------------------------------------------
// tracking.h   frequency rise and chatter of band tracking
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

// Largest rise, in percent, of the output over its programmed frequency in any
// reference cycle, 0 where it never rises above: phase (cycles) at successive
// reference edges, ratio over each cycle.
double largest_rise_pct(const std::vector<double>& phase, const std::vector<double>& ratio);

// band changes that undo the change before them
long band_reversals(const std::vector<int>& bands);

}  // namespace measure

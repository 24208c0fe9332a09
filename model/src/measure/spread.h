// ----------------------------------------------------------------------------
// spread.h   deviation of a down-spread clock
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace measure {

// (fmax - fmin) / fmax in percent, from the mean frequency over each window of
// window samples of the phase (cycles), sampled every period seconds
double spread_deviation_pct(const std::vector<double>& phase, double period, std::size_t window);

}  // namespace measure

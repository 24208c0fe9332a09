// ----------------------------------------------------------------------------
// settle.h   settling time of a phase error
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace measure {

// Time from start until the error stays within tolerance of its settled value, the
// mean of its last settled samples.
double settle_time(const std::vector<double>& times, const std::vector<double>& errors, double start,
                   double tolerance, std::size_t settled);

}  // namespace measure

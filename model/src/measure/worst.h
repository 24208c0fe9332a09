// ----------------------------------------------------------------------------
// worst.h   worst case over a set of figures
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

double largest(const std::vector<double>& values);
double smallest(const std::vector<double>& values);
double farthest_from(const std::vector<double>& values, double centre);

}  // namespace measure

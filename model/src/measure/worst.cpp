// ----------------------------------------------------------------------------
// worst.cpp   worst case over a set of figures
// ----------------------------------------------------------------------------
#include "measure/worst.h"

#include <cmath>

#include "measure/check.h"

namespace measure {

double largest(const std::vector<double>& values) {
    finite(values, "figures");
    double worst = values.front();
    for (double value : values)
        if (value > worst) worst = value;
    return worst;
}

double smallest(const std::vector<double>& values) {
    finite(values, "figures");
    double worst = values.front();
    for (double value : values)
        if (value < worst) worst = value;
    return worst;
}

double farthest_from(const std::vector<double>& values, double centre) {
    finite(values, "figures");
    double worst = values.front();
    for (double value : values)
        if (std::fabs(value - centre) > std::fabs(worst - centre)) worst = value;
    return worst;
}

}  // namespace measure

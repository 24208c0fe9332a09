// ----------------------------------------------------------------------------
// settle.cpp   settling time of a phase error
// ----------------------------------------------------------------------------
#include "measure/settle.h"

#include <cmath>

#include "error.h"
#include "measure/check.h"

namespace measure {

double settle_time(const std::vector<double>& times, const std::vector<double>& errors, double start,
                   double tolerance, size_t settled) {
    rising(times, "settling times", settled + 1);
    finite(errors, "phase errors");
    paired(times, errors, "settling");
    if (!(tolerance > 0) || settled < 1 || !std::isfinite(start) || start > times.front())
        throw ModelError("settling: the tolerance and count must be positive and the start no later than the first sample");

    double final_value = 0.0;
    for (size_t k = times.size() - settled; k < times.size(); ++k) final_value += errors[k];
    final_value /= static_cast<double>(settled);
    for (size_t k = times.size() - settled; k < times.size(); ++k)
        if (std::fabs(errors[k] - final_value) > tolerance) throw ModelError("settling: the run ends before the error settles");

    // last sample outside, then where the error comes inside on the way to the next one
    size_t inside = 0;
    for (size_t k = 0; k < times.size(); ++k)
        if (std::fabs(errors[k] - final_value) > tolerance) inside = k + 1;
    if (inside == 0) return times.front() - start;

    double before = std::fabs(errors[inside - 1] - final_value), after = std::fabs(errors[inside] - final_value);
    double share = (before - tolerance) / (before - after);
    return times[inside - 1] + share * (times[inside] - times[inside - 1]) - start;
}

}  // namespace measure

// ----------------------------------------------------------------------------
// check.cpp   input checks shared by the measurements
// ----------------------------------------------------------------------------
#include "measure/check.h"

#include <cmath>

#include "error.h"

namespace measure {

void finite(const std::vector<double>& values, const std::string& name, size_t least) {
    if (values.size() < least)
        throw ModelError(name + ": " + std::to_string(values.size()) + " values, need " + std::to_string(least) + " or more");
    for (double value : values)
        if (!std::isfinite(value)) throw ModelError(name + ": holds a value that is not a number");
}

void rising(const std::vector<double>& values, const std::string& name, size_t least) {
    finite(values, name, least);
    for (size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) throw ModelError(name + ": does not rise");
}

void paired(const std::vector<double>& first, const std::vector<double>& second, const std::string& what) {
    if (first.size() != second.size()) throw ModelError(what + ": the two sequences differ in length");
}

void uniform(const std::vector<double>& times, const std::string& name) {
    rising(times, name, 2);
    double step = (times.back() - times.front()) / static_cast<double>(times.size() - 1);
    for (size_t k = 1; k < times.size(); ++k)
        if (std::fabs(times[k] - times[k - 1] - step) > 1e-6 * step) throw ModelError(name + ": not evenly spaced");
}

}  // namespace measure

// ----------------------------------------------------------------------------
// curve.cpp   piecewise-linear curve over a rising axis
// ----------------------------------------------------------------------------
#include "curve.h"

#include <algorithm>
#include <cmath>

#include "error.h"

Curve::Curve(std::vector<double> x, std::vector<double> y, Ends)
    : x_(std::move(x)), y_(std::move(y)) {
    if (x_.empty() || x_.size() != y_.size()) throw ModelError("a curve needs one y for each x, and one point or more");
    for (size_t k = 0; k < x_.size(); ++k) {
        if (!std::isfinite(x_[k]) || !std::isfinite(y_[k])) throw ModelError("a curve holds a value that is not finite");
        if (k > 0 && x_[k] <= x_[k - 1]) throw ModelError("a curve's axis must rise");
    }
}

size_t Curve::segment(double x) const {
    auto above = std::upper_bound(x_.begin(), x_.end(), x);
    size_t index = above == x_.begin() ? 0 : static_cast<size_t>(above - x_.begin()) - 1;
    return std::min(index, x_.size() - 2);
}

double Curve::at(double x) const {
    if (x_.size() == 1 || x <= x_.front()) return y_.front();
    if (x >= x_.back()) return y_.back();
    size_t k = segment(x);
    return y_[k] + (x - x_[k]) * (y_[k + 1] - y_[k]) / (x_[k + 1] - x_[k]);
}

double Curve::slope(double x) const {
    if (x_.size() == 1 || x < x_.front() || x > x_.back()) return 0.0;
    size_t k = segment(x);
    return (y_[k + 1] - y_[k]) / (x_[k + 1] - x_[k]);
}

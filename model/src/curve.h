// ----------------------------------------------------------------------------
// curve.h   piecewise-linear curve over a rising axis
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

// Beyond its first and last points a curve holds their values.
class Curve {
public:
    enum class Ends { hold };

    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y, Ends ends);

    double at(double x) const;
    double slope(double x) const;
    bool empty() const { return x_.empty(); }
    double first() const { return x_.front(); }
    double last() const { return x_.back(); }

private:
    std::size_t segment(double x) const;

    std::vector<double> x_;
    std::vector<double> y_;
};

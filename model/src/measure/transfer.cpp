// ----------------------------------------------------------------------------
// transfer.cpp   closed-loop transfer, bandwidth and phase margin
// ----------------------------------------------------------------------------
#include "measure/transfer.h"

#include <cmath>

#include "error.h"
#include "measure/check.h"

namespace measure {

namespace {

// last point of a log grid where above() holds, then bisection in log f to 0.2 %
double falling_edge(const std::function<double(double)>& level, double low, double high, int points, const char* what) {
    if (!(low > 0 && high > low) || points < 2) throw ModelError(std::string(what) + ": need 0 < low < high and two points or more");
    std::vector<double> grid(static_cast<size_t>(points)), values(grid.size());
    for (size_t k = 0; k < grid.size(); ++k) {
        grid[k] = low * std::pow(high / low, static_cast<double>(k) / (points - 1));
        values[k] = level(grid[k]);
        if (!std::isfinite(values[k])) throw ModelError(std::string(what) + ": the transfer is not a number");
    }
    if (!(values.front() > 0) || !(values.back() < 0))
        throw ModelError(std::string(what) + ": the transfer does not cross its level between the ends");
    size_t last = 0;
    for (size_t k = 0; k < grid.size(); ++k)
        if (values[k] > 0) last = k;
    double left = grid[last], right = grid[last + 1], at_left = values[last], at_right = values[last + 1];
    while (right / left > 1.002) {
        double middle = std::sqrt(left * right);
        double value = level(middle);
        if (!std::isfinite(value)) throw ModelError(std::string(what) + ": the transfer is not a number");
        if (value > 0) {
            left = middle;
            at_left = value;
        } else {
            right = middle;
            at_right = value;
        }
    }
    double share = at_left / (at_left - at_right);
    return left * std::pow(right / left, share);
}

}  // namespace

std::complex<double> lock_in(const std::vector<double>& times, const std::vector<double>& values, double hz) {
    uniform(times, "lock-in times");
    finite(values, "lock-in values");
    paired(times, values, "lock-in");
    if (!(hz > 0)) throw ModelError("lock-in: the frequency must be positive");
    const double step = (times.back() - times.front()) / static_cast<double>(times.size() - 1);
    const double periods = hz * step * static_cast<double>(times.size());
    if (periods < 1 - 1e-6 || std::fabs(periods - std::round(periods)) > 1e-6 * periods)
        throw ModelError("lock-in: the record does not hold a whole number of periods");
    std::complex<double> sum = 0.0;
    for (size_t k = 0; k < times.size(); ++k) sum += values[k] * std::exp(std::complex<double>(0, -2 * M_PI * hz * times[k]));
    return 2.0 * sum / static_cast<double>(times.size());
}

double bandwidth(const Transfer& closed_loop, double low, double high, int points) {
    return falling_edge([&](double hz) { return std::abs(closed_loop(hz)) - 1 / std::sqrt(2.0); }, low, high, points,
                        "bandwidth");
}

// |G| = |H| / |1 - H| = 1 where Re H = 1/2
Margin phase_margin(const Transfer& closed_loop, double low, double high, int points) {
    double crossover = falling_edge([&](double hz) { return closed_loop(hz).real() - 0.5; }, low, high, points,
                                    "phase margin");
    std::complex<double> h = closed_loop(crossover);
    std::complex<double> open_loop = h / (1.0 - h);
    return {crossover, 180.0 + std::arg(open_loop) * 180.0 / M_PI};
}

}  // namespace measure

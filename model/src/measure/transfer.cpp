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

// least squares of a cos + b sin + c at hz, so that a record need not hold whole periods
std::complex<double> lock_in(const std::vector<double>& times, const std::vector<double>& values, double hz) {
    rising(times, "lock-in times", 4);
    finite(values, "lock-in values");
    paired(times, values, "lock-in");
    if (!(hz > 0)) throw ModelError("lock-in: the frequency must be positive");
    if (hz * (times.back() - times.front()) < 1.0) throw ModelError("lock-in: the record holds less than one period");

    double m[3][4] = {};
    for (size_t k = 0; k < times.size(); ++k) {
        double angle = 2 * M_PI * hz * (times[k] - times.front());
        double row[3] = {std::cos(angle), std::sin(angle), 1.0};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j) m[i][j] += row[i] * row[j];
            m[i][3] += row[i] * values[k];
        }
    }
    for (int col = 0; col < 3; ++col) {
        int pivot = col;
        for (int row = col + 1; row < 3; ++row)
            if (std::fabs(m[row][col]) > std::fabs(m[pivot][col])) pivot = row;
        std::swap(m[col], m[pivot]);
        if (std::fabs(m[col][col]) < 1e-12 * static_cast<double>(times.size())) throw ModelError("lock-in: the record does not fix the tone");
        for (int row = 0; row < 3; ++row) {
            if (row == col) continue;
            double factor = m[row][col] / m[col][col];
            for (int j = col; j < 4; ++j) m[row][j] -= factor * m[col][j];
        }
    }
    double a = m[0][3] / m[0][0], b = m[1][3] / m[1][1];
    std::complex<double> phasor(a, -b);
    return phasor * std::exp(std::complex<double>(0, -2 * M_PI * hz * times.front()));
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

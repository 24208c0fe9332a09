// ----------------------------------------------------------------------------
// tracking.cpp   frequency rise and chatter of band tracking
// ----------------------------------------------------------------------------
#include "measure/tracking.h"

#include <algorithm>
#include <cmath>

#include "error.h"
#include "measure/check.h"

namespace measure {

namespace {

// output frequency over each reference cycle against the programmed one, less 1
std::vector<double> deviations(const std::vector<double>& phase, const std::vector<double>& ratio, const char* what) {
    finite(phase, std::string(what) + " phase", 2);
    finite(ratio, "programmed ratio", 1);
    if (ratio.size() + 1 != phase.size())
        throw ModelError(std::string(what) + ": one ratio is needed for each reference cycle");
    std::vector<double> values(ratio.size());
    for (size_t k = 0; k < ratio.size(); ++k) {
        if (!(ratio[k] > 0)) throw ModelError(std::string(what) + ": a programmed ratio must be positive");
        values[k] = (phase[k + 1] - phase[k]) / ratio[k] - 1.0;
    }
    return values;
}

// reference edges at which the band differs from the edge before
std::vector<long> band_changes(const std::vector<int>& bands, size_t edges, long before, long after, const char* what) {
    if (bands.size() != edges) throw ModelError(std::string(what) + ": one band is needed for each reference edge");
    if (before < 0 || after < 1) throw ModelError(std::string(what) + ": the span around a change must be positive");
    std::vector<long> changes;
    for (size_t k = 1; k < bands.size(); ++k)
        if (bands[k] != bands[k - 1]) changes.push_back(static_cast<long>(k));
    return changes;
}

}  // namespace

double largest_rise_pct(const std::vector<double>& phase, const std::vector<double>& ratio) {
    double worst = 0.0;
    for (double value : deviations(phase, ratio, "rise")) worst = std::max(worst, 100.0 * value);
    return worst;
}

double largest_fall_pct(const std::vector<double>& phase, const std::vector<double>& ratio) {
    double worst = 0.0;
    for (double value : deviations(phase, ratio, "fall")) worst = std::max(worst, -100.0 * value);
    return worst;
}

double step_excursion(const std::vector<double>& phase, const std::vector<double>& ratio,
                      const std::vector<int>& bands, long before, long after) {
    deviations(phase, ratio, "excursion");
    const long count = static_cast<long>(phase.size());
    double worst = 0.0;
    for (long change : band_changes(bands, phase.size(), before, after, "excursion")) {
        const long start = std::max(0L, change - before), end = std::min(count - 1, change + after);
        double programmed = 0.0;
        for (long k = start; k < end; ++k) {
            programmed += ratio[static_cast<size_t>(k)];
            double error = phase[static_cast<size_t>(k + 1)] - phase[static_cast<size_t>(start)] - programmed;
            worst = std::max(worst, std::fabs(error));
        }
    }
    return worst;
}

double rise_away_pct(const std::vector<double>& phase, const std::vector<double>& ratio,
                     const std::vector<int>& bands, long before, long after) {
    const std::vector<double> values = deviations(phase, ratio, "ripple");
    std::vector<bool> near(values.size(), false);
    const long count = static_cast<long>(values.size());
    for (long change : band_changes(bands, phase.size(), before, after, "ripple"))
        for (long k = std::max(0L, change - before); k < std::min(count, change + after); ++k)
            near[static_cast<size_t>(k)] = true;
    double worst = 0.0;
    for (size_t k = 0; k < values.size(); ++k)
        if (!near[k]) worst = std::max(worst, 100.0 * values[k]);
    return worst;
}

long band_reversals(const std::vector<int>& bands) {
    if (bands.empty()) throw ModelError("chatter: no bands");
    long reversals = 0;
    int last_direction = 0;
    for (size_t k = 1; k < bands.size(); ++k) {
        if (bands[k] < 0 || bands[k] > 255) throw ModelError("chatter: a band outside 0 to 255");
        int change = bands[k] - bands[k - 1];
        if (change == 0) continue;
        int direction = change > 0 ? 1 : -1;
        if (last_direction != 0 && direction != last_direction) ++reversals;
        last_direction = direction;
    }
    if (bands.front() < 0 || bands.front() > 255) throw ModelError("chatter: a band outside 0 to 255");
    return reversals;
}

}  // namespace measure

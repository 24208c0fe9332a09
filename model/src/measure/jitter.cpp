// ----------------------------------------------------------------------------
// jitter.cpp   rms jitter of a phase-noise spectrum
// ----------------------------------------------------------------------------
#include "measure/jitter.h"

#include <cmath>

#include "error.h"
#include "measure/check.h"

namespace measure {

double phase_psd(double dbc_hz) {
    if (!std::isfinite(dbc_hz)) throw ModelError("phase noise: a level that is not a number");
    return 2.0 * std::pow(10.0, dbc_hz / 10.0);
}

double rms_jitter(const std::vector<double>& offsets, const std::vector<double>& psd, double hz, double low, double high) {
    rising(offsets, "noise offsets", 2);
    finite(psd, "noise density", 2);
    paired(offsets, psd, "noise spectrum");
    if (!(hz > 0 && low > 0 && high > low)) throw ModelError("jitter: need a positive carrier and 0 < low < high");
    if (offsets.front() > low * (1 + 1e-9) || offsets.back() < high * (1 - 1e-9))
        throw ModelError("jitter: the spectrum does not cover the band");
    for (double value : psd)
        if (!(value > 0)) throw ModelError("jitter: a noise density must be positive");

    // each segment a power law, integrated exactly over its part of the band
    double variance = 0.0;
    for (size_t k = 0; k + 1 < offsets.size(); ++k) {
        double a = std::max(offsets[k], low), b = std::min(offsets[k + 1], high);
        if (b <= a) continue;
        double slope = std::log(psd[k + 1] / psd[k]) / std::log(offsets[k + 1] / offsets[k]);
        double level = psd[k] * std::pow(a / offsets[k], slope);
        if (std::fabs(slope + 1) < 1e-9)
            variance += level * a * std::log(b / a);
        else
            variance += level * a / (slope + 1) * (std::pow(b / a, slope + 1) - 1);
    }
    return std::sqrt(variance) / (2 * M_PI * hz);
}

}  // namespace measure

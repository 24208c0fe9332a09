// ----------------------------------------------------------------------------
// jitter.h   rms jitter of a phase-noise spectrum
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

// one-sided phase PSD in rad^2/Hz from single-sideband dBc/Hz
double phase_psd(double dbc_hz);

// Rms time jitter of a carrier at hz from its one-sided phase PSD (rad^2/Hz) over
// offsets from low to high, log-log between the points given.
double rms_jitter(const std::vector<double>& offsets, const std::vector<double>& psd, double hz, double low = 1e4,
                  double high = 1e8);

}  // namespace measure

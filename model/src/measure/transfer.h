// ----------------------------------------------------------------------------
// transfer.h   closed-loop transfer, bandwidth and phase margin
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <functional>
#include <vector>

namespace measure {

using Transfer = std::function<std::complex<double>(double hz)>;

// phasor P of a tone at hz, with values = Re(P exp(j 2 pi hz t)) + offset, over one period or more
std::complex<double> lock_in(const std::vector<double>& times, const std::vector<double>& values, double hz);

// -3 dB frequency of a closed loop, past any peaking
double bandwidth(const Transfer& closed_loop, double low, double high, int points);

struct Margin {
    double crossover;   // |G| = 1
    double degrees;     // 180 + arg G there
};

// from the open loop G = H / (1 - H) of the closed loop H
Margin phase_margin(const Transfer& closed_loop, double low, double high, int points);

}  // namespace measure

// ----------------------------------------------------------------------------
// loop_response.h   closed-loop transfer from the model's own response
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <map>

#include "parameters.h"

// H(f) of the loop on its fixed codes at a ratio, by lock-in on a phase-modulated
// reference, each frequency a run of its own. The pump code is round(N/2) unless given.
class LoopResponse {
public:
    LoopResponse(const Parameters& parameters, double ratio, int icp = -1);

    std::complex<double> closed_loop(double hz);
    double bandwidth();
    double crossover() const { return crossover_; }
    double phase_margin();

private:
    Parameters parameters_;
    double ratio_;
    int icp_;
    double crossover_ = 0;
    std::map<double, std::complex<double>> measured_;
};

// ----------------------------------------------------------------------------
// loop_response.cpp   closed-loop transfer from the model's own response
// ----------------------------------------------------------------------------
#include "cases/loop_response.h"

#include <algorithm>
#include <cmath>
#include <vector>

#include "cases/fixed_loop.h"
#include "measure/transfer.h"

namespace {

// Large enough to stand well above the MASH's residue in the lock-in, small
// against the detector's range.
constexpr double amplitude  = 10e-12;
constexpr long   least_settle = 500;
constexpr long   least_record = 1000;
constexpr double lowest     = 0.5e6;
constexpr double highest    = 40e6;
constexpr int    grid       = 8;

}  // namespace

LoopResponse::LoopResponse(const Parameters& parameters, double ratio, int icp)
    : parameters_(parameters), ratio_(ratio), icp_(icp) {}

std::complex<double> LoopResponse::closed_loop(double hz) {
    auto found = measured_.find(hz);
    if (found != measured_.end()) return found->second;

    const double output_hz = ratio_ * parameters_.fref;
    Controls codes = closed_loop_codes(parameters_, ratio_);
    if (icp_ >= 0) codes.icp = icp_;
    double vctrl = lock_vctrl(parameters_, codes.band, output_hz);
    FixedLoop loop(parameters_, ratio_, codes, {vctrl, vctrl, vctrl}, parameters_.pfd_offset);
    loop.simulator.reference().modulate(hz, amplitude);

    const long period = static_cast<long>(std::ceil(parameters_.fref / hz));
    const long settle = std::max(least_settle, 3 * period), record = std::max(least_record, 4 * period);
    loop.simulator.run(settle);

    // the output's lag behind a clean clock, at each moved reference edge, and the move
    std::vector<double> times, output, input;
    loop.simulator.on_reference = [&](const Sample& sample) {
        double ideal = loop.simulator.reference().ideal(sample.cycle);
        times.push_back(ideal);
        output.push_back(sample.time - sample.phase / output_hz);
        input.push_back(sample.time - ideal);
    };
    loop.simulator.run(record);
    std::complex<double> transfer = measure::lock_in(times, output, hz) / measure::lock_in(times, input, hz);
    measured_[hz] = transfer;
    return transfer;
}

double LoopResponse::bandwidth() {
    return measure::bandwidth([this](double hz) { return closed_loop(hz); }, lowest, highest, grid);
}

double LoopResponse::phase_margin() {
    measure::Margin margin = measure::phase_margin([this](double hz) { return closed_loop(hz); }, lowest, highest, grid);
    crossover_ = margin.crossover;
    return margin.degrees;
}

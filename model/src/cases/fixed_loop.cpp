// ----------------------------------------------------------------------------
// fixed_loop.cpp   the loop on fixed codes, started near lock
// ----------------------------------------------------------------------------
#include "cases/fixed_loop.h"

#include <cmath>

#include "error.h"
#include "oscillator.h"

Controls closed_loop_codes(const Parameters& parameters, double ratio) {
    Oscillator oscillator(parameters);
    Controls codes;
    codes.bias_en = codes.dco_en = codes.divider_rstb = codes.pump_en = codes.vset_en = true;
    codes.band = oscillator.nearest_band(ratio * parameters.fref);
    codes.icp = static_cast<int>(std::lround(ratio / 2));
    return codes;
}

double lock_vctrl(const Parameters& parameters, int band, double hz) {
    return Oscillator(parameters).fine_for(band, hz);
}

namespace {

double first_reference(const Parameters& parameters, const Controls& codes, int modulus, const Filter::State& start,
                       double lag) {
    double hz = Oscillator(parameters).frequency(codes.band, start.fine);
    double first_fb = (parameters.divider_start_cycles + modulus) / hz + parameters.divider_delay;
    if (lag >= first_fb) throw ModelError("the start lag reaches back before the ring starts");
    return first_fb - lag;
}

}  // namespace

FixedLoop::FixedLoop(const Parameters& parameters, double ratio, const Controls& codes, const Filter::State& start,
                     double lag, SimulatorOptions options)
    : controls(codes, ratio),
      simulator(parameters, controls,
                Reference(parameters.fref, first_reference(parameters, codes, controls.controls().mod, start, lag)),
                options) {
    simulator.start_running(start);
}

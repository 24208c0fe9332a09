// ----------------------------------------------------------------------------
// reference.cpp   reference edges with steps and modulation
// ----------------------------------------------------------------------------
#include "reference.h"

#include <cmath>

#include "error.h"

Reference::Reference(double hz, double first_edge) : period_(1.0 / hz), first_(first_edge) {
    if (!(hz > 0) || !std::isfinite(first_edge)) throw ModelError("the reference needs a positive frequency");
}

void Reference::phase_step(long cycle, double seconds) {
    phase_cycle_ = cycle;
    phase_step_ = seconds;
}

void Reference::frequency_step(long cycle, double hz) {
    if (!(1.0 / period_ + hz > 0)) throw ModelError("a frequency step leaves the reference at no frequency");
    frequency_cycle_ = cycle;
    stepped_period_ = 1.0 / (1.0 / period_ + hz);
}

// sinusoidal phase modulation, amplitude in seconds of edge displacement
void Reference::modulate(double hz, double seconds) {
    modulation_hz_ = hz;
    modulation_ = seconds;
}

double Reference::edge(long cycle) const {
    double time = ideal(cycle);
    if (frequency_cycle_ >= 0 && cycle > frequency_cycle_)
        time = ideal(frequency_cycle_) + static_cast<double>(cycle - frequency_cycle_) * stepped_period_;
    if (phase_cycle_ >= 0 && cycle >= phase_cycle_) time += phase_step_;
    if (modulation_ != 0.0) time += modulation_ * std::sin(2 * M_PI * modulation_hz_ * ideal(cycle));
    return time;
}

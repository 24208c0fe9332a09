// ----------------------------------------------------------------------------
// divider.cpp   TSPC divider counting oscillator cycles
// ----------------------------------------------------------------------------
#include "divider.h"

#include <cmath>

#include "error.h"

Divider::Divider(double delay, int start_cycles, double fmax, bool drops_above_fmax)
    : delay_(delay), start_cycles_(start_cycles), fmax_(fmax), drops_(drops_above_fmax) {
    if (delay < 0 || start_cycles < 0 || !(fmax > 0)) throw ModelError("the divider needs a delay, start and fmax of its own");
}

void Divider::reset() {
    counting_ = false;
}

// The first count starts divider_start_cycles oscillator edges after the release;
// counted is the cycle count of the oscillator at the release.
void Divider::release(double counted, int modulus) {
    if (modulus < 1) throw ModelError("divider modulus " + std::to_string(modulus) + " below 1");
    counting_ = true;
    target_ = std::ceil(counted) + start_cycles_ + modulus;
}

// the modulus that the chain holds at an fb edge sets the count that has just begun
void Divider::load(int modulus) {
    if (modulus < 1) throw ModelError("divider modulus " + std::to_string(modulus) + " below 1");
    target_ += modulus;
}

// A failing chain above fmax is taken to count every second edge, so it reads slow.
double Divider::rate(double hz) const {
    return drops_ && hz > fmax_ ? 0.5 * hz : hz;
}

// ----------------------------------------------------------------------------
// detector.cpp   tri-state phase-frequency detector
// ----------------------------------------------------------------------------
#include "detector.h"

#include "error.h"

Detector::Detector(double reset_pulse, double offset) : reset_pulse_(reset_pulse), offset_(offset) {
    if (reset_pulse < 0) throw ModelError("the detector's reset pulse must not be negative");
}

void Detector::enable(bool on) {
    enabled_ = on;
    if (!on) reset();
}

void Detector::ref_edge(double time) {
    if (!enabled_) return;
    up_ = true;
    arm(time);
}

void Detector::fb_edge(double time) {
    if (!enabled_) return;
    down_ = true;
    arm(time);
}

// both outputs high start the reset, which clears them a pulse later
void Detector::arm(double time) {
    if (up_ && down_ && reset_at_ == std::numeric_limits<double>::infinity()) reset_at_ = time + reset_pulse_;
}

void Detector::reset() {
    up_ = down_ = false;
    reset_at_ = std::numeric_limits<double>::infinity();
}

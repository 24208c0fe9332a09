// ----------------------------------------------------------------------------
// detector.h   tri-state phase-frequency detector
// ----------------------------------------------------------------------------
#pragma once

#include <limits>

class Detector {
public:
    Detector(double reset_pulse, double offset);

    void enable(bool on);
    void ref_edge(double time);
    void fb_edge(double time);
    void reset();

    bool up() const { return up_; }
    bool down() const { return down_; }
    bool enabled() const { return enabled_; }
    double reset_time() const { return reset_at_; }

    // The offset is taken as a delay of one input: ref when positive, fb when negative.
    double ref_delay() const { return offset_ > 0 ? offset_ : 0.0; }
    double fb_delay() const { return offset_ < 0 ? -offset_ : 0.0; }

private:
    void arm(double time);

    double reset_pulse_, offset_;
    bool enabled_ = false;
    bool up_ = false;
    bool down_ = false;
    double reset_at_ = std::numeric_limits<double>::infinity();
};

// ----------------------------------------------------------------------------
// divider.h   TSPC divider counting oscillator cycles
// ----------------------------------------------------------------------------
#pragma once

class Divider {
public:
    Divider(double delay, int start_cycles, double fmax, bool drops_above_fmax);

    void reset();
    void release(double counted, int modulus);
    void load(int modulus);

    bool counting() const { return counting_; }
    double target() const { return target_; }
    double delay() const { return delay_; }
    double rate(double hz) const;

private:
    double delay_;
    int start_cycles_;
    double fmax_;
    bool drops_;
    bool counting_ = false;
    double target_ = 0;
};

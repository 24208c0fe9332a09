// ----------------------------------------------------------------------------
// linear_loop.cpp   the loop linearised at its lock point
// ----------------------------------------------------------------------------
#include "linear_loop.h"

#include <cmath>

#include "error.h"

LinearLoop::LinearLoop(double icp, double kvco, double r1, double c1, double c2, double pole, double ratio)
    : icp_(icp), kvco_(kvco), r1_(r1), c1_(c1), c2_(c2), pole_(pole), ratio_(ratio) {
    if (!(icp > 0 && kvco > 0 && r1 > 0 && c1 > 0 && c2 > 0 && pole > 0 && ratio > 0))
        throw ModelError("the linear loop needs positive Icp, Kvco, filter, pole and ratio");
}

// C2 across R1 in series with C1
LinearLoop::Complex LinearLoop::impedance(double hz) const {
    Complex s(0, 2 * M_PI * hz);
    Complex branch = r1_ + 1.0 / (s * c1_);
    return 1.0 / (s * c2_ + 1.0 / branch);
}

LinearLoop::Complex LinearLoop::r1_transfer(double hz) const {
    Complex s(0, 2 * M_PI * hz);
    return (1.0 / (s * c2_)) / (r1_ + 1.0 / (s * c1_) + 1.0 / (s * c2_));
}

LinearLoop::Complex LinearLoop::vtoi(double hz) const {
    return 1.0 / Complex(1.0, hz / pole_);
}

LinearLoop::Complex LinearLoop::oscillator(double hz) const {
    Complex s(0, 2 * M_PI * hz);
    return 2 * M_PI * kvco_ * vtoi(hz) / s;
}

// Icp / 2 pi per radian at the detector, Z, the oscillator, 1 / N
LinearLoop::Complex LinearLoop::open_loop(double hz) const {
    return icp_ / (2 * M_PI) * impedance(hz) * oscillator(hz) / ratio_;
}

LinearLoop::Complex LinearLoop::closed_loop(double hz) const {
    Complex g = open_loop(hz);
    return g / (1.0 + g);
}

LinearLoop::Complex LinearLoop::error(double hz) const {
    return 1.0 / (1.0 + open_loop(hz));
}

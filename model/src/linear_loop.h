// ----------------------------------------------------------------------------
// linear_loop.h   the loop linearised at its lock point
// ----------------------------------------------------------------------------
#pragma once

#include <complex>

class LinearLoop {
public:
    // icp in A, kvco in Hz/V, pole in Hz
    LinearLoop(double icp, double kvco, double r1, double c1, double c2, double pole, double ratio);

    using Complex = std::complex<double>;

    Complex impedance(double hz) const;    // pump current to vctrl
    Complex r1_transfer(double hz) const;  // a voltage in series with R1 to vctrl
    Complex vtoi(double hz) const;         // the V-to-I's pole
    Complex oscillator(double hz) const;   // vctrl to output phase in rad, 2 pi Kvco P / s
    Complex open_loop(double hz) const;
    Complex closed_loop(double hz) const;  // reference to output, G / (1 + G)
    Complex error(double hz) const;        // 1 / (1 + G)

private:
    double icp_, kvco_, r1_, c1_, c2_, pole_, ratio_;
};

// ----------------------------------------------------------------------------
// pump.h   charge pump currents over code and vctrl
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <vector>

#include "curve.h"
#include "parameters.h"

class Pump {
public:
    Pump(const std::vector<PumpRow>& rows, double vdd, double headroom_up, double headroom_down);
    explicit Pump(const Parameters& parameters);

    double up(int code, double vctrl) const;
    double down(int code, double vctrl) const;
    double current(int code, double vctrl, bool up_on, bool down_on) const;
    std::vector<int> codes() const;

private:
    // One output of one code: its rows, held past them, then falling to zero
    // between the knee and its rail.
    struct Output {
        Curve  rows;
        double knee;
        double rail;

        double at(double vctrl) const;
    };

    double between_codes(int code, double vctrl, bool up_side) const;

    std::map<int, Output> up_, down_;
};

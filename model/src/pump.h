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
    explicit Pump(const std::vector<PumpRow>& rows);

    double up(int code, double vctrl) const;
    double down(int code, double vctrl) const;
    double current(int code, double vctrl, bool up_on, bool down_on) const;
    std::vector<int> codes() const;

private:
    double between_codes(int code, double vctrl, bool up_side) const;

    std::map<int, Curve> up_, down_;
};

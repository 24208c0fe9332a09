// ----------------------------------------------------------------------------
// vset.h   preset and threshold DAC
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "curve.h"
#include "parameters.h"

class VsetDac {
public:
    explicit VsetDac(const std::vector<VsetRow>& rows);

    double volts(int code) const { return curve_.at(code); }
    int nearest_code(double volts) const;

private:
    Curve curve_;
};

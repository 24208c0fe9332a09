// ----------------------------------------------------------------------------
// vset.cpp   preset and threshold DAC
// ----------------------------------------------------------------------------
#include "vset.h"

#include <cmath>

namespace {

Curve table(const std::vector<VsetRow>& rows) {
    std::vector<double> codes, volts;
    for (const VsetRow& row : rows) {
        codes.push_back(row.code);
        volts.push_back(row.volts);
    }
    return Curve(codes, volts, Curve::Ends::hold);
}

}  // namespace

VsetDac::VsetDac(const std::vector<VsetRow>& rows) : curve_(table(rows)) {}

int VsetDac::nearest_code(double target) const {
    int best = 0;
    for (int code = 1; code < 256; ++code)
        if (std::fabs(volts(code) - target) < std::fabs(volts(best) - target)) best = code;
    return best;
}

// ----------------------------------------------------------------------------
// pump.cpp   charge pump currents over code and vctrl
// ----------------------------------------------------------------------------
#include "pump.h"

#include <iterator>

#include "error.h"

Pump::Pump(const std::vector<PumpRow>& rows) {
    std::map<int, std::vector<double>> vctrl, up, down;
    for (const PumpRow& row : rows) {
        vctrl[row.code].push_back(row.vctrl);
        up[row.code].push_back(row.up);
        down[row.code].push_back(row.down);
    }
    if (vctrl.empty()) throw ModelError("the pump has no rows");
    for (const auto& [code, axis] : vctrl) {
        up_.emplace(code, Curve(axis, up[code], Curve::Ends::hold));
        down_.emplace(code, Curve(axis, down[code], Curve::Ends::hold));
    }
}

// linear in vctrl within a code, linear in code between listed codes, the nearest beyond
double Pump::between_codes(int code, double vctrl, bool up_side) const {
    const std::map<int, Curve>& side = up_side ? up_ : down_;
    auto above = side.lower_bound(code);
    if (above == side.end()) return std::prev(side.end())->second.at(vctrl);
    if (above->first == code || above == side.begin()) return above->second.at(vctrl);
    auto below = std::prev(above);
    double share = double(code - below->first) / double(above->first - below->first);
    return (1 - share) * below->second.at(vctrl) + share * above->second.at(vctrl);
}

double Pump::up(int code, double vctrl) const {
    return between_codes(code, vctrl, true);
}

double Pump::down(int code, double vctrl) const {
    return between_codes(code, vctrl, false);
}

double Pump::current(int code, double vctrl, bool up_on, bool down_on) const {
    return (up_on ? up(code, vctrl) : 0.0) - (down_on ? down(code, vctrl) : 0.0);
}

std::vector<int> Pump::codes() const {
    std::vector<int> listed;
    for (const auto& entry : up_) listed.push_back(entry.first);
    return listed;
}

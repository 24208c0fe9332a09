// ----------------------------------------------------------------------------
// pump.cpp   charge pump currents over code and vctrl
// ----------------------------------------------------------------------------
#include "pump.h"

#include <algorithm>
#include <iterator>

#include "error.h"

// Between the knee and the rail the output stack is in triode, and its current
// follows the square law I = I_knee x (2 - x), x = (rail - vctrl) / (rail - knee),
// which joins the held current with zero slope at the knee and reaches zero at
// the rail.
double Pump::Output::at(double vctrl) const {
    const double held = rows.at(vctrl);
    if (knee == rail) return held;
    const double x = (rail - vctrl) / (rail - knee);
    if (x >= 1) return held;
    if (x <= 0) return 0.0;
    return held * x * (2 - x);
}

Pump::Pump(const std::vector<PumpRow>& rows, double vdd, double headroom_up, double headroom_down) {
    if (!(vdd > 0 && headroom_up > 0 && headroom_down > 0))
        throw ModelError("the pump needs a positive supply and headroom");
    std::map<int, std::vector<double>> vctrl, up, down;
    for (const PumpRow& row : rows) {
        if (row.vctrl < 0 || row.vctrl > vdd) throw ModelError("a pump row lies outside the rails");
        vctrl[row.code].push_back(row.vctrl);
        up[row.code].push_back(row.up);
        down[row.code].push_back(row.down);
    }
    if (vctrl.empty()) throw ModelError("the pump has no rows");

    // up sources from vdd and down sinks to ground; each falls past its outermost
    // row or past its headroom, whichever lies nearer the rail
    for (const auto& [code, axis] : vctrl) {
        up_.emplace(code, Output{Curve(axis, up[code], Curve::Ends::hold), std::max(axis.back(), vdd - headroom_up), vdd});
        down_.emplace(code, Output{Curve(axis, down[code], Curve::Ends::hold), std::min(axis.front(), headroom_down), 0.0});
    }
}

Pump::Pump(const Parameters& p) : Pump(p.pump, p.vdd, p.pump_headroom_up, p.pump_headroom_down) {}

// linear in code between listed codes, the nearest beyond
double Pump::between_codes(int code, double vctrl, bool up_side) const {
    const std::map<int, Output>& side = up_side ? up_ : down_;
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

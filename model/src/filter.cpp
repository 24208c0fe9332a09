// ----------------------------------------------------------------------------
// filter.cpp   loop filter and V-to-I pole
// ----------------------------------------------------------------------------
#include "filter.h"

#include <algorithm>
#include <cmath>

#include "error.h"

namespace {

// (e^x - 1) / x, and 1 at x = 0
double phi1(double x) {
    return std::fabs(x) < 1e-8 ? 1.0 + 0.5 * x : std::expm1(x) / x;
}

}  // namespace

// The network, with g = 1/R1 and the preset conductances gv and gc to vset:
//   C2 dvctrl/dt = g (c1 - vctrl) + gv (vset - vctrl) + I
//   C1 dc1/dt    = g (vctrl - c1) + gc (vset - c1)
//   dfine/dt     = wp (vctrl - fine)
// x' = A x + b is solved exactly as x(t) = V (e^(L t) z0 + t phi1(L t) beta), the
// matrix exponential through the eigenvectors V of A, with z0 = V^-1 x0, beta = V^-1 b.
// vctrl and c1 stay within the rails, 0 and vdd (bound below).
Filter::Filter(double r1, double c1, double c2, double preset_vctrl_ohm, double preset_c1_ohm, double vtoi_pole_hz,
               double vdd)
    : r1_(r1), c1_(c1), c2_(c2), g_preset_vctrl_(1.0 / preset_vctrl_ohm), g_preset_c1_(1.0 / preset_c1_ohm),
      pole_(2 * M_PI * vtoi_pole_hz), vdd_(vdd) {
    if (!(r1 > 0 && c1 > 0 && c2 > 0 && preset_vctrl_ohm > 0 && preset_c1_ohm > 0 && vtoi_pole_hz > 0 && vdd > 0))
        throw ModelError("the filter needs positive R1, C1, C2, preset resistances, V-to-I pole and supply");
    open_   = modes(false);
    preset_ = modes(true);
    active_ = &open_;
    project();
}

Filter::Modes Filter::modes(bool preset) const {
    const double g = 1.0 / r1_;
    const double gv = preset ? g_preset_vctrl_ : 0.0;
    const double gc = preset ? g_preset_c1_ : 0.0;
    const double a = -(g + gv) / c2_, b = g / c2_, c = g / c1_, d = -(g + gc) / c1_;

    // RC pair: the fast root directly, the slow one from the determinant so that it is
    // exactly zero with the preset open
    const double mean = 0.5 * (a + d);
    const double fast = mean - std::sqrt(0.25 * (a - d) * (a - d) + b * c);
    const double determinant = (g * gc + gv * g + gv * gc) / (c1_ * c2_);
    const double slow = determinant / fast;

    // Two equal rates would leave A without a full set of modes. Moving the V-to-I's
    // pole by a part per million keeps them apart and changes nothing measurable.
    double pole = pole_;
    for (double rate : {fast, slow})
        if (std::fabs(rate + pole) < 1e-6 * pole) pole *= 1.0 + 1e-6;

    Modes m{};
    m.rate = {fast, slow, -pole};
    for (int k = 0; k < 2; ++k) {
        double rate = m.rate[k];
        m.vectors[0][k] = b;
        m.vectors[1][k] = rate - a;
        m.vectors[2][k] = pole * b / (rate + pole);
    }
    m.vectors[0][2] = 0.0;
    m.vectors[1][2] = 0.0;
    m.vectors[2][2] = 1.0;

    const Matrix& v = m.vectors;
    double det = v[0][0] * (v[1][1] * v[2][2] - v[1][2] * v[2][1]) - v[0][1] * (v[1][0] * v[2][2] - v[1][2] * v[2][0]) +
                 v[0][2] * (v[1][0] * v[2][1] - v[1][1] * v[2][0]);
    if (det == 0.0 || !std::isfinite(det)) throw ModelError("the filter's modes are not independent");
    for (int row = 0; row < 3; ++row)
        for (int col = 0; col < 3; ++col) {
            int r0 = (col + 1) % 3, r1 = (col + 2) % 3, c0 = (row + 1) % 3, c1 = (row + 2) % 3;
            m.inverse[row][col] = (v[r0][c0] * v[r1][c1] - v[r0][c1] * v[r1][c0]) / det;
        }
    return m;
}

// A node carried past a rail over a step is put back on it, where the pump's
// devices and the node's junctions would have held it. The pump's current falls
// to zero at the rail, so this takes at most one step's overshoot.
void Filter::bound() {
    state_.vctrl = std::clamp(state_.vctrl, 0.0, vdd_);
    state_.c1    = std::clamp(state_.c1, 0.0, vdd_);
}

void Filter::project() {
    const double x[3] = {state_.vctrl, state_.c1, state_.fine};
    const double gv = preset_on_ ? g_preset_vctrl_ : 0.0;
    const double gc = preset_on_ ? g_preset_c1_ : 0.0;
    const double input[3] = {(gv * vset_ + current_) / c2_, gc * vset_ / c1_, 0.0};
    for (int row = 0; row < 3; ++row) {
        start_[row] = forcing_[row] = 0.0;
        for (int col = 0; col < 3; ++col) {
            start_[row] += active_->inverse[row][col] * x[col];
            forcing_[row] += active_->inverse[row][col] * input[col];
        }
    }
}

void Filter::set_state(const State& state) {
    state_ = state;
    bound();
    project();
}

void Filter::set_inputs(double current, bool preset, double vset) {
    current_ = current;
    preset_on_ = preset;
    vset_ = vset;
    active_ = preset ? &preset_ : &open_;
    project();
}

void Filter::charge_c1(double coulombs) {
    state_.c1 += coulombs / c1_;
    bound();
    project();
}

Filter::State Filter::at(double span) const {
    double z[3];
    for (int k = 0; k < 3; ++k) {
        double x = active_->rate[k] * span;
        z[k] = std::exp(x) * start_[k] + span * phi1(x) * forcing_[k];
    }
    const Matrix& v = active_->vectors;
    return {v[0][0] * z[0] + v[0][1] * z[1] + v[0][2] * z[2], v[1][0] * z[0] + v[1][1] * z[1] + v[1][2] * z[2],
            v[2][0] * z[0] + v[2][1] * z[1] + v[2][2] * z[2]};
}

double Filter::fine_at(double span) const {
    double sum = 0.0;
    for (int k = 0; k < 3; ++k) {
        double x = active_->rate[k] * span;
        sum += active_->vectors[2][k] * (std::exp(x) * start_[k] + span * phi1(x) * forcing_[k]);
    }
    return sum;
}

void Filter::advance(double span) {
    state_ = at(span);
    bound();
    project();
}

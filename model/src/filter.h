// ----------------------------------------------------------------------------
// filter.h   loop filter and V-to-I pole
// ----------------------------------------------------------------------------
#pragma once

#include <array>

class Filter {
public:
    struct State {
        double vctrl = 0;
        double c1    = 0;
        double fine  = 0;   // vctrl seen through the V-to-I's pole
    };

    Filter(double r1, double c1, double c2, double preset_vctrl_ohm, double preset_c1_ohm, double vtoi_pole_hz,
           double vdd);

    void set_state(const State& state);
    void set_inputs(double current, bool preset, double vset);
    void charge_c1(double coulombs);
    void advance(double span);

    const State& state() const { return state_; }
    State at(double span) const;
    double fine_at(double span) const;
    double c1_farads() const { return c1_; }

private:
    using Matrix = std::array<std::array<double, 3>, 3>;
    struct Modes {
        std::array<double, 3> rate;   // eigenvalues
        Matrix vectors;               // columns are the modes
        Matrix inverse;
    };

    Modes modes(bool preset) const;
    void bound();
    void project();

    double r1_, c1_, c2_, g_preset_vctrl_, g_preset_c1_, pole_, vdd_;
    Modes open_, preset_;
    const Modes* active_;
    State state_;
    double current_ = 0;
    double vset_    = 0;
    bool preset_on_ = false;
    std::array<double, 3> start_{};    // state in modal coordinates
    std::array<double, 3> forcing_{};  // input vector in modal coordinates
};

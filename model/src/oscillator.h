// ----------------------------------------------------------------------------
// oscillator.h   band and fine tuning of the ring, with drift
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>

#include "curve.h"
#include "parameters.h"

class Oscillator {
public:
    explicit Oscillator(const Parameters& parameters);

    double band_frequency(int band) const;
    double frequency(int band, double fine) const;
    double gain(int band, double fine) const;
    double fine_for(int band, double hz) const;

    // supply (V) and temperature (C) against time (s); the drift is zero at the corner's own
    void set_supply(const Curve& supply) { supply_ = supply; }
    void set_temperature(const Curve& temperature) { temperature_ = temperature; }
    double drift(double time) const;

    double vctrl_mid() const { return vctrl_mid_; }
    int nearest_band(double hz) const;
    bool listed(int band) const { return listed_[band]; }

private:
    const Curve& fine_curve(int band) const;

    std::array<double, 256> band_{};
    std::array<bool, 256> listed_{};
    std::map<int, Curve> fine_;
    std::array<int, 256> fine_band_{};
    double vctrl_mid_;
    double supply_nominal_, temperature_nominal_;
    double drift_supply_, drift_temperature_;
    Curve supply_, temperature_;
};

// ----------------------------------------------------------------------------
// spread.h   spectral peak, deviation and residue of the spread
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "cases/settings.h"
#include "parameters.h"

struct SpreadFigures {
    double peak_off_db   = 0;
    double peak_on_db    = 0;
    double deviation_pct = 0;
    double residue       = 0;   // rms from 10 kHz to 100 MHz with the profile removed, s
    double reduction_db() const { return peak_off_db - peak_on_db; }
};

// output phase in cycles at each reference edge, spread off and then on
struct SpreadRecords {
    Settings settings;
    double output_hz = 0;
    std::vector<double> off;
    std::vector<double> on;
};

// calibrated with the spread off, two profile periods recorded, then again with it on
SpreadRecords spread_records(const Parameters& parameters, double ratio);
SpreadFigures spread_figures(const Parameters& parameters, double ratio);

constexpr double spread_rbw = 1e6;

// Output phase (cycles, one a reference cycle) less the programmed triangle, aligned
// where it fits best, with its mean and slope removed.
std::vector<double> profile_removed(const std::vector<double>& phase, const Settings& settings);

// ----------------------------------------------------------------------------
// parameters.h   block figures of one corner
// ----------------------------------------------------------------------------
#pragma once

#include <limits>
#include <string>
#include <vector>

struct VsetRow  { int code; double volts; };
struct BandRow  { int code; double hz; };
struct FineRow  { int band; double vctrl; double hz; };
struct PumpRow  { int code; double vctrl; double up; double down; };
struct NoiseRow { double offset; double value; };

class Parameters {
public:
    static Parameters read(const std::string& path);

    std::string file;
    std::string corner;

    // ---------------------------------------------------------------- conditions
    double vdd    = 0;
    double temp_c = 0;
    double wire_f = 0;
    double fref   = 0;

    // ---------------------------------------------------------------- filter, vset, vcomp
    double r1               = 0;
    double c1               = 0;
    double c2               = 0;
    double leak             = 0;
    double preset_vctrl_ohm = 0;
    double preset_c1_ohm    = 0;
    std::vector<VsetRow> vset;
    double vcomp_offset     = 0;
    double vcomp_sigma      = 0;
    double vcomp_kick       = 0;

    // ---------------------------------------------------------------- oscillator
    double vtoi_pole    = 0;
    double vctrl_mid    = 0;
    std::vector<BandRow> band;
    std::vector<FineRow> fine;
    double drift_supply = 0;
    double drift_temp   = 0;
    double osc_start    = 0;

    // ---------------------------------------------------------------- divider, detector, pump
    double divider_delay        = 0;
    int    divider_start_cycles = 0;
    double divider_fmax         = 0;
    double pfd_reset            = 0;
    double pfd_offset           = 0;
    std::vector<PumpRow> pump;

    // Least voltage across the up source (vdd - vctrl) and the down sink (vctrl)
    // at which each still gives its listed current. Without the key each current
    // falls from its outermost row to zero at its rail.
    double pump_headroom_up   = std::numeric_limits<double>::infinity();
    double pump_headroom_down = std::numeric_limits<double>::infinity();

    // ---------------------------------------------------------------- noise, optional
    std::vector<NoiseRow> osc_noise;
    std::vector<NoiseRow> pump_noise;
    std::vector<NoiseRow> vtoi_noise;
    std::vector<NoiseRow> ref_noise;

    bool has_noise() const;
};

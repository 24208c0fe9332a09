// ----------------------------------------------------------------------------
// settings.h   register values written before enable
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>

#include "parameters.h"

// What the chip's software writes, worked out from the corner's tables.
struct Settings {
    double   ratio            = 16;
    uint32_t ratio_word       = 0;
    bool     fractional       = false;
    int      icp              = 8;
    int      wake_trim        = 0;
    int      mid_code         = 128;
    int      upper_code       = 0;
    int      lower_code       = 0;
    int      step_code        = 0;     // start of the learned up step
    int      down_code        = 0;     // start of the learned down step
    int      up_bound         = 255;   // band step sizes in vset codes
    int      down_bound       = 0;
    int      carry_up_bound   = 255;
    int      carry_down_bound = 0;
    int      carry_bit        = 8;
    int      up_guard         = 0;
    int      down_guard       = 0;
    int      pull             = 0;     // 64ths
    int      preset_cycles    = 32;
    int      halving_cycles   = 0;
    int      lead_cycles      = 1;
    uint32_t spread_step      = 0;
    uint32_t half_period      = 3906;
    double   kvco             = 0;     // at the landing band, mid-window
    double   median_step      = 0;     // band steps over 3.2 to 4.4 GHz
    double   largest_step     = 0;
    double   window_v         = 0;     // upper less lower threshold

    uint32_t window_word() const;
    uint32_t bounds_word() const;
    uint32_t step_word() const;
    uint32_t preset_word() const;
};

Settings chip_settings(const Parameters& parameters, double ratio, double spread_depth = 0.005);

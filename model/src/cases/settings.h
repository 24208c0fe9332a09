// ----------------------------------------------------------------------------
// settings.h   register values written before enable
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>

#include "parameters.h"

// What the chip's software writes, worked out from the corner's tables.
struct Settings {
    double   ratio        = 16;
    uint32_t ratio_word   = 0;
    bool     fractional   = false;
    int      icp          = 8;
    int      wake_trim    = 0;
    int      mid_code     = 128;
    int      upper_code   = 0;
    int      lower_code   = 0;
    int      step_code    = 0;
    uint32_t spread_step  = 0;
    uint32_t half_period  = 3906;
    double   kvco         = 0;    // at the landing band, mid-window
    double   median_step  = 0;    // band steps over 3.2 to 4.4 GHz
    double   largest_step = 0;
    double   window_v     = 0;    // upper less lower threshold
};

Settings chip_settings(const Parameters& parameters, double ratio, double spread_depth = 0.005);

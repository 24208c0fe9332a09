// ----------------------------------------------------------------------------
// tracking.h   band tracking through supply drift
// ----------------------------------------------------------------------------
#pragma once

#include "parameters.h"

struct TrackFigures {
    double rise_pct    = 0;   // largest rise over any reference cycle
    double fall_pct    = 0;   // largest fall over any reference cycle
    double excursion_s = 0;   // largest output phase excursion at a band step
    double ripple_pct  = 0;   // largest rise away from every band step
    long   losses      = 0;   // falls of locked
    long   steps       = 0;   // band steps taken
    long   reversals   = 0;   // band steps that undo the one before
};

// Calibrate at one supply, then ramp to the other in ramp_s with tracking on, and hold.
TrackFigures supply_ramp(const Parameters& parameters, double ratio, double from_v, double to_v, double ramp_s);
TrackFigures temperature_ramp(const Parameters& parameters, double ratio, double from_c, double to_c, double ramp_s);

// A band calibrated just below the table's largest step, a slow drift that takes it
// across, the spread on, over ten profile periods.
TrackFigures carry_crossing(const Parameters& parameters);

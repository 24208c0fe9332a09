// ----------------------------------------------------------------------------
// sweeps.h   calibration over the range and drift over the ranges
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>

#include "cases/options.h"
#include "parameters.h"

// every target from 3.2 to 4.4 GHz, spread on: where vctrl settles in the window
int calibration_case(const Parameters& parameters, Options& options, std::ostream& figures);

// supply over 100 us and temperature over 1 ms, each way, with band tracking on
int drift_case(const Parameters& parameters, Options& options, std::ostream& figures);

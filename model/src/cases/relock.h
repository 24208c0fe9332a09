// ----------------------------------------------------------------------------
// relock.h   relock from standby
// ----------------------------------------------------------------------------
#pragma once

#include "cases/settings.h"
#include "parameters.h"

constexpr int wake_phases = 8;

// Calibrate, lock, enter standby, hold 1 s, wake; time from the wake request until the
// output phase stays within 10 ps of its settled value. The ring's first edge after
// wake is placed at one of eight points across an oscillator period around its latency.
double relock_time(const Parameters& parameters, const Settings& settings, int phase);

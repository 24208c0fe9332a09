// ----------------------------------------------------------------------------
// tables.h   noise and spectrum tables for plots
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>

#include "cases/options.h"
#include "parameters.h"

// Output phase noise of each source and their sum in dBc/Hz, 10 kHz to 100 MHz, written
// to out=FILE, and the jitter terms of the same estimate.
int noise_case(const Parameters& parameters, Options& options, std::ostream& figures);

// Power in the spread row's 1 MHz window against offset from the carrier, spread off and
// on, written to out=FILE, and the peaks of both.
int spectrum_case(const Parameters& parameters, Options& options, std::ostream& figures);

// ----------------------------------------------------------------------------
// fixed_loop.h   the loop on fixed codes, started near lock
// ----------------------------------------------------------------------------
#pragma once

#include "fixed_controls.h"
#include "parameters.h"
#include "simulator.h"

// codes of a closed loop at a ratio: the band nearest at mid-window, the pump code round(N/2)
Controls closed_loop_codes(const Parameters& parameters, double ratio);

// vctrl at which a band runs at hz
double lock_vctrl(const Parameters& parameters, int band, double hz);

// The ring runs from t = 0 and the divider counts from then, and the first reference
// edge is placed lag ahead of the first fb edge.
class FixedLoop {
public:
    FixedLoop(const Parameters& parameters, double ratio, const Controls& codes, const Filter::State& start, double lag,
              SimulatorOptions options = {});

    FixedControls controls;
    Simulator simulator;
};

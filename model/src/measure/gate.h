// ----------------------------------------------------------------------------
// gate.h   what the output gate passes to clk_out
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

// One entry a reference cycle: the gate's enable over the cycle, whether a band
// search ran, and the ring's cycles in it.
struct GateRecord {
    std::vector<bool>   open;
    std::vector<bool>   searching;
    std::vector<double> cycles;
};

struct GateFigures {
    long open_in_search = 0;   // cycles with the gate open during a search
    long over_frequency = 0;   // cycles passed faster than the limit, in ring cycles a reference cycle
    long runts          = 0;   // gate changes followed by fewer than two ring cycles
};

// The gate needs two ring cycles after its enable changes to close or open
// cleanly, so a change with less than that in its cycle can cut a pulse short.
GateFigures gate_figures(const GateRecord& record, double limit);

}  // namespace measure

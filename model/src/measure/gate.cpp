// ----------------------------------------------------------------------------
// gate.cpp   what the output gate passes to clk_out
// ----------------------------------------------------------------------------
#include "measure/gate.h"

#include <cmath>

#include "error.h"

namespace measure {

namespace {

constexpr double settle_cycles = 2.0;

}  // namespace

GateFigures gate_figures(const GateRecord& record, double limit) {
    const size_t count = record.open.size();
    if (count == 0) throw ModelError("gate: no cycles recorded");
    if (record.searching.size() != count || record.cycles.size() != count)
        throw ModelError("gate: the records differ in length");
    if (!(limit > 0) || !std::isfinite(limit)) throw ModelError("gate: the frequency limit must be positive");
    for (double cycles : record.cycles)
        if (!(cycles >= 0) || !std::isfinite(cycles)) throw ModelError("gate: a cycle count that is negative or not a number");

    GateFigures figures;
    for (size_t k = 0; k < count; ++k) {
        if (record.open[k] && record.searching[k]) ++figures.open_in_search;
        if (record.open[k] && record.cycles[k] > limit) ++figures.over_frequency;
        if (k > 0 && record.open[k] != record.open[k - 1] && record.cycles[k] < settle_cycles) ++figures.runts;
    }
    return figures;
}

}  // namespace measure

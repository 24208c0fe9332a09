// ----------------------------------------------------------------------------
// tracking.h   frequency rise and chatter of band tracking
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

// Largest rise, in percent, of the output over its programmed frequency in any
// reference cycle, 0 where it never rises above: phase (cycles) at successive
// reference edges, ratio over each cycle.
double largest_rise_pct(const std::vector<double>& phase, const std::vector<double>& ratio);

// largest fall below the programmed frequency in any reference cycle, likewise
double largest_fall_pct(const std::vector<double>& phase, const std::vector<double>& ratio);

// Largest output phase excursion (cycles, either sign) at a band change: the
// phase against the programmed ratios, from before cycles ahead of each change
// to after cycles past it, taken from its value at the start.
double step_excursion(const std::vector<double>& phase, const std::vector<double>& ratio,
                      const std::vector<int>& bands, long before, long after);

// largest rise in the reference cycles that lie outside every span around a
// band change, before cycles ahead of it to after cycles past it
double rise_away_pct(const std::vector<double>& phase, const std::vector<double>& ratio,
                     const std::vector<int>& bands, long before, long after);

// band changes that undo the change before them
long band_reversals(const std::vector<int>& bands);

}  // namespace measure

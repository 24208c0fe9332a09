// ----------------------------------------------------------------------------
// tracking.cpp   frequency rise and chatter of band tracking
// ----------------------------------------------------------------------------
#include "measure/tracking.h"

#include <algorithm>

#include "error.h"
#include "measure/check.h"

namespace measure {

double largest_rise_pct(const std::vector<double>& phase, const std::vector<double>& ratio) {
    finite(phase, "rise phase", 2);
    finite(ratio, "programmed ratio", 1);
    if (ratio.size() + 1 != phase.size()) throw ModelError("rise: one ratio is needed for each reference cycle");
    double worst = 0.0;
    for (size_t k = 0; k < ratio.size(); ++k) {
        if (!(ratio[k] > 0)) throw ModelError("rise: a programmed ratio must be positive");
        worst = std::max(worst, 100.0 * ((phase[k + 1] - phase[k]) / ratio[k] - 1.0));
    }
    return worst;
}

long band_reversals(const std::vector<int>& bands) {
    if (bands.empty()) throw ModelError("chatter: no bands");
    long reversals = 0;
    int last_direction = 0;
    for (size_t k = 1; k < bands.size(); ++k) {
        if (bands[k] < 0 || bands[k] > 255) throw ModelError("chatter: a band outside 0 to 255");
        int change = bands[k] - bands[k - 1];
        if (change == 0) continue;
        int direction = change > 0 ? 1 : -1;
        if (last_direction != 0 && direction != last_direction) ++reversals;
        last_direction = direction;
    }
    if (bands.front() < 0 || bands.front() > 255) throw ModelError("chatter: a band outside 0 to 255");
    return reversals;
}

}  // namespace measure

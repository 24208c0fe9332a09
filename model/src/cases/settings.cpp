// ----------------------------------------------------------------------------
// settings.cpp   register values written before enable
// ----------------------------------------------------------------------------
#include "cases/settings.h"

#include <algorithm>
#include <cmath>
#include <vector>

#include "fixed_controls.h"
#include "error.h"
#include "oscillator.h"
#include "vset.h"

namespace {

constexpr double lowest_hz  = 3.2e9;
constexpr double highest_hz = 4.4e9;
constexpr double sigmas     = 3.0;

}  // namespace

Settings chip_settings(const Parameters& p, double ratio, double spread_depth) {
    Oscillator oscillator(p);
    VsetDac dac(p.vset);
    Settings s;
    s.ratio = ratio;
    s.ratio_word = static_cast<uint32_t>(FixedControls::ratio_word(ratio));
    s.fractional = (s.ratio_word & 0xFFFFFF) != 0;
    s.icp = static_cast<int>(std::lround(ratio / 2));

    // band steps over the output range, a carry counted as it stands in the table
    std::vector<double> steps;
    for (int band = 0; band < 255; ++band) {
        double low = oscillator.band_frequency(band), high = oscillator.band_frequency(band + 1);
        if (high >= lowest_hz * (1 - spread_depth) && low <= highest_hz) steps.push_back(high - low);
    }
    if (steps.size() < 2) throw ModelError(p.file + ": fewer than two bands span 3.2 to 4.4 GHz");
    std::sort(steps.begin(), steps.end());
    s.median_step = steps[steps.size() / 2];
    s.largest_step = steps.back();

    // window: the largest step, the spread's swing on C1 and the comparator's error at each threshold
    const double target = ratio * p.fref;
    const int band = oscillator.nearest_band(target);
    s.kvco = oscillator.gain(band, p.vctrl_mid);
    if (!(s.kvco > 0)) throw ModelError(p.file + ": the fine curve does not rise at vctrl_mid_v");
    const double dac_step = (dac.volts(255) - dac.volts(0)) / 255.0;
    if (!(dac_step > 0)) throw ModelError(p.file + ": the vset DAC does not rise");
    s.window_v = s.largest_step / s.kvco + spread_depth * target / s.kvco + 2 * (sigmas * p.vcomp_sigma + dac_step);
    s.mid_code = dac.nearest_code(p.vctrl_mid);
    const int half = static_cast<int>(std::ceil(0.5 * s.window_v / dac_step));
    s.upper_code = std::min(255, s.mid_code + half);
    s.lower_code = std::max(0, s.mid_code - half);
    s.step_code = static_cast<int>(std::lround(s.median_step / s.kvco / dac_step));

    // the first count after wake is shortened by the ring's start and the divider's latency
    double latency = p.divider_start_cycles + (p.osc_start + p.divider_delay) * target;
    s.wake_trim = std::min(15, static_cast<int>(std::lround(latency)));

    // triangular profile: depth = step x half period, in ratio LSBs
    s.spread_step = static_cast<uint32_t>(std::lround(spread_depth * ratio * 16777216.0 / s.half_period));
    return s;
}

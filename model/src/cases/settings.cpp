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

// the sequencer's timing: vset settling, the comparator's search, the checks
constexpr int vset_settle    = 4;
constexpr int search_bits    = 8;
constexpr int check_interval = 512;

// share of a reference cycle that vctrl, still settling when the band bits
// change, may spend short of the neutral point
constexpr double lead_share = 0.05;

// The learned step is a second difference of three rounded measurements, each
// within a code of C1, and moves half way to each new one.
constexpr double learned_error = 2.0;

// the specification's fastest drift: the supply across its range in 100 us, the
// temperature across its range in 1 ms
constexpr double supply_span = 0.07, supply_time = 100e-6;
constexpr double temp_span   = 165.0, temp_time  = 1e-3;

struct Step {
    int    band;    // the step from band to band + 1
    int    level;   // the highest band bit that changes
    double hz;
};

int level_of(int band) {
    int level = 0;
    while (level < 7 && ((band >> level) & 1)) ++level;
    return level;
}

}  // namespace

uint32_t Settings::window_word() const {
    return static_cast<uint32_t>(upper_code | lower_code << 8 | step_code << 16 | mid_code << 24);
}

uint32_t Settings::bounds_word() const {
    return static_cast<uint32_t>(up_bound | down_bound << 8 | carry_up_bound << 16) |
           static_cast<uint32_t>(carry_down_bound) << 24;
}

uint32_t Settings::step_word() const {
    return static_cast<uint32_t>(down_code | carry_bit << 8 | up_guard << 12 | down_guard << 16 | pull << 20);
}

uint32_t Settings::preset_word() const {
    return static_cast<uint32_t>(preset_cycles | halving_cycles << 8 | lead_cycles << 12);
}

// ---------------------------------------------------------------- band step bounds
// A step starts with C1 beyond a threshold of the window, by as much as the
// fastest drift carries it over two checks and a measurement. The up bounds are
// the most that vctrl must fall, there, for the band above to give the same
// frequency, and the down bounds the least that it must rise for the band below.
// A carry is a step whose size the plain steps beside it do not tell within
// the learned step's error.
namespace {

void band_step_bounds(const Parameters& p, const Oscillator& oscillator, const std::vector<Step>& range, int landing,
                      Settings& s, double dac_step, double spread_depth) {
    VsetDac dac(p.vset);
    const double upper = dac.volts(s.upper_code), lower = dac.volts(s.lower_code);
    const double target = s.ratio * p.fref;

    // C1's fastest moves, in volts a second
    const double scale = target / 4.0e9;
    const double drift_rate = scale * std::max(std::fabs(p.drift_supply) * supply_span / supply_time,
                                               std::fabs(p.drift_temp) * temp_span / temp_time) / s.kvco;
    const double spread_rate = spread_depth * target / (s.half_period / p.fref) / s.kvco;
    const double search_cycles = 2.0 * search_bits * (vset_settle + 3);
    const double reach = drift_rate * (2 * check_interval + search_cycles) / p.fref;

    // C1 moves between the middle of the first measurement and the band's edge
    const double before_edge = (0.5 * search_cycles + vset_settle + 1) / p.fref;
    const double drift = drift_rate * before_edge / dac_step;
    const double spread = spread_rate * before_edge / dac_step;

    auto up_move = [&](int band, double v) { return v - oscillator.fine_for(band + 1, oscillator.frequency(band, v)); };
    auto down_move = [&](int band, double v) { return oscillator.fine_for(band, oscillator.frequency(band + 1, v)) - v; };
    auto size = [&oscillator](int band) { return oscillator.band_frequency(band + 1) - oscillator.band_frequency(band); };

    s.carry_bit = 8;
    const double tolerance = learned_error * dac_step * s.kvco;
    for (const Step& step : range)
        if (step.level > 0 && step.band >= 1 && step.band <= 253 &&
            std::fabs(step.hz - 0.5 * (size(step.band - 1) + size(step.band + 1))) > tolerance)
            s.carry_bit = std::min(s.carry_bit, step.level);

    double plain_most = 0, plain_least = INFINITY, carry_most = 0, carry_least = INFINITY;
    constexpr int points = 8;
    for (const Step& step : range)
        for (int k = 0; k <= points; ++k) {
            double most = up_move(step.band, upper + reach * k / points);
            double least = down_move(step.band, lower - reach * k / points);
            bool carry = step.level >= s.carry_bit;
            (carry ? carry_most : plain_most) = std::max(carry ? carry_most : plain_most, most);
            (carry ? carry_least : plain_least) = std::min(carry ? carry_least : plain_least, least);
        }
    auto up_codes = [&](double volts) { return std::min(255, static_cast<int>(std::ceil(volts / dac_step + spread))); };
    auto down_codes = [&](double volts) {
        return std::max(0, static_cast<int>(std::floor(volts / dac_step - spread - drift)));
    };
    s.up_bound = up_codes(plain_most);
    s.down_bound = down_codes(plain_least);
    s.carry_up_bound = s.carry_bit < 8 ? up_codes(carry_most) : s.up_bound;
    s.carry_down_bound = s.carry_bit < 8 ? down_codes(carry_least) : s.down_bound;
    // the learned steps start from a median plain step at the thresholds of the landing band
    std::vector<double> plain;
    for (const Step& step : range)
        if (step.level < s.carry_bit) plain.push_back(step.hz);
    std::sort(plain.begin(), plain.end());
    const double median = plain[plain.size() / 2];
    const double up_start = upper - oscillator.fine_for(landing, oscillator.frequency(landing, upper) - median);
    const double down_start = oscillator.fine_for(landing, oscillator.frequency(landing, lower) + median) - lower;
    s.step_code = static_cast<int>(std::lround(up_start / dac_step));
    s.down_code = static_cast<int>(std::lround(down_start / dac_step));

    s.up_guard = std::min(15, static_cast<int>(std::ceil(learned_error + spread)));
    s.down_guard = std::min(15, static_cast<int>(std::ceil(learned_error + spread + drift)));

    // A step up presets vctrl, through its switch onto C2 and then the V-to-I's
    // pole, and changes the band bits once what is left of that move, over the
    // rest of time, is worth no more than lead_share of a reference cycle.
    const double vctrl_tau = p.c2 / (1 / p.preset_vctrl_ohm + 1 / p.r1);
    const double pole_tau = 1 / (2 * M_PI * p.vtoi_pole);
    auto remaining = [&](double t) {
        return (vctrl_tau * vctrl_tau * std::exp(-t / vctrl_tau) - pole_tau * pole_tau * std::exp(-t / pole_tau)) /
               (vctrl_tau - pole_tau);
    };
    s.lead_cycles = 1;
    while (s.lead_cycles < 15 && remaining(s.lead_cycles / p.fref) > lead_share / p.fref) ++s.lead_cycles;

    // While the preset holds vctrl, C1 still pulls it back through R1, by the
    // divider's share of C1's distance from vset, which decays with C1's own
    // preset.
    const double share = p.preset_vctrl_ohm / (p.preset_vctrl_ohm + p.r1);
    const double c1_tau = p.c1 / (1 / p.preset_c1_ohm + 1 / (p.r1 + p.preset_vctrl_ohm));
    const double left = share * std::exp(-s.lead_cycles / p.fref / c1_tau);
    s.pull = std::min(15, static_cast<int>(std::ceil(64 * left)));

    // The pull halves as C1 closes half its distance to vset. The preset lets
    // go once C1 lies within a code of vset, so that vctrl, rising back to C1,
    // stays below the neutral point.
    s.halving_cycles = std::min(15, static_cast<int>(std::ceil(c1_tau * std::log(2.0) * p.fref)));
    const double largest_offset = s.carry_up_bound + std::ceil(s.carry_up_bound * s.pull / 64.0);
    const int settle = static_cast<int>(std::ceil(c1_tau * std::log(largest_offset) * p.fref));
    s.preset_cycles = std::min(255, std::max(1, settle - s.lead_cycles));
}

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
    std::vector<Step> range;
    std::vector<double> steps;
    for (int band = 0; band < 255; ++band) {
        double low = oscillator.band_frequency(band), high = oscillator.band_frequency(band + 1);
        if (high >= lowest_hz * (1 - spread_depth) && low <= highest_hz) {
            range.push_back({band, level_of(band), high - low});
            steps.push_back(high - low);
        }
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
    band_step_bounds(p, oscillator, range, band, s, dac_step, spread_depth);

    // the first count after wake is shortened by the ring's start and the divider's latency
    double latency = p.divider_start_cycles + (p.osc_start + p.divider_delay) * target;
    s.wake_trim = std::min(15, static_cast<int>(std::lround(latency)));

    // triangular profile: depth = step x half period, in ratio LSBs
    s.spread_step = static_cast<uint32_t>(std::lround(spread_depth * ratio * 16777216.0 / s.half_period));
    return s;
}

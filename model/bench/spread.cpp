// ----------------------------------------------------------------------------
// spread.cpp   the spread profile's words and moduli over one period
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdint>
#include <vector>

#include "bench.h"
#include "cases/settings.h"
#include "measure/ratio.h"
#include "watch.h"

namespace {

constexpr double lsb = 16777216.0;

}  // namespace

Outcome spread_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const double depth = options.number("depth", 0.005);
    const long lowest = options.whole("lowest_modulus", 14);
    const long highest = options.whole("highest_modulus", 17);
    options.finish();

    // the step rounded down, so that the programmed depth never exceeds the one asked for
    const Parameters& p = bench.parameters;
    Settings settings = chip_settings(p, ratio, depth);
    settings.spread_step = static_cast<uint32_t>(std::floor(depth * ratio * lsb / settings.half_period));
    Run run(p, settings, bench.options());
    Outcome outcome;
    if (!run.lock(outcome, true)) return outcome;

    // a period to reach the running profile, then one period of words
    Logic& logic = run.chip.logic;
    const size_t period = 2 * settings.half_period;
    run.watch.run(static_cast<long>(period));
    std::vector<uint32_t> words;
    std::vector<int> moduli;
    logic.after_fb = [&] {
        if (words.size() == period) return;
        words.push_back(logic.mash_word());
        moduli.push_back(logic.controls().mod);
    };
    run.watch.run_until([&] { return words.size() == period; }, 2 * static_cast<long>(period));
    logic.after_fb = nullptr;
    if (words.size() != period) {
        outcome.fail("fewer fb edges than a profile period");
        return outcome;
    }

    const double programmed = static_cast<double>(settings.ratio_word) -
                              0.5 * settings.spread_step * static_cast<double>(settings.half_period);
    const measure::ModuliSpan span = measure::moduli_span(moduli);
    outcome.within("mean_error_lsb", measure::mean_word(words) - programmed, -1, 1);
    outcome.at_least("least_ratio", measure::least_word(words) / lsb, (1 - depth) * ratio);
    outcome.equal("lowest_modulus", span.lowest, static_cast<double>(lowest));
    outcome.equal("highest_modulus", span.highest, static_cast<double>(highest));
    outcome.show("mean_ratio", measure::mean_word(words) / lsb);
    return outcome;
}

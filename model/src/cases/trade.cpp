// ----------------------------------------------------------------------------
// trade.cpp   relock time against jitter over the pump code
// ----------------------------------------------------------------------------
#include "cases/trade.h"

#include <ostream>
#include <string>
#include <vector>

#include "cases/figures.h"
#include "cases/jitter.h"
#include "cases/loop_response.h"
#include "cases/relock.h"
#include "cases/settings.h"
#include "error.h"
#include "measure/worst.h"
#include "pump.h"

// At 4.0 GHz, N = 16, integer: every pump code of the table, the relock over the
// eight wake phases, the jitter estimate, and the bandwidth and phase margin.
int trade_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    const double ratio = options.number("ratio", 16.0);
    options.finish();
    if (!parameters.has_noise()) print_note(figures, "no noise rows, so the jitter is the comparator's kick alone");

    for (int code : Pump(parameters).codes()) {
        if (code == 0) continue;
        Settings settings = chip_settings(parameters, ratio);
        settings.icp = code;
        std::vector<double> relock;
        for (int phase = 0; phase < wake_phases; ++phase) relock.push_back(relock_time(parameters, settings, phase));
        const std::string suffix = "_icp" + std::to_string(code);
        print_figure(figures, "relock_ns" + suffix, measure::largest(relock) * 1e9);
        double jitter = parameters.has_noise() ? jitter_terms(parameters, ratio, code).total()
                                               : kick_jitter(parameters, ratio, code);
        print_figure(figures, "jitter_ps" + suffix, jitter * 1e12);

        // A weak code can cross over below the lock-in's lowest tone, so its margin is
        // left out with a note rather than ending the sweep.
        try {
            LoopResponse response(parameters, ratio, code);
            const double bandwidth = response.bandwidth(), margin = response.phase_margin();
            print_figure(figures, "bw_mhz" + suffix, bandwidth / 1e6);
            print_figure(figures, "pm_deg" + suffix, margin);
        } catch (const ModelError& error) {
            print_note(figures, "no bandwidth or phase margin at code " + std::to_string(code) + ": " + error.what());
        }
    }
    if (parameters.has_noise())
        print_note(figures, "jitter is an estimate from the impulse sensitivity and .noise of the blocks, shaped by "
                            "the loop linearised at the model's lock point, not random jitter from a noiseless run");
    return 0;
}

// ----------------------------------------------------------------------------
// writes.cpp   register writes while locked
// ----------------------------------------------------------------------------
#include <cstdint>
#include <utility>
#include <vector>

#include "bench.h"
#include "cases/settings.h"
#include "fixed_controls.h"
#include "measure/lock.h"
#include "measure/ratio.h"
#include "watch.h"

namespace {

constexpr long write_limit = 64;

}  // namespace

Outcome writes_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const double new_ratio = options.number("new_ratio", 16.05);
    const long icp = options.whole("icp", 9);
    const long cycles = options.whole("cycles", 8192);
    options.finish();

    const Parameters& p = bench.parameters;
    Run run(p, chip_settings(p, ratio), bench.options());
    Outcome outcome;
    if (!run.lock(outcome, false)) return outcome;
    run.watch.run(settle_in_lock);
    const size_t from = run.watch.cycles.size();

    // one write an edge, the ratio last, each read back
    Logic& logic = run.chip.logic;
    const Settings after = chip_settings(p, new_ratio);
    const std::vector<std::pair<int, uint32_t>> writes = {
        {Logic::loop, static_cast<uint32_t>(icp | after.wake_trim << 4)},
        {Logic::window, static_cast<uint32_t>(after.upper_code | after.lower_code << 8 | after.step_code << 16 |
                                              after.mid_code << 24)},
        {Logic::spread, after.spread_step},
        {Logic::profile, after.half_period},
        {Logic::control, Logic::enable | Logic::fractional},
        {Logic::ratio, static_cast<uint32_t>(FixedControls::ratio_word(new_ratio))},
    };
    for (const auto& [address, data] : writes) logic.write(address, data);
    run.watch.run_until([] { return true; }, write_limit);
    long wrong = 0;
    for (const auto& [address, data] : writes) wrong += logic.read(address) != data;
    const bool icp_taken = logic.controls().icp == icp;

    // the mean ratio over the second half, from the ring's cycles
    run.watch.run(cycles);
    const std::vector<Cycle>& recorded = run.watch.cycles;
    std::vector<double> ring;
    for (size_t k = recorded.size() - static_cast<size_t>(cycles / 2); k < recorded.size(); ++k)
        ring.push_back(recorded[k].ring_cycles);
    const double mean = measure::mean_ratio(ring);

    outcome.equal("readback_errors", static_cast<double>(wrong), 0);
    outcome.equal("icp_taken", icp_taken, 1);
    outcome.equal("losses", static_cast<double>(measure::lock_flags(run.watch.locked(from)).falls), 0);
    outcome.equal("loss_bit", (logic.read(Logic::status) & Logic::loss_seen) != 0, 0);
    outcome.within("ratio_error_ppm", (mean / new_ratio - 1) * 1e6, -50, 50);
    return outcome;
}

// ----------------------------------------------------------------------------
// chip.cpp   the loop around the Verilated logic, driven by its registers
// ----------------------------------------------------------------------------
#include "cases/chip.h"

#include "error.h"

namespace {

// bias wait, search with its retries and the lock wait, with room to spare
constexpr long calibration_limit = 60000;

// The reference domain leaves reset through a two-flop synchroniser, and writes
// before then are lost.
constexpr long reset_cycles = 4;

}  // namespace

Chip::Chip(const Parameters& parameters, const Settings& chosen, SimulatorOptions options)
    : simulator(parameters, logic, Reference(parameters.fref), options), settings(chosen) {
    simulator.run(reset_cycles);
    logic.write(Logic::ratio, settings.ratio_word);
    logic.write(Logic::spread, settings.spread_step);
    logic.write(Logic::profile, settings.half_period);
    logic.write(Logic::loop, static_cast<uint32_t>(settings.icp | settings.wake_trim << 4));
    logic.write(Logic::window, settings.window_word());
    logic.write(Logic::bounds, settings.bounds_word());
    logic.write(Logic::step, settings.step_word());
    logic.write(Logic::preset, settings.preset_word());
}

void Chip::set_control(bool spread, bool tracking, bool standby_on) {
    uint32_t word = Logic::enable;
    if (settings.fractional) word |= Logic::fractional;
    if (spread) word |= Logic::spread_en;
    if (tracking) word |= Logic::track_en;
    if (standby_on) word |= Logic::standby;
    logic.write(Logic::control, word);
}

long Chip::run_until(const std::function<bool()>& done, long limit, const std::string& what) {
    for (long cycles = 0; cycles < limit; ++cycles) {
        if (!logic.writing() && done()) return cycles;
        simulator.run(1);
    }
    throw ModelError(what + " not reached in " + std::to_string(limit) + " reference cycles (sequencer state " +
                     std::to_string(logic.state()) + ")");
}

void Chip::calibrate(bool spread, bool tracking) {
    set_control(spread, tracking, false);
    run_until([] { return true; }, 16, "the register writes");
    if (logic.read(Logic::ratio) != settings.ratio_word || logic.read(Logic::window) != settings.window_word() ||
        logic.read(Logic::bounds) != settings.bounds_word() || logic.read(Logic::step) != settings.step_word() ||
        logic.read(Logic::preset) != settings.preset_word())
        throw ModelError("the logic's registers do not read back what was written");
    run_until([this] {
        int state = logic.state();
        if (state == failed) throw ModelError("calibration failed at ratio " + std::to_string(settings.ratio));
        return logic.controls().locked;
    }, calibration_limit, "lock");
}

// ----------------------------------------------------------------------------
// watch.cpp   the chip's outputs recorded a reference cycle at a time
// ----------------------------------------------------------------------------
#include "watch.h"

Watch::Watch(Chip& watched) : chip(watched) {
    // At a reference edge the controls are still those the logic set at the edge before.
    chip.simulator.on_reference = [this](const Sample& sample) {
        if (started_) {
            const Controls& controls = chip.logic.controls();
            cycles.push_back(Cycle{chip.logic.state(), controls.band, controls.dco_en, controls.pump_en,
                                   controls.buffer_en, controls.locked, controls.alarm, sample.phase - phase_,
                                   sample.vctrl});
        }
        started_ = true;
        phase_ = sample.phase;
    };
}

Watch::~Watch() {
    chip.simulator.on_reference = nullptr;
}

void Watch::run(long count) {
    chip.simulator.run(count);
}

bool Watch::run_until(const std::function<bool()>& done, long limit) {
    for (long k = 0; k < limit; ++k) {
        if (!chip.logic.writing() && done()) return true;
        chip.simulator.run(1);
    }
    return !chip.logic.writing() && done();
}

measure::GateRecord Watch::gate(std::size_t from) const {
    measure::GateRecord record;
    for (std::size_t k = from; k < cycles.size(); ++k) {
        record.open.push_back(cycles[k].buffer_en);
        record.searching.push_back(cycles[k].state == Chip::search);
        record.cycles.push_back(cycles[k].ring_cycles);
    }
    return record;
}

std::vector<bool> Watch::locked(std::size_t from) const {
    std::vector<bool> flags;
    for (std::size_t k = from; k < cycles.size(); ++k) flags.push_back(cycles[k].locked);
    return flags;
}

Run::Run(const Parameters& parameters, const Settings& settings, SimulatorOptions options)
    : chip(parameters, settings, options), watch(chip) {}

bool Run::start(bool spread, bool tracking, long limit) {
    chip.set_control(spread, tracking, false);
    return watch.run_until([this] { return chip.logic.controls().locked || chip.logic.state() == Chip::failed; }, limit);
}

bool Run::lock(Outcome& outcome, bool spread, long limit) {
    if (start(spread, false, limit) && chip.logic.controls().locked) return true;
    outcome.fail("no lock in " + std::to_string(watch.cycles.size()) + " cycles, sequencer state " +
                 std::to_string(chip.logic.state()));
    return false;
}

// ----------------------------------------------------------------------------
// straight.cpp   the logic alone, fb from a source of its own
// ----------------------------------------------------------------------------
#include "straight.h"

#include <algorithm>
#include <cmath>

#include "fixed_controls.h"

namespace {

// the reference domain leaves reset through a two-flop synchroniser
constexpr long reset_cycles = 4;

constexpr double   depth       = 0.005;
constexpr uint32_t half_period = 3906;

}  // namespace

Straight::Straight(const Bench& bench, double fb_ratio, std::function<double(double)> offset)
    : drive(logic, bench.parameters.fref, EdgeOrder(bench.aperture, bench.seed)) {
    drive.set_fb(fb_ratio * bench.parameters.fref, std::move(offset));
    drive.after_ref = [this](long) {
        counted.push_back(drive.fb_by_time());
        read.push_back(logic.fb_count());
        locked.push_back(logic.controls().locked);
    };
    logic.after_fb = [this] { moduli.push_back(logic.controls().mod); };
    drive.run(reset_cycles);
}

void Straight::enable(double ratio, bool spread) {
    spread_ = spread;
    write_ratio(ratio);
    const uint32_t step = static_cast<uint32_t>(std::floor(depth * ratio * 16777216.0 / half_period));
    logic.write(Logic::spread, step);
    logic.write(Logic::profile, half_period);
    uint32_t control = Logic::enable | Logic::band_override | Logic::fractional;
    if (spread) control |= Logic::spread_en;
    logic.write(Logic::control, control);
}

void Straight::write_ratio(double ratio) {
    logic.write(Logic::ratio, static_cast<uint32_t>(FixedControls::ratio_word(ratio)));
    const double least = spread_ ? ratio * (1 - depth) : ratio;
    lowest_ = lowest_ == 0 ? least : std::min(lowest_, least);
    highest_ = std::max(highest_, ratio);
}

void Straight::run(long cycles) {
    drive.run(cycles);
}

bool Straight::run_until(const std::function<bool()>& done, long limit) {
    for (long k = 0; k < limit; ++k) {
        if (!logic.writing() && done()) return true;
        drive.run(1);
    }
    return !logic.writing() && done();
}

// ----------------------------------------------------------------------------
// fixed_controls.cpp   fixed codes with the Verilated MASH
// ----------------------------------------------------------------------------
#include "fixed_controls.h"

#include <algorithm>
#include <cmath>

#include "Vmash.h"
#include "error.h"

// {N_int[4:0], fraction[23:0]}, the fraction rounded to its LSB
long FixedControls::ratio_word(double ratio) {
    if (!(ratio >= 9 && ratio < 30)) throw ModelError("ratio " + std::to_string(ratio) + " outside 9 to 30");
    long whole = static_cast<long>(std::floor(ratio));
    long fraction = std::lround((ratio - static_cast<double>(whole)) * 16777216.0);
    if (fraction == 16777216) {
        ++whole;
        fraction = 0;
    }
    return (whole << 24) | fraction;
}

FixedControls::FixedControls(const Controls& fixed, double ratio) : controls_(fixed), mash_(new Vmash) {
    const long word = ratio_word(ratio);
    mash_->fb = 0;
    mash_->rstb = 1;
    mash_->load = 1;
    mash_->hold = 0;
    mash_->hold_mod = 0;
    mash_->fractional = (word & 0xFFFFFF) != 0;
    mash_->ratio = static_cast<uint32_t>(word);
    mash_->eval();
    mash_->rstb = 0;
    mash_->eval();
    mash_->rstb = 1;
    mash_->eval();

    // two edges load the word and bring the modulus out of reset
    clock_mash();
    clock_mash();
}

FixedControls::~FixedControls() {
    mash_->final();
}

void FixedControls::clock_mash() {
    mash_->fb = 1;
    mash_->eval();
    mash_->fb = 0;
    mash_->eval();
    controls_.mod = mash_->mod;
}

void FixedControls::fire_every(long interval, const std::vector<long>& offsets) {
    if (interval < 2) throw ModelError("the firing interval must be two cycles or more");
    interval_ = interval;
    offsets_ = offsets;
}

void FixedControls::ref_edge() {
    if (interval_ == 0) return;
    long place = edges_++ % interval_;
    controls_.vcomp_clk = std::find(offsets_.begin(), offsets_.end(), place) != offsets_.end();
}

void FixedControls::fb_edge() {
    clock_mash();
}

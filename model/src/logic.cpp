// ----------------------------------------------------------------------------
// logic.cpp   the Verilated control logic as the loop's controller
// ----------------------------------------------------------------------------
#include "logic.h"

#include "Vbeatspread_logic.h"
#include "Vbeatspread_logic___024root.h"
#include "error.h"

long Logic::all_domain_errors_ = 0;

Logic::Logic() : top_(new Vbeatspread_logic) {
    top_->ref_clk = 0;
    top_->fb = 0;
    top_->reg_write = 0;
    top_->reg_address = 0;
    top_->reg_write_data = 0;
    top_->above = 0;

    // a falling rstb, so that every asynchronous reset takes effect
    top_->rstb = 1;
    top_->eval();
    top_->rstb = 0;
    top_->eval();
    top_->rstb = 1;
    top_->eval();
    sample();
}

Logic::~Logic() {
    top_->final();
}

void Logic::write(int address, uint32_t data) {
    if (address < 0 || address > 0xF) throw ModelError("register address " + std::to_string(address) + " outside the map");
    writes_.emplace_back(address, data);
}

uint32_t Logic::read(int address) {
    if (address < 0 || address > 0xF) throw ModelError("register address " + std::to_string(address) + " outside the map");
    top_->reg_address = static_cast<uint8_t>(address);
    top_->eval();
    return top_->reg_read_data;
}

int Logic::state() {
    return static_cast<int>((read(status) >> 24) & 0xF);
}

void Logic::ref_edge() {
    if (!writes_.empty()) {
        top_->reg_write = 1;
        top_->reg_address = static_cast<uint8_t>(writes_.front().first);
        top_->reg_write_data = writes_.front().second;
        writes_.pop_front();
    }
    top_->ref_clk = 0;
    top_->eval();
    top_->ref_clk = 1;
    top_->eval();
    top_->reg_write = 0;
    ++ref_edges_;
    const int mod = controls_.mod;
    sample();
    if (controls_.mod != mod) {
        ++domain_errors_;
        ++all_domain_errors_;
    }
}

void Logic::fb_edge() {
    top_->fb = 0;
    top_->eval();
    top_->fb = 1;
    top_->eval();
    Controls before = controls_;
    sample();
    before.mod = controls_.mod;
    if (!(before == controls_)) {
        ++domain_errors_;
        ++all_domain_errors_;
    }
    if (after_fb) after_fb();
}

uint32_t Logic::fb_count() const {
    return top_->rootp->beatspread_logic__DOT__count;
}

uint32_t Logic::mash_word() const {
    return top_->rootp->beatspread_logic__DOT__mash_word;
}

void Logic::set_above(bool above) {
    top_->above = above;
}

void Logic::sample() {
    controls_.bias_en      = top_->bias_en;
    controls_.dco_en       = top_->dco_en;
    controls_.divider_rstb = top_->divider_rstb;
    controls_.pump_en      = top_->pump_en;
    controls_.preset       = top_->preset;
    controls_.vset_en      = top_->vset_en;
    controls_.vcomp_clk    = top_->vcomp_clk;
    controls_.vcomp_swap   = top_->vcomp_swap;
    controls_.buffer_en    = top_->buffer_en;
    controls_.dcc_en       = top_->dcc_en;
    controls_.locked       = top_->locked;
    controls_.alarm        = top_->alarm;
    controls_.band         = top_->band;
    controls_.mod          = top_->mod;
    controls_.icp          = top_->icp;
    controls_.vset_code    = top_->vset_code;
}

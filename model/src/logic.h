// ----------------------------------------------------------------------------
// logic.h   the Verilated control logic as the loop's controller
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>

#include "controller.h"

class Vbeatspread_logic;

class Logic : public Controller {
public:
    // register map
    enum Address : int { control = 0x0, ratio = 0x1, spread = 0x2, profile = 0x3, loop = 0x4, window = 0x5,
                         band_register = 0x6, status = 0x7, learned = 0x8, bounds = 0x9, step = 0xA,
                         preset = 0xB, learned_down = 0xC };
    enum Control : uint32_t { enable = 1u << 0, standby = 1u << 1, fractional = 1u << 2, spread_en = 1u << 3,
                              track_en = 1u << 4, band_override = 1u << 5, recalibrate = 1u << 8 };
    enum Status : uint32_t { calibration_failed = 1u << 17, loss_seen = 1u << 20 };

    Logic();
    ~Logic() override;

    void ref_edge() override;
    void fb_edge() override;
    void set_above(bool above) override;
    const Controls& controls() const override { return controls_; }

    // a write takes effect on a later reference edge, one write an edge
    void write(int address, uint32_t data);
    bool writing() const { return !writes_.empty(); }
    uint32_t read(int address);

    int state();
    long ref_edges() const { return ref_edges_; }

    // internal probes: the fb count as the reference domain reads it, and the word the MASH takes next
    uint32_t fb_count() const;
    uint32_t mash_word() const;

    // called once the logic has taken an fb edge
    std::function<void()> after_fb;

    // outputs that changed on the other domain's edge, against the agreed interface,
    // in this run and in every run of the process
    long domain_errors() const { return domain_errors_; }
    static long all_domain_errors() { return all_domain_errors_; }

private:
    void sample();

    std::unique_ptr<Vbeatspread_logic> top_;
    std::deque<std::pair<int, uint32_t>> writes_;
    Controls controls_;
    long ref_edges_ = 0;
    long domain_errors_ = 0;
    static long all_domain_errors_;
};

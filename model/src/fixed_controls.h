// ----------------------------------------------------------------------------
// fixed_controls.h   fixed codes with the Verilated MASH
// ----------------------------------------------------------------------------
#pragma once

#include <memory>
#include <vector>

#include "controller.h"

class Vmash;

class FixedControls : public Controller {
public:
    FixedControls(const Controls& fixed, double ratio);
    ~FixedControls() override;

    void ref_edge() override;
    void fb_edge() override;
    void set_above(bool above) override { above_ = above; }
    const Controls& controls() const override { return controls_; }

    Controls& edit() { return controls_; }

    // vcomp_clk high for one reference cycle at these offsets in every interval
    void fire_every(long interval, const std::vector<long>& offsets);
    bool above() const { return above_; }
    static long ratio_word(double ratio);

private:
    void clock_mash();

    Controls controls_;
    std::unique_ptr<Vmash> mash_;
    bool above_ = false;
    long edges_ = 0;
    long interval_ = 0;
    std::vector<long> offsets_;
};

// ----------------------------------------------------------------------------
// controller.h   control outputs that drive the analog loop
// ----------------------------------------------------------------------------
#pragma once

#include <tuple>

struct Controls {
    bool bias_en      = false;
    bool dco_en       = false;
    bool divider_rstb = false;
    bool pump_en      = false;
    bool preset       = false;
    bool vset_en      = false;
    bool vcomp_clk    = false;
    bool vcomp_swap   = false;
    bool buffer_en    = false;
    bool dcc_en       = false;
    bool locked       = false;
    bool alarm        = false;
    int  band         = 0;
    int  mod          = 16;
    int  icp          = 8;
    int  vset_code    = 0;

    auto fields() const {
        return std::tie(bias_en, dco_en, divider_rstb, pump_en, preset, vset_en, vcomp_clk, vcomp_swap, buffer_en,
                        dcc_en, locked, alarm, band, mod, icp, vset_code);
    }
    bool operator==(const Controls& other) const { return fields() == other.fields(); }
};

// Either the Verilated logic or fixed codes. Outputs change only on the edges below.
class Controller {
public:
    virtual ~Controller() = default;
    virtual void ref_edge() = 0;
    virtual void fb_edge() = 0;
    virtual void set_above(bool above) = 0;
    virtual const Controls& controls() const = 0;
};

// ----------------------------------------------------------------------------
// bench.cpp   cases of the logic bench
// ----------------------------------------------------------------------------
#include "bench.h"

#include "error.h"

SimulatorOptions Bench::options() const {
    SimulatorOptions options;
    options.edge_aperture = aperture;
    options.edge_seed = seed;
    return options;
}

const std::vector<CaseKind>& case_kinds() {
    static const std::vector<CaseKind> kinds = {
        {"calibration",   calibration_case,   {"ratio", "spread"}},
        {"hold",          hold_case,          {"ratio", "spread", "hold_us"}},
        {"no_band",       no_band_case,       {"ratio", "band_scale", "band_shift_hz"}},
        {"fb_frequency",  fb_frequency_case,  {"fb_ratio", "cycles"}},
        {"fb_swept",      fb_swept_case,      {"windows", "sweep_ps", "sweep_cycles", "ratio_low", "ratio_high",
                                               "switch_cycles"}},
        {"slip",          slip_case,          {"slip_every", "cycles"}},
        {"divider_drops", divider_drops_case, {"ratio"}},
        {"spread",        spread_case,        {"ratio", "depth", "lowest_modulus", "highest_modulus"}},
        {"loss",          loss_case,          {"ratio", "missing_edges"}},
        {"standby",       standby_case,       {"ratio", "hold_us"}},
        {"writes",        writes_case,        {"ratio", "new_ratio", "icp", "cycles"}},
        {"supply_ramp",   supply_ramp_case,   {"ratio", "from_v", "to_v", "ramp_us"}},
        {"carry",         carry_case,         {}},
        {"search_gate",   search_gate_case,   {"ratio"}},
        {"temperature_loss",  temperature_loss_case,  {"ratio", "spread", "from_c", "to_c", "ramp_us", "hold_us"}},
        {"temperature_track", temperature_track_case, {"ratio", "spread", "from_c", "to_c", "ramp_us", "hold_us"}},
    };
    return kinds;
}

const CaseKind& case_kind(const std::string& name) {
    for (const CaseKind& kind : case_kinds())
        if (name == kind.name) return kind;
    throw ModelError("unknown case kind '" + name + "'");
}

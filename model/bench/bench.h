// ----------------------------------------------------------------------------
// bench.h   cases of the logic bench
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "cases/options.h"
#include "outcome.h"
#include "parameters.h"
#include "simulator.h"

// reference cycles in one window of the lock detector
constexpr long lock_window = 256;

struct Bench {
    Parameters parameters;
    std::uint32_t seed = 0;
    double aperture = 0;

    SimulatorOptions options() const;
};

using CaseRun = Outcome (*)(const Bench& bench, Options& settings);

struct CaseKind {
    const char* name;
    CaseRun run;
    std::vector<std::string> keys;
};

const std::vector<CaseKind>& case_kinds();
const CaseKind& case_kind(const std::string& name);

// ---------------------------------------------------------------- cases
Outcome calibration_case(const Bench& bench, Options& settings);
Outcome hold_case(const Bench& bench, Options& settings);
Outcome no_band_case(const Bench& bench, Options& settings);
Outcome fb_frequency_case(const Bench& bench, Options& settings);
Outcome fb_swept_case(const Bench& bench, Options& settings);
Outcome slip_case(const Bench& bench, Options& settings);
Outcome divider_drops_case(const Bench& bench, Options& settings);
Outcome spread_case(const Bench& bench, Options& settings);
Outcome loss_case(const Bench& bench, Options& settings);
Outcome standby_case(const Bench& bench, Options& settings);
Outcome writes_case(const Bench& bench, Options& settings);
Outcome supply_ramp_case(const Bench& bench, Options& settings);
Outcome carry_case(const Bench& bench, Options& settings);
Outcome search_gate_case(const Bench& bench, Options& settings);
Outcome temperature_loss_case(const Bench& bench, Options& settings);
Outcome temperature_track_case(const Bench& bench, Options& settings);

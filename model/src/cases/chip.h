// ----------------------------------------------------------------------------
// chip.h   the loop around the Verilated logic, driven by its registers
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

#include "cases/settings.h"
#include "logic.h"
#include "parameters.h"
#include "simulator.h"

class Chip {
public:
    // sequencer states read from the status register
    enum State { off = 0, bias = 1, search = 2, lock_wait = 3, locked = 4, track = 5, spread_stop = 6,
                 filter_code = 7, park = 8, standby = 9, failed = 10 };

    Chip(const Parameters& parameters, const Settings& settings, SimulatorOptions options = {});

    // control word with enable set
    void set_control(bool spread, bool tracking, bool standby_on);

    // cycles run until done() holds, or an error once limit cycles have passed
    long run_until(const std::function<bool()>& done, long limit, const std::string& what);
    void calibrate(bool spread, bool tracking);

    Logic logic;
    Simulator simulator;
    Settings settings;
};

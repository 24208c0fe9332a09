// ----------------------------------------------------------------------------
// watch.h   the chip's outputs recorded a reference cycle at a time
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "cases/chip.h"
#include "measure/gate.h"
#include "outcome.h"

// The controls the logic held over one reference cycle, the ring's cycles in it
// and vctrl at its end.
struct Cycle {
    int    state;
    int    band;
    bool   dco_en;
    bool   pump_en;
    bool   buffer_en;
    bool   locked;
    bool   alarm;
    double ring_cycles;
    double vctrl;
};

class Watch {
public:
    explicit Watch(Chip& chip);
    ~Watch();
    Watch(const Watch&) = delete;
    Watch& operator=(const Watch&) = delete;

    void run(long cycles);

    // false where done() did not hold within limit cycles
    bool run_until(const std::function<bool()>& done, long limit);

    measure::GateRecord gate(std::size_t from = 0) const;
    std::vector<bool> locked(std::size_t from = 0) const;

    Chip& chip;
    std::vector<Cycle> cycles;

private:
    bool started_ = false;
    double phase_ = 0;
};

// bias wait, a search with its sweep and the lock wait, with room to spare
constexpr long lock_limit = 60000;

// reference cycles in lock before a case goes on
constexpr long settle_in_lock = 512;

// a chip at one setting, watched from its first edge
class Run {
public:
    Run(const Parameters& parameters, const Settings& settings, SimulatorOptions options);

    // enable with the control bits given; false where neither lock nor a failed
    // calibration came within limit cycles
    bool start(bool spread, bool tracking, long limit);

    // false, with the reason in outcome, where the start did not end in lock
    bool lock(Outcome& outcome, bool spread, long limit = lock_limit);

    Chip chip;
    Watch watch;
};

// ----------------------------------------------------------------------------
// lock.h   lock flag and fb count read by the logic
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

struct LockFlags {
    long rises      = 0;    // lock declared
    long falls      = 0;    // lock lost
    long first_rise = -1;   // sample of the first declaration, -1 where none
    long first_fall = -1;   // sample of the first loss, -1 where none
    bool last       = false;
};

// the lock flag sampled once a reference cycle
LockFlags lock_flags(const std::vector<bool>& locked);

// Largest error of a count read through a pipeline of latency samples against the
// count it should hold, both taken modulo a power of two (the counter's width).
long count_error(const std::vector<long>& counted, const std::vector<long>& read, long latency, int bits);

}  // namespace measure

// ----------------------------------------------------------------------------
// lock.cpp   lock flag and fb count read by the logic
// ----------------------------------------------------------------------------
#include "measure/lock.h"

#include <cstdlib>

#include "error.h"

namespace measure {

LockFlags lock_flags(const std::vector<bool>& locked) {
    if (locked.empty()) throw ModelError("lock flags: no samples");
    LockFlags flags;
    flags.last = locked.front();
    if (flags.last) flags.first_rise = 0;
    for (size_t k = 1; k < locked.size(); ++k) {
        if (locked[k] && !locked[k - 1]) {
            ++flags.rises;
            if (flags.first_rise < 0) flags.first_rise = static_cast<long>(k);
        }
        if (!locked[k] && locked[k - 1]) {
            ++flags.falls;
            if (flags.first_fall < 0) flags.first_fall = static_cast<long>(k);
        }
        flags.last = locked[k];
    }
    return flags;
}

long count_error(const std::vector<long>& counted, const std::vector<long>& read, long latency, int bits) {
    if (counted.size() != read.size()) throw ModelError("count error: the two records differ in length");
    if (bits < 1 || bits > 30) throw ModelError("count error: the counter's width must be 1 to 30 bits");
    if (latency < 0 || static_cast<size_t>(latency) >= read.size())
        throw ModelError("count error: the latency must be zero or more and shorter than the record");
    const long modulus = 1L << bits, half = modulus / 2;
    long worst = 0;
    for (size_t k = 0; k + static_cast<size_t>(latency) < read.size(); ++k) {
        long want = counted[k], got = read[k + static_cast<size_t>(latency)];
        if (want < 0 || got < 0 || got >= modulus) throw ModelError("count error: a count outside the counter's range");
        long error = ((got - want) % modulus + modulus) % modulus;
        if (error >= half) error -= modulus;
        if (std::labs(error) > std::labs(worst)) worst = error;
    }
    return worst;
}

}  // namespace measure

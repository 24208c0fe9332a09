// ----------------------------------------------------------------------------
// edge_order.cpp   order of nearly coincident ref and fb edges
// ----------------------------------------------------------------------------
#include "edge_order.h"

#include <cmath>

#include "error.h"

EdgeOrder::EdgeOrder(double aperture, std::uint32_t seed) : aperture_(aperture), random_(seed) {
    if (!(aperture >= 0) || !std::isfinite(aperture)) throw ModelError("the edge aperture must be zero or positive");
}

bool EdgeOrder::within(double ref_time, double fb_time) const {
    return std::fabs(fb_time - ref_time) < aperture_;
}

// the top bit of the generator's word, which is the same on every platform
bool EdgeOrder::fb_first() {
    ++draws_;
    bool first = (random_() >> 31) & 1u;
    if (first) ++fb_firsts_;
    return first;
}

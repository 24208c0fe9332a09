// ----------------------------------------------------------------------------
// slip.h   first whole cycle that fb falls behind ref
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

// ref and fb are edge times. At each ref edge inside the span of the fb edges,
// fb's phase is its count of edges so far plus the part of its current cycle
// gone by, less the ref edge's own count. The base is the mean of that phase
// over the first base_edges such ref edges. The answer is the index into ref of
// the first edge at which the phase lies a whole cycle or more below the base,
// or -1 where none does.
long first_slip(const std::vector<double>& ref, const std::vector<double>& fb, long base_edges);

}  // namespace measure

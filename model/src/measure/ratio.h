// ----------------------------------------------------------------------------
// ratio.h   ratio words and moduli of the fb domain
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <vector>

namespace measure {

// ratio words {N_int[4:0], fraction[23:0]} in units of one LSB (2^-24)
double mean_word(const std::vector<std::uint32_t>& words);
std::uint32_t least_word(const std::vector<std::uint32_t>& words);

// mean output over reference frequency, from the ring's cycles in each reference cycle
double mean_ratio(const std::vector<double>& cycles);

struct ModuliSpan {
    int lowest  = 0;
    int highest = 0;
};
ModuliSpan moduli_span(const std::vector<int>& moduli);

// Moduli that a second-order MASH cannot send for words between lowest and highest
// (as ratios): it sends N_int - 1 to N_int + 2 of each word.
long moduli_outside(const std::vector<int>& moduli, double lowest, double highest);

}  // namespace measure

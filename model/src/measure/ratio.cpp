// ----------------------------------------------------------------------------
// ratio.cpp   ratio words and moduli of the fb domain
// ----------------------------------------------------------------------------
#include "measure/ratio.h"

#include <cmath>

#include "error.h"
#include "measure/check.h"

namespace measure {

namespace {

constexpr std::uint32_t word_limit = 1u << 29;
constexpr int modulus_limit = 32;

void check_words(const std::vector<std::uint32_t>& words) {
    if (words.empty()) throw ModelError("ratio words: none recorded");
    for (std::uint32_t word : words)
        if (word >= word_limit) throw ModelError("ratio words: a word wider than 29 bits");
}

void check_moduli(const std::vector<int>& moduli) {
    if (moduli.empty()) throw ModelError("moduli: none recorded");
    for (int modulus : moduli)
        if (modulus < 0 || modulus >= modulus_limit) throw ModelError("moduli: a modulus outside 0 to 31");
}

}  // namespace

// summed in whole LSBs, so the mean of one profile period is exact
double mean_word(const std::vector<std::uint32_t>& words) {
    check_words(words);
    std::uint64_t sum = 0;
    for (std::uint32_t word : words) sum += word;
    const std::uint64_t count = words.size();
    return static_cast<double>(sum / count) + static_cast<double>(sum % count) / static_cast<double>(count);
}

std::uint32_t least_word(const std::vector<std::uint32_t>& words) {
    check_words(words);
    std::uint32_t least = words.front();
    for (std::uint32_t word : words)
        if (word < least) least = word;
    return least;
}

double mean_ratio(const std::vector<double>& cycles) {
    finite(cycles, "ring cycles");
    double sum = 0;
    for (double value : cycles) {
        if (value < 0) throw ModelError("ring cycles: a negative count");
        sum += value;
    }
    return sum / static_cast<double>(cycles.size());
}

ModuliSpan moduli_span(const std::vector<int>& moduli) {
    check_moduli(moduli);
    ModuliSpan span{moduli.front(), moduli.front()};
    for (int modulus : moduli) {
        if (modulus < span.lowest) span.lowest = modulus;
        if (modulus > span.highest) span.highest = modulus;
    }
    return span;
}

long moduli_outside(const std::vector<int>& moduli, double lowest, double highest) {
    check_moduli(moduli);
    if (!(lowest > 0) || !(highest >= lowest) || !std::isfinite(highest))
        throw ModelError("moduli: the word range must be positive and in order");
    const double least = std::floor(lowest) - 1, most = std::floor(highest) + 2;
    long outside = 0;
    for (int modulus : moduli)
        if (modulus < least || modulus > most) ++outside;
    return outside;
}

}  // namespace measure

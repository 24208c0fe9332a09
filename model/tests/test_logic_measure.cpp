// ----------------------------------------------------------------------------
// test_logic_measure.cpp   tests of the logic bench's measurements
// ----------------------------------------------------------------------------
#include <cstdint>
#include <limits>

#include "check.h"
#include "measure/gate.h"
#include "measure/lock.h"
#include "measure/ratio.h"
#include "measure/slip.h"

using namespace measure;
using testing::near;
using testing::raises;
using testing::truth;

namespace {

const double missing = std::numeric_limits<double>::quiet_NaN();

}  // namespace

// ---------------------------------------------------------------- lock flag
TEST(lock_flags_known_sequence) {
    LockFlags flags = lock_flags({false, false, true, true, false, true, true, true});
    truth(flags.rises == 2 && flags.falls == 1, "two declarations and one loss");
    truth(flags.first_rise == 2 && flags.first_fall == 4, "first rise at 2, first fall at 4");
    truth(flags.last, "locked at the end");
}

TEST(lock_flags_locked_from_the_start) {
    LockFlags flags = lock_flags({true, true, false});
    truth(flags.rises == 0 && flags.falls == 1 && flags.first_rise == 0 && !flags.last, "held, then lost");
    LockFlags never = lock_flags({false, false});
    truth(never.rises == 0 && never.first_rise == -1 && never.first_fall == -1, "never locked");
}

TEST(lock_flags_garbled) {
    raises([] { lock_flags({}); }, "no samples");
}

// ---------------------------------------------------------------- count read
// the read runs two samples behind; one +1 and one -3 error
TEST(count_error_known_answer) {
    std::vector<long> counted = {0, 1, 2, 3, 4, 5, 6, 7};
    std::vector<long> read = {0, 0, 0, 1, 3, 3, 4, 2};
    near(static_cast<double>(count_error(counted, read, 2, 16)), -3, 0, "largest error, with its sign");
    near(static_cast<double>(count_error(counted, {0, 0, 0, 1, 2, 3, 4, 5}, 2, 16)), 0, 0, "a clean read");
}

TEST(count_error_either_order) {
    std::vector<long> counted = {10, 11, 12, 13};
    near(static_cast<double>(count_error(counted, {15, 9, 12, 13}, 0, 16)), 5, 0, "larger first");
    near(static_cast<double>(count_error(counted, {9, 16, 12, 13}, 0, 16)), 5, 0, "larger second");
}

// a 16-bit count that has wrapped reads right
TEST(count_error_wraps) {
    near(static_cast<double>(count_error({65535, 65536, 65537}, {65535, 0, 1}, 0, 16)), 0, 0, "wrapped read");
    near(static_cast<double>(count_error({65536}, {65535}, 0, 16)), -1, 0, "one short across the wrap");
}

TEST(count_error_garbled) {
    raises([] { count_error({1, 2}, {1}, 0, 16); }, "records of unequal length");
    raises([] { count_error({1, 2}, {1, 2}, 2, 16); }, "latency as long as the record");
    raises([] { count_error({1, 2}, {1, 2}, -1, 16); }, "negative latency");
    raises([] { count_error({1, 2}, {1, 70000}, 0, 16); }, "read beyond 16 bits");
    raises([] { count_error({1, 2}, {1, 2}, 0, 0); }, "no width");
}

// ---------------------------------------------------------------- ratio words
// a triangle of step 3 over a half period of 4 about 16.0: mean 16.0 - 6 LSBs
TEST(mean_word_of_a_triangle) {
    const uint32_t n = 16u << 24;
    std::vector<uint32_t> words;
    for (uint32_t offset : {0u, 3u, 6u, 9u, 12u, 9u, 6u, 3u}) words.push_back(n - offset);
    near(mean_word(words) - n, -6.0, 1e-9, "mean of the period");
    truth(least_word(words) == n - 12, "least word");
}

TEST(mean_word_keeps_every_lsb) {
    const uint32_t n = 16u << 24;
    near(mean_word({n, n + 1}) - n, 0.5, 1e-9, "half an LSB");
}

TEST(least_word_either_order) {
    truth(least_word({100, 40, 70}) == 40 && least_word({40, 100, 70}) == 40 && least_word({70, 100, 40}) == 40,
          "least wherever it lies");
}

TEST(words_garbled) {
    raises([] { mean_word({}); }, "no words");
    raises([] { least_word({1u << 29}); }, "a word of 30 bits");
}

// 16.05 as 16, 16, 16 and 16.2 cycles
TEST(mean_ratio_known_answer) {
    near(mean_ratio({16, 16, 16, 16.2}), 16.05, 1e-12, "mean ratio");
    near(mean_ratio({12.8}), 12.8, 1e-12, "one cycle");
}

TEST(mean_ratio_garbled) {
    raises([] { mean_ratio({}); }, "no cycles");
    raises([] { mean_ratio({16, missing}); }, "a cycle not a number");
    raises([] { mean_ratio({16, -1}); }, "a negative count");
}

// ---------------------------------------------------------------- moduli
TEST(moduli_span_either_order) {
    ModuliSpan first = moduli_span({14, 17, 15, 16});
    ModuliSpan second = moduli_span({17, 14, 16, 15});
    truth(first.lowest == 14 && first.highest == 17, "14 to 17");
    truth(second.lowest == 14 && second.highest == 17, "14 to 17 in the other order");
}

// words 15.91 to 16.01 allow 14 to 18
TEST(moduli_outside_known_answer) {
    near(static_cast<double>(moduli_outside({14, 15, 16, 17, 18}, 15.91, 16.01)), 0, 0, "all sent by the MASH");
    near(static_cast<double>(moduli_outside({13, 16, 19, 31, 0}, 15.91, 16.01)), 4, 0, "13, 19, 31 and 0 outside");
    near(static_cast<double>(moduli_outside({15, 18, 19}, 16.0, 16.0)), 1, 0, "an integer word allows 15 to 18");
}

TEST(moduli_garbled) {
    raises([] { moduli_span({}); }, "no moduli");
    raises([] { moduli_span({16, 32}); }, "a modulus wider than 5 bits");
    raises([] { moduli_outside({16}, 16.1, 16.0); }, "word range reversed");
    raises([] { moduli_outside({16}, missing, 16.0); }, "word range not a number");
    raises([] { moduli_outside({-1}, 15.0, 16.0); }, "a negative modulus");
}

// ---------------------------------------------------------------- output gate
// 16 ring cycles a reference cycle against a limit of 17
TEST(gate_figures_known_answer) {
    GateRecord record;
    record.open      = {false, false, true, true, true, false, false};
    record.searching = {true, true, false, false, false, false, true};
    record.cycles    = {20, 18, 16, 18, 16, 16, 20};
    GateFigures figures = gate_figures(record, 17);
    truth(figures.open_in_search == 0, "closed through the search");
    truth(figures.over_frequency == 1, "one open cycle at 18 ring cycles");
    truth(figures.runts == 0, "every change with the ring running");

    record.searching[3] = true;
    truth(gate_figures(record, 17).open_in_search == 1, "open in a search cycle");
    truth(gate_figures(record, 20).over_frequency == 0, "nothing over a higher limit");
}

// The gate closing with the ring stopping on the same edge, and opening as it starts.
TEST(gate_runts_at_stopped_ring) {
    GateRecord record;
    record.open      = {true, false, false, true};
    record.searching = {false, false, false, false};
    record.cycles    = {16, 0.4, 0, 1.5};
    truth(gate_figures(record, 17).runts == 2, "a close and an open short of two ring cycles");
    record.cycles = {16, 2.5, 0, 16};
    truth(gate_figures(record, 17).runts == 0, "two ring cycles or more after each change");
}

TEST(gate_garbled) {
    GateRecord record;
    raises([&record] { gate_figures(record, 17); }, "no cycles");
    record.open = {true, false};
    record.searching = {false};
    record.cycles = {16, 16};
    raises([&record] { gate_figures(record, 17); }, "records of unequal length");
    record.searching = {false, false};
    record.cycles = {16, missing};
    raises([&record] { gate_figures(record, 17); }, "a cycle count not a number");
    record.cycles = {16, -1};
    raises([&record] { gate_figures(record, 17); }, "a negative cycle count");
    record.cycles = {16, 16};
    raises([&record] { gate_figures(record, 0); }, "no limit");
}

// ---------------------------------------------------------------- cycle slip
// Edge times in units of 1, ref every 4 and fb every `period` from -1. With a
// period of 4.03 fb loses 0.03/4.03 of a cycle on each ref edge, a whole one
// by ref edge 134.3.
namespace {

std::vector<double> edges(double first, double period, int count) {
    std::vector<double> times;
    for (int k = 0; k < count; ++k) times.push_back(first + period * k);
    return times;
}

}  // namespace

TEST(first_slip_of_a_slow_fb) {
    const std::vector<double> ref = edges(0, 4, 200);
    near(static_cast<double>(first_slip(ref, edges(-1, 4.03, 202), 1)), 135, 0, "slip at ref edge 135");
    near(static_cast<double>(first_slip(ref, edges(-1, 4.03, 202), 3)), 136, 0, "one later on a base of three");
    near(static_cast<double>(first_slip(ref, edges(-1, 3.97, 202), 1)), -1, 0, "a fast fb gains, and never slips");
    near(static_cast<double>(first_slip(ref, edges(-1, 4, 202), 1)), -1, 0, "a locked fb never slips");
}

// fb drops one edge, so the ref edge after it finds fb a whole cycle behind
TEST(first_slip_of_a_dropped_edge) {
    std::vector<double> fb;
    for (int m = 0; m < 202; ++m)
        if (m != 50 && m != 120) fb.push_back(-1 + 4.0 * m);
    const std::vector<double> ref = edges(0, 4, 200);
    near(static_cast<double>(first_slip(ref, fb, 1)), 51, 0, "the first of two drops");
    fb.insert(fb.begin() + 50, 199.0);
    near(static_cast<double>(first_slip(ref, fb, 1)), 121, 0, "the second, with the first restored");
}

// ref edges before the first fb edge are not judged
TEST(first_slip_starts_inside_the_fb_edges) {
    near(static_cast<double>(first_slip(edges(-8, 4, 210), edges(-1, 4.03, 202), 1)), 137, 0, "two early ref edges skipped");
}

TEST(first_slip_garbled) {
    const std::vector<double> ref = edges(0, 4, 20);
    raises([&] { first_slip(ref, {}, 1); }, "no fb edges");
    raises([&] { first_slip(ref, {1.0}, 1); }, "one fb edge");
    raises([&] { first_slip(ref, edges(-1, 4, 22), 0); }, "no base");
    raises([&] { first_slip(ref, edges(-1, 4, 22), 30); }, "a base longer than the record");
    raises([&] { first_slip({0, 8, 4}, edges(-1, 4, 22), 1); }, "ref edges out of order");
    raises([&] { first_slip(ref, {-1, 3, 3, 7}, 1); }, "fb edges that do not rise");
    raises([&] { first_slip(ref, {-1, missing, 7}, 1); }, "an fb edge not a number");
    raises([&] { first_slip(ref, edges(100, 4, 22), 1); }, "no ref edge inside the fb edges");
}

TEST_MAIN

// ----------------------------------------------------------------------------
// test_measure.cpp   tests of the model's measurements
// ----------------------------------------------------------------------------
#include <algorithm>
#include <complex>
#include <limits>

#include "check.h"
#include "measure/jitter.h"
#include "measure/settle.h"
#include "measure/spectrum.h"
#include "measure/spread.h"
#include "measure/tracking.h"
#include "measure/transfer.h"
#include "measure/worst.h"

using namespace measure;
using testing::near;
using testing::raises;
using testing::truth;

namespace {

const double missing = std::numeric_limits<double>::quiet_NaN();
const double rate = 250e6;

std::vector<double> grid(size_t count, double step = 1 / rate) {
    std::vector<double> times(count);
    for (size_t k = 0; k < count; ++k) times[k] = step * static_cast<double>(k);
    return times;
}

// phase in cycles of a triangular down-spread of depth at the given period
std::vector<double> spread_phase(size_t count, double hz, double depth, double period) {
    std::vector<double> phase(count, 0.0);
    for (size_t k = 1; k < count; ++k) {
        double t = static_cast<double>(k) / rate, position = std::fmod(t / period, 1.0);
        double shape = position < 0.5 ? 2 * position : 2 - 2 * position;
        phase[k] = phase[k - 1] + hz * (1 - depth * shape) / rate;
    }
    return phase;
}

}  // namespace

// ---------------------------------------------------------------- settling
// 100 ps decaying with 100 ns onto 5 ps: inside 10 ps after 100 ns ln 10
TEST(settle_known_decay) {
    std::vector<double> times = grid(400, 4e-9), errors;
    for (double t : times) errors.push_back(5e-12 - 100e-12 * std::exp(-t / 100e-9));
    near(settle_time(times, errors, 0.0, 10e-12, 50), 100e-9 * std::log(10.0), 0.5e-9, "settle time");
    near(settle_time(times, errors, -20e-9, 10e-12, 50), 100e-9 * std::log(10.0) + 20e-9, 0.5e-9, "from an earlier start");
}

TEST(settle_takes_last_excursion_either_order) {
    std::vector<double> times = grid(200, 4e-9);
    std::vector<double> first(200, 0.0), second(200, 0.0);
    first[10] = 50e-12;
    first[60] = 12e-12;
    second[10] = 12e-12;
    second[60] = 50e-12;
    near(settle_time(times, first, 0.0, 10e-12, 20), 240e-9 + 4e-9 * (2.0 / 12.0), 1e-12, "small excursion last");
    near(settle_time(times, second, 0.0, 10e-12, 20), 240e-9 + 4e-9 * (40.0 / 50.0), 1e-12, "large excursion last");
}

TEST(settle_garbled) {
    std::vector<double> times = grid(100, 4e-9), errors(100, 0.0);
    raises([&] { auto bad = errors; bad[3] = missing; settle_time(times, bad, 0.0, 10e-12, 20); }, "not a number");
    raises([&] { auto bad = times; std::swap(bad[4], bad[5]); settle_time(bad, errors, 0.0, 10e-12, 20); }, "time backwards");
    raises([&] { settle_time(times, std::vector<double>(99, 0.0), 0.0, 10e-12, 20); }, "lengths differ");
    raises([&] { auto bad = errors; bad[95] = 1e-9; settle_time(times, bad, 0.0, 10e-12, 20); }, "not settled at the end");
    raises([&] { settle_time({}, {}, 0.0, 10e-12, 20); }, "empty");
}

// ---------------------------------------------------------------- lock-in, bandwidth, margin
TEST(lock_in_known_tone) {
    std::vector<double> times = grid(2500), values;
    for (double t : times) values.push_back(1.0 + 3.0 * std::sin(2 * M_PI * 1e6 * t) + 0.5 * std::cos(2 * M_PI * 3e6 * t));
    std::complex<double> tone = lock_in(times, values, 1e6);
    near(tone.real(), 0.0, 1e-9, "sine has no cosine part");
    near(tone.imag(), -3.0, 1e-9, "sine amplitude and sign");
    near(std::abs(lock_in(times, values, 3e6)), 0.5, 1e-9, "second tone");

    // 2.7 periods of a delayed tone, with no whole number of periods
    std::vector<double> part(times.begin(), times.begin() + 675), shifted;
    for (double t : part) shifted.push_back(2.0 * std::cos(2 * M_PI * 1.2e6 * t - 0.4) - 1.0);
    std::complex<double> partial = lock_in(part, shifted, 1.2e6);
    near(std::abs(partial), 2.0, 1e-9, "amplitude over part periods");
    near(std::arg(partial), -0.4, 1e-9, "phase over part periods");
}

TEST(lock_in_garbled) {
    std::vector<double> times = grid(2500), values(2500, 1.0);
    raises([&] { lock_in(times, values, 0.05e6); }, "part of a period");
    raises([&] { auto bad = values; bad[7] = missing; lock_in(times, bad, 1e6); }, "not a number");
    raises([&] { auto bad = times; std::swap(bad[9], bad[10]); lock_in(bad, values, 1e6); }, "time backwards");
    raises([&] { lock_in(times, std::vector<double>(2499, 1.0), 1e6); }, "lengths differ");
}

namespace {

// second-order closed loop with natural frequency fn and damping zeta
Transfer second_order(double fn, double zeta) {
    return [fn, zeta](double hz) {
        std::complex<double> s(0, hz / fn);
        return 1.0 / (s * s + 2 * zeta * s + 1.0);
    };
}

// integrator with a delay, crossing at fc, as a closed loop
Transfer delayed_integrator(double fc, double delay) {
    return [fc, delay](double hz) {
        std::complex<double> s(0, 2 * M_PI * hz);
        std::complex<double> open_loop = 2 * M_PI * fc / s * std::exp(-s * delay);
        return open_loop / (1.0 + open_loop);
    };
}

}  // namespace

TEST(bandwidth_known_loops) {
    near(bandwidth(second_order(4e6, 1 / std::sqrt(2.0)), 1e5, 1e9, 30), 4e6, 4e6 * 2e-3, "flat loop");
    double peaked = 4e6 * std::sqrt(0.5 + std::sqrt(1.25));
    near(bandwidth(second_order(4e6, 0.5), 1e5, 1e9, 30), peaked, peaked * 2e-3, "peaking loop, past the peak");
}

TEST(bandwidth_garbled) {
    raises([] { bandwidth([](double) { return std::complex<double>(1.0, 0.0); }, 1e5, 1e9, 20); }, "never falls");
    raises([] { bandwidth([](double) { return std::complex<double>(missing, 0.0); }, 1e5, 1e9, 20); }, "not a number");
    raises([] { bandwidth(second_order(4e6, 0.7), 1e9, 1e5, 20); }, "ends swapped");
}

TEST(phase_margin_known_loop) {
    Margin margin = phase_margin(delayed_integrator(3e6, 20e-9), 1e5, 1e9, 30);
    near(margin.crossover, 3e6, 3e6 * 2e-3, "crossover");
    near(margin.degrees, 90.0 - 2 * M_PI * 3e6 * 20e-9 * 180 / M_PI, 0.2, "margin");
}

TEST(phase_margin_garbled) {
    raises([] { phase_margin([](double) { return std::complex<double>(1.0, 0.0); }, 1e5, 1e9, 20); }, "no crossover");
    raises([] { phase_margin([](double) { return std::complex<double>(0.0, missing); }, 1e5, 1e9, 20); }, "not a number");
}

// ---------------------------------------------------------------- spectra
TEST(fourier_matches_direct_sum) {
    std::vector<std::complex<double>> samples;
    for (int k = 0; k < 37; ++k) samples.emplace_back(std::sin(0.3 * k * k), std::cos(1.7 * k));
    std::vector<std::complex<double>> fast = fourier(samples);
    for (int bin = 0; bin < 37; ++bin) {
        std::complex<double> sum = 0.0;
        for (int k = 0; k < 37; ++k) sum += samples[static_cast<size_t>(k)] * std::polar(1.0, -2 * M_PI * bin * k / 37.0);
        near(std::abs(fast[static_cast<size_t>(bin)] - sum), 0.0, 1e-9, "bin " + std::to_string(bin));
    }
}

TEST(spectral_peak_carrier_and_spread) {
    const size_t count = 7812 * 2;
    std::vector<double> carrier(count);
    for (size_t k = 0; k < count; ++k) carrier[k] = (4.0e9 + 10e6) * static_cast<double>(k) / rate;
    near(spectral_peak_db(carrier, rate, 4.0e9, 1e6), 0.0, 0.05, "one line");

    // 20 MHz of triangular spread: about a twentieth of the power in 1 MHz
    std::vector<double> spread = spread_phase(count, 4.0e9, 0.005, 7812 / rate);
    near(spectral_peak_db(spread, rate, 4.0e9, 1e6), -13.0, 0.7, "spread line");
}

TEST(spectral_peak_garbled) {
    std::vector<double> phase(4096, 0.0);
    raises([&] { auto bad = phase; bad[100] = missing; spectral_peak_db(bad, rate, 4e9, 1e6); }, "not a number");
    raises([&] { spectral_peak_db(std::vector<double>(64, 0.0), rate, 4e9, 1e6); }, "record too short");
    raises([&] { spectral_peak_db(phase, rate, 4e9, 0.0); }, "no bandwidth");
}

// A line 10 MHz either side of the carrier, then the down-spread's band below it.
TEST(rbw_spectrum_places_the_lines) {
    const size_t count = 7812 * 2;
    for (double offset : {10e6, -10e6}) {
        std::vector<double> line(count);
        for (size_t k = 0; k < count; ++k) line[k] = (4.0e9 + offset) * static_cast<double>(k) / rate;
        std::vector<SpectrumPoint> points = rbw_spectrum(line, rate, 4.0e9, 1e6);
        truth(points.size() == count, "one window a bin");
        double weighted = 0, total = 0, peak = 0;
        for (const SpectrumPoint& point : points) {
            if (point.power > 0.5) {
                weighted += point.offset;
                total += 1;
            }
            peak = std::max(peak, point.power);
        }
        near(weighted / total, offset, rate / count, "centre of the line at " + std::to_string(offset));
        near(10 * std::log10(peak), spectral_peak_db(line, rate, 4.0e9, 1e6), 1e-9, "the peak's own figure");
    }

    std::vector<SpectrumPoint> points = rbw_spectrum(spread_phase(count, 4.0e9, 0.005, 7812 / rate), rate, 4.0e9, 1e6);
    double weighted = 0, total = 0;
    for (const SpectrumPoint& point : points) {
        weighted += point.offset * point.power;
        total += point.power;
    }
    near(weighted / total, -10e6, 0.5e6, "the spread lies below the carrier");
    truth(points.front().offset < -124e6 && points.back().offset <= 125e6, "offsets span the sampled band");
}

TEST(rbw_spectrum_garbled) {
    std::vector<double> phase(4096, 0.0);
    raises([&] { auto bad = phase; bad[100] = missing; rbw_spectrum(bad, rate, 4e9, 1e6); }, "not a number");
    raises([&] { rbw_spectrum(std::vector<double>(64, 0.0), rate, 4e9, 1e6); }, "record too short");
    raises([&] { rbw_spectrum(phase, rate, 4e9, -1e6); }, "negative bandwidth");
}

TEST(band_rms_known_tones) {
    std::vector<double> values;
    for (double t : grid(25000)) values.push_back(2.0 * std::sin(2 * M_PI * 1e6 * t) + 5.0 * std::sin(2 * M_PI * 1e4 * t) + 7.0);
    near(band_rms(values, rate, 1e5, 1e8), std::sqrt(2.0), 1e-6, "tone inside");
    near(band_rms(values, rate, 2e6, 1e8), 0.0, 1e-6, "tones outside");
    near(band_rms(values, rate, 5e3, 1e8), std::sqrt(2.0 + 12.5), 1e-6, "both tones");
}

TEST(band_rms_garbled) {
    std::vector<double> values(1000, 1.0);
    raises([&] { band_rms(values, rate, 1e4, 2e8); }, "above Nyquist");
    raises([&] { auto bad = values; bad[0] = missing; band_rms(bad, rate, 1e4, 1e8); }, "not a number");
    raises([&] { band_rms(values, rate, 1e8, 1e4); }, "ends swapped");
}

// ---------------------------------------------------------------- spread and jitter
TEST(spread_known_depth) {
    std::vector<double> phase = spread_phase(7812 * 2, 4.0e9, 0.005, 7812 / rate);
    near(spread_deviation_pct(phase, 1 / rate, 16), 0.5, 0.005, "0.5 % spread");
    std::vector<double> narrow = spread_phase(7812 * 2, 4.0e9, 0.0025, 7812 / rate);
    near(spread_deviation_pct(narrow, 1 / rate, 16), 0.25, 0.003, "0.25 % spread");
}

TEST(spread_garbled) {
    std::vector<double> phase = spread_phase(2000, 4.0e9, 0.005, 1000 / rate);
    raises([&] { auto bad = phase; bad[50] = missing; spread_deviation_pct(bad, 1 / rate, 16); }, "not a number");
    raises([&] { spread_deviation_pct(std::vector<double>(2000, 1.0), 1 / rate, 16); }, "no advance");
    raises([&] { spread_deviation_pct(std::vector<double>(20, 1.0), 1 / rate, 16); }, "too short");
}

TEST(jitter_known_spectra) {
    double flat = std::sqrt(2e-10 * (1e8 - 1e4)) / (2 * M_PI * 4e9);
    near(rms_jitter({1e3, 1e9}, {phase_psd(-100), phase_psd(-100)}, 4e9), flat, flat * 1e-9, "flat -100 dBc/Hz");
    double falling = std::sqrt(2e-8 * 1e8 * (1e-4 - 1e-8)) / (2 * M_PI * 4e9);
    near(rms_jitter({1e4, 1e8}, {phase_psd(-80), phase_psd(-160)}, 4e9), falling, falling * 1e-9, "20 dB a decade");
    near(rms_jitter({1e4, 1e6, 1e8}, {phase_psd(-80), phase_psd(-120), phase_psd(-160)}, 4e9), falling, falling * 1e-9,
         "the same in two segments");
}

TEST(jitter_garbled) {
    raises([] { rms_jitter({1e5, 1e9}, {1e-10, 1e-10}, 4e9); }, "band not covered below");
    raises([] { rms_jitter({1e4, 1e7}, {1e-10, 1e-10}, 4e9); }, "band not covered above");
    raises([] { rms_jitter({1e9, 1e4}, {1e-10, 1e-10}, 4e9); }, "offsets falling");
    raises([] { rms_jitter({1e4, 1e9}, {1e-10, missing}, 4e9); }, "not a number");
    raises([] { rms_jitter({1e4, 1e9}, {1e-10, 0.0}, 4e9); }, "zero density");
}

// ---------------------------------------------------------------- tracking
TEST(rise_either_order) {
    std::vector<double> ratio(5, 16.0);
    std::vector<double> one = {0, 16, 32.008, 48.008, 64.04, 80.04};
    std::vector<double> other = {0, 16, 32.032, 48.032, 64.04, 80.04};
    near(largest_rise_pct(one, ratio), 0.2, 1e-9, "large rise last");
    near(largest_rise_pct(other, ratio), 0.2, 1e-9, "large rise first");
    near(largest_rise_pct({0, 15.99, 31.98}, {16, 16}), 0.0, 0, "never above");
}

TEST(rise_garbled) {
    raises([] { largest_rise_pct({0, 16, 32}, {16}); }, "ratio count");
    raises([] { largest_rise_pct({0, missing, 32}, {16, 16}); }, "not a number");
    raises([] { largest_rise_pct({0, 16, 32}, {16, 0}); }, "zero ratio");
}

TEST(fall_either_order) {
    std::vector<double> ratio(5, 16.0);
    std::vector<double> one = {0, 16, 31.968, 47.968, 63.96, 79.96};
    std::vector<double> other = {0, 16, 31.992, 47.992, 63.96, 79.96};
    near(largest_fall_pct(one, ratio), 0.2, 1e-9, "large fall first");
    near(largest_fall_pct(other, ratio), 0.2, 1e-9, "large fall last");
    near(largest_fall_pct({0, 16.01, 32.02}, {16, 16}), 0.0, 0, "never below");
    near(largest_rise_pct(one, ratio), 0.0, 1e-9, "a fall is no rise");
}

TEST(fall_garbled) {
    raises([] { largest_fall_pct({0, 16, 32}, {16}); }, "ratio count");
    raises([] { largest_fall_pct({0, missing, 32}, {16, 16}); }, "not a number");
    raises([] { largest_fall_pct({0, 16, 32}, {16, -16}); }, "negative ratio");
}

// 0.1 cycle lost over two cycles after the change at edge 3, and won back
TEST(excursion_known_dip) {
    std::vector<double> phase = {0, 16, 32, 48, 63.95, 79.9, 95.95, 112, 128};
    std::vector<double> ratio(8, 16.0);
    std::vector<int> bands = {100, 100, 100, 101, 101, 101, 101, 101, 101};
    near(step_excursion(phase, ratio, bands, 2, 4), 0.1, 1e-9, "dip");
    near(step_excursion(phase, ratio, std::vector<int>(9, 100), 2, 4), 0.0, 0, "no change");

    // a lead counts by its size
    std::vector<double> ahead = {0, 16, 32, 48, 64.1, 80.2, 96.1, 112, 128};
    near(step_excursion(ahead, ratio, bands, 2, 4), 0.2, 1e-9, "lead");
}

TEST(excursion_either_order) {
    std::vector<double> ratio(16, 16.0), small(17), large(17);
    std::vector<int> bands(17, 100);
    for (size_t k = 9; k < 17; ++k) bands[k] = 101;
    bands[3] = bands[4] = bands[5] = bands[6] = bands[7] = bands[8] = 99;
    for (size_t k = 0; k < 17; ++k) small[k] = large[k] = 16.0 * static_cast<double>(k);
    small[4] -= 0.1;
    small[11] -= 0.3;
    large[4] -= 0.3;
    large[11] -= 0.1;
    near(step_excursion(small, ratio, bands, 1, 3), 0.3, 1e-9, "large excursion at the second change");
    near(step_excursion(large, ratio, bands, 1, 3), 0.3, 1e-9, "large excursion at the first change");
}

TEST(excursion_garbled) {
    std::vector<double> phase = {0, 16, 32, 48};
    std::vector<double> ratio(3, 16.0);
    raises([&] { step_excursion(phase, ratio, {100, 101, 101}, 1, 2); }, "band count");
    raises([&] { step_excursion(phase, ratio, {100, 101, 101, 101}, 1, 0); }, "no span after");
    raises([&] { step_excursion(phase, ratio, {100, 101, 101, 101}, -1, 2); }, "negative span before");
    raises([&] { step_excursion({0, missing, 32, 48}, ratio, {100, 101, 101, 101}, 1, 2); }, "not a number");
}

// 0.05 % of ripple far from the change, 0.3 % beside it
TEST(ripple_away_from_steps) {
    std::vector<double> ratio(10, 16.0), phase(11);
    std::vector<int> bands(11, 100);
    for (size_t k = 6; k < 11; ++k) bands[k] = 101;
    double sum = 0;
    for (size_t k = 0; k < 11; ++k) {
        phase[k] = sum;
        sum += k == 1 ? 16.008 : k == 6 ? 16.048 : 16.0;
    }
    near(rise_away_pct(phase, ratio, bands, 1, 2), 0.05, 1e-9, "ripple only");
    near(largest_rise_pct(phase, ratio), 0.3, 1e-9, "the step's rise");

    // the same two rises, the larger far from the change
    std::vector<int> moved(11, 100);
    moved[1] = 100;
    for (size_t k = 2; k < 11; ++k) moved[k] = 101;
    near(rise_away_pct(phase, ratio, moved, 1, 2), 0.3, 1e-9, "step's rise far from the change");
    near(rise_away_pct(phase, ratio, std::vector<int>(11, 100), 1, 2), 0.3, 1e-9, "no change at all");
}

TEST(ripple_garbled) {
    std::vector<double> phase = {0, 16, 32, 48};
    std::vector<double> ratio(3, 16.0);
    raises([&] { rise_away_pct(phase, ratio, {100, 101}, 1, 2); }, "band count");
    raises([&] { rise_away_pct(phase, ratio, {100, 101, 101, 101}, 1, 0); }, "no span after");
    raises([&] { rise_away_pct(phase, {16, 16}, {100, 101, 101, 101}, 1, 2); }, "ratio count");
}

TEST(reversals_either_order) {
    truth(band_reversals({100, 100, 101, 101, 102}) == 0, "steady steps up");
    truth(band_reversals({102, 101, 101, 100}) == 0, "steady steps down");
    truth(band_reversals({100, 101, 100, 101}) == 2, "chatter up first");
    truth(band_reversals({101, 100, 101, 100}) == 2, "chatter down first");
}

TEST(reversals_garbled) {
    raises([] { band_reversals({}); }, "no bands");
    raises([] { band_reversals({100, 256}); }, "band out of range");
    raises([] { band_reversals({-1, 100}); }, "negative band");
}

// ---------------------------------------------------------------- worst case
TEST(worst_either_order) {
    near(largest({1.0, 3.0, 2.0}), 3.0, 0, "largest, middle");
    near(largest({3.0, 1.0, 2.0}), 3.0, 0, "largest, first");
    near(smallest({2.0, 1.0, 3.0}), 1.0, 0, "smallest, middle");
    near(smallest({3.0, 2.0, 1.0}), 1.0, 0, "smallest, last");
    near(farthest_from({0.45, 0.52}, 0.5), 0.45, 0, "farthest, first");
    near(farthest_from({0.52, 0.45}, 0.5), 0.45, 0, "farthest, last");
}

TEST(worst_garbled) {
    raises([] { largest({}); }, "empty");
    raises([] { smallest({1.0, missing}); }, "not a number");
    raises([] { farthest_from({missing}, 0.5); }, "not a number");
}

TEST_MAIN

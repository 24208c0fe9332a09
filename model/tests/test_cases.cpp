// ----------------------------------------------------------------------------
// test_cases.cpp   tests of the model's cases and their settings
// ----------------------------------------------------------------------------
#include "cases/chip.h"
#include "cases/fixed_loop.h"
#include "cases/jitter.h"
#include "cases/loop_response.h"
#include "cases/relock.h"
#include "cases/settings.h"
#include "cases/spread.h"
#include "cases/tables.h"
#include "cases/trade.h"
#include "cases/tracking.h"
#include "check.h"
#include "test_file.h"
#include "linear_loop.h"
#include "measure/jitter.h"
#include "measure/transfer.h"
#include "oscillator.h"
#include "pump.h"

#include <fstream>
#include <sstream>

using testing::near;
using testing::raises;
using testing::truth;

// ---------------------------------------------------------------- linear loop
// linear third-order loop at tt with 35.7 uA and 904 MHz/V: 4.38 MHz and 62.1 degrees
TEST(linear_loop_known_figures) {
    LinearLoop loop(35.7e-6, 904e6, 9.4e3, 24.2e-12, 1.51e-12, 252e6, 16);
    auto closed = [&loop](double hz) { return loop.closed_loop(hz); };
    near(measure::bandwidth(closed, 1e5, 1e9, 40), 4.38e6, 0.01e6, "bandwidth");
    near(measure::phase_margin(closed, 1e5, 1e9, 40).degrees, 62.1, 0.1, "phase margin");
    near(std::abs(loop.r1_transfer(1.0)), 24.2 / 25.71, 1e-4, "R1's noise at low frequency");
}

TEST(model_response_follows_the_linear_loop) {
    Parameters p = test_file();
    Oscillator oscillator(p);
    Pump pump(p);
    double vctrl = oscillator.fine_for(118, 4e9);
    for (int icp : {8, 4}) {
        LoopResponse response = icp == 8 ? LoopResponse(p, 16) : LoopResponse(p, 16, icp);
        LinearLoop loop(0.5 * (pump.up(icp, vctrl) + pump.down(icp, vctrl)), oscillator.gain(118, vctrl), p.r1, p.c1,
                        p.c2, p.vtoi_pole, 16);
        for (double hz : {1e6, 4e6, 10e6}) {
            auto model = response.closed_loop(hz), linear = loop.closed_loop(hz);
            const std::string where = " at " + std::to_string(hz) + ", code " + std::to_string(icp);
            near(std::abs(model) / std::abs(linear), 1.0, 0.03, "magnitude" + where);
            near(std::arg(model / linear) * 180 / M_PI, 0.0, 4.0, "phase" + where);
        }
    }
}

// ---------------------------------------------------------------- settings
// worked by hand from the test file: median step 29.35 MHz over 898.8 MHz/V and
// 1 mV codes; window 65.3 + 22.3 + 2 x (4.5 + 1.0) mV; latency 2 + 0.2 ns x 4 GHz
TEST(settings_of_the_test_file) {
    Settings s = chip_settings(test_file(), 16);
    truth(s.mid_code == 125, "mid code " + std::to_string(s.mid_code));
    truth(s.step_code == 33, "step code " + std::to_string(s.step_code));
    truth(s.upper_code == 175 && s.lower_code == 75, "window codes " + std::to_string(s.lower_code) + " to " +
                                                         std::to_string(s.upper_code));
    truth(s.wake_trim == 3, "wake trim " + std::to_string(s.wake_trim));
    truth(s.icp == 8 && !s.fractional && s.ratio_word == (16u << 24), "ratio and pump code");
    truth(s.spread_step == 344, "spread step " + std::to_string(s.spread_step));
    Settings fractional = chip_settings(test_file(), 12.8);
    truth(fractional.fractional && fractional.ratio_word == (12u << 24 | 13421773u) && fractional.icp == 6, "12.8");
}

// The band step's registers, worked by hand from the test file. The up bound is
// 29.35 MHz from 17 mV over the upper threshold, 0.392 V, where the fine curve
// falls 17 mV at 858.8 MHz/V and 16.8 mV at 878.8 MHz/V (33.8 codes, plus 0.35
// of spread, up). The carry from 127 to 128 is twice that and the only step
// in range whose neighbours disagree with it. The pull is the preset's share,
// 1 k over 10.4 k, left after one cycle of C1's 22.1 ns (24.2 pF on 1 k in
// parallel with 10.4 k): 64 x 0.0962 x 0.834 = 5.1, up. C1 halves its distance
// in 15.3 ns, 3.8 cycles, up, and comes within a code of the largest move, 67 and
// its pull of 7, in 22.1 ns x ln 74 = 95 ns, 23.8 cycles, up, less the lead.
TEST(step_registers_of_the_test_file) {
    Settings s = chip_settings(test_file(), 16);
    truth(s.step_code == 33 && s.down_code == 31, "start steps " + std::to_string(s.step_code) + " and " +
                                                     std::to_string(s.down_code));
    truth(s.up_bound == 35 && s.down_bound == 29, "plain bounds " + std::to_string(s.up_bound) + " and " +
                                                     std::to_string(s.down_bound));
    truth(s.carry_bit == 7 && s.carry_up_bound == 67 && s.carry_down_bound == 61,
          "carry bit " + std::to_string(s.carry_bit) + ", bounds " + std::to_string(s.carry_up_bound) + " and " +
              std::to_string(s.carry_down_bound));
    truth(s.up_guard == 3 && s.down_guard == 4, "guards");
    truth(s.pull == 6 && s.halving_cycles == 4 && s.lead_cycles == 1 && s.preset_cycles == 23,
          "pull " + std::to_string(s.pull) + ", halving " + std::to_string(s.halving_cycles) + ", lead " +
              std::to_string(s.lead_cycles) + ", preset " + std::to_string(s.preset_cycles));
    truth(s.bounds_word() == (35u | 29u << 8 | 67u << 16 | 61u << 24), "bounds word");
    truth(s.step_word() == (31u | 7u << 8 | 3u << 12 | 4u << 16 | 6u << 20), "step word");
    truth(s.preset_word() == (23u | 4u << 8 | 1u << 12), "preset word");
}

// At ss_hot vctrl settles through 2.54 ns on C2 and the 166 MHz pole, so 0.84 ns
// of its move is still to come after one cycle and 0.17 ns after two.
TEST(step_lead_at_ss_hot) {
    Settings s = chip_settings(Parameters::read(CASES_DIR "/model_ss_hot.txt"), 16);
    truth(s.lead_cycles == 2, "lead " + std::to_string(s.lead_cycles));
    truth(s.carry_bit == 5, "the carry into bit 5 is the file's two-step carry");
}

// the row's own case: the supply across its range in 100 us, band tracking on
TEST(band_steps_never_raise_the_output) {
    TrackFigures down = supply_ramp(test_file(), 16, 0.735, 0.665, 100e-6);
    truth(down.steps >= 8 && down.reversals == 0 && down.losses == 0,
          std::to_string(down.steps) + " steps, " + std::to_string(down.reversals) + " reversals");
    truth(down.rise_pct < 0.1, "rise " + std::to_string(down.rise_pct) + " %");
    truth(down.fall_pct > 0.2 && down.fall_pct < 1.0, "fall " + std::to_string(down.fall_pct) + " %");
    truth(down.excursion_s > 10e-12 && down.excursion_s < 200e-12, "excursion " + std::to_string(down.excursion_s));
}

// the carry row's own case: two median steps across 127 to 128, spread on
TEST(carry_steps_without_chatter) {
    TrackFigures carry = carry_crossing(test_file());
    truth(carry.steps >= 1 && carry.reversals == 0 && carry.losses == 0,
          std::to_string(carry.steps) + " steps, " + std::to_string(carry.reversals) + " reversals");
}

// bands nearest 3.2, 4.0 and 4.4 GHz at mid-window in the test file
TEST(logic_calibrates_to_the_band_table) {
    Parameters p = test_file();
    const int expected[] = {91, 118, 131};
    const double ratios[] = {12.8, 16.0, 17.6};
    for (int k = 0; k < 3; ++k) {
        Chip chip(p, chip_settings(p, ratios[k]));
        chip.calibrate(false, false);
        truth(chip.logic.controls().band == expected[k], "band " + std::to_string(chip.logic.controls().band) +
                                                             " at ratio " + std::to_string(ratios[k]));
        truth((chip.logic.read(Logic::status) & 0xFF) == static_cast<uint32_t>(expected[k]), "status register band");
        truth(chip.logic.domain_errors() == 0, "outputs changed only on their own clock");
    }
}

// the ring's start phase that nearly cancels the trim's residue wakes fastest
TEST(relock_grows_with_the_wake_error) {
    Parameters p = test_file();
    Settings s = chip_settings(p, 16);
    double small = relock_time(p, s, 3), large = relock_time(p, s, 7);
    truth(small < large, "relock " + std::to_string(small) + " s at phase 3, " + std::to_string(large) + " s at phase 7");
    truth(large < 1e-6 && small > 4e-9, "both within the row and after the first cycle");
}

TEST(calibration_that_cannot_succeed_fails) {
    Parameters p = test_file();
    for (BandRow& row : p.band) row.hz += 2.5e9;
    for (FineRow& row : p.fine) row.hz += 2.5e9;
    Chip chip(p, chip_settings(p, 9.0));
    raises([&chip] { chip.calibrate(false, false); }, "target below every band");
}

// ---------------------------------------------------------------- spread
TEST(profile_removal_leaves_the_residue) {
    Settings s = chip_settings(test_file(), 16);
    const long period = 2 * static_cast<long>(s.half_period), shift = 1234;
    std::vector<double> phase(static_cast<size_t>(2 * period));
    double sum = 0;
    for (size_t k = 0; k < phase.size(); ++k) {
        phase[k] = sum + 0.01 * std::sin(2 * M_PI * static_cast<double>(k) / 500.0);
        long place = (static_cast<long>(k) + shift) % period;
        sum += 16.0 - s.spread_step / 16777216.0 * static_cast<double>(place <= period / 2 ? place : period - place);
    }
    std::vector<double> residue = profile_removed(phase, s);
    double squares = 0;
    for (double value : residue) squares += value * value;
    near(std::sqrt(squares / static_cast<double>(residue.size())), 0.01 / std::sqrt(2.0), 2e-4, "the sine is left");
    raises([&s] { profile_removed({}, s); }, "empty record");
}

TEST(spread_deviation_of_the_model) {
    SpreadFigures figures = spread_figures(test_file(), 16);
    near(figures.deviation_pct, 0.5, 0.01, "0.5 % down-spread");
    truth(figures.peak_off_db > -0.1 && figures.peak_on_db < -10, "carrier alone, then spread");
}

// ---------------------------------------------------------------- tables
namespace {

// a case's table as columns of numbers, the header checked
std::vector<std::vector<double>> read_table(const std::string& path, const std::string& header) {
    std::ifstream file(path);
    std::string line;
    truth(std::getline(file, line) && line == header, path + ": header " + line);
    std::vector<std::vector<double>> columns;
    while (std::getline(file, line)) {
        std::stringstream cells(line);
        std::string cell;
        for (size_t k = 0; std::getline(cells, cell, ','); ++k) {
            if (columns.size() <= k) columns.resize(k + 1);
            columns[k].push_back(std::stod(cell));
        }
    }
    return columns;
}

}  // namespace

// Each column of the printed table, integrated over 10 kHz to 100 MHz, gives back the
// jitter term that the rows case prints, and the sum column their sum in power.
TEST(noise_table_integrates_to_the_jitter_terms) {
    Parameters p = Parameters::read(CASES_DIR "/model_ss_hot.txt");
    Options options({"out=noise_test.csv"});
    std::ostringstream figures;
    truth(noise_case(p, options, figures) == 0, "the case runs");
    auto columns = read_table("noise_test.csv", "offset_hz,oscillator_dbc,pump_dbc,r1_dbc,vtoi_dbc,reference_dbc,sum_dbc");
    truth(columns.size() == 7 && columns[0].size() == 161, "seven columns of 161 offsets");
    near(columns[0].front(), 1e4, 1e-2, "first offset");
    near(columns[0].back(), 1e8, 1e2, "last offset");

    JitterTerms terms = jitter_terms(p, 16, 8);
    const double wanted[] = {terms.oscillator, terms.pump, terms.r1, terms.vtoi, terms.reference};
    double squares = 0;
    for (size_t k = 1; k <= 5; ++k) {
        std::vector<double> psd;
        for (double level : columns[k]) psd.push_back(measure::phase_psd(level));
        double jitter = measure::rms_jitter(columns[0], psd, 4e9);
        near(jitter / wanted[k - 1], 1.0, 0.01, "term in column " + std::to_string(k));
        squares += wanted[k - 1] * wanted[k - 1];
    }
    std::vector<double> sum;
    for (double level : columns[6]) sum.push_back(measure::phase_psd(level));
    near(measure::rms_jitter(columns[0], sum, 4e9) / std::sqrt(squares), 1.0, 0.01, "sum column");
    truth(figures.str().find("jitter_vtoi_ps = ") != std::string::npos, "terms printed");
}

TEST(noise_table_needs_noise_rows) {
    Parameters p = Parameters::read(CASES_DIR "/model_ss_hot.txt");
    p.osc_noise.clear();
    raises([&p] { noise_spectra(p, 16, 8); }, "no oscillator noise");
}

// The printed spectra's peaks are the spread row's own, at 4.0 GHz.
TEST(spectrum_table_gives_the_peak_reduction) {
    Parameters p = test_file();
    Options options({"out=spectrum_test.csv"});
    std::ostringstream figures;
    truth(spectrum_case(p, options, figures) == 0, "the case runs");
    auto columns = read_table("spectrum_test.csv", "offset_hz,off_db,on_db");
    truth(columns.size() == 3 && columns[0].size() > 1000, "three columns over the span");
    double off = -1e9, on = -1e9, weighted = 0, total = 0;
    for (size_t k = 0; k < columns[0].size(); ++k) {
        off = std::max(off, columns[1][k]);
        on = std::max(on, columns[2][k]);
        weighted += columns[0][k] * std::pow(10.0, columns[2][k] / 10);
        total += std::pow(10.0, columns[2][k] / 10);
    }
    SpreadFigures spread = spread_figures(p, 16);
    near(off - on, spread.reduction_db(), 0.01, "peak reduction");
    near(off, spread.peak_off_db, 0.01, "carrier's peak");
    near(weighted / total, -10e6, 2e6, "the spread lies below the carrier");
}

// A pump at 0.3 of its strength: code 2 crosses over below the lock-in's lowest tone
// and is noted, while code 8 keeps a bandwidth near the linear loop's.
TEST(trade_notes_a_margin_it_cannot_read) {
    Parameters p = test_file();
    std::vector<PumpRow> rows;
    for (PumpRow row : p.pump) {
        if (row.code != 2 && row.code != 8) continue;
        row.up *= 0.3;
        row.down *= 0.3;
        rows.push_back(row);
    }
    p.pump = rows;
    Options options({});
    std::ostringstream figures;
    truth(trade_case(p, options, figures) == 0, "the sweep ends");
    const std::string text = figures.str();
    truth(text.find("note: no bandwidth or phase margin at code 2") != std::string::npos, "code 2 noted");
    truth(text.find("pm_deg_icp2") == std::string::npos && text.find("bw_mhz_icp2") == std::string::npos,
          "no figure for code 2");
    const size_t at = text.find("bw_mhz_icp8 = ");
    truth(at != std::string::npos, "code 8 measured");

    Oscillator oscillator(p);
    Pump pump(p);
    double vctrl = oscillator.fine_for(118, 4e9);
    LinearLoop loop(0.5 * (pump.up(8, vctrl) + pump.down(8, vctrl)), oscillator.gain(118, vctrl), p.r1, p.c1, p.c2,
                    p.vtoi_pole, 16);
    double linear = measure::bandwidth([&loop](double hz) { return loop.closed_loop(hz); }, 1e5, 1e9, 40);
    near(std::stod(text.substr(at + 14)) * 1e6 / linear, 1.0, 0.05, "bandwidth at code 8");
}

// ---------------------------------------------------------------- kick
TEST(kick_term_scales_with_the_charge) {
    Parameters p = test_file();
    double full = kick_jitter(p, 16, 8);
    p.vcomp_kick *= 0.5;
    near(kick_jitter(p, 16, 8) / full, 0.5, 0.01, "half the charge");
    p.vcomp_kick = 0;
    near(kick_jitter(p, 16, 8), 0.0, 1e-15, "no charge");
}

TEST_MAIN

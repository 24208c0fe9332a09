// ----------------------------------------------------------------------------
// test_simulator.cpp   tests of the event-driven loop
// ----------------------------------------------------------------------------
#include <algorithm>

#include "cases/fixed_loop.h"
#include "check.h"
#include "test_file.h"

using testing::near;
using testing::raises;
using testing::truth;

namespace {

Parameters quiet_file() {
    Parameters p = test_file();
    p.leak = 0.0;
    return p;
}

Controls open_loop(const Parameters& p, double ratio) {
    Controls codes = closed_loop_codes(p, ratio);
    codes.pump_en = false;
    return codes;
}

std::vector<double> fb_edges(Simulator& simulator, long cycles) {
    std::vector<double> edges;
    simulator.on_fb = [&edges](double time) { edges.push_back(time); };
    simulator.run(cycles);
    return edges;
}

}  // namespace

// ---------------------------------------------------------------- open loop
TEST(open_loop_counts_whole_cycles) {
    Parameters p = quiet_file();
    FixedLoop loop(p, 16, open_loop(p, 16), {0.33, 0.33, 0.33}, 50e-12);
    double hz = loop.simulator.oscillator().frequency(118, 0.33);
    std::vector<double> edges = fb_edges(loop.simulator, 40);
    near(edges.front(), 18 / hz + p.divider_delay, 1e-16, "first edge after the start cycles and the delay");
    for (size_t k = 1; k < edges.size(); ++k) near(edges[k] - edges[k - 1], 16 / hz, 1e-16, "period of 16 cycles");
}

TEST(open_loop_follows_the_supply) {
    Parameters p = quiet_file();
    FixedLoop loop(p, 16, open_loop(p, 16), {0.33, 0.33, 0.33}, 50e-12);
    loop.simulator.oscillator().set_supply(Curve({0.0}, {0.69}, Curve::Ends::hold));
    double hz = loop.simulator.oscillator().frequency(118, 0.33) * (1 + loop.simulator.oscillator().drift(0.0));
    truth(hz < loop.simulator.oscillator().frequency(118, 0.33), "a lower supply slows the ring");
    std::vector<double> edges = fb_edges(loop.simulator, 20);
    near(edges[5] - edges[4], 16 / hz, 1e-16, "period at the lower supply");
}

TEST(divider_drops_above_fmax) {
    Parameters p = quiet_file();
    p.divider_fmax = 3.9e9;
    SimulatorOptions options;
    options.divider_drops = true;
    FixedLoop loop(p, 16, open_loop(p, 16), {0.33, 0.33, 0.33}, 50e-12, options);
    double hz = loop.simulator.oscillator().frequency(118, 0.33);
    std::vector<double> edges = fb_edges(loop.simulator, 20);
    near(edges[3] - edges[2], 32 / hz, 1e-16, "every second edge counted");
}

// ---------------------------------------------------------------- closed loop
TEST(closed_loop_corrects_with_the_right_sign) {
    Parameters p = quiet_file();
    for (double lag : {110e-12, -110e-12}) {
        double vctrl = lock_vctrl(p, 118, 4e9);
        FixedLoop loop(p, 16, closed_loop_codes(p, 16), {vctrl, vctrl, vctrl}, lag);
        std::vector<Sample> samples;
        loop.simulator.on_reference = [&samples](const Sample& sample) { samples.push_back(sample); };
        loop.simulator.run(2);
        truth(lag > 0 ? samples[1].vctrl > vctrl + 1e-3 : samples[1].vctrl < vctrl - 1e-3, "first correction's sign");
    }
}

TEST(closed_loop_settles_in_lock) {
    Parameters p = quiet_file();
    double vctrl = lock_vctrl(p, 118, 4e9);
    FixedLoop loop(p, 16, closed_loop_codes(p, 16), {vctrl, vctrl, vctrl}, 110e-12);
    std::vector<double> edges, reference;
    loop.simulator.on_fb = [&edges](double time) { edges.push_back(time); };
    loop.simulator.on_reference = [&reference](const Sample& sample) { reference.push_back(sample.time); };
    loop.simulator.run(400);
    double last = reference[reference.size() - 2], error = 1.0;
    for (double edge : edges)
        if (std::fabs(edge - last) < std::fabs(error)) error = edge - last;
    near(error, p.pfd_offset, 0.2e-12, "fb sits the detector's offset behind ref");
    near(loop.simulator.filter().state().vctrl, vctrl, 2e-4, "vctrl at the lock point");
}

// Band 118 tops out at 4.141352 GHz, the test file's last fine row, so at 4.2 GHz
// the pump drives vctrl toward vdd, where its up current runs out.
TEST(closed_loop_pinned_past_the_fine_range) {
    Parameters p = quiet_file();
    Controls codes = closed_loop_codes(p, 16.8);
    codes.band = 118;
    FixedLoop loop(p, 16.8, codes, {0.45, 0.45, 0.45}, 0.0);
    std::vector<Sample> samples;
    loop.simulator.on_reference = [&samples](const Sample& sample) { samples.push_back(sample); };
    loop.simulator.run(3000);
    double highest = 0;
    for (const Sample& sample : samples) highest = std::max(highest, sample.vctrl);
    truth(highest <= p.vdd, "vctrl never above vdd");
    truth(samples.back().vctrl > p.vdd - p.pump_headroom_up, "vctrl pinned within the up source's headroom");
    near(samples.back().phase - samples[samples.size() - 2].phase, 4.141352e9 / p.fref, 1e-6,
         "the ring held at the last row's frequency");
}

TEST(fractional_ratio_averages) {
    Parameters p = quiet_file();
    double vctrl = lock_vctrl(p, 118, 16.25 * 250e6);
    FixedLoop loop(p, 16.25, closed_loop_codes(p, 16.25), {vctrl, vctrl, vctrl}, 0.0);
    std::vector<double> phase;
    loop.simulator.on_reference = [&phase](const Sample& sample) { phase.push_back(sample.phase); };
    loop.simulator.run(1200);
    near((phase[1199] - phase[399]) / 800, 16.25, 1e-3, "mean ratio in lock");
}

TEST(comparator_kicks_c1) {
    Parameters p = quiet_file();
    Controls codes = open_loop(p, 16);
    codes.vset_code = 128;
    FixedLoop loop(p, 16, codes, {0.33, 0.33, 0.33}, 50e-12);
    loop.simulator.at(2e-9, [&loop] { loop.controls.edit().vcomp_clk = true; });
    loop.simulator.run(2);
    truth(loop.simulator.comparator_firings() == 1, "one firing");
    truth(loop.controls.above() == (0.33 + p.vcomp_offset > 0.328), "decision from c1 and vset");
    double c1 = loop.simulator.filter().state().c1;
    truth(std::fabs(c1 - 0.33) < std::fabs(p.vcomp_kick / p.c1) * 1.01 && std::fabs(c1 - 0.33) > 0, "kick on C1");
}

TEST(standby_skip_solves_the_filter) {
    Parameters p = quiet_file();
    p.leak = 1e-9;
    Controls codes;
    codes.preset = codes.vset_en = true;
    codes.vset_code = 125;
    FixedControls controls(codes, 16);
    Simulator simulator(p, controls, Reference(p.fref));
    simulator.filter().set_state({0.3, 0.3, 0.3});
    simulator.run(1);
    simulator.skip(250000000);
    simulator.run(1);
    near(simulator.now(), 1.0 + 4e-9, 1e-12, "one second and a cycle later");
    const Filter::State& state = simulator.filter().state();
    double vset = simulator.vset().volts(125);
    near((vset - state.vctrl) / p.preset_vctrl_ohm + (vset - state.c1) / p.preset_c1_ohm + p.leak, 0.0, 1e-15,
         "leak held by the preset");
    raises([&] { controls.edit().dco_en = true; simulator.run(1); simulator.skip(10); }, "skip with the ring running");
}

TEST_MAIN

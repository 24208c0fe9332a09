// ----------------------------------------------------------------------------
// test_hooks.cpp   tests of the hooks the logic bench drives the model by
// ----------------------------------------------------------------------------
#include <string>

#include "cases/fixed_loop.h"
#include "check.h"
#include "edge_drive.h"
#include "edge_order.h"
#include "logic.h"
#include "test_file.h"

using testing::near;
using testing::raises;
using testing::truth;

namespace {

// edges as the controller took them, r for ref and f for fb
class Recorder : public Controller {
public:
    void ref_edge() override { order += 'r'; }
    void fb_edge() override { order += 'f'; }
    void set_above(bool) override {}
    const Controls& controls() const override { return controls_; }

    Controls controls_;
    std::string order;
};

class OrderedControls : public FixedControls {
public:
    using FixedControls::FixedControls;
    void ref_edge() override {
        order += 'r';
        FixedControls::ref_edge();
    }
    void fb_edge() override {
        order += 'f';
        FixedControls::fb_edge();
    }
    std::string order;
};

long count(const std::string& text, const std::string& pattern) {
    long found = 0;
    for (size_t at = text.find(pattern); at != std::string::npos; at = text.find(pattern, at + 1)) ++found;
    return found;
}

// a closed loop in lock from its first edges, fb 0.7 ps behind ref
struct LockedLoop {
    LockedLoop(const Parameters& p, SimulatorOptions options)
        : controls(closed_loop_codes(p, 16), 16), simulator(p, controls, Reference(p.fref, first_edge(p)), options) {
        double vctrl = lock_vctrl(p, controls.controls().band, 4e9);
        simulator.start_running({vctrl, vctrl, vctrl});
    }
    static double first_edge(const Parameters& p) {
        return (p.divider_start_cycles + 16) / 4e9 + p.divider_delay - p.pfd_offset;
    }
    OrderedControls controls;
    Simulator simulator;
};

Parameters quiet_file() {
    Parameters p = test_file();
    p.leak = 0.0;
    return p;
}

}  // namespace

// ---------------------------------------------------------------- edge order
TEST(edge_order_aperture) {
    EdgeOrder order(5e-12, 7);
    truth(order.within(1e-9, 1e-9 + 4e-12) && order.within(1e-9, 1e-9 - 4e-12), "4 ps either side is inside");
    truth(!order.within(1e-9, 1e-9 + 6e-12), "6 ps is outside");
    truth(!EdgeOrder().within(1e-9, 1e-9), "no aperture, no coincidence");
    raises([] { EdgeOrder(-1e-12, 1); }, "negative aperture");
}

TEST(edge_order_is_fair_and_repeats) {
    EdgeOrder first(5e-12, 11), second(5e-12, 11);
    std::string a, b;
    for (int k = 0; k < 2000; ++k) {
        a += first.fb_first() ? 'f' : 'r';
        b += second.fb_first() ? 'f' : 'r';
    }
    truth(a == b, "the same seed draws the same order");
    near(static_cast<double>(first.fb_firsts()), 1000, 100, "about half fb first");
    truth(first.draws() == 2000, "every draw counted");
}

// ---------------------------------------------------------------- edge drive
TEST(edge_drive_counts_the_source) {
    for (double ratio : {0.5, 1.5}) {
        Recorder recorder;
        recorder.controls_.divider_rstb = true;
        EdgeDrive drive(recorder, 250e6);
        drive.set_fb(ratio * 250e6);
        drive.run(100);
        near(static_cast<double>(drive.fb_passed()), 100 * ratio, 1, "fb edges at " + std::to_string(ratio));
        truth(count(recorder.order, "r") == 100, "a hundred ref edges");
    }
}

TEST(edge_drive_gates_fb_with_the_divider) {
    Recorder recorder;
    EdgeDrive drive(recorder, 250e6);
    drive.set_fb(250e6);
    drive.run(10);
    truth(drive.fb_passed() == 0 && count(recorder.order, "f") == 0, "no fb while the divider is held");
}

// fb 2 ps after ref, then 2 ps before: random order, the count by time either way
TEST(edge_drive_orders_coincident_edges) {
    for (double offset : {2e-12, -2e-12}) {
        Recorder recorder;
        recorder.controls_.divider_rstb = true;
        EdgeDrive drive(recorder, 250e6, EdgeOrder(5e-12, 3));
        drive.set_fb(250e6, [offset](double) { return offset; });
        long wrong = 0;
        drive.after_ref = [&](long cycle) { wrong += drive.fb_by_time() != (offset > 0 ? cycle : cycle + 1); };
        drive.run(400);
        truth(wrong == 0, "count by time at " + std::to_string(offset));
        near(static_cast<double>(drive.order().fb_firsts()), 200, 40, "fb first about half the time");
        truth(count(recorder.order, "ff") > 0 && count(recorder.order, "rr") > 0, "both orders seen");
    }
}

TEST(edge_drive_keeps_time_order_outside_the_aperture) {
    Recorder recorder;
    recorder.controls_.divider_rstb = true;
    EdgeDrive drive(recorder, 250e6, EdgeOrder(5e-12, 3));
    drive.set_fb(250e6, [](double) { return 10e-12; });
    drive.run(50);
    truth(recorder.order.substr(0, 10) == "rfrfrfrfrf" && drive.order().draws() == 0, "ref, then fb, each cycle");
    raises([&drive] { drive.set_fb(-1.0); }, "negative frequency");
}

// ---------------------------------------------------------------- simulator order
TEST(simulator_without_aperture_keeps_time_order) {
    Parameters p = quiet_file();
    LockedLoop loop(p, SimulatorOptions{});
    loop.simulator.run(200);
    truth(count(loop.controls.order, "ff") == 0 && loop.simulator.edge_order().draws() == 0,
          "ref ahead of its fb every cycle");
}

// The order reaches the logic only: the loop's fb edges do not move.
TEST(simulator_aperture_orders_the_logic_alone) {
    Parameters p = quiet_file();
    SimulatorOptions options;
    options.edge_aperture = 5e-12;
    options.edge_seed = 5;
    LockedLoop plain(p, SimulatorOptions{}), ordered(p, options);
    std::vector<double> plain_edges, ordered_edges;
    plain.simulator.on_fb = [&](double time) { plain_edges.push_back(time); };
    ordered.simulator.on_fb = [&](double time) { ordered_edges.push_back(time); };
    plain.simulator.run(400);
    ordered.simulator.run(400);
    truth(plain_edges.size() == ordered_edges.size(), "as many fb edges");
    for (size_t k = 0; k < plain_edges.size(); ++k) near(ordered_edges[k], plain_edges[k], 1e-18, "fb edge " + std::to_string(k));
    const EdgeOrder& order = ordered.simulator.edge_order();
    truth(order.draws() > 300, "coincident edges drawn in lock: " + std::to_string(order.draws()));
    truth(count(ordered.controls.order, "ff") > 0, "fb taken ahead of ref");
    near(static_cast<double>(order.fb_firsts()) / static_cast<double>(order.draws()), 0.5, 0.1, "fair draws");
}

TEST(simulator_aperture_below_the_divider_delay) {
    Parameters p = quiet_file();
    SimulatorOptions options;
    options.edge_aperture = p.divider_delay;
    raises([&] { LockedLoop loop(p, options); }, "aperture as long as the divider's delay");
}

// ---------------------------------------------------------------- logic probes
// the reference domain leaves reset after two edges and reads the count three after that
TEST(logic_probes_read_count_and_word) {
    Logic logic;
    long taken = 0;
    logic.after_fb = [&taken] { ++taken; };
    for (int k = 0; k < 5; ++k) logic.fb_edge();
    for (int k = 0; k < 6; ++k) logic.ref_edge();
    truth(taken == 5, "after_fb on every fb edge");
    truth(logic.fb_count() == 5, "count " + std::to_string(logic.fb_count()));
    truth(logic.mash_word() == 16u << 24, "word at reset");
}

TEST_MAIN

// ----------------------------------------------------------------------------
// test_parts.cpp   tests of the loop's analog parts
// ----------------------------------------------------------------------------
#include <limits>

#include "check.h"
#include "test_file.h"
#include "comparator.h"
#include "detector.h"
#include "divider.h"
#include "filter.h"
#include "oscillator.h"
#include "parameters.h"
#include "pump.h"
#include "reference.h"
#include "vset.h"

using testing::near;
using testing::raises;
using testing::truth;

namespace {

// f = 500 MHz + 30 MHz x weighted code, bit 7 weighted 130
double weighted(int code) {
    double units = (code & 127) + ((code & 128) ? 130 : 0);
    return 500e6 + 30e6 * units;
}

}  // namespace

// ---------------------------------------------------------------- filter
TEST(filter_charge_and_time_constant) {
    const double r1 = 10e3, c1 = 20e-12, c2 = 2e-12, current = 10e-6, t = 50e-9;
    Filter filter(r1, c1, c2, 1e3, 1e3, 200e6, 0.7);
    filter.set_state({0.3, 0.3, 0.3});
    filter.set_inputs(current, false, 0.0);
    Filter::State state = filter.at(t);
    near(c2 * state.vctrl + c1 * state.c1, (c1 + c2) * 0.3 + current * t, 1e-20, "charge delivered");
    double tau = r1 * c1 * c2 / (c1 + c2);
    near(state.vctrl - state.c1, current * tau / c2 * (1 - std::exp(-t / tau)), 1e-9, "R1 drop");
}

TEST(filter_preset_and_leak) {
    Filter filter(10e3, 20e-12, 2e-12, 1e3, 2e3, 200e6, 0.7);
    filter.set_state({0.1, 0.1, 0.1});
    filter.set_inputs(0.0, true, 0.3);
    near(filter.at(1e-6).c1, 0.3, 1e-9, "preset to vset");
    filter.set_inputs(1e-9, true, 0.3);
    Filter::State held = filter.at(1.0);
    near(1e-3 * (0.3 - held.vctrl) + 0.5e-3 * (0.3 - held.c1) + 1e-9, 0.0, 1e-15, "leak balanced by the preset after 1 s");
    truth(held.vctrl > 0.3 && held.c1 > 0.3, "leak into vctrl lifts both nodes");
}

TEST(filter_vtoi_pole) {
    const double pole = 200e6, t = 1 / (2 * M_PI * pole);
    Filter filter(10e3, 20e-12, 2e-12, 1e3, 1e3, pole, 0.7);
    filter.set_state({0.3, 0.3, 0.2});
    filter.set_inputs(0.0, false, 0.0);
    near(filter.fine_at(t), 0.3 - 0.1 / std::exp(1.0), 1e-9, "one time constant");
    near(filter.at(t).fine, filter.fine_at(t), 1e-15, "both views agree");
    filter.charge_c1(20e-15);
    near(filter.state().c1, 0.301, 1e-12, "kick on C1");
}

// 100 uA for 50 ns puts 0.23 V on the pair and about 1 V across R1, so vctrl
// passes a rail unless it is held there
TEST(filter_held_at_the_rails) {
    Filter filter(10e3, 20e-12, 2e-12, 1e3, 1e3, 200e6, 0.7);
    for (double current : {100e-6, -100e-6}) {
        const double rail = current > 0 ? 0.7 : 0.0, start = current > 0 ? 0.6 : 0.1;
        filter.set_state({start, start, start});
        filter.set_inputs(current, false, 0.0);
        truth(std::fabs(filter.at(50e-9).vctrl - rail) > 0.5, "the free solution passes the rail");
        filter.advance(50e-9);
        near(filter.state().vctrl, rail, 0, "vctrl held at the rail");
        truth(filter.state().c1 >= 0 && filter.state().c1 <= 0.7, "c1 within the rails");
        for (int k = 0; k < 200; ++k) filter.advance(10e-9);
        near(filter.state().vctrl, rail, 0, "vctrl stays on the rail");
        near(filter.state().c1, rail, 1e-3, "c1 charged to it through R1");
    }
    filter.set_state({0.69, 0.69, 0.69});
    filter.charge_c1(1e-12);
    near(filter.state().c1, 0.7, 0, "a kick past the rail is held");
    filter.set_state({0.8, -0.1, 0.3});
    near(filter.state().vctrl, 0.7, 0, "a state above vdd is put on it");
    near(filter.state().c1, 0.0, 0, "a state below ground is put on it");
}

TEST(filter_garbled) {
    raises([] { Filter(-1.0, 20e-12, 2e-12, 1e3, 1e3, 200e6, 0.7); }, "negative R1");
    raises([] { Filter(10e3, 20e-12, 2e-12, 1e3, 1e3, 0.0, 0.7); }, "no pole");
    raises([] { Filter(10e3, 20e-12, 2e-12, 1e3, 1e3, 200e6, 0.0); }, "no supply");
}

// ---------------------------------------------------------------- oscillator
TEST(oscillator_bands_from_bit_weights) {
    Parameters p = test_file();
    p.band.clear();
    for (int code : {64, 96, 110, 113, 118, 121, 124, 126, 127, 128, 129, 131, 160, 255}) p.band.push_back({code, weighted(code)});
    Oscillator oscillator(p);
    for (int code : {100, 117, 119, 130, 200, 0}) near(oscillator.band_frequency(code), weighted(code), 1.0, "band " + std::to_string(code));
    near(oscillator.band_frequency(128) - oscillator.band_frequency(127), 90e6, 1.0, "carry of three steps");
}

TEST(oscillator_listed_bands_kept) {
    Parameters p = test_file();
    p.band.clear();
    for (int code : {64, 96, 110, 113, 118, 121, 124, 126, 127, 128, 129, 131, 160, 255})
        p.band.push_back({code, weighted(code) + (code == 118 ? 6e6 : 0.0)});
    Oscillator oscillator(p);
    near(oscillator.band_frequency(118), weighted(118) + 6e6, 1e-3, "listed band");
    double below = oscillator.band_frequency(117) - weighted(117), above = oscillator.band_frequency(119) - weighted(119);
    truth(below > 0 && above > 0 && below < 6e6 && above < 6e6, "neighbours take part of the residual");
}

TEST(oscillator_garbled_band_table) {
    Parameters p = test_file();
    p.band.clear();
    for (int code = 100; code < 130; code += 2) p.band.push_back({code, weighted(code)});
    raises([&] { Oscillator oscillator(p); }, "bit 0 never set");
}

TEST(oscillator_fine_curve_of_nearest_band) {
    Parameters p = test_file();
    p.fine = {{100, 0.2, 3.0e9}, {100, 0.325, 3.1e9}, {100, 0.45, 3.2e9},
              {130, 0.2, 4.0e9}, {130, 0.325, 4.2e9}, {130, 0.45, 4.4e9}};
    Oscillator oscillator(p);
    near(oscillator.frequency(110, 0.325), oscillator.band_frequency(110), 1e-3, "mid-window is the band table");
    near(oscillator.gain(110, 0.3), 0.1e9 / 0.125, 1e-3, "gain of band 100");
    near(oscillator.gain(120, 0.3), 0.2e9 / 0.125, 1e-3, "gain of band 130");
    near(oscillator.frequency(125, 0.45) - oscillator.band_frequency(125), 0.2e9, 1e-3, "offset of band 130");
    const double below = oscillator.band_frequency(90) - 50e6;
    near(oscillator.frequency(90, oscillator.fine_for(90, below)), below, 1.0, "inverse");
}

// the test file's curve of band 118 runs from 0.150 to 0.500 V
TEST(oscillator_fine_curve_held_past_its_rows) {
    Oscillator oscillator(test_file());
    near(oscillator.frequency(118, 0.6), 4.141352e9, 1e-3, "held at the last row above it");
    near(oscillator.frequency(118, 0.7), oscillator.frequency(118, 0.500), 1e-3, "the same at the rail");
    near(oscillator.frequency(118, 0.05), 3.823272e9, 1e-3, "held at the first row below it");
    near(oscillator.gain(118, 0.6), 0.0, 0, "no gain above the rows");
    near(oscillator.gain(118, 0.1), 0.0, 0, "no gain below them");
    near(oscillator.gain(118, 0.49), (4.141352e9 - 4.121882e9) / 0.025, 1e-3, "gain inside the last segment");
    raises([&] { oscillator.fine_for(118, 4.15e9); }, "a frequency past the last row is out of reach");
    raises([&] { oscillator.fine_for(118, 3.8e9); }, "and one below the first");
}

TEST(oscillator_drift) {
    Parameters p = test_file();
    Oscillator oscillator(p);
    oscillator.set_supply(Curve({0.0, 1e-6}, {0.700, 0.690}, Curve::Ends::hold));
    double reference = oscillator.band_frequency(oscillator.nearest_band(4.0e9));
    near(oscillator.drift(2e-6), -0.010 * 4.84e9 / reference, 1e-9, "10 mV down");
    near(oscillator.drift(0.5e-6), -0.005 * 4.84e9 / reference, 1e-9, "halfway");
    oscillator.set_temperature(Curve({0.0}, {125.0}, Curve::Ends::hold));
    near(oscillator.drift(2e-6), (-0.010 * 4.84e9 - 100 * 4.06e6) / reference, 1e-9, "hot and low");
}

// ---------------------------------------------------------------- divider, detector, pump
TEST(divider_counts) {
    Divider divider(100e-12, 2, 5e9, true);
    divider.release(3.2, 16);
    near(divider.target(), 22, 0, "first count after the start cycles");
    divider.load(17);
    near(divider.target(), 39, 0, "next count");
    near(divider.rate(4e9), 4e9, 0, "below fmax");
    near(divider.rate(6e9), 3e9, 0, "above fmax drops every second edge");
    near(Divider(100e-12, 2, 5e9, false).rate(6e9), 6e9, 0, "no drops unless asked");
    raises([&] { divider.load(0); }, "modulus 0");
}

TEST(detector_pulses) {
    Detector detector(50e-12, 0.0);
    detector.ref_edge(1e-9);
    truth(!detector.up(), "disabled detector ignores edges");
    detector.enable(true);
    detector.ref_edge(1e-9);
    truth(detector.up() && !detector.down(), "ref edge raises up");
    detector.fb_edge(1.1e-9);
    truth(detector.up() && detector.down(), "fb edge raises down");
    near(detector.reset_time(), 1.15e-9, 1e-18, "reset a pulse after the later edge");
    detector.reset();
    truth(!detector.up() && !detector.down(), "reset clears both");
    near(Detector(50e-12, 2e-12).ref_delay(), 2e-12, 0, "positive offset delays ref");
    near(Detector(50e-12, -2e-12).fb_delay(), 2e-12, 0, "negative offset delays fb");
}

TEST(pump_interpolation) {
    Pump pump({{6, 0.2, 30e-6, 28e-6}, {6, 0.4, 26e-6, 30e-6}, {8, 0.2, 40e-6, 38e-6}, {8, 0.4, 36e-6, 40e-6}}, 0.7,
              0.1, 0.1);
    near(pump.up(6, 0.3), 28e-6, 1e-12, "vctrl midway");
    near(pump.up(7, 0.3), 33e-6, 1e-12, "code midway");
    near(pump.down(8, 0.5), 40e-6, 1e-12, "held beyond the table");
    near(pump.up(12, 0.2), 40e-6, 1e-12, "nearest code beyond the table");
    near(pump.current(8, 0.2, true, false), 40e-6, 1e-12, "up sources");
    near(pump.current(8, 0.2, false, true), -38e-6, 1e-12, "down sinks");
    near(pump.current(8, 0.2, true, true), 2e-6, 1e-12, "both");
}

// Rows from 0.2 to 0.4 V at 0.7 V. Halfway from the knee to the rail the
// square law gives 0.75 of the held current.
TEST(pump_falls_at_the_rails) {
    const std::vector<PumpRow> rows = {{8, 0.2, 40e-6, 38e-6}, {8, 0.4, 36e-6, 40e-6}};
    Pump from_rows(rows, 0.7, std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity());
    near(from_rows.up(8, 0.55), 0.75 * 36e-6, 1e-12, "up halfway from the last row to vdd");
    near(from_rows.down(8, 0.1), 0.75 * 38e-6, 1e-12, "down halfway from the first row to ground");
    near(from_rows.up(8, 0.7), 0.0, 0, "no up current at vdd");
    near(from_rows.down(8, 0.0), 0.0, 0, "no down current at ground");
    near(from_rows.up(8, 0.05), 40e-6, 1e-12, "up held toward ground");
    near(from_rows.down(8, 0.65), 40e-6, 1e-12, "down held toward vdd");
    near(from_rows.up(7, 0.55), 0.75 * 36e-6, 1e-12, "a code between rows falls alike");

    Pump headroom(rows, 0.7, 0.1, 0.05);
    near(headroom.up(8, 0.6), 36e-6, 1e-12, "held up to the headroom");
    near(headroom.up(8, 0.65), 0.75 * 36e-6, 1e-12, "up halfway into its headroom");
    near(headroom.down(8, 0.1), 38e-6, 1e-12, "down held down to its headroom");
    near(headroom.down(8, 0.025), 0.75 * 38e-6, 1e-12, "down halfway into its headroom");
    near(headroom.current(8, 0.7, true, false), 0.0, 0, "nothing sourced at vdd");

    Pump wide(rows, 0.7, 0.5, 0.5);
    near(wide.up(8, 0.55), 0.75 * 36e-6, 1e-12, "a headroom reaching into the rows starts at the last row");

    raises([&] { Pump(rows, 0.35, 0.1, 0.1); }, "a row above vdd");
    raises([&] { Pump(rows, 0.7, 0.0, 0.1); }, "no headroom");
    raises([&] { Pump({}, 0.7, 0.1, 0.1); }, "no rows");
}

TEST(comparator_and_dac) {
    Comparator comparator(2e-3, 1e-15);
    truth(comparator.decide(0.301, 0.3025, false), "c1 + vos above vset");
    truth(!comparator.decide(0.300, 0.3025, false), "c1 + vos below vset");
    truth(comparator.decide(0.303, 0.3025, true), "swapped: vset + vos above c1");
    truth(!comparator.decide(0.305, 0.3025, true), "swapped: vset + vos below c1");
    VsetDac dac({{0, 0.2}, {255, 0.455}});
    near(dac.volts(125), 0.325, 1e-12, "linear DAC");
    truth(dac.nearest_code(0.3254) == 125, "nearest code");
}

TEST(reference_edges) {
    Reference reference(250e6, 1e-9);
    near(reference.edge(3), 13e-9, 1e-18, "plain edge");
    reference.phase_step(5, 20e-12);
    near(reference.edge(4), 17e-9, 1e-18, "before the phase step");
    near(reference.edge(6), 25.02e-9, 1e-18, "after the phase step");
    Reference stepped(250e6);
    stepped.frequency_step(10, 1e6);
    near(stepped.edge(12), 40e-9 + 2 / 251e6, 1e-18, "after the frequency step");
    Reference modulated(250e6);
    modulated.modulate(1e6, 5e-12);
    near(modulated.edge(62) - 62 * 4e-9, 5e-12 * std::sin(2 * M_PI * 1e6 * 248e-9), 1e-18, "modulation");
    raises([] { Reference(0.0); }, "no frequency");
}

TEST_MAIN

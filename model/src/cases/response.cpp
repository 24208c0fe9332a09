// ----------------------------------------------------------------------------
// response.cpp   the loop's response on fixed codes
// ----------------------------------------------------------------------------
#include "cases/response.h"

#include <cmath>
#include <fstream>
#include <ostream>

#include "cases/figures.h"
#include "cases/fixed_loop.h"
#include "error.h"
#include "measure/check.h"

// The settling run of the loop bench: preset codes and voltages, fb lagging at the
// first reference edge, the preset released, and later a step of the reference.
int response_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    const double ratio = options.number("ratio", 16.0);
    Controls codes = closed_loop_codes(parameters, ratio);
    codes.band = static_cast<int>(options.whole("band", codes.band));
    codes.icp = static_cast<int>(options.whole("icp", codes.icp));
    VsetDac dac(parameters.vset);
    codes.vset_code = static_cast<int>(options.whole("vset_code", dac.nearest_code(lock_vctrl(parameters, codes.band, ratio * parameters.fref))));
    codes.preset = true;
    const double vctrl = options.number("vctrl_v", dac.volts(codes.vset_code));
    const double c1 = options.number("c1_v", vctrl);
    const double preset_end = options.number("preset_end_s", 0.5e-9);
    const double lag = options.number("lag_s", 110e-12);
    const long cycles = options.whole("cycles", 200);
    const long step_cycle = options.whole("step_cycle", -1);
    const double step_hz = options.number("step_hz", 0.0);
    const long phase_cycle = options.whole("phase_cycle", -1);
    const double phase_s = options.number("phase_s", 0.0);
    const std::string out = options.text("out");
    options.finish();
    if (out.empty()) throw ModelError("response: out=FILE is required");
    if (cycles < 20) throw ModelError("response: cycles must be 20 or more");

    FixedLoop loop(parameters, ratio, codes, {vctrl, c1, vctrl}, lag);
    Simulator& simulator = loop.simulator;
    if (step_cycle >= 0) simulator.reference().frequency_step(step_cycle, step_hz);
    if (phase_cycle >= 0) simulator.reference().phase_step(phase_cycle, phase_s);
    simulator.at(preset_end, [&loop] { loop.controls.edit().preset = false; });

    std::vector<Sample> samples;
    std::vector<double> fb;
    simulator.on_reference = [&samples](const Sample& sample) { samples.push_back(sample); };
    simulator.on_fb = [&fb](double time) { fb.push_back(time); };
    // one edge more, so that the last cycle's fb edge has come
    simulator.run(cycles + 1);
    samples.pop_back();

    // fb less ref at every reference edge, one fb edge in the half period either side
    std::vector<double> errors;
    const double half = 0.5 / parameters.fref;
    size_t next = 0;
    for (const Sample& sample : samples) {
        while (next < fb.size() && fb[next] < sample.time - half) ++next;
        if (next >= fb.size() || fb[next] >= sample.time + half || (next + 1 < fb.size() && fb[next + 1] < sample.time + half))
            throw ModelError("response: reference cycle " + std::to_string(sample.cycle) + " does not hold one fb edge");
        errors.push_back(fb[next] - sample.time);
    }

    std::ofstream table(out);
    if (!table) throw ModelError("response: cannot write " + out);
    table << "cycle,ref_s,error_s,vctrl_v\n";
    table.precision(12);
    for (size_t k = 0; k < samples.size(); ++k)
        table << samples[k].cycle << ',' << samples[k].time << ',' << errors[k] << ',' << samples[k].vctrl << '\n';
    if (!table) throw ModelError("response: writing " + out + " failed");

    double last = 0.0;
    for (size_t k = errors.size() - 10; k < errors.size(); ++k) last = std::max(last, std::fabs(errors[k]));
    print_figure(figures, "start_error_ps", errors.front() * 1e12);
    print_figure(figures, "lock_error_ps", last * 1e12);
    print_figure(figures, "band", codes.band);
    print_figure(figures, "vset_code", codes.vset_code);
    return 0;
}

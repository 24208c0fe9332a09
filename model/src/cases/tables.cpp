// ----------------------------------------------------------------------------
// tables.cpp   noise and spectrum tables for plots
// ----------------------------------------------------------------------------
#include "cases/tables.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>
#include <string>
#include <vector>

#include "cases/figures.h"
#include "cases/jitter.h"
#include "cases/spread.h"
#include "error.h"
#include "measure/spectrum.h"

namespace {

// The running sum of the windows can leave a window far from the carrier a rounding
// error below zero, so the table's levels stop at -200 dB.
constexpr double floor_share = 1e-20;

void need_table(const std::string& out, const std::string& name) {
    if (out.empty()) throw ModelError(name + ": out=FILE is required");
}

std::ofstream open_table(const std::string& out, const std::string& name, const std::string& columns) {
    std::ofstream table(out);
    if (!table) throw ModelError(name + ": cannot write " + out);
    table << columns << '\n';
    return table;
}

void close_table(std::ofstream& table, const std::string& name, const std::string& out) {
    table.close();
    if (!table) throw ModelError(name + ": writing " + out + " failed");
}

// single-sideband dBc/Hz of a one-sided phase PSD
double dbc(double psd) {
    return 10 * std::log10(psd / 2);
}

std::string row(const std::vector<double>& values) {
    std::string text;
    char cell[32];
    for (size_t k = 0; k < values.size(); ++k) {
        std::snprintf(cell, sizeof cell, k == 0 ? "%.6e" : ",%.4f", values[k]);
        text += cell;
    }
    return text;
}

}  // namespace

int noise_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    const double ratio = options.number("ratio", 16.0);
    const int icp = static_cast<int>(options.whole("icp", std::lround(ratio / 2)));
    const std::string out = options.text("out");
    options.finish();
    need_table(out, "noise");

    NoiseSpectra spectra = noise_spectra(parameters, ratio, icp);
    std::ofstream table = open_table(out, "noise", "offset_hz,oscillator_dbc,pump_dbc,r1_dbc,vtoi_dbc,reference_dbc,sum_dbc");
    for (size_t k = 0; k < spectra.offsets.size(); ++k) {
        double sum = spectra.oscillator[k] + spectra.pump[k] + spectra.r1[k] + spectra.vtoi[k] + spectra.reference[k];
        table << row({spectra.offsets[k], dbc(spectra.oscillator[k]), dbc(spectra.pump[k]), dbc(spectra.r1[k]),
                      dbc(spectra.vtoi[k]), dbc(spectra.reference[k]), dbc(sum)})
              << '\n';
    }
    close_table(table, "noise", out);

    JitterTerms terms = jitter_terms(parameters, ratio, icp);
    print_jitter_terms(figures, terms);
    print_note(figures, "the table is an estimate from the impulse sensitivity and .noise of the blocks, shaped by the "
                        "loop linearised at the model's lock point; the comparator's kick is a deterministic term "
                        "from a noiseless run and is in jitter_ps but not in the table");
    return 0;
}

int spectrum_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    const double ratio = options.number("ratio", 16.0);
    const double from = options.number("from_hz", -30e6);
    const double to = options.number("to_hz", 10e6);
    const std::string out = options.text("out");
    options.finish();
    need_table(out, "spectrum");
    if (!(to > from)) throw ModelError("spectrum: need from_hz < to_hz");

    SpreadRecords records = spread_records(parameters, ratio);
    std::vector<measure::SpectrumPoint> off = measure::rbw_spectrum(records.off, parameters.fref, records.output_hz, spread_rbw);
    std::vector<measure::SpectrumPoint> on = measure::rbw_spectrum(records.on, parameters.fref, records.output_hz, spread_rbw);
    if (off.size() != on.size()) throw ModelError("spectrum: the records differ in length");

    std::ofstream table = open_table(out, "spectrum", "offset_hz,off_db,on_db");
    double peak_off = 0, peak_on = 0;
    for (size_t k = 0; k < off.size(); ++k) {
        peak_off = std::max(peak_off, off[k].power);
        peak_on = std::max(peak_on, on[k].power);
        if (off[k].offset < from || off[k].offset > to) continue;
        table << row({off[k].offset, 10 * std::log10(std::max(off[k].power, floor_share)),
                      10 * std::log10(std::max(on[k].power, floor_share))})
              << '\n';
    }
    close_table(table, "spectrum", out);

    print_figure(figures, "peak_off_db", 10 * std::log10(peak_off));
    print_figure(figures, "peak_on_db", 10 * std::log10(peak_on));
    print_figure(figures, "peak_reduction_db", 10 * std::log10(peak_off / peak_on));
    return 0;
}

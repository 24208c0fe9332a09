// ----------------------------------------------------------------------------
// jitter.cpp   jitter estimate from the noise rows
// ----------------------------------------------------------------------------
#include "cases/jitter.h"

#include <cmath>
#include <vector>

#include "cases/figures.h"
#include "cases/fixed_loop.h"
#include "error.h"
#include "linear_loop.h"
#include "measure/jitter.h"
#include "measure/spectrum.h"
#include "measure/transfer.h"
#include "oscillator.h"
#include "pump.h"

namespace {

constexpr double lowest    = 1e4;
constexpr double highest   = 1e8;
constexpr int    per_decade = 40;
constexpr double boltzmann = 1.380649e-23;

// tracking checks every 512 reference cycles, upper threshold then lower
constexpr long tracking_interval = 512;
const std::vector<long> firings = {0, 6};
constexpr long kick_settle = 4 * tracking_interval;
constexpr long kick_record = 8 * tracking_interval;

// a noise row's value at hz, log-log between rows; dBc/Hz rows are already logarithmic
double noise_at(const std::vector<NoiseRow>& rows, double hz, bool decibels, const std::string& name) {
    if (rows.front().offset > hz * (1 + 1e-9) || rows.back().offset < hz * (1 - 1e-9))
        throw ModelError("the " + name + " rows do not cover 10 kHz to 100 MHz");
    size_t k = 0;
    while (k + 2 < rows.size() && rows[k + 1].offset < hz) ++k;
    double share = std::log(hz / rows[k].offset) / std::log(rows[k + 1].offset / rows[k].offset);
    if (decibels) return rows[k].value + share * (rows[k + 1].value - rows[k].value);
    return rows[k].value * std::pow(rows[k + 1].value / rows[k].value, share);
}

}  // namespace

double JitterTerms::total() const {
    return std::sqrt(oscillator * oscillator + pump * pump + r1 * r1 + vtoi * vtoi + reference * reference + kick * kick);
}

double kick_jitter(const Parameters& parameters, double ratio, int icp) {
    const double output_hz = ratio * parameters.fref;
    Controls codes = closed_loop_codes(parameters, ratio);
    codes.icp = icp;
    double vctrl = lock_vctrl(parameters, codes.band, output_hz);
    FixedLoop loop(parameters, ratio, codes, {vctrl, vctrl, vctrl}, parameters.pfd_offset);
    loop.controls.fire_every(tracking_interval, firings);
    loop.simulator.run(kick_settle);

    std::vector<double> lag;
    loop.simulator.on_reference = [&](const Sample& sample) { lag.push_back(sample.time - sample.phase / output_hz); };
    loop.simulator.run(kick_record);
    return measure::band_rms(lag, parameters.fref, lowest, highest);
}

NoiseSpectra noise_spectra(const Parameters& p, double ratio, int icp) {
    if (!p.has_noise()) throw ModelError(p.file + ": the jitter estimate needs osc_noise, pump_noise, vtoi_noise and ref_noise rows");
    const double output_hz = ratio * p.fref;
    Oscillator oscillator(p);
    Pump pump(p);
    const int band = oscillator.nearest_band(output_hz);
    const double vctrl = oscillator.fine_for(band, output_hz);
    const double kvco = oscillator.gain(band, vctrl);
    const double current = 0.5 * (pump.up(icp, vctrl) + pump.down(icp, vctrl));
    LinearLoop loop(current, kvco, p.r1, p.c1, p.c2, p.vtoi_pole, ratio);
    const double r1_noise = 4 * boltzmann * (p.temp_c + 273.15) * p.r1;

    NoiseSpectra spectra;
    spectra.output_hz = output_hz;
    const int points = static_cast<int>(std::lround(per_decade * std::log10(highest / lowest)));
    for (int k = 0; k <= points; ++k) {
        double hz = lowest * std::pow(highest / lowest, static_cast<double>(k) / points);
        double error = std::norm(loop.error(hz)), through = std::norm(loop.oscillator(hz)) * error;
        spectra.offsets.push_back(hz);
        spectra.oscillator.push_back(measure::phase_psd(noise_at(p.osc_noise, hz, true, "osc_noise")) * error);
        spectra.pump.push_back(noise_at(p.pump_noise, hz, false, "pump_noise") * std::norm(loop.impedance(hz)) * through);
        spectra.r1.push_back(r1_noise * std::norm(loop.r1_transfer(hz)) * through);
        spectra.vtoi.push_back(noise_at(p.vtoi_noise, hz, false, "vtoi_noise") * through);
        spectra.reference.push_back(noise_at(p.ref_noise, hz, false, "ref_noise") * std::pow(2 * M_PI * output_hz, 2) *
                                    std::norm(loop.closed_loop(hz)));
    }
    spectra.bandwidth = measure::bandwidth([&loop](double hz) { return loop.closed_loop(hz); }, 1e5, 1e9, 40);
    return spectra;
}

JitterTerms jitter_terms(const Parameters& p, double ratio, int icp) {
    NoiseSpectra spectra = noise_spectra(p, ratio, icp);
    const std::vector<double>& grid = spectra.offsets;
    JitterTerms terms;
    terms.oscillator = measure::rms_jitter(grid, spectra.oscillator, spectra.output_hz);
    terms.pump       = measure::rms_jitter(grid, spectra.pump, spectra.output_hz);
    terms.r1         = measure::rms_jitter(grid, spectra.r1, spectra.output_hz);
    terms.vtoi       = measure::rms_jitter(grid, spectra.vtoi, spectra.output_hz);
    terms.reference  = measure::rms_jitter(grid, spectra.reference, spectra.output_hz);
    terms.kick       = kick_jitter(p, ratio, icp);
    terms.bandwidth  = spectra.bandwidth;
    return terms;
}

void print_jitter_terms(std::ostream& figures, const JitterTerms& terms) {
    print_figure(figures, "jitter_ps", terms.total() * 1e12);
    print_figure(figures, "jitter_osc_ps", terms.oscillator * 1e12);
    print_figure(figures, "jitter_pump_ps", terms.pump * 1e12);
    print_figure(figures, "jitter_r1_ps", terms.r1 * 1e12);
    print_figure(figures, "jitter_vtoi_ps", terms.vtoi * 1e12);
    print_figure(figures, "jitter_ref_ps", terms.reference * 1e12);
    print_figure(figures, "jitter_kick_ps", terms.kick * 1e12);
    print_figure(figures, "bw_linear_mhz", terms.bandwidth / 1e6);
}

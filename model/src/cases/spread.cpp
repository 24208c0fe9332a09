// ----------------------------------------------------------------------------
// spread.cpp   spectral peak, deviation and residue of the spread
// ----------------------------------------------------------------------------
#include "cases/spread.h"

#include <cmath>
#include <limits>

#include "cases/chip.h"
#include "error.h"
#include "measure/spectrum.h"
#include "measure/spread.h"

namespace {

constexpr size_t window      = 64;     // cycles averaged for the deviation
constexpr long   settle      = 256;
constexpr long   periods     = 2;
constexpr long   coarse_step = 8;

std::vector<double> record(Chip& chip, long cycles) {
    std::vector<double> phase;
    chip.simulator.on_reference = [&phase](const Sample& sample) { phase.push_back(sample.phase); };
    chip.simulator.run(cycles);
    chip.simulator.on_reference = nullptr;
    return phase;
}

// residue of a line fitted by least squares
void remove_line(std::vector<double>& values) {
    const double n = static_cast<double>(values.size());
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t k = 0; k < values.size(); ++k) {
        double x = static_cast<double>(k);
        sx += x;
        sy += values[k];
        sxx += x * x;
        sxy += x * values[k];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx), offset = (sy - slope * sx) / n;
    for (size_t k = 0; k < values.size(); ++k) values[k] -= offset + slope * static_cast<double>(k);
}

}  // namespace

std::vector<double> profile_removed(const std::vector<double>& phase, const Settings& settings) {
    const long half = static_cast<long>(settings.half_period), period = 2 * half;
    const long count = static_cast<long>(phase.size());
    if (count < 2 || half < 1) throw ModelError("profile removal: no record or no profile");

    // programmed ratio of each cycle over the record and one period more, and its running sum
    const double step = settings.spread_step / 16777216.0;
    std::vector<double> sum(static_cast<size_t>(count + period + 1), 0.0);
    for (long j = 0; j < count + period; ++j) {
        long place = j % period;
        double offset = step * static_cast<double>(place <= half ? place : period - place);
        sum[static_cast<size_t>(j + 1)] = sum[static_cast<size_t>(j)] + settings.ratio - offset;
    }
    auto residue = [&](long shift) {
        std::vector<double> values(phase.size());
        for (long k = 0; k < count; ++k)
            values[static_cast<size_t>(k)] = phase[static_cast<size_t>(k)] - phase[0] -
                                             (sum[static_cast<size_t>(k + shift)] - sum[static_cast<size_t>(shift)]);
        remove_line(values);
        return values;
    };
    auto spread_of = [](const std::vector<double>& values) {
        double squares = 0;
        for (double value : values) squares += value * value;
        return squares;
    };

    // coarse alignment, then every shift around the best
    long best = 0;
    double least = std::numeric_limits<double>::infinity();
    for (long shift = 0; shift < period; shift += coarse_step) {
        double value = spread_of(residue(shift));
        if (value < least) {
            least = value;
            best = shift;
        }
    }
    long centre = best;
    for (long shift = centre - coarse_step; shift <= centre + coarse_step; ++shift) {
        long wrapped = (shift + period) % period;
        double value = spread_of(residue(wrapped));
        if (value < least) {
            least = value;
            best = wrapped;
        }
    }
    return residue(best);
}

SpreadRecords spread_records(const Parameters& parameters, double ratio) {
    SpreadRecords records;
    records.output_hz = ratio * parameters.fref;
    records.settings = chip_settings(parameters, ratio);
    const long period = 2 * static_cast<long>(records.settings.half_period);
    Chip chip(parameters, records.settings);
    chip.calibrate(false, false);
    chip.simulator.run(settle);
    records.off = record(chip, periods * period);

    chip.set_control(true, false, false);
    chip.simulator.run(period);
    records.on = record(chip, periods * period);
    return records;
}

SpreadFigures spread_figures(const Parameters& parameters, double ratio) {
    SpreadRecords records = spread_records(parameters, ratio);
    SpreadFigures figures;
    figures.peak_off_db = measure::spectral_peak_db(records.off, parameters.fref, records.output_hz, spread_rbw);
    figures.peak_on_db = measure::spectral_peak_db(records.on, parameters.fref, records.output_hz, spread_rbw);
    figures.deviation_pct = measure::spread_deviation_pct(records.on, 1 / parameters.fref, window);

    std::vector<double> residue = profile_removed(records.on, records.settings);
    for (double& value : residue) value /= records.output_hz;
    figures.residue = measure::band_rms(residue, parameters.fref, 1e4, 1e8);
    return figures;
}

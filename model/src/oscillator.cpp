// ----------------------------------------------------------------------------
// oscillator.cpp   band and fine tuning of the ring, with drift
// ----------------------------------------------------------------------------
#include "oscillator.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <vector>

#include "error.h"

namespace {

constexpr int bits = 8;
constexpr int unknowns = bits + 1;

// Least squares of f(code) = w0 + sum_k w_k bit_k(code) by Householder QR.
std::array<double, unknowns> bit_weights(const std::vector<BandRow>& rows, const std::string& file) {
    const size_t count = rows.size();
    std::vector<std::array<double, unknowns>> a(count);
    std::vector<double> y(count);
    for (size_t i = 0; i < count; ++i) {
        a[i][0] = 1.0;
        for (int k = 0; k < bits; ++k) a[i][k + 1] = (rows[i].code >> k) & 1;
        y[i] = rows[i].hz / 1e9;
    }
    for (int col = 0; col < unknowns; ++col) {
        double norm = 0.0;
        for (size_t i = col; i < count; ++i) norm += a[i][col] * a[i][col];
        norm = std::sqrt(norm);
        if (norm < 1e-9)
            throw ModelError(file + ": the band codes do not fix the weight of " +
                             (col == 0 ? std::string("the offset") : "bit " + std::to_string(col - 1)));
        double alpha = a[col][col] > 0 ? -norm : norm;
        std::vector<double> v(count, 0.0);
        for (size_t i = col; i < count; ++i) v[i] = a[i][col];
        v[col] -= alpha;
        double vv = 0.0;
        for (size_t i = col; i < count; ++i) vv += v[i] * v[i];
        for (int other = col; other < unknowns; ++other) {
            double dot = 0.0;
            for (size_t i = col; i < count; ++i) dot += v[i] * a[i][other];
            for (size_t i = col; i < count; ++i) a[i][other] -= 2.0 * dot / vv * v[i];
        }
        double dot = 0.0;
        for (size_t i = col; i < count; ++i) dot += v[i] * y[i];
        for (size_t i = col; i < count; ++i) y[i] -= 2.0 * dot / vv * v[i];
        if (std::fabs(a[col][col]) < 1e-6)
            throw ModelError(file + ": the band codes do not fix the weight of " +
                             (col == 0 ? std::string("the offset") : "bit " + std::to_string(col - 1)));
    }
    std::array<double, unknowns> w{};
    for (int row = unknowns - 1; row >= 0; --row) {
        double sum = y[row];
        for (int col = row + 1; col < unknowns; ++col) sum -= a[row][col] * w[col];
        w[row] = sum / a[row][row];
    }
    for (double& weight : w) weight *= 1e9;
    return w;
}

double weighted(const std::array<double, unknowns>& w, int code) {
    double hz = w[0];
    for (int k = 0; k < bits; ++k)
        if ((code >> k) & 1) hz += w[k + 1];
    return hz;
}

}  // namespace

// ---------------------------------------------------------------- tables
// A band not listed takes the per-bit fit, which carries the binary carries, plus the
// fit's residual interpolated between the listed bands either side.
Oscillator::Oscillator(const Parameters& p)
    : vctrl_mid_(p.vctrl_mid), supply_nominal_(p.vdd), temperature_nominal_(p.temp_c) {
    std::array<double, unknowns> w = bit_weights(p.band, p.file);
    std::vector<double> codes, residuals;
    for (const BandRow& row : p.band) {
        codes.push_back(row.code);
        residuals.push_back(row.hz - weighted(w, row.code));
    }
    Curve residual(codes, residuals, Curve::Ends::hold);
    for (int code = 0; code < 256; ++code) band_[code] = weighted(w, code) + residual.at(code);
    for (const BandRow& row : p.band) {
        band_[row.code] = row.hz;
        listed_[row.code] = true;
    }
    for (int code = 0; code < 256; ++code)
        if (band_[code] <= 0.0) throw ModelError(p.file + ": the band fit gives no frequency at band " + std::to_string(code));

    std::map<int, std::pair<std::vector<double>, std::vector<double>>> points;
    for (const FineRow& row : p.fine) {
        points[row.band].first.push_back(row.vctrl);
        points[row.band].second.push_back(row.hz);
    }
    // Past its rows a fine curve holds its end values, as the V-to-I saturates
    // past its window and the starved ring has no more range to give.
    for (auto& [band, xy] : points) {
        if (xy.first.front() > vctrl_mid_ || xy.first.back() < vctrl_mid_)
            throw ModelError(p.file + ": the fine curve of band " + std::to_string(band) + " does not span vctrl_mid_v");
        fine_.emplace(band, Curve(xy.first, xy.second, Curve::Ends::hold));
    }
    for (int code = 0; code < 256; ++code) {
        int best = fine_.begin()->first;
        for (const auto& [band, curve] : fine_)
            if (std::abs(band - code) < std::abs(best - code)) best = band;
        fine_band_[code] = best;
    }

    const int reference = nearest_band(4.0e9);
    drift_supply_      = p.drift_supply / band_[reference];
    drift_temperature_ = p.drift_temp / band_[reference];
}

int Oscillator::nearest_band(double hz) const {
    int best = 0;
    for (int code = 1; code < 256; ++code)
        if (std::fabs(band_[code] - hz) < std::fabs(band_[best] - hz)) best = code;
    return best;
}

const Curve& Oscillator::fine_curve(int band) const {
    return fine_.at(fine_band_.at(band));
}

// ---------------------------------------------------------------- tuning
double Oscillator::band_frequency(int band) const {
    return band_.at(band);
}

// the fine curve of the nearest listed band, as an offset from its mid-window value
double Oscillator::frequency(int band, double fine) const {
    const Curve& curve = fine_curve(band);
    return band_.at(band) + curve.at(fine) - curve.at(vctrl_mid_);
}

double Oscillator::gain(int band, double fine) const {
    return fine_curve(band).slope(fine);
}

// vctrl at which the band reaches hz, by bisection over the fine curve's rows
double Oscillator::fine_for(int band, double hz) const {
    const Curve& curve = fine_curve(band);
    double low = curve.first(), high = curve.last();
    if (frequency(band, low) > hz || frequency(band, high) < hz)
        throw ModelError("band " + std::to_string(band) + " does not reach " + std::to_string(hz / 1e9) + " GHz");
    for (int k = 0; k < 200 && high - low > 1e-12; ++k) {
        double middle = 0.5 * (low + high);
        (frequency(band, middle) < hz ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// ---------------------------------------------------------------- drift
// relative change of every band, from the slopes at the 4.0 GHz band
double Oscillator::drift(double time) const {
    double change = 0.0;
    if (!supply_.empty()) change += drift_supply_ * (supply_.at(time) - supply_nominal_);
    if (!temperature_.empty()) change += drift_temperature_ * (temperature_.at(time) - temperature_nominal_);
    return change;
}

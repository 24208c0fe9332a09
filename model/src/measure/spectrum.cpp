// ----------------------------------------------------------------------------
// spectrum.cpp   spectra of sampled phase records
// ----------------------------------------------------------------------------
#include "measure/spectrum.h"

#include <algorithm>
#include <cmath>

#include "error.h"
#include "measure/check.h"

namespace measure {

namespace {

using Complex = std::complex<double>;

void radix2(std::vector<Complex>& x) {
    const size_t n = x.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(x[i], x[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        Complex turn = std::polar(1.0, -2 * M_PI / static_cast<double>(length));
        for (size_t start = 0; start < n; start += length) {
            Complex w = 1.0;
            for (size_t k = 0; k < length / 2; ++k) {
                Complex even = x[start + k], odd = x[start + k + length / 2] * w;
                x[start + k] = even + odd;
                x[start + k + length / 2] = even - odd;
                w *= turn;
            }
        }
    }
}

}  // namespace

// any length, by Bluestein's chirp through power-of-two transforms
std::vector<Complex> fourier(std::vector<Complex> samples) {
    const size_t n = samples.size();
    if (n == 0) throw ModelError("fourier: no samples");
    if ((n & (n - 1)) == 0) {
        radix2(samples);
        return samples;
    }
    size_t size = 1;
    while (size < 2 * n - 1) size <<= 1;
    std::vector<Complex> chirp(n), a(size, 0.0), b(size, 0.0);
    for (size_t k = 0; k < n; ++k) {
        double angle = M_PI * static_cast<double>((k * k) % (2 * n)) / static_cast<double>(n);
        chirp[k] = std::polar(1.0, -angle);
        a[k] = samples[k] * chirp[k];
        b[k] = std::conj(chirp[k]);
        if (k > 0) b[size - k] = std::conj(chirp[k]);
    }
    radix2(a);
    radix2(b);
    for (size_t k = 0; k < size; ++k) a[k] = std::conj(a[k] * b[k]);
    radix2(a);
    for (size_t k = 0; k < n; ++k) samples[k] = std::conj(a[k]) / static_cast<double>(size) * chirp[k];
    return samples;
}

namespace {

// Power of a window of rbw starting at each bin, wrapping round the sampled band, and at
// the end the first window again as the running sum brings it back.
std::vector<double> rbw_windows(const std::vector<double>& phase, double rate, double hz, double rbw) {
    finite(phase, "phase record", 16);
    if (!(rate > 0 && rbw > 0 && std::isfinite(hz))) throw ModelError("spectral peak: rate, carrier and rbw must be numbers, rate and rbw positive");
    const size_t n = phase.size();
    const double bin = rate / static_cast<double>(n);
    if (rbw < 2 * bin) throw ModelError("spectral peak: the record is too short for the resolution bandwidth");

    // carrier removed, whole cycles dropped to keep the argument small
    std::vector<Complex> samples(n);
    for (size_t k = 0; k < n; ++k) {
        double cycles = phase[k] - hz * static_cast<double>(k) / rate;
        cycles -= std::floor(cycles);
        samples[k] = std::polar(1.0, 2 * M_PI * cycles);
    }
    std::vector<Complex> spectrum = fourier(samples);
    std::vector<double> power(n);
    for (size_t k = 0; k < n; ++k) power[k] = std::norm(spectrum[k]) / (static_cast<double>(n) * static_cast<double>(n));

    const size_t width = static_cast<size_t>(std::lround(rbw / bin));
    std::vector<double> windows(n + 1);
    double window = 0.0;
    for (size_t k = 0; k < width; ++k) window += power[k];
    windows[0] = window;
    for (size_t k = 0; k < n; ++k) {
        window += power[(k + width) % n] - power[k];
        windows[k + 1] = window;
    }
    return windows;
}

}  // namespace

double spectral_peak_db(const std::vector<double>& phase, double rate, double hz, double rbw) {
    std::vector<double> windows = rbw_windows(phase, rate, hz, rbw);
    return 10 * std::log10(*std::max_element(windows.begin(), windows.end()));
}

std::vector<SpectrumPoint> rbw_spectrum(const std::vector<double>& phase, double rate, double hz, double rbw) {
    std::vector<double> windows = rbw_windows(phase, rate, hz, rbw);
    const size_t n = phase.size();
    const double bin = rate / static_cast<double>(n);
    const double centre = 0.5 * static_cast<double>(std::lround(rbw / bin) - 1);

    // bins above half the rate are negative offsets
    std::vector<SpectrumPoint> points(n);
    for (size_t k = 0; k < n; ++k) {
        double place = std::fmod(static_cast<double>(k) + centre, static_cast<double>(n));
        if (place > 0.5 * static_cast<double>(n)) place -= static_cast<double>(n);
        points[k] = {place * bin, windows[k]};
    }
    std::sort(points.begin(), points.end(), [](const SpectrumPoint& a, const SpectrumPoint& b) { return a.offset < b.offset; });
    return points;
}

double band_rms(const std::vector<double>& values, double rate, double low, double high) {
    finite(values, "record", 4);
    if (!(rate > 0 && low >= 0 && high > low && high <= rate / 2)) throw ModelError("band rms: need 0 <= low < high <= rate / 2");
    const size_t n = values.size();
    double mean = 0.0;
    for (double value : values) mean += value;
    mean /= static_cast<double>(n);
    std::vector<Complex> samples(n);
    for (size_t k = 0; k < n; ++k) samples[k] = values[k] - mean;
    std::vector<Complex> spectrum = fourier(samples);

    // one-sided power of each bin inside the band, the Nyquist bin counted once
    double sum = 0.0;
    for (size_t k = 1; 2 * k <= n; ++k) {
        double hz = rate * static_cast<double>(k) / static_cast<double>(n);
        if (hz < low || hz > high) continue;
        double share = 2 * k == n ? 1.0 : 2.0;
        sum += share * std::norm(spectrum[k]) / (static_cast<double>(n) * static_cast<double>(n));
    }
    return std::sqrt(sum);
}

}  // namespace measure

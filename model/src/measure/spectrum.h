// ----------------------------------------------------------------------------
// spectrum.h   spectra of sampled phase records
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <vector>

namespace measure {

std::vector<std::complex<double>> fourier(std::vector<std::complex<double>> samples);

// Highest power of the carrier exp(j 2 pi phase) within any window of rbw, in dB of
// the whole; phase in cycles, sampled evenly at rate, carrier removed at hz.
double spectral_peak_db(const std::vector<double>& phase, double rate, double hz, double rbw);

struct SpectrumPoint {
    double offset;   // window centre less the carrier, Hz
    double power;    // share of the whole
};

// The same windows as spectral_peak_db, one starting at each bin, in order of offset
// from -rate / 2 to rate / 2.
std::vector<SpectrumPoint> rbw_spectrum(const std::vector<double>& phase, double rate, double hz, double rbw);

// rms of the part of a record between two frequencies, the record's mean left out
double band_rms(const std::vector<double>& values, double rate, double low, double high);

}  // namespace measure

// ----------------------------------------------------------------------------
// jitter.h   jitter estimate from the noise rows
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <vector>

#include "parameters.h"

// rms jitter of each source from 10 kHz to 100 MHz, in seconds
struct JitterTerms {
    double oscillator = 0;
    double pump       = 0;
    double r1         = 0;
    double vtoi       = 0;
    double reference  = 0;
    double kick       = 0;
    double bandwidth  = 0;   // of the linearised loop, for comparison with the lock-in
    double total() const;
};

// output phase PSD of each source in rad^2/Hz, 10 kHz to 100 MHz
struct NoiseSpectra {
    double output_hz = 0;
    double bandwidth = 0;   // of the linearised loop
    std::vector<double> offsets;
    std::vector<double> oscillator;
    std::vector<double> pump;
    std::vector<double> r1;
    std::vector<double> vtoi;
    std::vector<double> reference;
};

NoiseSpectra noise_spectra(const Parameters& parameters, double ratio, int icp);

// At the ratio, integer mode, spread off, with the pump code given. Each source is
// shaped by the loop linearised at the model's own lock point; the comparator's kick
// at the tracking rate is a run of the model.
JitterTerms jitter_terms(const Parameters& parameters, double ratio, int icp);

// every term and their total as figures, in ps, and the linearised loop's bandwidth
void print_jitter_terms(std::ostream& figures, const JitterTerms& terms);

// the kick's term alone, which needs no noise rows
double kick_jitter(const Parameters& parameters, double ratio, int icp);

// Spectra of sampled sequences (TIE, detector error); frequencies in Hz.
#pragma once

#include <complex>
#include <vector>

namespace lanephase::measure {

// Discrete Fourier transform of any length (radix 2, else Bluestein's chirp).
std::vector<std::complex<double>> dft(const std::vector<std::complex<double>>& x);

// One-sided power spectral density, x^2/Hz, bin k at k * bin_hz, k = 0..N/2.
struct Spectrum {
    double bin_hz = 0;
    std::vector<double> density;
    double frequency(std::size_t k) const { return bin_hz * static_cast<double>(k); }
};

// Mean removed, Hann window, scaled so that the bins sum (times bin_hz) to the mean square.
Spectrum psd_hann(const std::vector<double>& x, double sample_hz);

// Integral of the density over the bins with from <= f <= to.
double band_power(const Spectrum& s, double from_hz, double to_hz);

// Bins where `tones` stands above the local median of `noisy` (2 * half_width + 1 bins) by
// more than threshold_db are replaced by that median.
Spectrum without_tones(const Spectrum& noisy, const Spectrum& tones, double threshold_db,
                       int half_width);

// Phasor of the tone at f in a uniformly sampled record of whole tone periods:
// x[n] ~ Re(a * exp(i 2 pi f n / sample_hz)), a = 2/N sum x[n] exp(-i 2 pi f n / sample_hz).
std::complex<double> lock_in(const std::vector<double>& x, double sample_hz, double tone_hz);

}  // namespace lanephase::measure

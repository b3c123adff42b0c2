#include "psd.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "table.hpp"

namespace lanephase::measure {

namespace {

constexpr double pi = 3.14159265358979323846;
using Complex = std::complex<double>;

bool power_of_two(std::size_t n) { return n != 0 && (n & (n - 1)) == 0; }

// in place, n a power of two
void radix2(std::vector<Complex>& a, bool inverse) {
    const std::size_t n = a.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    std::vector<Complex> twiddle(n / 2);
    for (std::size_t k = 0; k < n / 2; ++k)
        twiddle[k] = std::polar(1.0, (inverse ? 2 : -2) * pi * static_cast<double>(k) /
                                         static_cast<double>(n));
    for (std::size_t len = 2; len <= n; len <<= 1) {
        const std::size_t stride = n / len;
        for (std::size_t start = 0; start < n; start += len)
            for (std::size_t k = 0; k < len / 2; ++k) {
                const Complex u = a[start + k];
                const Complex v = a[start + k + len / 2] * twiddle[k * stride];
                a[start + k] = u + v;
                a[start + k + len / 2] = u - v;
            }
    }
    if (inverse)
        for (auto& v : a) v /= static_cast<double>(n);
}

// Bluestein: X_k = w_k sum_n (x_n w_n) conj(w_{k-n}), w_k = exp(-i pi k^2 / n)
std::vector<Complex> bluestein(const std::vector<Complex>& x) {
    const std::size_t n = x.size();
    std::size_t m = 1;
    while (m < 2 * n - 1) m <<= 1;
    std::vector<Complex> chirp(n);
    for (std::size_t k = 0; k < n; ++k) {
        const auto k2 = static_cast<unsigned long long>(k) * k % (2ULL * n);  // exact phase
        chirp[k] = std::polar(1.0, -pi * static_cast<double>(k2) / static_cast<double>(n));
    }
    std::vector<Complex> a(m), b(m);
    for (std::size_t k = 0; k < n; ++k) a[k] = x[k] * chirp[k];
    b[0] = std::conj(chirp[0]);
    for (std::size_t k = 1; k < n; ++k) b[k] = b[m - k] = std::conj(chirp[k]);
    radix2(a, false);
    radix2(b, false);
    for (std::size_t k = 0; k < m; ++k) a[k] *= b[k];
    radix2(a, true);
    std::vector<Complex> out(n);
    for (std::size_t k = 0; k < n; ++k) out[k] = a[k] * chirp[k];
    return out;
}

void check_finite(const std::vector<double>& x, const std::string& what) {
    for (const double v : x)
        if (!std::isfinite(v)) throw Failure(what + ": a sample is not finite");
}

}  // namespace

std::vector<Complex> dft(const std::vector<Complex>& x) {
    if (x.empty()) throw Failure("transform of nothing");
    if (power_of_two(x.size())) {
        std::vector<Complex> a = x;
        radix2(a, false);
        return a;
    }
    return bluestein(x);
}

Spectrum psd_hann(const std::vector<double>& x, double sample_hz) {
    if (x.size() < 16) throw Failure("spectrum needs at least 16 samples, has " +
                                     std::to_string(x.size()));
    if (!(sample_hz > 0) || !std::isfinite(sample_hz))
        throw Failure("spectrum needs a positive sample rate");
    check_finite(x, "spectrum");
    const std::size_t n = x.size();
    double mean = 0;
    for (const double v : x) mean += v;
    mean /= static_cast<double>(n);
    std::vector<Complex> windowed(n);
    double window_power = 0;  // sum of w^2
    for (std::size_t k = 0; k < n; ++k) {
        const double w = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(k) /
                                              static_cast<double>(n));
        windowed[k] = (x[k] - mean) * w;
        window_power += w * w;
    }
    const auto spectrum = dft(windowed);
    Spectrum s;
    s.bin_hz = sample_hz / static_cast<double>(n);
    s.density.resize(n / 2 + 1);
    for (std::size_t k = 0; k <= n / 2; ++k) {
        const bool edge = k == 0 || 2 * k == n;  // DC and Nyquist are not folded
        s.density[k] = (edge ? 1 : 2) * std::norm(spectrum[k]) / (sample_hz * window_power);
    }
    return s;
}

double band_power(const Spectrum& s, double from_hz, double to_hz) {
    if (s.density.empty() || !(s.bin_hz > 0)) throw Failure("band power of an empty spectrum");
    if (!(to_hz > from_hz)) throw Failure("band power needs from < to");
    if (to_hz > s.frequency(s.density.size() - 1))
        throw Failure("band reaches past the spectrum's last bin (" +
                      std::to_string(s.frequency(s.density.size() - 1)) + " Hz)");
    if (from_hz < s.bin_hz) throw Failure("band starts below the first bin (" +
                                          std::to_string(s.bin_hz) + " Hz)");
    double sum = 0;
    for (std::size_t k = 0; k < s.density.size(); ++k) {
        const double f = s.frequency(k);
        if (f >= from_hz && f <= to_hz) sum += s.density[k];
    }
    return sum * s.bin_hz;
}

Spectrum without_tones(const Spectrum& noisy, const Spectrum& tones, double threshold_db,
                       int half_width) {
    if (noisy.density.size() != tones.density.size() || noisy.bin_hz != tones.bin_hz)
        throw Failure("tone removal needs spectra on the same bins");
    if (noisy.density.empty()) throw Failure("tone removal of an empty spectrum");
    if (half_width < 1) throw Failure("tone removal needs a median over at least 3 bins");
    const double ratio = std::pow(10.0, threshold_db / 10);
    const auto n = static_cast<long>(noisy.density.size());
    Spectrum out = noisy;
    std::vector<double> local;
    for (long k = 0; k < n; ++k) {
        const long from = std::max(0L, k - half_width);
        const long to = std::min(n - 1, k + half_width);
        local.assign(noisy.density.begin() + from, noisy.density.begin() + to + 1);
        const auto middle = local.begin() + static_cast<long>(local.size() / 2);
        std::nth_element(local.begin(), middle, local.end());
        const double median = *middle;
        if (tones.density[static_cast<std::size_t>(k)] > ratio * median)
            out.density[static_cast<std::size_t>(k)] = median;
    }
    return out;
}

std::complex<double> lock_in(const std::vector<double>& x, double sample_hz, double tone_hz) {
    if (x.size() < 2) throw Failure("lock-in needs at least two samples");
    if (!(sample_hz > 0) || !(tone_hz > 0)) throw Failure("lock-in needs positive frequencies");
    check_finite(x, "lock-in");
    const double periods = static_cast<double>(x.size()) * tone_hz / sample_hz;
    if (periods < 1 || std::fabs(periods - std::round(periods)) > 1e-6)
        throw Failure("lock-in record holds " + std::to_string(periods) +
                      " tone periods, not a whole number");
    Complex sum = 0;
    for (std::size_t k = 0; k < x.size(); ++k)
        sum += x[k] * std::polar(1.0, -2 * pi * tone_hz * static_cast<double>(k) / sample_hz);
    return 2.0 * sum / static_cast<double>(x.size());
}

}  // namespace lanephase::measure

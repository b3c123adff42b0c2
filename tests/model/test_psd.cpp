// Spectra (tools/measure/psd): known tones, Parseval, tone removal, lock-in.

#include <complex>
#include <random>

#include "check.hpp"
#include "psd.hpp"
#include "table.hpp"

namespace lanephase::model::test {

namespace m = lanephase::measure;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double fs = 640e6;  // one TIE sample per ph0 edge

std::vector<double> tones(std::size_t n, const std::vector<std::pair<double, double>>& f_amp) {
    std::vector<double> x(n, 0.0);
    for (std::size_t k = 0; k < n; ++k)
        for (const auto& [f, a] : f_amp) x[k] += a * std::sin(2 * pi * f * k / fs + 0.3);
    return x;
}


}  // namespace

void test_psd() {
    // transforms against the sum itself, radix 2 and Bluestein lengths
    for (const std::size_t n : {16, 12, 17}) {
        std::vector<std::complex<double>> x(n);
        for (std::size_t k = 0; k < n; ++k) x[k] = {std::cos(0.7 * k * k), std::sin(1.3 * k)};
        const auto fast = m::dft(x);
        double worst = 0;
        for (std::size_t j = 0; j < n; ++j) {
            std::complex<double> sum = 0;
            for (std::size_t k = 0; k < n; ++k) sum += x[k] * std::polar(1.0, -2 * pi * j * k / n);
            worst = std::max(worst, std::abs(sum - fast[j]));
        }
        check_near(worst, 0, 1e-9, "transform of length " + std::to_string(n));
    }

    // a bin-centred sine of amplitude A: its bin and the two beside it hold A^2/2
    const std::size_t n = 4096;
    const double bin = fs / n;
    const auto one = m::psd_hann(tones(n, {{100 * bin, 2.0}}), fs);
    check_near(one.bin_hz, bin, 1e-9, "bin width fs/N");
    check(one.density.size() == n / 2 + 1, "N/2 + 1 one-sided bins");
    check_near(m::band_power(one, 99 * bin, 101 * bin), 2.0, 1e-9, "sine power A^2/2 in its bin");
    check_near(one.density[100] / one.density[99], 4, 1e-6,
               "Hann main lobe: the bin beside holds a quarter of the amplitude");
    // off-bin: the power stays, spread over a few bins
    const auto off = m::psd_hann(tones(n, {{100.4 * bin, 2.0}}), fs);
    check_near(m::band_power(off, 95 * bin, 106 * bin), 2.0, 0.02, "off-bin sine keeps its power");

    // unequal tones, both orders: each bin holds its own tone's power
    for (const bool swapped : {false, true}) {
        const double a = swapped ? 0.3 : 1.0, b = swapped ? 1.0 : 0.3;
        const auto s = m::psd_hann(tones(n, {{300 * bin, a}, {1200 * bin, b}}), fs);
        const std::string order = swapped ? " (small tone first)" : " (large tone first)";
        check_near(m::band_power(s, 299 * bin, 301 * bin), a * a / 2, 1e-6, "low tone" + order);
        check_near(m::band_power(s, 1199 * bin, 1201 * bin), b * b / 2, 1e-6, "high tone" + order);
    }

    // Parseval on white noise: the bins sum to the variance, the density is 2 sigma^2 / fs
    std::mt19937_64 engine(7);
    std::normal_distribution<double> unit;
    std::vector<double> white(1 << 16);
    for (auto& v : white) v = 0.5 * unit(engine);
    const auto w = m::psd_hann(white, fs);
    const double all = m::band_power(w, w.bin_hz, fs / 2);
    check_near(all, 0.25, 0.25 * 0.03, "Parseval: white noise sums to its variance");
    check_near(m::band_power(w, 1e5, 40e6), 0.25 * (40e6 - 1e5) / (fs / 2), 0.25 * 0.125 * 0.05,
               "white noise in 100 kHz..40 MHz: its share of fs/2");
    // mean removed first: an offset adds nothing
    std::vector<double> shifted = white;
    for (auto& v : shifted) v += 3;
    check_near(m::band_power(m::psd_hann(shifted, fs), w.bin_hz, fs / 2), all, 1e-9,
               "the mean is removed");

    // tone removal: a noiseless spectrum's tone 10 dB over the noisy median goes, noise stays
    std::vector<double> noisy = white, clean(white.size(), 0.0);
    const auto tone = tones(white.size(), {{2000 * w.bin_hz, 0.5}});
    const auto small = tones(white.size(), {{9000 * w.bin_hz, 0.002}});
    for (std::size_t k = 0; k < white.size(); ++k) {
        noisy[k] += tone[k] + small[k];
        clean[k] = tone[k] + small[k];
    }
    const auto noisy_s = m::psd_hann(noisy, fs), clean_s = m::psd_hann(clean, fs);
    const auto cleaned = m::without_tones(noisy_s, clean_s, 10, 16);
    check_near(m::band_power(cleaned, 1990 * w.bin_hz, 2010 * w.bin_hz),
               m::band_power(w, 1990 * w.bin_hz, 2010 * w.bin_hz),
               m::band_power(w, 1990 * w.bin_hz, 2010 * w.bin_hz) * 0.5,
               "a tone over the floor is replaced by the noise median");
    check(m::band_power(noisy_s, 1990 * w.bin_hz, 2010 * w.bin_hz) > 100 * all / 1000,
          "the tone was there before");
    check_near(m::band_power(cleaned, 8990 * w.bin_hz, 9010 * w.bin_hz),
               m::band_power(noisy_s, 8990 * w.bin_hz, 9010 * w.bin_hz), 1e-15,
               "a tone under the floor is left alone");
    check(fails([&] { m::without_tones(noisy_s, one, 10, 16); }),
          "tone removal on unlike bins fails");

    // lock-in: amplitude and phase of a cosine and a sine over whole periods
    std::vector<double> c(1000), s(1000);
    for (std::size_t k = 0; k < c.size(); ++k) {
        c[k] = 1.5 * std::cos(2 * pi * 0.05 * k + 0.4);
        s[k] = 0.7 * std::sin(2 * pi * 0.05 * k);
    }
    const auto lc = m::lock_in(c, 1.0, 0.05), ls = m::lock_in(s, 1.0, 0.05);
    check_near(std::abs(lc), 1.5, 1e-9, "lock-in amplitude");
    check_near(std::arg(lc), 0.4, 1e-9, "lock-in phase of a cosine");
    check_near(std::arg(ls), -pi / 2, 1e-9, "a sine lags a cosine by a quarter period");
    check_near(std::abs(ls), 0.7, 1e-9, "lock-in amplitude of a sine");

    // inputs that can't give a figure
    check(fails([] { m::psd_hann({1, 2, 3}, fs); }), "too short a record fails");
    check(fails([&] {
              auto bad = white;
              bad[5] = NAN;
              m::psd_hann(bad, fs);
          }),
          "a non-finite sample fails");
    check(fails([&] { m::psd_hann(white, 0); }), "a zero sample rate fails");
    check(fails([&] { m::band_power(w, 1e5, fs); }), "a band past Nyquist fails");
    check(fails([&] { m::band_power(w, 1, 40e6); }), "a band below the first bin fails");
    check(fails([&] { m::lock_in(c, 1.0, 0.0512); }), "lock-in over part of a period fails");
    check(fails([] { m::lock_in({}, 1.0, 0.1); }), "lock-in of nothing fails");
    check(fails([] { m::dft({}); }), "transform of nothing fails");
}

}  // namespace lanephase::model::test

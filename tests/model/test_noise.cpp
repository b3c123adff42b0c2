// Noise through the model: a known white jitter through the TIE spectrum, the flicker
// generator's spectrum.

#include <numeric>

#include "check.hpp"
#include "experiments.hpp"
#include "noise.hpp"
#include "psd.hpp"

namespace lanephase::model::test {

namespace {

// phase buffers alone, 1 ps rms on every PH edge, the loop noiseless: the TIE of ph0 carries
// that white noise over 0..320 MHz, so 100 kHz..40 MHz holds sigma^2 (40 MHz - 100 kHz)/320 MHz
void phase_buffer_white() {
    Params p = read_params(cases + "/uniform.params");
    p.phbuf_ps = 1.0;
    const StageDelays d(p);
    const Jitter j = jitter(p, d, Schedule{}, 4096);
    const double want = 1.0 * std::sqrt((40e6 - 1e5) / 320e6);
    check_near(j.rj_phbuf_ps, want, 0.1 * want, "phbuf white jitter through the TIE spectrum");
    check_near(j.rj_rms_ps, want, 0.1 * want, "rj_rms_ps with phbuf the only source");
    check(j.rj_ring_ps < 0.1 * want && j.rj_det_ps < 0.1 * want && j.rj_refbuf_ps < 0.1 * want,
          "sources at zero add nothing once the tones are out");
    std::cout << "  phbuf 1 ps: rj_phbuf_ps " << j.rj_phbuf_ps << " (want " << want
              << "), rj_dither_ps " << j.rj_dither_ps << '\n';
}

// S_y(f) = h/f from 100 kHz to 40 MHz: the generator's own spectrum within 1 dB, and its
// samples' spectrum on the model's time step (one stage, 195.3 ps) with slope -1
void flicker() {
    const double h = 1e-9;
    Flicker generator(11, h);
    double worst_db = 0;
    for (double f = 1e5; f <= 40e6; f *= 1.02)
        worst_db = std::max(worst_db, std::fabs(10 * std::log10(generator.spectrum(f) * f / h)));
    check(worst_db <= 1.0, "flicker generator's spectrum within 1 dB of h/f, 100 kHz..40 MHz");
    std::cout << "  flicker spectrum: worst " << worst_db << " dB from h/f\n";

    const double step_ps = 195.3125;
    const std::size_t length = 1 << 18;
    const int segments = 16;
    std::vector<double> mean;
    double bin = 0;
    double t = 0;
    for (int s = 0; s < segments; ++s) {
        std::vector<double> y(length);
        for (auto& v : y) v = generator.at(t += step_ps);
        const auto psd = lanephase::measure::psd_hann(y, 1e12 / step_ps);
        if (mean.empty()) mean.assign(psd.density.size(), 0.0);
        for (std::size_t k = 0; k < mean.size(); ++k) mean[k] += psd.density[k] / segments;
        bin = psd.bin_hz;
    }
    // third-decade bands: mean of S f / h, and the slope of log S against log f
    double worst_band = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    int bands = 0;
    for (double low = 1e5; low < 39e6; low *= std::pow(10.0, 1.0 / 3)) {
        const double high = std::min(40e6, low * std::pow(10.0, 1.0 / 3));
        double level = 0, log_s = 0, log_f = 0;
        int n = 0;
        for (std::size_t k = 1; k < mean.size(); ++k) {
            const double f = k * bin;
            if (f < low || f >= high) continue;
            level += mean[k] * f / h;
            log_s += std::log10(mean[k]);
            log_f += std::log10(f);
            ++n;
        }
        worst_band = std::max(worst_band, std::fabs(10 * std::log10(level / n)));
        const double x = log_f / n, y = log_s / n;
        sx += x, sy += y, sxx += x * x, sxy += x * y, ++bands;
    }
    const double slope = (bands * sxy - sx * sy) / (bands * sxx - sx * sx);
    check(worst_band <= 1.0, "flicker samples: each third decade within 1 dB of h/f");
    check_near(slope, -1, 0.05, "flicker samples: slope -1 (10 dB a decade)");
    std::cout << "  flicker samples: worst band " << worst_band << " dB, slope " << slope << '\n';

    Flicker silent(11, 0);
    check(silent.at(1000) == 0 && silent.at(5000) == 0, "no flicker at h = 0");
    bool refused = false;
    try {
        generator.at(t - 1);
    } catch (const lanephase::measure::Failure&) {
        refused = true;
    }
    check(refused, "flicker refuses a time in its past");
}

void seeds() {
    Gaussian a(5, Source::phbuf, 1), b(5, Source::phbuf, 1), c(5, Source::refbuf, 1),
        e(6, Source::phbuf, 1);
    const double x = a.draw();
    check(x == b.draw(), "one seed, one source: the same draws");
    check(x != c.draw() && x != e.draw(), "another source or seed: other draws");
}

}  // namespace

void test_noise() {
    seeds();
    phase_buffer_white();
    flicker();
}

// Integral loop of known bandwidth: detector noise dominant (sigma_e 4 ps), t_f 1/16 ps and
// Ki 1/4, so the loop moves e by 16 t_f Ki = 0.25 ps a decision with the sign's gain
// sqrt(2/pi)/sigma_e ("Linearized Analysis of a Digital Bang-Bang PLL and Its Validity
// Limits..."): K = 0.05 a reference cycle, f_bw = K f_ref / (2 pi) = 0.635 MHz. Doubling t_f
// doubles it. The gain is kept small: the update lands 1.5 cycles after the window, and at
// K = 0.2 that delay alone lifts the -3 dB point 30 % over K f_ref / (2 pi).
void test_bandwidth() {
    constexpr double pi = 3.14159265358979323846;
    Params p = read_params(cases + "/uniform.params");
    p.det_noise_ps = 4;
    const double f_ref = 1e12 / p.t_ref_ps;
    const auto expected = [&](double t_f) {
        return 16 * t_f * 0.25 * std::sqrt(2 / pi) / p.det_noise_ps * f_ref / (2 * pi);
    };
    // balance at F 200.5 both times: 8 T(F) = 12500 + 16 t_f (F - 200.5)
    p.period_ps[3] = {{0, 1537.4375}, {508, 1600.9375}};
    const Bandwidth one = bandwidth(p, StageDelays(p), Schedule{}, 8192);
    check_near(one.loop_bw_hz, expected(0.0625), 0.25 * expected(0.0625),
               "loop bandwidth of a known integral loop (t_f 1/16 ps)");
    p.period_ps[3] = {{0, 1512.375}, {508, 1639.375}};
    const Bandwidth two = bandwidth(p, StageDelays(p), Schedule{}, 8192);
    check_near(two.loop_bw_hz, expected(0.125), 0.25 * expected(0.125),
               "loop bandwidth of a known integral loop (t_f 1/8 ps)");
    check_near(two.loop_bw_hz / one.loop_bw_hz, 2, 0.4, "doubling t_f doubles the bandwidth");
    check_near(one.detector_rms_ps, 4, 0.4, "the detector's noise dominates its input");
    check_near(one.tone_ps, 0.5 * one.detector_rms_ps, 1e-12, "tone at half that rms");
    check_near(one.zoh_bw_hz, 35.44e6, 0.01e6, "zero-order hold's corner beside it");
    std::cout << "  loop_bw " << one.loop_bw_hz * 1e-6 << " MHz (want "
              << expected(0.0625) * 1e-6 << "), doubled t_f " << two.loop_bw_hz * 1e-6
              << " MHz (want " << expected(0.125) * 1e-6 << "), detector rms "
              << one.detector_rms_ps << " ps\n";
}

}  // namespace lanephase::model::test

#include "experiments.hpp"

#include <cmath>
#include <complex>
#include <string>

#include "measure.hpp"
#include "table.hpp"

namespace lanephase::model {

using lanephase::measure::Failure;

namespace {

LoopConfig config(int f_start, const Schedule& schedule, const NoiseSwitches& noise) {
    LoopConfig c;
    c.f_start = f_start;
    c.kisel = schedule.kisel;
    c.lock_count = schedule.lock_count;
    c.seed = schedule.seed;
    c.noise = noise;
    return c;
}

int rounded_start(double f) {
    const long rounded = std::lround(f);
    if (rounded < 0 || rounded > f_max)
        throw Failure("F start " + std::to_string(f) + " is outside 0.." + std::to_string(f_max));
    return static_cast<int>(rounded);
}

// runs to the flag, then `after` more windows; returns the flag's window
int run_past_flag(Loop& loop, int after) {
    int flag = -1;
    loop.run(
        [&](const std::vector<Cycle>& cycles) {
            if (flag < 0 && cycles.back().locked) flag = cycles.back().k;
            return flag >= 0 && static_cast<int>(cycles.size()) > flag + after;
        },
        flag_search_windows + after + 64L);
    return flag;
}

std::vector<double> ph0_tie(const Loop& loop, int from_window, int windows, double t_ref_ps) {
    const auto edges = edges_from(loop.phases()[0], loop.cycles()[from_window].t_ref,
                                  static_cast<std::size_t>(8) * windows);
    return lanephase::measure::time_interval_error(edges, t_ref_ps / 8);
}

}  // namespace

double predicted_balance(const Params& params, const StageDelays& delays) {
    return delays.balance(params.t_ref_ps + params.d_inj_ps - params.z_det_ps);
}

LockRun lock(const Params& params, const StageDelays& delays, int f_start,
             const Schedule& schedule, const NoiseSwitches& noise, int windows) {
    Loop loop(params, delays, config(f_start, schedule, noise));
    if (windows > 0)
        loop.run(
            [&](const std::vector<Cycle>& cycles) {
                return static_cast<int>(cycles.size()) >= windows;
            },
            windows + 64L);
    else
        run_past_flag(loop, windows_past_flag);
    LockRun run{loop.cycles(), loop.phases(), {}};
    run.figures = lock_figures(run.cycles, run.ph, params.t_ref_ps);
    return run;
}

StepRun step(const Params& params, const StageDelays& delays, double step_lsb,
             const Schedule& schedule, const NoiseSwitches& noise) {
    StepRun result;
    result.f_predicted = predicted_balance(params, delays);
    const LockRun own = lock(params, delays, rounded_start(result.f_predicted), schedule, noise);
    result.f_balance_model = own.figures.f_balance;
    result.f_start = rounded_start(result.f_balance_model + step_lsb);
    result.run = lock(params, delays, result.f_start, schedule, noise);
    result.step = step_figures(result.run.cycles);
    return result;
}

Jitter jitter(const Params& params, const StageDelays& delays, const Schedule& schedule,
              int windows) {
    if (windows < 16) throw Failure("a jitter record needs at least 16 windows");
    const int f_start = rounded_start(predicted_balance(params, delays));
    const double sample_hz = 8e12 / params.t_ref_ps;  // one TIE sample per ph0 edge
    const auto spectrum = [&](const NoiseSwitches& noise) {
        Loop loop(params, delays, config(f_start, schedule, noise));
        const int flag = run_past_flag(loop, settle_windows + windows + 1);
        // a jitter record is taken in lock: a skipped window or a lost flag ends it
        for (std::size_t k = static_cast<std::size_t>(flag); k < loop.cycles().size(); ++k) {
            if (!loop.cycles()[k].injected)
                throw Failure("window " + std::to_string(k) + " of a jitter run did not inject");
            if (!loop.cycles()[k].locked)
                throw Failure("the lock flag fell at window " + std::to_string(k) +
                              " of a jitter run");
        }
        return lanephase::measure::psd_hann(
            ph0_tie(loop, flag + settle_windows, windows, params.t_ref_ps), sample_hz);
    };
    const Spectrum noiseless = spectrum({});
    const auto tones_out = [&](const Spectrum& noisy) {
        return lanephase::measure::without_tones(noisy, noiseless, 10, 16);
    };
    const auto in_band = [](const Spectrum& x) {
        return std::sqrt(lanephase::measure::band_power(x, rj_from_hz, rj_to_hz));
    };
    Jitter result;
    auto& spectra = result.spectra;
    spectra.dither = noiseless;
    spectra.total = tones_out(spectrum(NoiseSwitches::all()));
    spectra.ring = tones_out(spectrum({true, false, false, false}));
    spectra.refbuf = tones_out(spectrum({false, true, false, false}));
    spectra.phbuf = tones_out(spectrum({false, false, true, false}));
    spectra.det = tones_out(spectrum({false, false, false, true}));
    result.rj_rms_ps = in_band(spectra.total);
    result.rj_ring_ps = in_band(spectra.ring);
    result.rj_refbuf_ps = in_band(spectra.refbuf);
    result.rj_phbuf_ps = in_band(spectra.phbuf);
    result.rj_det_ps = in_band(spectra.det);
    result.rj_dither_ps = in_band(spectra.dither);
    return result;
}

Bandwidth bandwidth(const Params& params, const StageDelays& delays, const Schedule& schedule,
                    int min_windows) {
    // 0.1 to 19 MHz, about four a decade; not 20 MHz, f_ref/4, where the dithered code's
    // limit cycle of four windows stands in the correction
    constexpr int tones = 10;
    constexpr double lowest_hz = 1e5, highest_hz = 19e6;
    constexpr int min_periods = 50;
    constexpr double tone_of_noise = 0.5;
    const double f_ref = 1e12 / params.t_ref_ps;
    const int f_start = rounded_start(predicted_balance(params, delays));

    // The sign's gain sqrt(2/pi)/sigma holds for a tone small against the noise at the
    // detector's input, e + n_det ("Linearized Analysis of a Digital Bang-Bang PLL and Its
    // Validity Limits..."): the tone is tied to that rms, from a noisy locked run.
    Bandwidth result;
    {
        Loop loop(params, delays, config(f_start, schedule, NoiseSwitches::all()));
        constexpr int record = 1024;
        const int flag = run_past_flag(loop, settle_windows + record);
        const auto rms = [&](bool with_noise) {
            double sum = 0, square = 0;
            for (int k = flag + settle_windows; k < flag + settle_windows + record; ++k) {
                const Cycle& window = loop.cycles()[k];
                const double x = window.e + (with_noise ? window.n_det : 0);
                sum += x;
                square += x * x;
            }
            return std::sqrt(std::max(0.0, square / record - (sum / record) * (sum / record)));
        };
        result.e_rms_ps = rms(false);
        result.detector_rms_ps = rms(true);
    }
    if (!(result.detector_rms_ps > 0))
        throw Failure("the locked noisy run shows no noise at the detector");
    result.tone_ps = tone_of_noise * result.detector_rms_ps;  // period change a cycle, peak
    result.tone_y = result.tone_ps / params.t_ref_ps;

    for (int n = 0; n < tones; ++n) {
        const double wanted = lowest_hz * std::pow(highest_hz / lowest_hz, n / double(tones - 1));
        const int windows =
            std::max(min_windows, int(std::ceil(min_periods * f_ref / wanted)));
        const double periods = std::round(wanted * windows / f_ref);
        const double f = periods * f_ref / windows;  // whole periods in the record
        LoopConfig toned = config(f_start, schedule, NoiseSwitches::all());
        toned.tone_y = result.tone_y;
        toned.tone_hz = f;
        Loop loop(params, delays, toned);
        const int flag = run_past_flag(loop, settle_windows + windows);
        std::vector<double> tone, correction;
        for (int k = flag + settle_windows; k < flag + settle_windows + windows; ++k) {
            const Cycle& window = loop.cycles()[k];
            if (k > flag + settle_windows &&
                std::fabs(window.t_ref - loop.cycles()[k - 1].t_ref - params.t_ref_ps) >
                    params.t_ref_ps / 4)
                throw Failure("a tone run missed a reference cycle at window " +
                              std::to_string(k));
            tone.push_back(window.period_tone);
            correction.push_back(window.period_nominal);  // 16 t_f dF, from the stage delays
        }
        const auto x = lanephase::measure::lock_in(tone, f_ref, f);
        const auto y = lanephase::measure::lock_in(correction, f_ref, f);
        result.tone_hz.push_back(f);
        result.gain.push_back(std::abs(-y / x));
    }
    result.loop_bw_hz = corner_hz(result.tone_hz, result.gain);
    result.zoh_bw_hz = zoh_corner_hz(f_ref);
    return result;
}

}  // namespace lanephase::model

// The model's runs: lock, step, jitter by source and the integral loop's bandwidth.
#pragma once

#include <cstdint>
#include <vector>

#include "figures.hpp"
#include "loop.hpp"
#include "psd.hpp"

namespace lanephase::model {

struct Schedule {
    int kisel = 2;
    int lock_count = 64;
    std::uint64_t seed = 1;
};

constexpr int windows_past_flag = 24;  // a lock run's end: the flag and 24 windows beyond
constexpr int settle_windows = 16;     // after the flag, before a jitter or tone record
constexpr int flag_search_windows = 4096;

// Balance of the model's cycle: e = 8 T(F) - t_ref - d_inj, early when e + z_det < 0, so the
// loop settles where 8 T(F) = t_ref + d_inj - z_det.
double predicted_balance(const Params& params, const StageDelays& delays);

struct LockRun {
    std::vector<Cycle> cycles;
    Phases ph;
    LockFigures figures;
};
// from reset and park at F start; `windows` windows, or the flag and 24 beyond when 0
LockRun lock(const Params& params, const StageDelays& delays, int f_start,
             const Schedule& schedule, const NoiseSwitches& noise, int windows = 0);

struct StepRun {
    double f_predicted = 0;
    double f_balance_model = 0;
    int f_start = 0;
    StepFigures step;
    LockRun run;
};
StepRun step(const Params& params, const StageDelays& delays, double step_lsb,
             const Schedule& schedule, const NoiseSwitches& noise);

using lanephase::measure::Spectrum;

struct JitterSpectra {
    Spectrum total, ring, refbuf, phbuf, det, dither;  // tones out, but dither
};
struct Jitter {
    double rj_rms_ps = 0;
    double rj_ring_ps = 0;
    double rj_refbuf_ps = 0;
    double rj_phbuf_ps = 0;
    double rj_det_ps = 0;
    double rj_dither_ps = 0;
    JitterSpectra spectra;
};
constexpr double rj_from_hz = 1e5;
constexpr double rj_to_hz = 40e6;
Jitter jitter(const Params& params, const StageDelays& delays, const Schedule& schedule,
              int windows);

struct Bandwidth {
    double e_rms_ps = 0;
    double detector_rms_ps = 0;  // of e + n_det, what the sign sees
    double tone_y = 0;
    double tone_ps = 0;
    std::vector<double> tone_hz;
    std::vector<double> gain;  // |correction / tone|
    double loop_bw_hz = 0;
    double zoh_bw_hz = 0;
};
// Each tone's record is at least min_windows long: the lock-in averages the loop's own noise,
// and the ring's flicker, which the correction tracks too, falls within a tone's bin as
// sqrt(S_y(f) f_ref / windows).
constexpr int bandwidth_windows = 32768;
Bandwidth bandwidth(const Params& params, const StageDelays& delays, const Schedule& schedule,
                    int min_windows = bandwidth_windows);

}  // namespace lanephase::model

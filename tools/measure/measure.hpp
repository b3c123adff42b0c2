// Measurements on simulated waveforms; times in seconds unless a name says otherwise.
#pragma once

#include <limits>
#include <optional>
#include <string>
#include <vector>

#include "table.hpp"

namespace lanephase::measure {

enum class Edge { rising, falling };

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
    bool holds(double t) const { return t >= from && t <= to; }
};

// Threshold crossings, linearly interpolated; a sample at the threshold counts as high.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v,
                              double threshold, Edge edge, Window window = {});

// y at t, linear between points, held past the ends.
double interpolate(const std::vector<double>& time, const std::vector<double>& y, double t);

// Mean period over the whole cycles between the first and last edge.
double mean_period(const std::vector<double>& rising);

// Mean period in each window over the whole cycles of one or more signals (each cycle from a
// rising edge to the next of the same signal), each signal's from its edge number skip (0 the
// first) to its last edge in the window; spread is the largest less the smallest of those
// cycles. A window with fewer than min_cycles cycles in all, or where a signal's edges start or
// stop more than 1.5 mean periods from the window's ends (a ring that stopped), fails.
struct PeriodWindow {
    Window window;
    int skip = 0;
};
struct WindowPeriod {
    double period;
    int cycles;
    double spread;
};
std::vector<WindowPeriod> window_periods(const std::vector<std::vector<double>>& rising,
                                         const std::vector<PeriodWindow>& windows, int min_cycles);

// 20-80 % transition time (0 V to vdd) of each edge whose vdd/2 crossing is in the window. An
// edge that does not swing from 20 to 80 % between its neighbouring vdd/2 crossings fails.
std::vector<double> transition_times(const std::vector<double>& time, const std::vector<double>& v,
                                     double vdd, Edge edge, Window window);

// Time interval error against t0 + k*period, t0 by least squares (mean TIE is zero).
std::vector<double> time_interval_error(const std::vector<double>& rising, double period);
double peak_to_peak(const std::vector<double>& x);

// d = t_b - t_a for each edge a, t_b the edge of b nearest to it (the later on a tie).
struct EdgePair {
    double t_a;
    double d;
};
std::vector<EdgePair> nearest_delays(const std::vector<double>& a, const std::vector<double>& b);

// e = t_own - t_ref, t_own the own edge nearest each reference edge.
struct DetectorSample {
    double t_ref;
    double e;
};
std::vector<DetectorSample> detector_error(const std::vector<double>& ref,
                                           const std::vector<double>& own);

// P = vdd * mean(-i) over the window, trapezoids on the simulator's grid.
double average_power(const std::vector<double>& time, const std::vector<double>& current,
                     double vdd, Window window);

// Output rising edges in [ref_k, ref_k+1) for each reference cycle.
struct CycleCount {
    double t_ref;
    int cycles;
};
std::vector<CycleCount> cycles_per_reference(const std::vector<double>& ref,
                                             const std::vector<double>& out);

// Tuning curves: band 0..15 (higher is slower), fine code F 0..508.
struct TuningPoint {
    int band;
    int fine;
    double freq_mhz;
};
struct TuningFigures {
    double f_min_mhz;
    double f_max_mhz;
    double overlap_min_pct;
    int linearity_band;
    double t_f_ps;
    double dnl_min_lsb;
    double step_max_lsb;  // largest step per code against the mean
};
std::vector<TuningPoint> tuning_points(const Table& csv);
TuningFigures tuning(const std::vector<TuningPoint>& points);

// Lock over the last rows (architecture, section 6): every row injected, 8 output cycles,
// flagged; F back toward the predicted lock code; early decisions balanced; e steady.
struct LockRow {
    int cycle;
    int injected;
    int out_cycles;
    int lock_flag;
    int early;
    int f;
    double e_ps;
};
struct LockLimits {
    int last;            // rows judged, counted from the end
    int f_start;         // F at the unpark
    int f_step;          // F_start less the predicted lock code, signed
    int back_min;        // LSB F must have come back, every row
    double early_min_pct;
    double early_max_pct;
    double max_dev_ps;   // |e - mean e|, every row
};
struct LockFigures {
    bool locked;
    double e_mean_ps;
    double e_dev_max_ps;
    double early_pct;
    int f_back_min_lsb;  // least come-back over the rows
};
std::vector<LockRow> lock_rows(const Table& csv);
LockFigures lock_check(const std::vector<LockRow>& rows, const LockLimits& limits);

// Two closed-loop runs' step responses compared (the model against the transistor run):
// rows of cycle (the window after the unpark, 0 the first), e_ps and locked (the lock flag).
// Each run's locked mean is its mean e from its first flagged row to its end; its crossing is
// the first window from window 2 on (the logic integrates from there) where e - mean changes
// sign against window 2's. Over windows 1 to the transistor run's crossing (window 0 carries
// the unpark's excess, not the loop's response): the RMS of the difference of the two
// deviations (e - own mean), over the RMS of the transistor run's own deviation.
struct StepRow {
    int cycle;
    double e_ps;
    int locked;
};
struct StepAgreement {
    double agree_pct;
    double diff_rms_ps;
    double own_rms_ps;      // the transistor run's deviation over the windows compared
    double model_mean_ps;
    double transistor_mean_ps;
    int model_cross;
    int transistor_cross;
    int windows;            // compared: 1 to transistor_cross
};
std::vector<StepRow> step_rows(const Table& csv);
double locked_mean(const std::vector<StepRow>& rows);
int mean_crossing(const std::vector<StepRow>& rows, double mean);
StepAgreement step_agreement(const std::vector<StepRow>& model,
                             const std::vector<StepRow>& transistor);

// Eight phases in order: mean of each interval ph[k] -> ph[k+1] (ph7 -> ph0 one cycle
// later) over the window; the largest |mean - period/8|, and the largest of any single one.
struct Spacing {
    double err_ps;
    double err_cycle_ps;
    int cycles;
};
Spacing phase_spacing(const std::vector<std::vector<double>>& rising, double period);

// Simulator time steps with an end inside the window.
struct Steps {
    double max_s;
    int count;
};
Steps time_steps(const std::vector<double>& time, Window window);

// Injection pull (architecture, section 2): in each reference cycle, E_0 is the first output
// edge at or after the reference edge and E_1..E_7 the next; the periods E_j - E_{j-1} for
// j = skip..7 run clear of the injection. pull = 8 x their mean - t_ref.
struct Pull {
    double pull;
    double period;
    int periods;
};
Pull injection_pull(const std::vector<double>& ref, const std::vector<double>& out, int skip,
                    double t_ref);

// Injection offset d_inj: an own edge (a feedback edge that is not the nearest one to a
// reference edge) to the next output edge, less a reference edge to the next output edge.
struct InjectionDelays {
    double own;
    double injected;
    double d_inj;
    int own_count;
    int injected_count;
};
InjectionDelays injection_delays(const std::vector<double>& ref, const std::vector<double>& own,
                                 const std::vector<double>& out);

// Level of a waveform at t, linearly interpolated.
double level_at(const std::vector<double>& time, const std::vector<double>& v, double t);

// The analog core's injection windows, from rising (open: falling) edges: sel opens and closes
// each window, ref is refp and own is s4b at the mux, out is s1, clock is clk_div. A window
// takes the reference edge that came after the window before it closed; without one it was
// closed by the timeout.
struct CoreEdges {
    std::vector<double> open, close, ref, own, out, clock;
};
struct InjectionWindow {
    double t_open;
    double t_close;
    double t_own;                  // first own edge after the opening
    double lead;                   // t_own - t_open
    std::optional<double> t_ref;
    std::optional<double> e;       // t_own - t_ref
    std::optional<double> close;   // t_close - t_ref
    std::optional<double> timeout; // t_close - t_own, no reference edge
    std::optional<double> d_ref;   // injected s1 edge - t_ref
    int own_edges;                 // own s1 edges from this window's s1 edge to the next opening
    std::optional<double> p_own;   // their mean delay from the s4b edge before each
    std::optional<double> d_inj;   // p_own - d_ref: the injected edge's lead at s1
    std::optional<double> t_clock; // first clock edge after the close
};
std::vector<InjectionWindow> injection_windows(const CoreEdges& edges, Window window);

// Where the detector's decision flips in e: the largest e read early and the smallest read
// late (early means e + z < 0), with the d_inj of those two windows where known. Fails unless
// both sides are seen and every early e lies below every late one.
struct DecisionSample {
    double e;
    bool early;
    std::optional<double> d_inj;
};
struct DecisionBracket {
    double early_max;
    double late_min;
    int early_count;
    int late_count;
    std::optional<double> d_inj_early;  // at early_max
    std::optional<double> d_inj_late;   // at late_min
};
DecisionBracket decision_bracket(const std::vector<DecisionSample>& samples);
// --- noise: impulse sensitivity, device noise and the jitter they give ------------------------

// Least squares by Householder QR; fails when a column is a combination of the others.
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& y);

// A short current pulse into a ring node: its centre, its charge (either sign), and the earlier
// kick it repeats at another charge (-1: none).
struct Kick {
    double t;
    double q;
    int twin;
};
struct KickOptions {
    double half_width;  // an edge from t - half_width on is after the kick
    double settle;      // edges this soon after a kick are not used
    int drift_order;    // polynomial order of a drift between the rings from the first kick
    double tolerance;   // largest edge residual the fit may leave
};
// tau: kick centre less the last phase-reference edge before it; shift > 0: later edges late.
struct KickShift {
    double tau;
    double shift;
    double h;  // shift per charge, s/C
};
struct Twin {
    int kick;
    int partner;
    double ratio;  // its h over the partner's, carried to its phase (measure.cpp)
    double dtau;
};
struct Sensitivity {
    std::vector<KickShift> kicks;
    std::vector<Twin> twins;
    double period;
    double residual_rms;
    double residual_max;
    int edges_used;
};
// The kicked ring's edges against a free copy's in the same transient (one time grid for both,
// the same until the first kick), each series in time order: the difference at each free edge
// is fitted as a drift + the sum of the shifts of the kicks before it ("A General Theory of Phase
// Noise in Electrical Oscillators", the impulse sensitivity function, in time units). The
// period is the phase reference's mean.
Sensitivity impulse_sensitivity(const std::vector<std::vector<double>>& kicked,
                                const std::vector<std::vector<double>>& free,
                                const std::vector<double>& phase_ref,
                                const std::vector<Kick>& kicks, const KickOptions& options);

// A quantity sampled at phases of the period: taken periodic and linear between samples.
struct PhaseSample {
    double tau;
    double value;
};
// One node kind: its sensitivity h (s/C), the white level (A^2/Hz, one-sided) and the flicker
// coefficient K (A^2, S = K/f) of its short-circuit noise current.
struct NodeNoise {
    std::vector<PhaseSample> h;
    std::vector<PhaseSample> white;
    std::vector<PhaseSample> flicker;
};
// Over one period, for each kind: white variance (1/2) * integral of h^2 S_w, and flicker
// c = integral of h sqrt(K); each kind counts `nodes` times, uncorrelated.
struct RingJitter {
    std::vector<double> white_variance;  // s^2, one node of each kind
    std::vector<double> flicker_c;       // s, one node of each kind
    double period_variance;              // s^2, all nodes
    double flicker_h;                    // S_y(f) = h / f, y = dT / T
};
RingJitter ring_jitter(const std::vector<NodeNoise>& kinds, double period, int nodes);

// A .noise spectral density (unit per sqrt(Hz)) against frequency, every point positive.
struct NoiseSpectrum {
    std::vector<double> f;
    std::vector<double> density;
};
NoiseSpectrum spectrum_of(const Table& table, const std::string& column);
// Integral of density^2 over [from, to], a power law between points.
double band_power(const NoiseSpectrum& s, double from, double to);
// S = white + flicker / f, fitted in relative error over the two bands.
struct NoiseLevels {
    double white;
    double flicker;
    double misfit;  // largest |fit / S - 1| over the points used
};
NoiseLevels noise_levels(const NoiseSpectrum& s, double white_from, double white_to,
                         double flicker_from, double flicker_to);
// Gain = output over input density; bandwidth where it first falls 3 dB below its value at
// `from`; the input density's power up to there.
struct InputNoise {
    double gain;
    double bandwidth;
    double input_rms;
};
InputNoise input_noise(const NoiseSpectrum& input, const NoiseSpectrum& output, double from);

// Slope at each threshold crossing: the chord of the two samples around it.
struct Slew {
    double rise;  // mean, V/s
    double fall;  // mean magnitude, V/s
    int rise_count;
    int fall_count;
};
Slew slew_rates(const std::vector<double>& time, const std::vector<double>& v, double threshold,
                Window window);

}  // namespace lanephase::measure

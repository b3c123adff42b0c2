// Measurements on simulated waveforms; times in seconds unless a name says otherwise.
#pragma once

#include <limits>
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

// Mean period over the whole cycles between the first and last edge.
double mean_period(const std::vector<double>& rising);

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

// Lock: each of the last rows injected, 8 output cycles, flagged, |e| within limit.
struct LockRow {
    int cycle;
    int injected;
    int out_cycles;
    int lock_flag;
    double e_ps;
};
std::vector<LockRow> lock_rows(const Table& csv);
bool locked(const std::vector<LockRow>& rows, int last, double max_e_ps);

}  // namespace lanephase::measure

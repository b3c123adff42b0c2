// Figures of a loop run: lock, step response, TIE and the loop's corner.
#pragma once

#include <array>
#include <vector>

#include "loop.hpp"

namespace lanephase::model {

using Phases = std::array<std::vector<double>, 8>;

// first window the lock flag was up after, -1 if none
int first_flagged(const std::vector<Cycle>& cycles);

struct LockFigures {
    int lock_cycle = -1;
    bool locked = false;  // flagged, and every window from the flag on injected
    double f_balance = 0;  // mean F over the flagged windows
    double e_mean_ps = 0;
    double e_first_ps = 0;
    std::array<double, 8> tie_pp_ps{};
    double tie_pp_worst_ps = 0;
    double pull_ps = 0;
    int skipped = 0;  // windows after the first that did not inject
};

// TIE of each phase over the flagged windows against its own grid of t_ref/8 (least-squares
// t0); pull = 8 x mean period of ph0 cycles at least two after an injection - t_ref.
LockFigures lock_figures(const std::vector<Cycle>& cycles, const Phases& ph, double t_ref_ps);

struct StepFigures {
    double e_mean_ps = 0;      // over the flagged windows
    double e_first_rel_ps = 0; // e at the first window less that mean
    int cross_cycles = 0;      // windows until e first reaches the mean; the first is 0
};
StepFigures step_figures(const std::vector<Cycle>& cycles);

// `count` consecutive edges from the first at or after t_from
std::vector<double> edges_from(const std::vector<double>& edges, double t_from,
                               std::size_t count);

// -3 dB point of a magnitude falling with frequency (ascending), interpolated in log f
double corner_hz(const std::vector<double>& f_hz, const std::vector<double>& magnitude);

// -3 dB point of the zero-order hold at the reference: |sin(pi f/f_ref) / (pi f/f_ref)|
double zoh_corner_hz(double f_ref_hz);

}  // namespace lanephase::model

#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "measure.hpp"
#include "table.hpp"

namespace lanephase::model {

using lanephase::measure::Failure;

namespace {
constexpr double pi = 3.14159265358979323846;
const double minus_3db = 1 / std::sqrt(2.0);
}  // namespace

int first_flagged(const std::vector<Cycle>& cycles) {
    for (const auto& window : cycles)
        if (window.locked) return window.k;
    return -1;
}

LockFigures lock_figures(const std::vector<Cycle>& cycles, const Phases& ph, double t_ref_ps) {
    if (cycles.empty()) throw Failure("no window in the run");
    LockFigures figures;
    figures.lock_cycle = first_flagged(cycles);
    if (figures.lock_cycle < 0)
        throw Failure("the lock flag never rose in " + std::to_string(cycles.size()) +
                      " windows");
    const auto first = cycles.begin() + figures.lock_cycle;
    const auto flagged = static_cast<double>(cycles.end() - first);
    if (flagged < 2) throw Failure("fewer than two flagged windows");
    figures.locked = std::all_of(first, cycles.end(), [](const Cycle& w) { return w.injected; });
    figures.e_first_ps = cycles.front().e;
    for (auto window = first; window != cycles.end(); ++window) {
        figures.f_balance += window->f / flagged;
        figures.e_mean_ps += window->e / flagged;
    }
    for (auto window = cycles.begin() + 1; window != cycles.end(); ++window)
        figures.skipped += window->injected ? 0 : 1;

    const double from = first->t_ref;
    const double to = cycles.back().t_ref;
    for (std::size_t p = 0; p < ph.size(); ++p) {
        std::vector<double> edges;
        for (const double t : ph[p])
            if (t >= from && t < to) edges.push_back(t);
        if (edges.size() < 2)
            throw Failure("too few edges: ph" + std::to_string(p) + " over the flagged windows");
        figures.tie_pp_ps[p] = lanephase::measure::peak_to_peak(
            lanephase::measure::time_interval_error(edges, t_ref_ps / 8));
        figures.tie_pp_worst_ps = std::max(figures.tie_pp_worst_ps, figures.tie_pp_ps[p]);
    }

    // E_0 the first ph0 edge after the injecting reference edge; periods E_j - E_j-1, j = 2..7
    double sum = 0;
    int periods = 0;
    for (auto window = first; window != cycles.end(); ++window) {
        if (!window->injected) continue;
        const auto e0 = std::upper_bound(ph[0].begin(), ph[0].end(), window->t_ref);
        if (ph[0].end() - e0 < 8) continue;
        sum += e0[7] - e0[1];
        periods += 6;
    }
    if (periods == 0) throw Failure("no injected window with eight ph0 edges after it");
    figures.pull_ps = 8 * sum / periods - t_ref_ps;
    return figures;
}

StepFigures step_figures(const std::vector<Cycle>& cycles) {
    const int lock = first_flagged(cycles);
    if (lock < 0) throw Failure("the step run never raised the lock flag");
    StepFigures result;
    const auto first = cycles.begin() + lock;
    for (auto window = first; window != cycles.end(); ++window)
        result.e_mean_ps += window->e / static_cast<double>(cycles.end() - first);
    if (cycles.size() < 3) throw Failure("the step run has fewer than three windows");
    result.e_first_rel_ps = cycles.front().e - result.e_mean_ps;
    // the crossing counts from the first window the logic integrates, the third after the
    // unpark: the first two carry the ring's start from its parked state
    const double start = cycles[2].e - result.e_mean_ps;
    for (auto window = cycles.begin() + 2; window != cycles.end(); ++window) {
        const double relative = window->e - result.e_mean_ps;
        if (relative == 0 || (relative > 0) != (start > 0)) {
            result.cross_cycles = window->k;
            return result;
        }
    }
    throw Failure("e never crossed its locked mean");
}

std::vector<double> edges_from(const std::vector<double>& edges, double t_from,
                               std::size_t count) {
    const auto first = std::lower_bound(edges.begin(), edges.end(), t_from);
    if (static_cast<std::size_t>(edges.end() - first) < count)
        throw Failure("too few edges: need " + std::to_string(count) + ", have " +
                      std::to_string(edges.end() - first));
    return {first, first + static_cast<long>(count)};
}

double corner_hz(const std::vector<double>& f_hz, const std::vector<double>& magnitude) {
    if (f_hz.size() != magnitude.size() || f_hz.size() < 2)
        throw Failure("corner needs two or more frequencies, each with a magnitude");
    for (std::size_t k = 0; k < f_hz.size(); ++k) {
        if (!(f_hz[k] > 0) || !std::isfinite(magnitude[k]) || magnitude[k] < 0)
            throw Failure("corner: frequency or magnitude " + std::to_string(k) + " is invalid");
        if (k && !(f_hz[k] > f_hz[k - 1])) throw Failure("corner: frequencies not ascending");
    }
    if (magnitude[0] < minus_3db)
        throw Failure("already below -3 dB at the lowest frequency (" +
                      std::to_string(f_hz[0]) + " Hz)");
    const auto db = [](double m) { return 20 * std::log10(std::max(m, 1e-30)); };
    for (std::size_t k = 1; k < f_hz.size(); ++k) {
        if (magnitude[k] >= minus_3db) continue;
        const double a = db(magnitude[k - 1]), b = db(magnitude[k]);
        const double x = (db(minus_3db) - a) / (b - a);
        return f_hz[k - 1] * std::pow(f_hz[k] / f_hz[k - 1], x);
    }
    throw Failure("no -3 dB point below " + std::to_string(f_hz.back()) + " Hz");
}

double zoh_corner_hz(double f_ref_hz) {
    double low = 1e-9, high = 1;  // in f/f_ref; sinc falls monotonically on (0, 1)
    for (int k = 0; k < 100; ++k) {
        const double mid = (low + high) / 2;
        (std::sin(pi * mid) / (pi * mid) > minus_3db ? low : high) = mid;
    }
    return low * f_ref_hz;
}

}  // namespace lanephase::model

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <string>
#include <utility>

namespace lanephase::measure {

double interpolate(const std::vector<double>& time, const std::vector<double>& y, double t) {
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin()) return y.front();
    if (upper == time.end()) return y.back();
    const std::size_t k = static_cast<std::size_t>(upper - time.begin());
    const double span = time[k] - time[k - 1];
    return y[k - 1] + (y[k] - y[k - 1]) * (t - time[k - 1]) / span;
}

namespace {

int whole(double x, const std::string& what) {
    if (x != std::floor(x) || std::fabs(x) > 1e9) throw Failure(what + " is not an integer");
    return static_cast<int>(x);
}

double period_ps(double freq_mhz) { return 1e6 / freq_mhz; }

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v,
                              double threshold, Edge edge, Window window) {
    std::vector<double> found;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const bool was_high = v[k - 1] >= threshold;
        const bool is_high = v[k] >= threshold;
        const bool crossed = edge == Edge::rising ? (!was_high && is_high) : (was_high && !is_high);
        if (!crossed) continue;
        const double t = time[k - 1] + (threshold - v[k - 1]) * (time[k] - time[k - 1]) /
                                           (v[k] - v[k - 1]);
        if (window.holds(t)) found.push_back(t);
    }
    return found;
}

double mean_period(const std::vector<double>& rising) {
    if (rising.size() < 2) throw Failure("too few edges for a period (need 2)");
    return (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);
}

std::vector<WindowPeriod> window_periods(const std::vector<std::vector<double>>& rising,
                                         const std::vector<PeriodWindow>& windows, int min_cycles) {
    if (rising.empty()) throw Failure("no signal");
    if (windows.empty()) throw Failure("no window");
    if (min_cycles < 1) throw Failure("min_cycles must be at least 1");
    std::vector<WindowPeriod> periods;
    for (std::size_t k = 0; k < windows.size(); ++k) {
        const Window& w = windows[k].window;
        const int skip = windows[k].skip;
        const std::string which = "window " + std::to_string(k);
        if (!(w.to > w.from)) throw Failure(which + " is empty (need from < to)");
        if (skip < 0) throw Failure(which + ": skip must not be negative");
        std::vector<std::vector<double>> inside(rising.size());
        std::vector<double> cycles;
        for (std::size_t n = 0; n < rising.size(); ++n) {
            for (const double t : rising[n])
                if (w.holds(t)) inside[n].push_back(t);
            if (inside[n].empty())
                throw Failure(which + ": signal " + std::to_string(n) + " has no edge in it");
            for (std::size_t j = static_cast<std::size_t>(skip) + 1; j < inside[n].size(); ++j)
                cycles.push_back(inside[n][j] - inside[n][j - 1]);
        }
        if (cycles.size() < static_cast<std::size_t>(min_cycles))
            throw Failure(which + " has " + std::to_string(cycles.size()) + " whole cycles after " +
                          std::to_string(skip) + " skipped edges, needs " +
                          std::to_string(min_cycles));
        double sum = 0;
        for (const double c : cycles) sum += c;
        const double period = sum / static_cast<double>(cycles.size());
        for (const auto& edges : inside)
            if (w.to - edges.back() > 1.5 * period || edges.front() - w.from > 1.5 * period)
                throw Failure(which + ": the edges stop or start more than 1.5 periods from its ends");
        const auto [low, high] = std::minmax_element(cycles.begin(), cycles.end());
        periods.push_back({period, static_cast<int>(cycles.size()), *high - *low});
    }
    return periods;
}

std::vector<double> transition_times(const std::vector<double>& time, const std::vector<double>& v,
                                     double vdd, Edge edge, Window window) {
    if (!(vdd > 0)) throw Failure("vdd must be positive");
    const bool up = edge == Edge::rising;
    const double mid = vdd / 2;
    const double start = up ? 0.2 * vdd : 0.8 * vdd;
    const double end = up ? 0.8 * vdd : 0.2 * vdd;
    const auto at = [&](std::size_t j, double level) {
        return time[j] + (level - v[j]) * (time[j + 1] - time[j]) / (v[j + 1] - v[j]);
    };
    const auto high_side = [&](double x) { return x >= mid; };
    std::vector<double> times;
    for (std::size_t k = 1; k < time.size(); ++k) {
        if (high_side(v[k - 1]) == high_side(v[k]) || high_side(v[k]) != up) continue;
        if (!window.holds(at(k - 1, mid))) continue;
        // back to the start level, before the signal crosses vdd/2 again
        std::size_t j = k - 1;
        while ((up ? v[j] >= start : v[j] <= start)) {
            if (j == 0 || high_side(v[j]) == up)
                throw Failure("an edge at " + std::to_string(time[k] * 1e9) +
                              " ns does not start from its 20 or 80 % level");
            --j;
        }
        const double t_start = at(j, start);
        std::size_t n = k;
        while ((up ? v[n] < end : v[n] > end)) {
            if (n + 1 == time.size() || high_side(v[n]) != up)
                throw Failure("an edge at " + std::to_string(time[k] * 1e9) +
                              " ns does not reach its 80 or 20 % level");
            ++n;
        }
        times.push_back(at(n - 1, end) - t_start);
    }
    if (times.empty()) throw Failure("too few edges: no whole transition in the window");
    return times;
}

std::vector<double> time_interval_error(const std::vector<double>& rising, double period) {
    if (rising.size() < 2) throw Failure("too few edges for TIE (need 2)");
    if (!(period > 0)) throw Failure("period must be positive");
    double t0 = 0;
    for (std::size_t k = 0; k < rising.size(); ++k) t0 += rising[k] - k * period;
    t0 /= static_cast<double>(rising.size());
    std::vector<double> tie;
    for (std::size_t k = 0; k < rising.size(); ++k) tie.push_back(rising[k] - (t0 + k * period));
    return tie;
}

double peak_to_peak(const std::vector<double>& x) {
    if (x.empty()) throw Failure("peak-to-peak of nothing");
    const auto [low, high] = std::minmax_element(x.begin(), x.end());
    return *high - *low;
}

std::vector<EdgePair> nearest_delays(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.empty()) throw Failure("too few edges: no edge of the first signal");
    if (b.empty()) throw Failure("too few edges: no edge of the second signal");
    std::vector<EdgePair> pairs;
    for (const double t_a : a) {
        const auto after = std::lower_bound(b.begin(), b.end(), t_a);
        double t_b;
        if (after == b.end())
            t_b = b.back();
        else if (after == b.begin())
            t_b = *after;
        else
            t_b = t_a - *(after - 1) < *after - t_a ? *(after - 1) : *after;
        pairs.push_back({t_a, t_b - t_a});
    }
    return pairs;
}

std::vector<DetectorSample> detector_error(const std::vector<double>& ref,
                                           const std::vector<double>& own) {
    if (ref.empty()) throw Failure("too few edges: no reference edge");
    if (own.empty()) throw Failure("too few edges: no own edge");
    std::vector<DetectorSample> samples;
    for (const auto& p : nearest_delays(ref, own)) samples.push_back({p.t_a, p.d});
    return samples;
}

double average_power(const std::vector<double>& time, const std::vector<double>& current,
                     double vdd, Window window) {
    if (!(window.to > window.from)) throw Failure("power window is empty (need from < to)");
    if (window.from < time.front() || window.to > time.back())
        throw Failure("power window is outside the simulated time");
    double charge = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double a = std::max(time[k - 1], window.from);
        const double b = std::min(time[k], window.to);
        if (!(b > a)) continue;
        charge += 0.5 * (interpolate(time, current, a) + interpolate(time, current, b)) * (b - a);
    }
    return vdd * -charge / (window.to - window.from);
}

std::vector<CycleCount> cycles_per_reference(const std::vector<double>& ref,
                                             const std::vector<double>& out) {
    if (ref.size() < 2) throw Failure("too few edges: need 2 reference edges for one cycle");
    std::vector<CycleCount> counts;
    for (std::size_t k = 0; k + 1 < ref.size(); ++k) {
        const auto first = std::lower_bound(out.begin(), out.end(), ref[k]);
        const auto last = std::lower_bound(out.begin(), out.end(), ref[k + 1]);
        counts.push_back({ref[k], static_cast<int>(last - first)});
    }
    return counts;
}

std::vector<TuningPoint> tuning_points(const Table& csv) {
    const auto& band = csv.column("band");
    const auto& fine = csv.column("fine");
    const auto& freq = csv.column("freq_mhz");
    std::vector<TuningPoint> points;
    for (std::size_t r = 0; r < csv.rows(); ++r) {
        const std::string row = csv.source + " row " + std::to_string(r + 1);
        const TuningPoint p{whole(band[r], row + " band"), whole(fine[r], row + " fine"), freq[r]};
        if (p.band < 0 || p.band > 15) throw Failure(row + ": band outside 0..15");
        if (p.fine < 0 || p.fine > 508) throw Failure(row + ": fine outside 0..508");
        if (!(p.freq_mhz > 0)) throw Failure(row + ": freq_mhz must be positive");
        points.push_back(p);
    }
    return points;
}

TuningFigures tuning(const std::vector<TuningPoint>& points) {
    std::map<int, std::map<int, double>> curve;  // band -> fine -> MHz
    for (const auto& p : points)
        if (!curve[p.band].emplace(p.fine, p.freq_mhz).second)
            throw Failure("band " + std::to_string(p.band) + " fine " + std::to_string(p.fine) +
                          " appears twice");
    if (curve.size() < 2) throw Failure("tuning needs at least two bands");
    for (const auto& [band, fines] : curve)
        if (fines.size() < 2)
            throw Failure("band " + std::to_string(band) + " has rows at only one fine code");

    TuningFigures f{};
    f.f_min_mhz = f.f_max_mhz = points.front().freq_mhz;
    for (const auto& p : points) {
        f.f_min_mhz = std::min(f.f_min_mhz, p.freq_mhz);
        f.f_max_mhz = std::max(f.f_max_mhz, p.freq_mhz);
    }

    bool any_pair = false;
    for (const auto& [band, fines] : curve) {
        const auto slower = curve.find(band + 1);
        if (slower == curve.end() || !fines.count(0) || !slower->second.count(0)) continue;
        const double slowest_here = fines.rbegin()->second;
        const double fastest_next = slower->second.at(0);
        const double overlap =
            100 * (fastest_next - slowest_here) / ((fastest_next + slowest_here) / 2);
        f.overlap_min_pct = any_pair ? std::min(f.overlap_min_pct, overlap) : overlap;
        any_pair = true;
    }
    if (!any_pair) throw Failure("no adjacent bands with rows at fine 0 and at their largest fine");

    f.linearity_band = curve.begin()->first;
    for (const auto& [band, fines] : curve)
        if (fines.size() > curve[f.linearity_band].size()) f.linearity_band = band;
    const auto& fines = curve[f.linearity_band];
    const auto lo = fines.begin();
    const auto hi = fines.rbegin();
    f.t_f_ps = (period_ps(hi->second) - period_ps(lo->second)) / (2.0 * (hi->first - lo->first));
    if (f.t_f_ps == 0) throw Failure("flat tuning: fine step delay is zero");

    bool first = true;
    for (auto k = std::next(fines.begin()); k != fines.end(); ++k) {
        const auto j = std::prev(k);
        const double step = period_ps(k->second) - period_ps(j->second);
        const double lsb = step / (2 * f.t_f_ps * (k->first - j->first));
        f.dnl_min_lsb = first ? lsb - 1 : std::min(f.dnl_min_lsb, lsb - 1);
        f.step_max_lsb = first ? lsb : std::max(f.step_max_lsb, lsb);
        first = false;
    }
    return f;
}

std::vector<LockRow> lock_rows(const Table& csv) {
    const auto& cycle = csv.column("cycle");
    const auto& injected = csv.column("injected");
    const auto& out_cycles = csv.column("out_cycles");
    const auto& lock_flag = csv.column("lock_flag");
    const auto& early = csv.column("early");
    const auto& f = csv.column("f");
    const auto& e = csv.column("e_ps");
    const auto bit = [](double x, const std::string& what) {
        const int b = whole(x, what);
        if (b != 0 && b != 1) throw Failure(what + " is not 0 or 1");
        return b;
    };
    std::vector<LockRow> rows;
    for (std::size_t r = 0; r < csv.rows(); ++r) {
        const std::string row = csv.source + " row " + std::to_string(r + 1);
        rows.push_back({whole(cycle[r], row + " cycle"), bit(injected[r], row + " injected"),
                        whole(out_cycles[r], row + " out_cycles"),
                        bit(lock_flag[r], row + " lock_flag"), bit(early[r], row + " early"),
                        whole(f[r], row + " f"), e[r]});
    }
    return rows;
}

LockFigures lock_check(const std::vector<LockRow>& rows, const LockLimits& limits) {
    if (limits.last < 1) throw Failure("--last must be at least 1");
    if (limits.f_step == 0) throw Failure("--f-step must not be zero");
    if (rows.size() < static_cast<std::size_t>(limits.last))
        throw Failure("lock check needs " + std::to_string(limits.last) + " rows, has " +
                      std::to_string(rows.size()));
    const auto first = rows.end() - limits.last;
    double sum = 0;
    int early = 0;
    for (auto r = first; r != rows.end(); ++r) {
        sum += r->e_ps;
        early += r->early;
    }
    LockFigures fig{true, sum / limits.last, 0, 100.0 * early / limits.last, 0};
    const int toward = limits.f_step > 0 ? 1 : -1;
    bool any = false;
    for (auto r = first; r != rows.end(); ++r) {
        const int back = (limits.f_start - r->f) * toward;
        fig.f_back_min_lsb = any ? std::min(fig.f_back_min_lsb, back) : back;
        any = true;
        fig.e_dev_max_ps = std::max(fig.e_dev_max_ps, std::fabs(r->e_ps - fig.e_mean_ps));
        if (r->injected != 1 || r->out_cycles != 8 || r->lock_flag != 1) fig.locked = false;
    }
    if (fig.f_back_min_lsb < limits.back_min) fig.locked = false;
    if (fig.early_pct < limits.early_min_pct || fig.early_pct > limits.early_max_pct)
        fig.locked = false;
    if (fig.e_dev_max_ps > limits.max_dev_ps) fig.locked = false;
    return fig;
}

std::vector<StepRow> step_rows(const Table& csv) {
    const auto& cycle = csv.column("cycle");
    const auto& e = csv.column("e_ps");
    const auto& locked = csv.column("locked");
    if (csv.rows() == 0) throw Failure(csv.source + ": no rows");
    std::vector<StepRow> rows;
    for (std::size_t r = 0; r < csv.rows(); ++r) {
        const std::string row = csv.source + " row " + std::to_string(r + 1);
        const int flag = whole(locked[r], row + " locked");
        if (flag != 0 && flag != 1) throw Failure(row + " locked is not 0 or 1");
        const int k = whole(cycle[r], row + " cycle");
        if (k != static_cast<int>(r)) throw Failure(row + ": cycle " + std::to_string(k) +
                                                    ", not " + std::to_string(r));
        rows.push_back({k, e[r], flag});
    }
    return rows;
}

double locked_mean(const std::vector<StepRow>& rows) {
    const auto first = std::find_if(rows.begin(), rows.end(),
                                    [](const StepRow& r) { return r.locked == 1; });
    if (first == rows.end()) throw Failure("the lock flag never rose");
    double sum = 0;
    for (auto r = first; r != rows.end(); ++r) sum += r->e_ps;
    return sum / static_cast<double>(rows.end() - first);
}

int mean_crossing(const std::vector<StepRow>& rows, double mean) {
    if (rows.size() < 3) throw Failure("fewer than three windows");
    const bool above = rows[2].e_ps > mean;
    for (std::size_t k = 3; k < rows.size(); ++k)
        if ((rows[k].e_ps > mean) != above) return rows[k].cycle;
    throw Failure("e never crossed its locked mean");
}

StepAgreement step_agreement(const std::vector<StepRow>& model,
                             const std::vector<StepRow>& transistor) {
    StepAgreement a{};
    a.model_mean_ps = locked_mean(model);
    a.transistor_mean_ps = locked_mean(transistor);
    a.model_cross = mean_crossing(model, a.model_mean_ps);
    a.transistor_cross = mean_crossing(transistor, a.transistor_mean_ps);
    const int last = a.transistor_cross;
    if (static_cast<int>(model.size()) <= last)
        throw Failure("the model run has no window " + std::to_string(last));
    double diff = 0, own = 0;
    for (int k = 1; k <= last; ++k) {
        const double t = transistor[k].e_ps - a.transistor_mean_ps;
        const double m = model[k].e_ps - a.model_mean_ps;
        diff += (m - t) * (m - t);
        own += t * t;
    }
    a.windows = last;
    a.diff_rms_ps = std::sqrt(diff / last);
    a.own_rms_ps = std::sqrt(own / last);
    if (!(a.own_rms_ps > 0)) throw Failure("the transistor run's e does not move from its mean");
    a.agree_pct = 100 * a.diff_rms_ps / a.own_rms_ps;
    return a;
}

Spacing phase_spacing(const std::vector<std::vector<double>>& rising, double period) {
    const std::size_t n = rising.size();
    if (n < 2) throw Failure("spacing needs at least two phases");
    if (!(period > 0)) throw Failure("spacing needs a positive period");
    const double ideal = period / static_cast<double>(n);
    std::size_t most = 0;
    for (const auto& edges : rising) most = std::max(most, edges.size());
    for (std::size_t k = 0; k < n; ++k)
        if (rising[k].size() + 1 < most)
            throw Failure("phase " + std::to_string(k) + " has " +
                          std::to_string(rising[k].size()) + " edges against " +
                          std::to_string(most) + ": it stopped");
    std::vector<double> sum(n, 0);
    std::vector<int> count(n, 0);
    Spacing s{0, 0, 0};
    // each edge of ph[k] is paired with the first edge of ph[k+1] after it
    for (std::size_t k = 0; k < n; ++k) {
        const auto& a = rising[k];
        const auto& b = rising[(k + 1) % n];
        for (const double t : a) {
            const auto next = std::upper_bound(b.begin(), b.end(), t);
            if (next == b.end()) break;
            const double d = *next - t;
            if (d > period) throw Failure("phase " + std::to_string((k + 1) % n) +
                                          " has no edge within a period of phase " +
                                          std::to_string(k));
            sum[k] += d;
            ++count[k];
            s.err_cycle_ps = std::max(s.err_cycle_ps, std::fabs(d - ideal) * 1e12);
        }
    }
    s.cycles = count[0];
    for (std::size_t k = 0; k < n; ++k) {
        if (count[k] < 2) throw Failure("too few edges: phase " + std::to_string(k));
        s.cycles = std::min(s.cycles, count[k]);
        s.err_ps = std::max(s.err_ps, std::fabs(sum[k] / count[k] - ideal) * 1e12);
    }
    return s;
}

Steps time_steps(const std::vector<double>& time, Window window) {
    Steps s{0, 0};
    for (std::size_t k = 1; k < time.size(); ++k) {
        if (!window.holds(time[k]) || !window.holds(time[k - 1])) continue;
        s.max_s = std::max(s.max_s, time[k] - time[k - 1]);
        ++s.count;
    }
    if (s.count == 0) throw Failure("no time step inside the window");
    return s;
}

Pull injection_pull(const std::vector<double>& ref, const std::vector<double>& out, int skip,
                    double t_ref) {
    if (skip < 1 || skip > 7) throw Failure("skip must be 1 to 7");
    if (!(t_ref > 0)) throw Failure("reference period must be positive");
    if (ref.size() < 2) throw Failure("too few edges: need 2 reference edges for one cycle");
    double sum = 0;
    int periods = 0;
    for (std::size_t k = 0; k + 1 < ref.size(); ++k) {
        const auto first = std::lower_bound(out.begin(), out.end(), ref[k]);
        const auto last = std::lower_bound(out.begin(), out.end(), ref[k + 1]);
        if (last - first != 8)
            throw Failure("reference cycle " + std::to_string(k) + " holds " +
                          std::to_string(last - first) + " output edges, not 8");
        for (int j = skip; j < 8; ++j) {
            sum += *(first + j) - *(first + j - 1);
            ++periods;
        }
    }
    const double period = sum / periods;
    return {8 * period - t_ref, period, periods};
}

InjectionDelays injection_delays(const std::vector<double>& ref, const std::vector<double>& own,
                                 const std::vector<double>& out) {
    if (ref.empty()) throw Failure("too few edges: no reference edge");
    if (own.size() < 2) throw Failure("too few edges: need own edges between injections");
    if (out.empty()) throw Failure("too few edges: no output edge");
    const auto next_out = [&](double t) {
        const auto after = std::upper_bound(out.begin(), out.end(), t);
        return after == out.end() ? NAN : *after - t;
    };
    std::vector<bool> at_window(own.size(), false);
    InjectionDelays d{0, 0, 0, 0, 0};
    for (const double t : ref) {
        const auto after = std::lower_bound(own.begin(), own.end(), t);
        std::size_t nearest;
        if (after == own.end())
            nearest = own.size() - 1;
        else if (after == own.begin())
            nearest = 0;
        else
            nearest = t - *(after - 1) < *after - t ? (after - own.begin()) - 1 : after - own.begin();
        at_window[nearest] = true;
        const double delay = next_out(t);
        if (std::isnan(delay)) continue;
        d.injected += delay;
        ++d.injected_count;
    }
    for (std::size_t k = 0; k < own.size(); ++k) {
        if (at_window[k] || own[k] < ref.front() || own[k] > ref.back()) continue;
        const double delay = next_out(own[k]);
        if (std::isnan(delay)) continue;
        d.own += delay;
        ++d.own_count;
    }
    if (d.injected_count == 0) throw Failure("no output edge after any reference edge");
    if (d.own_count == 0) throw Failure("no own edge between the reference edges");
    d.injected /= d.injected_count;
    d.own /= d.own_count;
    d.d_inj = d.own - d.injected;
    return d;
}

double level_at(const std::vector<double>& time, const std::vector<double>& v, double t) {
    if (time.empty() || t < time.front() || t > time.back())
        throw Failure("level wanted outside the simulated time");
    return interpolate(time, v, t);
}

std::vector<InjectionWindow> injection_windows(const CoreEdges& edges, Window window) {
    const auto first_after = [](const std::vector<double>& x, double t) -> std::optional<double> {
        const auto k = std::upper_bound(x.begin(), x.end(), t);
        if (k == x.end()) return std::nullopt;
        return *k;
    };
    const auto ns = [](double t) { return std::to_string(t * 1e9) + " ns"; };
    std::vector<double> open;
    for (const double t : edges.open)
        if (window.holds(t)) open.push_back(t);
    if (open.empty()) throw Failure("no window opens in the time given");

    std::vector<InjectionWindow> windows;
    double previous_close = window.from;
    for (std::size_t k = 0; k < open.size(); ++k) {
        InjectionWindow w{};
        w.t_open = open[k];
        const auto close = first_after(edges.close, w.t_open);
        if (!close || (k + 1 < open.size() && *close > open[k + 1]))
            throw Failure("the window opened at " + ns(w.t_open) + " never closes");
        w.t_close = *close;
        const auto own = first_after(edges.own, w.t_open);
        if (!own || *own > w.t_close)
            throw Failure("no own edge in the window opened at " + ns(w.t_open));
        w.t_own = *own;
        w.lead = w.t_own - w.t_open;

        const auto from = std::upper_bound(edges.ref.begin(), edges.ref.end(), previous_close);
        const auto to = std::lower_bound(edges.ref.begin(), edges.ref.end(), w.t_close);
        if (to - from > 1)
            throw Failure(std::to_string(to - from) + " reference edges in the window opened at " +
                          ns(w.t_open));
        double s1_edge;
        if (to - from == 1) {
            w.t_ref = *from;
            w.e = w.t_own - *w.t_ref;
            w.close = w.t_close - *w.t_ref;
            const auto injected = first_after(edges.out, *w.t_ref);
            if (!injected) throw Failure("no s1 edge after the reference edge at " + ns(*w.t_ref));
            w.d_ref = *injected - *w.t_ref;
            s1_edge = *injected;
        } else {
            w.timeout = w.t_close - w.t_own;
            const auto released = first_after(edges.out, w.t_own);
            if (!released) throw Failure("no s1 edge after the timeout at " + ns(w.t_close));
            s1_edge = *released;
        }

        if (k + 1 < open.size()) {
            double sum = 0;
            for (auto s1 = std::upper_bound(edges.out.begin(), edges.out.end(), s1_edge);
                 s1 != edges.out.end() && *s1 < open[k + 1]; ++s1) {
                const auto cause = std::lower_bound(edges.own.begin(), edges.own.end(), *s1);
                if (cause == edges.own.begin())
                    throw Failure("no own edge before the s1 edge at " + ns(*s1));
                sum += *s1 - *(cause - 1);
                ++w.own_edges;
            }
            if (w.own_edges > 0) {
                w.p_own = sum / w.own_edges;
                if (w.d_ref) w.d_inj = *w.p_own - *w.d_ref;
            }
        }
        w.t_clock = first_after(edges.clock, w.t_close);
        previous_close = w.t_close;
        windows.push_back(w);
    }
    return windows;
}

DecisionBracket decision_bracket(const std::vector<DecisionSample>& samples) {
    DecisionBracket b{-INFINITY, INFINITY, 0, 0, std::nullopt, std::nullopt};
    for (const auto& s : samples) {
        if (s.early) {
            if (s.e > b.early_max) b.early_max = s.e, b.d_inj_early = s.d_inj;
            ++b.early_count;
        } else {
            if (s.e < b.late_min) b.late_min = s.e, b.d_inj_late = s.d_inj;
            ++b.late_count;
        }
    }
    if (b.early_count == 0) throw Failure("no decision read early: the flip is not bracketed");
    if (b.late_count == 0) throw Failure("no decision read late: the flip is not bracketed");
    if (!(b.early_max < b.late_min))
        throw Failure("decisions not ordered in e: early at e = " +
                      std::to_string(b.early_max * 1e12) + " ps, late at e = " +
                      std::to_string(b.late_min * 1e12) + " ps");
    return b;
}

// --- noise ------------------------------------------------------------------------------------

std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& y) {
    const std::size_t m = rows.size();
    if (m == 0 || rows.size() != y.size()) throw Failure("least squares: no rows");
    const std::size_t n = rows[0].size();
    if (m < n) throw Failure("least squares: fewer rows than unknowns");
    std::vector<std::vector<double>> a(n, std::vector<double>(m));  // by column
    for (std::size_t i = 0; i < m; ++i) {
        if (rows[i].size() != n) throw Failure("least squares: ragged rows");
        for (std::size_t j = 0; j < n; ++j) a[j][i] = rows[i][j];
    }
    std::vector<double> b = y;
    double scale = 0;
    for (const auto& column : a) {
        double norm = 0;
        for (const double x : column) norm += x * x;
        scale = std::max(scale, std::sqrt(norm));
    }
    // Householder reflections column by column
    for (std::size_t j = 0; j < n; ++j) {
        double norm = 0;
        for (std::size_t i = j; i < m; ++i) norm += a[j][i] * a[j][i];
        norm = std::sqrt(norm);
        if (!(norm > 1e-10 * scale))
            throw Failure("least squares: unknown " + std::to_string(j) + " is not determined");
        const double alpha = a[j][j] > 0 ? -norm : norm;
        std::vector<double> v(a[j].begin() + static_cast<long>(j), a[j].end());
        v[0] -= alpha;
        double vv = 0;
        for (const double x : v) vv += x * x;
        for (std::size_t c = j; c < n; ++c) {
            double dot = 0;
            for (std::size_t i = j; i < m; ++i) dot += v[i - j] * a[c][i];
            const double f = 2 * dot / vv;
            for (std::size_t i = j; i < m; ++i) a[c][i] -= f * v[i - j];
        }
        double dot = 0;
        for (std::size_t i = j; i < m; ++i) dot += v[i - j] * b[i];
        const double f = 2 * dot / vv;
        for (std::size_t i = j; i < m; ++i) b[i] -= f * v[i - j];
    }
    std::vector<double> x(n);
    for (std::size_t j = n; j-- > 0;) {
        double sum = b[j];
        for (std::size_t c = j + 1; c < n; ++c) sum -= a[c][j] * x[c];
        x[j] = sum / a[j][j];
    }
    return x;
}

Sensitivity impulse_sensitivity(const std::vector<std::vector<double>>& kicked,
                                const std::vector<std::vector<double>>& free,
                                const std::vector<double>& phase_ref,
                                const std::vector<Kick>& kicks, const KickOptions& o) {
    if (kicked.empty() || kicked.size() != free.size())
        throw Failure("each kicked series needs its free series");
    if (kicks.empty()) throw Failure("no kicks");
    if (o.drift_order < 0 || o.drift_order > 6) throw Failure("drift order must be 0 to 6");
    if (!(o.settle > 0) || !(o.half_width >= 0) || !(o.tolerance > 0))
        throw Failure("settle and tolerance must be positive, half width not negative");
    if (phase_ref.size() < 2) throw Failure("too few phase-reference edges");
    Sensitivity s{};
    s.period = mean_period(phase_ref);
    const int count = static_cast<int>(kicks.size());
    for (int k = 0; k < count; ++k) {
        const std::string name = "kick " + std::to_string(k);
        if (k > 0 && !(kicks[k].t > kicks[k - 1].t + o.settle + o.half_width))
            throw Failure(name + " is not a settle time after the one before");
        if (kicks[k].q == 0) throw Failure(name + " has no charge");
        if (kicks[k].twin < -1 || kicks[k].twin >= k)
            throw Failure(name + ": its twin must be an earlier kick");
    }
    const auto excluded = [&](double t) {
        for (const auto& kick : kicks)
            if (t >= kick.t - o.half_width && t <= kick.t + o.settle) return true;
        return false;
    };
    // each free edge against the kicked ring's nearest edge
    struct Used {
        std::size_t series;
        double t;
        double d;
    };
    std::vector<Used> used;
    for (std::size_t p = 0; p < free.size(); ++p) {
        if (kicked[p].empty()) throw Failure("kicked series " + std::to_string(p + 1) + " has no edge");
        for (const double t : free[p]) {
            if (excluded(t)) continue;
            const auto after = std::lower_bound(kicked[p].begin(), kicked[p].end(), t);
            double nearest = after == kicked[p].end() ? kicked[p].back() : *after;
            if (after != kicked[p].begin() && std::fabs(*(after - 1) - t) < std::fabs(nearest - t))
                nearest = *(after - 1);
            if (std::fabs(nearest - t) > s.period / 4) {
                char text[120];
                std::snprintf(text, sizeof text,
                              "series %zu: no kicked edge within a quarter period of %.4f ns",
                              p + 1, t * 1e9);
                throw Failure(text);
            }
            used.push_back({p, t, nearest - t});
        }
    }
    // a settled edge between every two kicks, and before the first and after the last
    for (int k = 0; k <= count; ++k) {
        const double low = k == 0 ? -std::numeric_limits<double>::infinity()
                                  : kicks[k - 1].t + o.settle;
        const double high = k == count ? std::numeric_limits<double>::infinity()
                                       : kicks[k].t - o.half_width;
        const bool any = std::any_of(used.begin(), used.end(),
                                     [&](const Used& u) { return u.t > low && u.t < high; });
        if (!any)
            throw Failure(k == 0 ? "no settled edge before the first kick"
                                 : "kick " + std::to_string(k - 1) + ": no settled edge after it");
    }
    double t_high = used.front().t;
    for (const auto& u : used) t_high = std::max(t_high, u.t);
    // No offset: the two rings are one circuit twice on one time grid, the same until the
    // first kick.
    const std::size_t offsets = 0;
    const std::size_t drift = static_cast<std::size_t>(o.drift_order);
    const std::size_t unknowns = offsets + drift + kicks.size();
    std::vector<std::vector<double>> rows;
    std::vector<double> y;
    for (const auto& u : used) {
        std::vector<double> x(unknowns, 0.0);
        // a drift between the rings can only start at the first kick
        const double w = std::max(0.0, u.t - kicks.front().t) / (t_high - kicks.front().t);
        for (std::size_t d = 0; d < drift; ++d) x[offsets + d] = std::pow(w, d + 1);
        for (std::size_t k = 0; k < kicks.size(); ++k) x[offsets + drift + k] = u.t > kicks[k].t ? 1 : 0;
        rows.push_back(x);
        y.push_back(u.d * 1e12);  // ps, for the conditioning
    }
    const auto c = least_squares(rows, y);
    double sum = 0, worst = -1;
    std::size_t worst_row = 0;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        double fit = 0;
        for (std::size_t j = 0; j < unknowns; ++j) fit += rows[i][j] * c[j];
        const double r = std::fabs(y[i] - fit) * 1e-12;
        sum += r * r;
        if (r > worst) {
            worst = r;
            worst_row = i;
        }
    }
    s.residual_rms = std::sqrt(sum / static_cast<double>(rows.size()));
    s.residual_max = worst;
    s.edges_used = static_cast<int>(rows.size());
    if (worst > o.tolerance) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "the edge of series %zu at %.4f ns is %.3f ps off the fit (a kick missing "
                      "from the list, or one not settled)",
                      used[worst_row].series + 1, used[worst_row].t * 1e9, worst * 1e12);
        throw Failure(text);
    }
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const auto before =
            std::lower_bound(phase_ref.begin(), phase_ref.end(), kicks[k].t - o.half_width);
        if (before == phase_ref.begin())
            throw Failure("kick " + std::to_string(k) + ": no phase-reference edge before it");
        const double tau = std::fmod(kicks[k].t - *(before - 1), s.period);
        const double shift = c[offsets + drift + k] * 1e-12;
        s.kicks.push_back({tau, shift, shift / kicks[k].q});
    }
    // A twin is compared with the partner's h carried to the twin's phase along the line to the
    // nearest single kick on that side: the ring's drift moves the twin a few ps.
    const auto wrapped = [&](double d) { return d - s.period * std::round(d / s.period); };
    for (int k = 0; k < count; ++k) {
        const int partner = kicks[k].twin;
        if (partner < 0) continue;
        const double dtau = wrapped(s.kicks[k].tau - s.kicks[partner].tau);
        double h_ref = s.kicks[partner].h;
        int nearest = -1;
        double nearest_d = 0;
        for (int j = 0; j < count; ++j) {
            if (j == partner || kicks[j].twin >= 0) continue;
            const double d = wrapped(s.kicks[j].tau - s.kicks[partner].tau);
            if (d == 0 || (d > 0) != (dtau > 0)) continue;
            if (nearest < 0 || std::fabs(d) < std::fabs(nearest_d)) {
                nearest = j;
                nearest_d = d;
            }
        }
        if (dtau != 0 && nearest >= 0)
            h_ref += (s.kicks[nearest].h - h_ref) * dtau / nearest_d;
        if (h_ref == 0) throw Failure("kick " + std::to_string(partner) + " shifted nothing");
        s.twins.push_back({k, partner, s.kicks[k].h / h_ref, dtau});
    }
    return s;
}

namespace {

// Samples on [0, period), sorted, equal phases averaged; linear between, wrapping round.
struct Periodic {
    std::vector<double> tau;
    std::vector<double> value;
    double period;

    double at(double x) const {
        x = std::fmod(x, period);
        if (x < 0) x += period;
        if (tau.size() == 1) return value[0];
        const auto upper = std::upper_bound(tau.begin(), tau.end(), x);
        std::size_t k = static_cast<std::size_t>(upper - tau.begin());
        double a_tau, b_tau, a, b;
        if (k == 0 || k == tau.size()) {  // between the last sample and the first, a period on
            a_tau = tau.back();
            b_tau = tau.front() + period;
            a = value.back();
            b = value.front();
            if (k == 0) x += period;
        } else {
            a_tau = tau[k - 1];
            b_tau = tau[k];
            a = value[k - 1];
            b = value[k];
        }
        return a + (b - a) * (x - a_tau) / (b_tau - a_tau);
    }
};

Periodic periodic(const std::vector<PhaseSample>& samples, double period, const std::string& what,
                  bool amplitude) {
    if (samples.empty()) throw Failure(what + ": no samples");
    std::vector<PhaseSample> s;
    for (const auto& sample : samples) {
        if (!std::isfinite(sample.tau) || !std::isfinite(sample.value))
            throw Failure(what + ": a sample is not finite");
        if (amplitude && sample.value < 0) throw Failure(what + ": a noise level is negative");
        double tau = std::fmod(sample.tau, period);
        if (tau < 0) tau += period;
        s.push_back({tau, amplitude ? std::sqrt(sample.value) : sample.value});
    }
    std::sort(s.begin(), s.end(),
              [](const PhaseSample& a, const PhaseSample& b) { return a.tau < b.tau; });
    Periodic p{{}, {}, period};
    std::vector<int> count;
    for (const auto& sample : s) {
        if (!p.tau.empty() && sample.tau - p.tau.back() <= 1e-9 * period) {
            p.value.back() += sample.value;
            ++count.back();
        } else {
            p.tau.push_back(sample.tau);
            p.value.push_back(sample.value);
            count.push_back(1);
        }
    }
    for (std::size_t k = 0; k < p.value.size(); ++k) p.value[k] /= count[k];
    return p;
}

}  // namespace

RingJitter ring_jitter(const std::vector<NodeNoise>& kinds, double period, int nodes) {
    if (!(period > 0)) throw Failure("period must be positive");
    if (nodes < 1) throw Failure("each kind needs at least one node");
    if (kinds.empty()) throw Failure("no node kinds");
    RingJitter r{};
    double flicker_sum = 0;
    for (std::size_t k = 0; k < kinds.size(); ++k) {
        const std::string name = "kind " + std::to_string(k);
        const Periodic h = periodic(kinds[k].h, period, name + " sensitivity", false);
        // white level linear in tau; flicker as its amplitude sqrt(K), linear in tau
        const Periodic white = periodic(kinds[k].white, period, name + " white level", false);
        const Periodic root_k = periodic(kinds[k].flicker, period, name + " flicker", true);
        for (const double w : white.value)
            if (w < 0) throw Failure(name + " white level: a noise level is negative");
        std::vector<double> grid = h.tau;
        grid.insert(grid.end(), white.tau.begin(), white.tau.end());
        grid.insert(grid.end(), root_k.tau.begin(), root_k.tau.end());
        std::sort(grid.begin(), grid.end());
        grid.erase(std::unique(grid.begin(), grid.end()), grid.end());
        grid.push_back(grid.front() + period);
        // Simpson on each piece: exact for h^2 S (cubic) and h sqrt(K) (quadratic)
        double variance = 0, c = 0;
        for (std::size_t g = 1; g < grid.size(); ++g) {
            const double a = grid[g - 1], b = grid[g], m = (a + b) / 2;
            const auto hs = [&](double x) { return h.at(x) * h.at(x) * white.at(x); };
            const auto hk = [&](double x) { return h.at(x) * root_k.at(x); };
            variance += (b - a) / 6 * (hs(a) + 4 * hs(m) + hs(b));
            c += (b - a) / 6 * (hk(a) + 4 * hk(m) + hk(b));
        }
        r.white_variance.push_back(variance / 2);
        r.flicker_c.push_back(c);
        r.period_variance += nodes * variance / 2;
        flicker_sum += nodes * c * c;
    }
    r.flicker_h = flicker_sum / (period * period);
    return r;
}

NoiseSpectrum spectrum_of(const Table& table, const std::string& column) {
    NoiseSpectrum s{table.columns[0], table.column(column)};
    for (std::size_t k = 0; k < s.f.size(); ++k)
        if (!(s.density[k] > 0)) {
            char text[120];
            std::snprintf(text, sizeof text, "%s is not positive at %.4g Hz (%.4g)", column.c_str(),
                          s.f[k], s.density[k]);
            throw Failure(text);
        }
    return s;
}

double band_power(const NoiseSpectrum& s, double from, double to) {
    if (!(from > 0) || !(to > from)) throw Failure("band: need 0 < from < to");
    const double slack = 1e-9;
    if (from < s.f.front() * (1 - slack) || to > s.f.back() * (1 + slack)) {
        char text[140];
        std::snprintf(text, sizeof text, "the spectrum (%.4g to %.4g Hz) does not cover %.4g to %.4g Hz",
                      s.f.front(), s.f.back(), from, to);
        throw Failure(text);
    }
    double power = 0;
    for (std::size_t k = 1; k < s.f.size(); ++k) {
        const double f1 = s.f[k - 1], f2 = s.f[k];
        const double x1 = std::max(from, f1), x2 = std::min(to, f2);
        if (!(x2 > x1)) continue;
        const double p1 = s.density[k - 1] * s.density[k - 1];
        const double p2 = s.density[k] * s.density[k];
        const double a = std::log(p2 / p1) / std::log(f2 / f1);
        if (std::fabs(a + 1) < 1e-9)
            power += p1 * f1 * std::log(x2 / x1);
        else
            power += p1 * f1 / (a + 1) * (std::pow(x2 / f1, a + 1) - std::pow(x1 / f1, a + 1));
    }
    return power;
}

NoiseLevels noise_levels(const NoiseSpectrum& s, double white_from, double white_to,
                         double flicker_from, double flicker_to) {
    if (!(white_to > white_from) || !(flicker_to > flicker_from))
        throw Failure("bands: need from < to");
    std::vector<std::vector<double>> rows;
    std::vector<double> y;
    int white_points = 0, flicker_points = 0;
    for (std::size_t k = 0; k < s.f.size(); ++k) {
        const double f = s.f[k];
        const bool white = f >= white_from && f <= white_to;
        const bool flicker = f >= flicker_from && f <= flicker_to;
        if (!white && !flicker) continue;
        white_points += white;
        flicker_points += flicker;
        const double p = s.density[k] * s.density[k];
        rows.push_back({1 / p, 1 / (f * p)});
        y.push_back(1);
    }
    if (white_points < 2) throw Failure("fewer than two points in the white band");
    if (flicker_points < 2) throw Failure("fewer than two points in the flicker band");
    const auto c = least_squares(rows, y);
    NoiseLevels n{c[0], c[1], 0};
    if (!(n.white > 0)) throw Failure("the fitted white level is not positive");
    if (n.flicker < 0) {
        // a flat spectrum fits a K of either sign near zero
        if (-n.flicker / flicker_from > 0.02 * n.white)
            throw Failure("the spectrum falls toward low frequency: no flicker noise to fit");
        n.flicker = 0;
    }
    for (std::size_t i = 0; i < rows.size(); ++i)
        n.misfit = std::max(n.misfit, std::fabs(n.white * rows[i][0] + n.flicker * rows[i][1] - 1));
    return n;
}

InputNoise input_noise(const NoiseSpectrum& input, const NoiseSpectrum& output, double from) {
    if (input.f != output.f) throw Failure("input and output spectra differ in frequency");
    std::size_t first = 0;
    while (first < input.f.size() && input.f[first] < from) ++first;
    if (first >= input.f.size()) throw Failure("no frequency at or above the band's start");
    const double g0 = output.density[first] / input.density[first];
    for (std::size_t k = first + 1; k < input.f.size(); ++k) {
        const double g = output.density[k] / input.density[k];
        if (g >= g0 / std::sqrt(2.0)) continue;
        const double g_prev = output.density[k - 1] / input.density[k - 1];
        const double x = std::log(g0 / std::sqrt(2.0) / g_prev) / std::log(g / g_prev);
        const double bandwidth =
            input.f[k - 1] * std::pow(input.f[k] / input.f[k - 1], x);
        return {g0, bandwidth, std::sqrt(band_power(input, input.f[first], bandwidth))};
    }
    throw Failure("the gain does not fall 3 dB within the spectrum");
}

Slew slew_rates(const std::vector<double>& time, const std::vector<double>& v, double threshold,
                Window window) {
    Slew s{0, 0, 0, 0};
    for (std::size_t k = 1; k < time.size(); ++k) {
        const bool was_high = v[k - 1] >= threshold;
        const bool is_high = v[k] >= threshold;
        if (was_high == is_high) continue;
        const double t = time[k - 1] + (threshold - v[k - 1]) * (time[k] - time[k - 1]) /
                                           (v[k] - v[k - 1]);
        if (!window.holds(t)) continue;
        const double slope = (v[k] - v[k - 1]) / (time[k] - time[k - 1]);
        if (is_high) {
            s.rise += slope;
            ++s.rise_count;
        } else {
            s.fall -= slope;
            ++s.fall_count;
        }
    }
    if (s.rise_count == 0 || s.fall_count == 0)
        throw Failure("too few edges: a slew needs a rising and a falling crossing");
    s.rise /= s.rise_count;
    s.fall /= s.fall_count;
    return s;
}

}  // namespace lanephase::measure

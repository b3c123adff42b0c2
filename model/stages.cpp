#include "stages.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace lanephase::model {

int stage_code(int f, int stage) {
    const int clamped = std::clamp(f, 0, f_max);
    return std::min(stage_code_max, (clamped + stage) / 4);
}

StageDelays::StageDelays(const Params& params) : band_(params.band) {
    const auto& curve = params.period_ps.at(band_);
    first_f_ = curve.begin()->first;
    last_f_ = curve.rbegin()->first;

    // Period change per stage-code step: stage i steps from c to c + 1 at F = 4(c + 1) - i,
    // one step at every F, so the steps in (Fa, Fb] share T(Fb) - T(Fa) equally, each
    // moving one stage (two traversals a period) by dT / (2 * steps). End slopes outside.
    std::vector<double> step(f_max + 1, 0.0);  // step[s]: stage delay added at F = s
    std::vector<std::pair<int, double>> points(curve.begin(), curve.end());
    for (int s = 1; s <= f_max; ++s) {
        std::size_t k = 1;
        while (k + 1 < points.size() && points[k].first < s) ++k;
        const auto& [fa, ta] = points[k - 1];
        const auto& [fb, tb] = points[k];
        step[s] = (tb - ta) / (2.0 * (fb - fa));
    }
    for (int i = 0; i < stages; ++i) {
        auto& delay = loop_[i];
        const int lowest = stage_code(first_f_, i);
        delay[lowest] = curve.begin()->second / 8;  // T/8 each at the lowest measured F
        for (int c = lowest + 1; c <= stage_code_max; ++c)
            delay[c] = delay[c - 1] + step[4 * c - i];
        for (int c = lowest - 1; c >= 0; --c) delay[c] = delay[c + 1] - step[4 * (c + 1) - i];
    }
    for (const auto& [band, ends] : params.period_ps)
        if (band != band_) ends_[band] = {ends.at(0), ends.at(f_max)};
}

double StageDelays::delay(int band, int stage, int code) const {
    const int c = std::clamp(code, 0, stage_code_max);
    const auto other = ends_.find(band);
    if (band == band_ || other == ends_.end()) return loop_[stage][c];
    // linear in F between the ends: each F step adds (T508 - T0) / (2 * 508) to one stage
    const auto [t0, t508] = other->second;
    const double per_step = (t508 - t0) / (2.0 * f_max);
    return t0 / 8 + per_step * c;  // stage i has stepped c times
}

double StageDelays::period(int band, int f) const {
    double sum = 0;
    for (int i = 0; i < stages; ++i) sum += delay(band, i, stage_code(f, i));
    return 2 * sum;
}

std::pair<int, int> StageDelays::measured_codes(int stage) const {
    return {stage_code(first_f_, stage), stage_code(last_f_, stage)};
}

double StageDelays::balance(double eight_periods_ps) const {
    const auto eight = [&](int f) { return 8 * period(band_, f); };
    const bool rising = eight(f_max) > eight(0);
    for (int f = 0; f < f_max; ++f) {
        const double a = eight(f), b = eight(f + 1);
        const bool inside = rising ? (a <= eight_periods_ps && eight_periods_ps <= b)
                                   : (b <= eight_periods_ps && eight_periods_ps <= a);
        if (inside && a != b) return f + (eight_periods_ps - a) / (b - a);
    }
    throw lanephase::measure::Failure(
        "no F of band " + std::to_string(band_) + " gives eight periods of " +
        std::to_string(eight_periods_ps) + " ps (the range is " + std::to_string(eight(0)) +
        " to " + std::to_string(eight(f_max)) + " ps)");
}

}  // namespace lanephase::model

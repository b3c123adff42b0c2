// Figures of a run on made-up windows and edges with known answers.

#include "check.hpp"
#include "figures.hpp"
#include "table.hpp"

namespace lanephase::model::test {

namespace {

constexpr double t_ref = 12500;
constexpr double period = t_ref / 8;


std::vector<Cycle> windows(int count, int flag_from) {
    std::vector<Cycle> c(static_cast<std::size_t>(count));
    for (int k = 0; k < count; ++k) {
        c[k].k = k;
        c[k].t_ref = (k + 1) * t_ref;
        c[k].injected = true;
        c[k].locked = k >= flag_from;
        c[k].f = 200 + k % 2;
        c[k].e = k < flag_from ? -10.0 * (flag_from - k) : (k % 2 ? 1.0 : -1.0);
    }
    return c;
}

// eight phases on their ideal grids, one edge of two phases moved
Phases grid(int count, int late_phase, double late_ps, int other_phase, double other_ps) {
    Phases ph;
    for (int p = 0; p < 8; ++p)
        for (int j = 0; j < 8 * (count + 1); ++j)
            ph[p].push_back(t_ref + 100 + p * period / 8 + j * period);
    ph[late_phase][8 * count / 2 + 3] += late_ps;
    ph[other_phase][8 * count / 2 + 5] += other_ps;
    return ph;
}

}  // namespace

void test_figures() {
    const auto c = windows(20, 4);
    for (const bool swapped : {false, true}) {
        const auto ph = swapped ? grid(20, 5, 2.0, 3, 5.0) : grid(20, 3, 5.0, 5, 2.0);
        const auto f = lock_figures(c, ph, t_ref);
        const std::string order = swapped ? " (worse phase given second)" : " (worse phase first)";
        check(f.lock_cycle == 4, "lock cycle is the first flagged window");
        check_near(f.tie_pp_ps[3], 5.0, 1e-9, "ph3 TIE p-p" + order);
        check_near(f.tie_pp_ps[5], 2.0, 1e-9, "ph5 TIE p-p" + order);
        check_near(f.tie_pp_worst_ps, 5.0, 1e-9, "worst TIE is the larger" + order);
        check_near(f.tie_pp_ps[0], 0, 1e-9, "an ideal phase has no TIE");
    }
    const auto f = lock_figures(c, grid(20, 3, 0, 5, 0), t_ref);
    check(f.locked && f.skipped == 0, "every window injected: locked, none skipped");
    check_near(f.f_balance, 200.5, 1e-12, "f_balance: mean F over the flagged windows");
    check_near(f.e_mean_ps, 0, 1e-12, "e mean over the flagged windows only");
    check_near(f.e_first_ps, -40, 1e-12, "e at the first window");
    check_near(f.pull_ps, 0, 1e-9, "no pull on an ideal grid");

    auto skips = c;
    skips[12].injected = false;
    skips[2].injected = false;
    const auto s = lock_figures(skips, grid(20, 3, 0, 5, 0), t_ref);
    check(!s.locked && s.skipped == 2, "a window without injection after the flag: not locked");
    auto early_skip = c;
    early_skip[0].injected = false;
    early_skip[3].injected = false;
    const auto e = lock_figures(early_skip, grid(20, 3, 0, 5, 0), t_ref);
    check(e.locked && e.skipped == 1,
          "a skip before the flag counts but leaves lock; the first window is not counted");

    // pull: after each injection the first period is 1570, the rest 1565: 8 x 1565 - t_ref
    Phases pulled;
    for (int k = 0; k < 20; ++k) {
        double t = (k + 1) * t_ref + 100;
        pulled[0].push_back(t);
        t += 1570;
        pulled[0].push_back(t);
        for (int j = 2; j < 8; ++j) pulled[0].push_back(t += 1565);
    }
    for (int p = 1; p < 8; ++p) pulled[p] = pulled[0];
    check_near(lock_figures(c, pulled, t_ref).pull_ps, 8 * 1565 - t_ref, 1e-6,
               "pull from the periods at least two after an injection");

    check(fails([&] {
              auto never = c;
              for (auto& w : never) w.locked = false;
              lock_figures(never, grid(20, 3, 0, 5, 0), t_ref);
          }),
          "a run that never flags gives no lock figures");
    check(fails([&] { lock_figures({}, grid(20, 3, 0, 5, 0), t_ref); }), "no windows fails");
    check(fails([&] { lock_figures(c, Phases{}, t_ref); }), "no edges fails");

    // step: e from below (-40, -30, ...) crosses the flagged mean at window 5; from above too
    const auto below = step_figures(c);
    check_near(below.e_first_rel_ps, -40, 1e-12, "e at the first window less the locked mean");
    check(below.cross_cycles == 5, "windows until e first crosses its mean, from below");
    auto mirrored = c;
    for (auto& w : mirrored) w.e = -w.e;
    const auto above = step_figures(mirrored);
    check(above.e_first_rel_ps == 40 && above.cross_cycles == 5, "from above, the same count");

    // corner: -3 dB in log f between 1 MHz (-0.915 dB) and 10 MHz (-6.02 dB)
    const double x = (20 * std::log10(1 / std::sqrt(2.0)) - 20 * std::log10(0.9)) /
                     (20 * std::log10(0.5) - 20 * std::log10(0.9));
    check_near(corner_hz({1e5, 1e6, 1e7, 3e7}, {1, 0.9, 0.5, 0.8}), 1e6 * std::pow(10, x), 1e-3,
               "corner interpolated in log f at the first crossing");
    check(fails([] { corner_hz({1e5, 1e6}, {0.6, 0.5}); }), "a corner below the lowest tone fails");
    check(fails([] { corner_hz({1e5, 1e6}, {1, 0.9}); }), "no crossing fails");
    check(fails([] { corner_hz({1e6, 1e5}, {1, 0.5}); }), "unsorted frequencies fail");
    check(fails([] { corner_hz({1e5, 1e6}, {1}); }), "a missing magnitude fails");

    const double zoh = zoh_corner_hz(80e6);
    const double u = 3.14159265358979323846 * zoh / 80e6;
    check_near(std::sin(u) / u, 1 / std::sqrt(2.0), 1e-9, "zero-order hold at -3 dB");
    check_near(zoh, 35.44e6, 0.01e6, "zero-order hold's corner near 0.443 f_ref");

    check(edges_from({1, 2, 3, 4}, 2, 2) == std::vector<double>{2, 3}, "edges from a time");
    check(fails([] { edges_from({1, 2, 3}, 2, 3); }), "too few edges fails");
}

}  // namespace lanephase::model::test

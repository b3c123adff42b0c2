// The loop's cycle against answers worked out by hand.

#include <algorithm>

#include "check.hpp"
#include "experiments.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "stages.hpp"

namespace lanephase::model::test {

namespace {

Params uniform() { return read_params(cases + "/uniform.params"); }

int run_windows(Loop& loop, int n) {
    loop.run([&](const std::vector<Cycle>& c) { return static_cast<int>(c.size()) >= n; }, n + 64L);
    return n;
}

void free_ring() {
    // every stage 201.37 ps whatever the code; selgen's inj held low
    Params p = uniform();
    const double d = 201.37;
    p.period_ps[3] = {{0, 8 * d}, {508, 8 * d}};
    const StageDelays delays(p);
    LoopConfig c;
    c.f_start = 100;
    c.injection = false;
    Loop loop(p, delays, c);
    run_windows(loop, 40);
    const auto& ph = loop.phases();
    const auto& cycles = loop.cycles();
    check(std::none_of(cycles.begin(), cycles.end(), [](const Cycle& w) { return w.injected; }),
          "free ring: no window injects");
    // edges after the unpark train
    // from a ph0 edge after the unpark train, so every phase starts in the same cycle
    const auto ph0 = edges_from(ph[0], loop.unpark_time() + 2000, 200);
    const auto edges = [&](int q) {
        return edges_from(ph[static_cast<std::size_t>(q)], ph0[0], 199);
    };
    double worst = 0;
    for (std::size_t k = 1; k < ph0.size(); ++k)
        worst = std::max(worst, std::fabs(ph0[k] - ph0[k - 1] - 8 * d));
    check_near(worst, 0, 1e-6, "free ring: ph0's period is 8 D");
    double spread = 0;
    for (int q = 1; q < 8; ++q) {
        const auto a = edges(q - 1), b = edges(q);
        for (std::size_t k = 0; k < a.size(); ++k)
            spread = std::max(spread, std::fabs(b[k] - a[k] - d));
    }
    check_near(spread, 0, 1e-6, "free ring: ph0..ph7 follow each other by D");
    check(cycles.back().f == 100, "free ring: F holds without injections");
}

// Noiseless bang-bang, Ki = 1 LSB throughout (kisel 3), uniform steps t_f = 0.25 ps, so one
// LSB of F moves e by D = 16 t_f = 4 ps; the balance F* = 200.5 (8 T(F) = 11698 + 4 F).
// The logic takes window k at clk_div, s1's fifth rising edge (node 32) + tap + div8, and its
// codes reach the line 490 ps later, 34.5 stages after s1: traversals 36..63 and the next
// cycle's stage 0 run on the new code, 7 of each stage's 16 (alpha = 7/16). With G[k] the
// code window k-1 set:
//   u[k] = e[k] + z_det = D (G[k-1] - F*) + alpha D (G[k] - G[k-1]),  G[k+1] = G[k] +- 1.
// From G = F0 = 200 rising (u < 0): u = D(-0.5 + 7/16) = -0.0625 D, up to 202: u = D(0.5 + 7/16)
// = +0.9375 D, then D(1.5 - 7/16) = +1.0625 D, D(0.5 - 7/16) = +0.0625 D, D(-0.5 - 7/16) =
// -0.9375 D, D(-1.5 + 7/16) = -1.0625 D, and again -0.0625 D: a cycle of six windows with
// G = 201, 202, 201, 200, 199, 200. e swings 2 (1.0625 D) = 8.5 ps peak to peak, F 3 LSB.
void limit_cycle() {
    const Params p = uniform();
    const StageDelays d(p);
    Schedule s;
    s.kisel = 3;
    s.lock_count = 16;
    const LockRun r = lock(p, d, 190, s, {}, 160);
    std::vector<double> e;
    std::vector<int> f;
    for (int k = 100; k < 160; ++k) {
        e.push_back(r.cycles[k].e);
        f.push_back(r.cycles[k].f);
    }
    const auto [e_low, e_high] = std::minmax_element(e.begin(), e.end());
    const auto [f_low, f_high] = std::minmax_element(f.begin(), f.end());
    check_near(*e_high - *e_low, 2 * 1.0625 * 4, 1e-6, "limit cycle: e peak to peak 2.125 D");
    check_near(*e_high, 1.0625 * 4, 1e-6, "limit cycle: e peaks at +1.0625 D");
    check(*f_low == 199 && *f_high == 202, "limit cycle: F swings 199..202, 3 LSB");
    bool six = true;
    for (std::size_t k = 6; k < e.size(); ++k) six = six && std::fabs(e[k] - e[k - 6]) < 1e-6;
    check(six, "limit cycle: six windows a period");
    bool three = true;
    for (std::size_t k = 3; k < e.size(); ++k) three = three && std::fabs(e[k] - e[k - 3]) < 1e-6;
    check(!three, "limit cycle: not three windows (nor two, nor one)");
}

// Sign: a fast start (F below F*, e < 0, early) moves F up, a slow one down, to F* = 200.5;
// the balance moves by -dz / D when z_det moves by dz, and by +dd / D for d_inj.
void sign_and_balance() {
    const Params p = uniform();
    const StageDelays d(p);
    Schedule s;
    s.kisel = 3;
    s.lock_count = 16;
    const LockRun fast = lock(p, d, 184, s, {});
    const LockRun slow = lock(p, d, 217, s, {});
    check_near(fast.figures.e_first_ps, 4 * (184 - 200.5), 1e-6, "fast start: e = D (F - F*)");
    // the first two windows after the unpark are not integrated
    check(fast.cycles[0].early && fast.cycles[1].f == 184 && fast.cycles[2].f == 185 &&
              fast.cycles[6].f == 189,
          "fast start: early, F up one LSB a window from the third window");
    check(!slow.cycles[0].early && slow.cycles[1].f == 217 && slow.cycles[2].f == 216 &&
              slow.cycles[6].f == 212,
          "slow start: late, F down one LSB a window from the third window");
    check_near(fast.figures.f_balance, 200.5, 0.2, "fast start settles at F* 200.5");
    check_near(slow.figures.f_balance, 200.5, 0.2, "slow start settles at F* 200.5");
    check(fast.figures.locked && slow.figures.locked, "both lock");

    Params z = p;
    z.z_det_ps += 8;
    const LockRun moved_z = lock(z, d, 190, s, {});
    check_near(moved_z.figures.f_balance - fast.figures.f_balance, -2, 0.2,
               "z_det + 8 ps moves the balance by -2 LSB");
    check_near(moved_z.figures.e_mean_ps, -8, 0.5, "mean e sits at -z_det");
    Params inj = p;
    inj.d_inj_ps += 8;
    const LockRun moved_d = lock(inj, d, 190, s, {});
    check_near(moved_d.figures.f_balance - fast.figures.f_balance, 2, 0.2,
               "d_inj + 8 ps moves the balance by +2 LSB");
    check_near(moved_d.figures.pull_ps, 8, 0.5, "the pull is d_inj - z_det");
    check_near(fast.figures.pull_ps, 0, 0.5, "no pull when z_det = d_inj");
    check_near(predicted_balance(inj, d), 202.5, 1e-9, "predicted balance with d_inj 8");
}

// Step from the model's own lock (F* 200.5): F start = round(200.5 - 8.3) = 192, e[0] =
// 4 (192 - 200.5) = -34 ps and e[1], e[2] the same (the first two windows' decisions are not
// integrated); then e[k] = 4 (192 + k - 3 - 200.5) + 7/16 * 4 = 4k - 44.25 while F rises, so
// e[11] = -0.25 and e[12] = +3.75. The flagged mean is within 4.25/25 of 0 (24 windows of the
// six-window cycle and one more), so the first window past it is 12.
void step_response() {
    const Params p = uniform();
    const StageDelays d(p);
    Schedule s;
    s.kisel = 3;
    s.lock_count = 16;
    const StepRun r = step(p, d, -8.3, s, {});
    check_near(r.f_predicted, 200.5, 1e-9, "step: predicted balance");
    check_near(r.f_balance_model, 200.5, 0.2, "step: the model's own balance");
    check(r.f_start == 192, "step: F start = round(balance - 8.3)");
    check_near(r.step.e_first_rel_ps, -34, 0.2, "step: e at the first window less its mean");
    check(r.step.cross_cycles == 12, "step: e crosses its mean at window 12");

    // the first period after the unpark 9 ps long: e at the first window 9 ps later, the rest
    // of the response as before
    Params slow_start = p;
    slow_start.unpark_ps = 9;
    const StepRun late = step(slow_start, d, -8.3, s, {});
    check_near(late.step.e_first_rel_ps - r.step.e_first_rel_ps, 9, 0.2,
               "unpark_ps 9 moves e at the first window by +9 ps");
    check(late.step.cross_cycles == r.step.cross_cycles, "unpark_ps leaves the crossing alone");

    // eight cycles after each injection 4 ps short: the balance moves one LSB up
    Params short_after = p;
    short_after.after_injection_ps = -4;
    const LockRun moved = lock(short_after, d, 190, s, {});
    check_near(moved.figures.f_balance - 200.5, 1, 0.2,
               "after_injection_ps -4 moves the balance by +1 LSB");
}

}  // namespace

void test_loop() {
    free_ring();
    limit_cycle();
    sign_and_balance();
    step_response();
}

}  // namespace lanephase::model::test

// The loop's cycle against answers worked out by hand.

#include <algorithm>
#include <cmath>
#include <map>

#include "check.hpp"
#include "experiments.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "stages.hpp"

namespace lanephase::model::test {

namespace {

Params uniform() { return read_params(cases + "/uniform.params"); }

// mean F and e over windows [from, to) of a run, all of them before the lock flag
struct TrackMeans {
    double f = 0;
    double e = 0;
};
TrackMeans track_means(const std::vector<Cycle>& cycles, int from, int to) {
    if (static_cast<int>(cycles.size()) < to) throw lanephase::measure::Failure("track_means: too few windows");
    TrackMeans m;
    for (int k = from; k < to; ++k) {
        if (cycles[static_cast<std::size_t>(k)].locked)
            throw lanephase::measure::Failure("track_means: window " + std::to_string(k) + " is flagged");
        m.f += cycles[static_cast<std::size_t>(k)].f / double(to - from);
        m.e += cycles[static_cast<std::size_t>(k)].e / double(to - from);
    }
    return m;
}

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

// A lead longer than a stage: the free ring runs (its windows open at the edge before the
// own edge), while with injection on the run fails.
void lead_past_a_stage() {
    Params p = uniform();
    p.lead_ps = 300;  // the uniform stage is about 195 ps
    const StageDelays d(p);
    LoopConfig c;
    c.f_start = 100;
    c.injection = false;
    Loop free_ring(p, d, c);
    check(!fails([&] { run_windows(free_ring, 20); }), "lead 300 ps: the free ring runs");
    check(free_ring.cycles().size() >= 20, "lead 300 ps: the free ring gives its windows");
    c.injection = true;
    Loop injecting(p, d, c);
    check(fails([&] { run_windows(injecting, 20); }), "lead 300 ps: an injecting run fails");
}

// Noiseless bang-bang in TRACK, whose gain is 1 LSB a window until the lock flag (lock count
// 64 keeps the flag down to past window 70, so windows 16 to 69 are all TRACK's); uniform
// steps t_f = 0.25 ps, so one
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
// the loop's windows from F start, noiseless, lock count 64
std::vector<Cycle> track_run(const Params& p, const StageDelays& d, int f_start, int windows) {
    LoopConfig c;
    c.f_start = f_start;
    c.lock_count = 64;
    Loop loop(p, d, c);
    run_windows(loop, windows);
    return loop.cycles();
}

void limit_cycle() {
    const Params p = uniform();
    const StageDelays d(p);
    const auto cycles = track_run(p, d, 190, 70);
    std::vector<double> e;
    std::vector<int> f;
    for (int k = 20; k < 68; ++k) {
        check(!cycles[static_cast<std::size_t>(k)].locked, "limit cycle: no flag before window 68");
        e.push_back(cycles[static_cast<std::size_t>(k)].e);
        f.push_back(cycles[static_cast<std::size_t>(k)].f);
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
// the balance moves by -dz / D when z_det moves by dz, and by +dd / D for d_inj. Means over
// windows 34 to 69, six periods of the six-window cycle, all in TRACK.
void sign_and_balance() {
    const Params p = uniform();
    const StageDelays d(p);
    const auto fast = track_run(p, d, 184, 76);
    const auto slow = track_run(p, d, 217, 76);
    check_near(fast[0].e, 4 * (184 - 200.5), 1e-6, "fast start: e = D (F - F*)");
    // the first two windows after the unpark are not integrated
    check(fast[0].early && fast[1].f == 184 && fast[2].f == 185 && fast[6].f == 189,
          "fast start: early, F up one LSB a window from the third window");
    check(!slow[0].early && slow[1].f == 217 && slow[2].f == 216 && slow[6].f == 212,
          "slow start: late, F down one LSB a window from the third window");
    const TrackMeans fast_m = track_means(fast, 34, 70), slow_m = track_means(slow, 34, 70);
    check_near(fast_m.f, 200.5, 1e-9, "fast start settles at F* 200.5");
    check_near(slow_m.f, 200.5, 1e-9, "slow start settles at F* 200.5");
    check_near(fast_m.e, 0, 1e-6, "mean e 0 with z_det = d_inj = 0");

    Params z = p;
    z.z_det_ps += 8;
    const TrackMeans moved_z = track_means(track_run(z, d, 190, 76), 34, 70);
    check_near(moved_z.f - fast_m.f, -2, 1e-9, "z_det + 8 ps moves the balance by -2 LSB");
    check_near(moved_z.e, -8, 1e-6, "mean e sits at -z_det");
    Params inj = p;
    inj.d_inj_ps += 8;
    const TrackMeans moved_d = track_means(track_run(inj, d, 190, 76), 34, 70);
    check_near(moved_d.f - fast_m.f, 2, 1e-9, "d_inj + 8 ps moves the balance by +2 LSB");
    check_near(predicted_balance(inj, d), 202.5, 1e-9, "predicted balance with d_inj 8");

    // the flagged figures of a full lock run (kisel 2, Ki 1/4 in LOCKED): locked at the balance
    Schedule s;
    s.lock_count = 16;
    const LockRun locked = lock(p, d, 190, s, {});
    check(locked.figures.locked, "lock run: locked");
    check_near(locked.figures.f_balance, 200.5, 1.0, "lock run: flagged F within 1 LSB of F*");
    check_near(locked.figures.pull_ps, 0, 2.0, "lock run: no pull when z_det = d_inj");
    const LockRun locked_d = lock(inj, d, 190, s, {});
    check_near(locked_d.figures.pull_ps, 8, 2.0, "lock run: the pull is d_inj - z_det");
}

// Step from the model's own balance F* 200.5: F start = round(200.5 - 8.3) = 192, e[0] =
// 4 (192 - 200.5) = -34 ps and e[1], e[2] the same (the first two windows' decisions are not
// integrated); then e[k] = 4 (192 + k - 3 - 200.5) + 7/16 * 4 = 4k - 44.25 while F rises, so
// e[11] = -0.25 and e[12] = +3.75: TRACK's first crossing of the balance is window 12.
void step_response() {
    const Params p = uniform();
    const StageDelays d(p);
    const auto start = track_run(p, d, 192, 20);
    check_near(start[0].e, -34, 1e-6, "step: e at the first window");
    check_near(start[11].e, -0.25, 1e-6, "step: e at window 11");
    check_near(start[12].e, 3.75, 1e-6, "step: e at window 12");

    Schedule s;
    s.lock_count = 16;
    const StepRun r = step(p, d, -8.3, s, {});
    check_near(r.f_predicted, 200.5, 1e-9, "step: predicted balance");
    check(r.f_start == 192, "step: F start = round(balance - 8.3)");
    check_near(r.step.e_first_rel_ps, -34, 2, "step: e at the first window less its mean");
    check(r.step.cross_cycles >= 11 && r.step.cross_cycles <= 13,
          "step: e crosses its flagged mean at window 11 to 13");

    // the first period after the unpark 9 ps long: e at the first window 9 ps later, the rest
    // of the response as before
    Params slow_start = p;
    slow_start.unpark_ps = 9;
    const auto late = track_run(slow_start, d, 192, 20);
    check_near(late[0].e - start[0].e, 9, 1e-6, "unpark_ps 9 moves e at the first window by +9 ps");
    check_near(late[12].e, start[12].e, 1e-6, "unpark_ps leaves window 12 alone");

    // eight cycles after each injection 4 ps short: the balance moves one LSB up
    Params short_after = p;
    short_after.after_injection_ps = -4;
    const TrackMeans moved = track_means(track_run(short_after, d, 190, 76), 34, 70);
    check_near(moved.f - 200.5, 1, 1e-9, "after_injection_ps -4 moves the balance by +1 LSB");
}


// --- reference schedule ------------------------------------------------------------------

using Level = ReferenceEvent::Level;

// the schedule's first n edges; -1 marks its end
std::vector<double> scheduled(std::vector<ReferenceEvent> events, int n = 6) {
    ReferenceSchedule schedule(1000, std::move(events));
    std::vector<double> edges;
    for (int i = 0; i < n; ++i) {
        const double t = schedule.next();
        edges.push_back(t == ReferenceSchedule::none ? -1 : t);
        if (t == ReferenceSchedule::none) break;
    }
    return edges;
}

void reference_schedule() {
    using E = ReferenceEvent;
    const auto is = [](const std::vector<double>& got, const std::vector<double>& want,
                       const std::string& what) {
        const bool ok = got == want;
        if (!ok) {
            std::cout << "  got";
            for (const double t : got) std::cout << ' ' << t;
            std::cout << '\n';
        }
        check(ok, "reference schedule: " + what);
    };
    is(scheduled({}, 4), {1000, 2000, 3000, 4000}, "k T_ref");
    is(scheduled({E::gap(2, 3)}, 4), {1000, 4000, 5000, 6000}, "gap 2..3");
    is(scheduled({E::stop(3300, Level::low)}), {1000, 2000, 3000, -1}, "stop low");
    is(scheduled({E::stop(3000, Level::low)}), {1000, 2000, -1}, "a stop at an edge's time");
    is(scheduled({E::stop(3700, Level::high)}), {1000, 2000, 3000, 3700, -1},
       "stop high in a low half: one more edge");
    is(scheduled({E::stop(3200, Level::high)}), {1000, 2000, 3000, -1},
       "stop high in a high half: none");
    is(scheduled({E::stop(400, Level::high)}), {400, -1}, "stop high before any edge");
    is(scheduled({E::stop(3200, Level::truncated, 0.2)}), {1000, 2000, 3000, -1},
       "truncated: the cut pulse's edge stays");
    is(scheduled({E::stop(3300, Level::low), E::resume(6250)}),
       {1000, 2000, 3000, 6250, 7250, 8250}, "resume at its own phase");
    is(scheduled({E::phase_step(2500, 100)}, 4), {1000, 2000, 3100, 4100}, "step +100");
    is(scheduled({E::phase_step(2500, -300)}, 4), {1000, 2000, 2700, 3700}, "step -300");
    is(scheduled({E::phase_step(2000, 100)}, 3), {1000, 2000, 3100},
       "an edge at the step's time stays");
    is(scheduled({E::phase_step(2500, 50), E::phase_step(1500, 50)}, 3), {1000, 2050, 3100},
       "steps add up, taken in time order");
    is(scheduled({E::phase_step(1500, 50), E::stop(3500, Level::low), E::resume(5000)}, 5),
       {1000, 2050, 3050, 5000, 6000}, "a resume spends the steps");
    is(scheduled({E::stop(3700, Level::high), E::resume(5000), E::gap(4, 4)}, 5),
       {1000, 2000, 3000, 5000, 6000}, "the stop's edge is k 4");
    is(scheduled({E::stop(3700, Level::high), E::resume(5000), E::gap(5, 5)}, 5),
       {1000, 2000, 3000, 3700, 6000}, "the resumed edges count on from it");

    const auto garbled = [](std::vector<ReferenceEvent> events, const std::string& what) {
        check(fails([&] { scheduled(events, 12); }), "reference schedule fails: " + what);
    };
    garbled({E::gap(3, 2)}, "gap 3..2");
    garbled({E::gap(0, 2)}, "gap from edge 0");
    garbled({E::resume(5000)}, "a resume while running");
    garbled({E::stop(3000, Level::low), E::stop(4000, Level::high)}, "two stops");
    garbled({E::stop(3300, Level::low), E::resume(3300)}, "a stop and a resume at one time");
    garbled({E::stop(3200, Level::truncated, 0.6)}, "a cut past the half period");
    garbled({E::stop(3200, Level::truncated, 0)}, "a cut at phase 0");
    garbled({E::stop(3200, Level::low, 0.2)}, "a phase on a low stop");
    garbled({E::stop(std::nan(""), Level::low)}, "a stop at NaN");
    garbled({E::stop(-1, Level::low)}, "a stop before time 0");
    garbled({E::phase_step(1000, INFINITY)}, "an infinite step");
    garbled({E::stop(3300, Level::low), E::phase_step(4000, 10), E::resume(5000)},
            "a step while stopped");
    garbled({E::phase_step(2500, -600)}, "edges 400 ps apart");
    garbled({E::stop(3700, Level::high), E::resume(3900)}, "a resume 200 ps after the last edge");
    garbled({E::stop(500, Level::truncated, 0.2)}, "a cut with no pulse before it");
    check(fails([] {
              const Params p = uniform();
              const StageDelays d(p);
              LoopConfig c;
              c.reference = {E::gap(3, 2)};
              Loop loop(p, d, c);
          }),
          "a loop with a garbled reference fails");
}

// the codes at the line at t: the last clk_div edge's, logic_ps after it
const Logic::Outputs& codes_at(const std::vector<Tick>& ticks, double logic_ps, double t) {
    auto after = std::upper_bound(ticks.begin(), ticks.end(), t,
                                  [&](double x, const Tick& k) { return x < k.t + logic_ps; });
    if (after == ticks.begin()) throw std::runtime_error("no codes before " + std::to_string(t));
    return (after - 1)->out;
}

double first_at_or_after(const std::vector<double>& edges, double t) {
    const auto found = std::lower_bound(edges.begin(), edges.end(), t);
    return found == edges.end() ? NAN : *found;
}

// Uniform, locked from F 200, the reference stopped low at 5 us, which takes edge 400. The
// logic's monitor reads the Gray count through two flops and calls it stopped after four
// unchanged counts; the state is a flop more: ref_lost shows at the eighth clk_div edge after
// the last reference edge, and never while the reference runs.
void reference_in_loop() {
    const Params p = uniform();
    const StageDelays d(p);
    LoopConfig c;
    c.f_start = 200;
    c.lock_count = 16;
    c.reference = {ReferenceEvent::stop(5e6, Level::low)};
    Loop loop(p, d, c);
    loop.run_until(5.5e6);
    const auto& edges = loop.reference_edges();
    bool grid = edges.size() == 399;
    for (std::size_t k = 0; grid && k < edges.size(); ++k) grid = edges[k] == (k + 1) * 12500.0;
    check(grid, "loop: reference edges at k T_ref up to the stop");
    int after = 0;
    bool lost_at_eighth = false, lost_before = false;
    for (const auto& tick : loop.ticks()) {
        if (tick.t > edges.back()) ++after;
        if (tick.out.ref_lost) {
            lost_at_eighth = after == 8;
            lost_before = after < 8;
            break;
        }
    }
    check(lost_at_eighth && !lost_before,
          "loop: ref_lost at the eighth clk_div edge after the last reference edge");

    LoopConfig running = c;
    running.reference.clear();
    Loop steady(p, d, running);
    steady.run_until(5.5e6);
    check(std::none_of(steady.ticks().begin(), steady.ticks().end(),
                       [](const Tick& t) { return t.out.ref_lost; }) &&
              steady.ticks().back().out.state == Logic::locked_state,
          "loop: the running reference stays found (ref_clk counts), locked");
}

// --- park again ---------------------------------------------------------------------------

// Uniform, locked from F 200; the reference stops low at 5 us and returns at 6 us + 0.3 ps.
// The logic holds and asks for the park; the next window opening (div8 state 7) takes it, the
// own edge it waited for ends the ring, and the line is still, no clk_div, until the return.
// Then each edge passes one train: ph0 at t + D_0 + phase, ph4 t_ref/2 later; div8 goes on
// from 7, so clk_div rises at the fifth train's t1 + div8_ps and every 8 T_ref after; the
// unpark comes at the first edge after the logic's park = 0 has reached the line.
void hold_and_return() {
    const Params p = uniform();
    const StageDelays d(p);
    const double t_ref = p.t_ref_ps;
    const double t_return = 6e6 + 0.3;
    LoopConfig c;
    c.f_start = 200;
    c.lock_count = 16;
    c.reference = {ReferenceEvent::stop(5e6, Level::low), ReferenceEvent::resume(t_return)};
    Loop loop(p, d, c);
    loop.run_until(7e6);
    const auto& ticks = loop.ticks();
    const auto ask = std::find_if(ticks.begin(), ticks.end(), [](const Tick& t) {
        return t.out.park && !t.parked && t.t > 1e6;
    });
    check(ask != ticks.end() && ask->out.state == Logic::hold && ask->out.ref_lost,
          "hold: the logic asks for the park on the lost reference");
    if (ask == ticks.end()) return;
    const auto& cycles = loop.cycles();
    const auto taking = std::find_if(cycles.begin(), cycles.end(), [&](const Cycle& w) {
        return w.t_own - p.lead_ps >= ask->t + p.logic_ps;
    });
    check(taking != cycles.end() && taking->parks && !taking->injected &&
              loop.parks().size() == 1 && loop.parks()[0] == taking->t_own - p.lead_ps,
          "hold: parked at the next window's opening");
    if (taking == cycles.end()) return;
    int still = 0;
    for (const auto& edges : loop.phases())
        for (const double t : edges) still += t > taking->t_own + p.phase_ps && t < t_return;
    check(still == 0 && first_at_or_after(loop.phases()[7], taking->t_own) ==
                            taking->t_own + p.phase_ps,
          "hold: the own edge ends the ring, no edge until the return");
    check(std::none_of(ticks.begin(), ticks.end(),
                       [&](const Tick& t) { return t.t > loop.parks()[0] && t.t < t_return; }),
          "hold: no clk_div while the reference is away");

    const auto& codes = codes_at(ticks, p.logic_ps, t_return);
    const double d0 = d.delay(codes.band, 0, codes.stage_code[0]);
    double worst = 0;
    for (int j = 0; j < 4; ++j) {
        const double edge = t_return + j * t_ref;
        worst = std::max(worst, std::fabs(first_at_or_after(loop.phases()[0], edge) -
                                          (edge + d0 + p.phase_ps)));
        worst = std::max(worst, std::fabs(first_at_or_after(loop.phases()[4], edge) -
                                          (edge + t_ref / 2 + d0 + p.phase_ps)));
    }
    check_near(worst, 0, 1e-6, "hold: each returned edge passes one parked train");
    const auto back = std::find_if(ticks.begin(), ticks.end(),
                                   [&](const Tick& t) { return t.t > t_return; });
    check(back != ticks.end() && back->parked &&
              near(back->t, t_return + 4 * t_ref + d0 + p.tap_ps + p.div8_ps, 1e-6),
          "hold: clk_div again at the fifth train");
    if (back == ticks.end()) return;
    const auto up = std::find_if(back, ticks.end(), [](const Tick& t) { return !t.out.park; });
    bool eighth = true;
    for (auto t = back + 1; t <= up && t != ticks.end(); ++t)
        eighth = eighth && t->parked && near(t->t - (t - 1)->t, 8 * t_ref, 1e-6);
    check(up != ticks.end() && eighth, "hold: parked, clk_div every 8 T_ref");
    if (up == ticks.end()) return;
    const double unpark_edge =
        first_at_or_after(loop.reference_edges(), up->t + p.logic_ps);
    check(loop.unparks().size() == 2 && loop.unparks()[1] == unpark_edge &&
              up->out.state == Logic::track && up->out.inj,
          "hold: unparked into TRACK at the first edge after park = 0 reaches the line");
    check(ticks.back().out.ref_lost && ticks.back().out.lock_lost && !ticks.back().parked,
          "hold: ref_lost and lock_lost stay set");
}

// Uniform with start_preset 0: the search runs the ring free (inj = 0) at F_MID 254 in bands
// with no points (the loop band's delays: 2 (198.53125 + 198.78125) ps a half period), so
// clk_div, f_ring/8, rises every 16 x 794.625 = 12714 ps and no window injects. Its end asks
// for a park while the ring runs free; a window opening takes it. A second run moves one
// reference edge 50 ps into that last window: it passes as the first parked train.
void search_and_park() {
    const Params p = uniform();
    const StageDelays d(p);
    LoopConfig c;
    c.f_start = 200;
    c.lock_count = 16;
    c.start_preset = false;
    const auto to_track = [](Loop& loop) {
        loop.run_ticks(
            [](const Tick& t) { return t.out.state == Logic::track && !t.parked; }, 40000);
    };
    Loop first(p, d, c);
    to_track(first);
    const auto& ticks = first.ticks();
    int pairs = 0;
    double worst = 0;
    for (std::size_t i = 1; i < ticks.size(); ++i)
        if (!ticks[i].parked && !ticks[i - 1].parked && ticks[i].out.state == Logic::acq_coarse &&
            ticks[i - 1].out.state == Logic::acq_coarse) {
            ++pairs;
            worst = std::max(worst, std::fabs(ticks[i].t - ticks[i - 1].t - 12714));
        }
    check_near(8 * d.period(8, 254), 12714, 1e-9, "search: 8 free periods at F 254");
    check(pairs > 2048 && worst < 1e-6, "search: free ring, clk_div every 12714 ps");
    check(first.parks().size() == 1, "search: one park, while the ring ran free");
    if (first.parks().size() != 1) return;
    const double t_open = first.parks()[0];
    const auto& cycles = first.cycles();
    check(std::none_of(cycles.begin(), cycles.end(),
                       [&](const Cycle& w) { return w.injected && w.t_own < t_open; }),
          "search: no window injects while the ring runs free");
    const auto train_at = [&](const Loop& loop, double edge) {
        const auto& codes = codes_at(loop.ticks(), p.logic_ps, edge);
        return edge + d.delay(codes.band, 0, codes.stage_code[0]) + p.phase_ps;
    };
    const double next_edge = first_at_or_after(first.reference_edges(), t_open);
    check(near(first_at_or_after(first.phases()[0], t_open), train_at(first, next_edge), 1e-6),
          "search: the own edge ends the ring; the next edge is a train");

    const double t_ref = p.t_ref_ps;
    const double target = t_open + 50;
    const double n = std::ceil(target / t_ref) * t_ref;
    LoopConfig moved = c;
    if (target - (n - t_ref) >= t_ref / 2)
        moved.reference = {ReferenceEvent::phase_step(n - t_ref + 1, target - n)};
    else
        moved.reference = {ReferenceEvent::phase_step(n - t_ref - 1, target - (n - t_ref))};
    Loop second(p, d, moved);
    to_track(second);
    check(second.parks().size() == 1 && second.parks()[0] == t_open,
          "search: the moved edge leaves the park's window where it was");
    check(near(first_at_or_after(second.phases()[0], t_open), train_at(second, target), 1e-6) &&
              near(first_at_or_after(second.phases()[4], t_open),
                   train_at(second, target) + t_ref / 2, 1e-6),
          "search: an edge inside the parking window is the first parked train");
}

// --- drift --------------------------------------------------------------------------------

// CI's tt figures: supply -1221.8 ps/V, temperature 0.7836 ps/K, band 10 measured over F
// 0..508, so T_mid = T(10, 254). The search's free ring runs at band 8, F 254: each ph0 period
// is T(8, 254) (1 + (-1221.8 dV + 0.7836 dT) / T_mid).
void drift() {
    Piecewise ramp{{{0, 0}, {1000, 1}, {3000, -1}}};
    check(ramp.at(-5) == 0 && ramp.at(500) == 0.5 && ramp.at(2000) == 0 &&
              ramp.at(2500) == -0.5 && ramp.at(5000) == -1 && Piecewise{}.at(7) == 0,
          "piecewise linear: held outside, linear between");
    check(fails([] { Piecewise{{{0, 0}, {0, 1}}}.check("x"); }), "piecewise: times must rise");
    check(fails([] { Piecewise{{{0, 0}, {1, NAN}}}.check("x"); }), "piecewise: values finite");

    const Params p = read_params(cases + "/ci_tt.params");
    const StageDelays d(p);
    LoopConfig c;
    c.start_preset = false;
    const auto periods = [&](const Drift& drift, double from, int n) {
        LoopConfig drifting = c;
        drifting.drift = drift;
        Loop loop(p, d, drifting);
        loop.run_until(from + (n + 2) * 2000.0);
        const auto edges = edges_from(loop.phases()[0], from, static_cast<std::size_t>(n) + 1);
        std::vector<double> t;
        for (std::size_t k = 1; k < edges.size(); ++k) t.push_back(edges[k] - edges[k - 1]);
        return t;
    };
    const double t8 = d.period(8, 254);
    const double t_mid = d.period(10, 254);
    const auto all_near = [](const std::vector<double>& t, double want) {
        return !t.empty() &&
               std::all_of(t.begin(), t.end(), [&](double x) { return near(x, want, 1e-6); });
    };
    check(all_near(periods({}, 1e6, 50), t8), "drift: none, the free period T(8, 254)");
    Drift held;
    held.supply_v.points = {{0, 0.05}};
    held.temp_k.points = {{0, 30}};
    check(all_near(periods(held, 1e6, 50), t8 * (1 + (-1221.8 * 0.05 + 0.7836 * 30) / t_mid)),
          "drift: 50 mV and 30 K");
    Drift down;
    down.supply_v.points = {{1e6, 0}, {1.1e6, 0.1}};
    const auto ramped = periods(down, 0.95e6, 200);  // 0.95 to 1.21 us
    std::vector<double> before(ramped.begin(), ramped.begin() + 20);
    std::vector<double> after(ramped.end() - 40, ramped.end());
    bool falling = true;
    for (std::size_t k = 1; k < ramped.size(); ++k)
        falling = falling && ramped[k] <= ramped[k - 1] + 1e-9;
    check(all_near(before, t8) && all_near(after, t8 * (1 - 122.18 / t_mid)) && falling,
          "drift: a supply ramp of 0.1 V, the period falling from T to T (1 - 122.18 / T_mid)");

    Params missing = p;
    missing.temp_ps_per_k.reset();
    check(fails([&] {
              LoopConfig drifting = c;
              drifting.drift = held;
              Loop loop(missing, d, drifting);
          }),
          "drift: fails without temp_ps_per_k");
    check(fails([&] {
              LoopConfig drifting = c;
              drifting.drift.supply_v.points = {{2, 0}, {1, 0.1}};
              Loop loop(p, d, drifting);
          }),
          "drift: fails on falling times");
}

// --- band hop ------------------------------------------------------------------------------

// Band 3 at 8 T(F) = 10618 + 4 F (balance F 470.5, in the outer eighth), band 4 at T(F) =
// 1455.25 + 0.5 F: locked, the logic tries band 4 on output cycle 0 (mask 0x01), then 0 and 4
// (0x11), then 0, 2, 4, 6 (0x55). Every traversal of every ring cycle an injection started is
// checked against D_i of the codes at the line when it was entered: node n on the hop codes
// when bit n / 8 of the mask is set, on the main codes else.
void band_hop() {
    Params p = uniform();
    p.period_ps[3] = {{0, 1327.25}, {508, 1581.25}};
    p.period_ps[4] = {{0, 1455.25}, {508, 1709.25}};
    const StageDelays d(p);
    LoopConfig c;
    c.f_start = 470;
    c.lock_count = 16;
    Loop loop(p, d, c);
    const double end = 1.3e6;
    loop.run_until(end);
    struct Node {
        double t;
        int phase;
    };
    std::vector<Node> nodes;
    for (int j = 0; j < 8; ++j)
        for (const double t : loop.phases()[static_cast<std::size_t>(j)])
            nodes.push_back({t - p.phase_ps, j});
    std::sort(nodes.begin(), nodes.end(), [](const Node& a, const Node& b) { return a.t < b.t; });
    const auto delay = [&](double t, int n) {
        const auto& codes = codes_at(loop.ticks(), p.logic_ps, t);
        const bool hop = (codes.hop_mask >> (n / 8)) & 1;
        const int stage = n % 4;
        const double main = d.delay(codes.band, stage, codes.stage_code[stage]);
        const double other = d.delay(codes.band_hop, stage, codes.stage_code_hop[stage]);
        return std::array<double, 3>{hop ? other : main, hop ? 1.0 : 0.0, std::fabs(other - main)};
    };
    std::array<int, 8> on_hop{};
    int checked = 0, wrong = 0, distinct = 0;
    for (const auto& w : loop.cycles()) {
        if (!w.injected || w.t_ref > end - 2 * p.t_ref_ps) continue;
        // node 0: the first ph0 after the reference edge (the old cycle's own edge, ph7, may
        // still come after it)
        const auto start = std::find_if(nodes.begin(), nodes.end(), [&](const Node& x) {
            return x.t > w.t_ref && x.phase == 0;
        });
        if (nodes.end() - start < 64) continue;
        for (int n = 0; n < 64; ++n) {
            const Node& node = start[n];
            const double entered = n == 0 ? w.t_ref : start[n - 1].t;
            const auto [want, hop, apart] = delay(entered, n);
            const double took = node.t - entered + (n == 0 ? p.d_inj_ps : 0);
            wrong += node.phase != n % 8 || !near(took, want, 1e-6);
            if (hop != 0) {
                ++on_hop[static_cast<std::size_t>(n / 8)];
                distinct += apart > 1;
            }
        }
        ++checked;
    }
    check(checked > 50 && wrong == 0,
          "band hop: every traversal on the codes its cycle's mask picks");
    check(on_hop[0] > 0 && on_hop[4] > 0 && on_hop[2] > 0 && on_hop[6] > 0 && on_hop[1] == 0 &&
              on_hop[3] == 0 && on_hop[5] == 0 && on_hop[7] == 0 && distinct > 0,
          "band hop: cycles 0, then 0 and 4, then 0, 2, 4, 6 on band 4's codes");
}

// --- pulses --------------------------------------------------------------------------------

void pulse_list() {
    const std::vector<Pulse> list = {{0, 1, true, 5}, {10, 2, false, 3}, {20, 3, true, 4}};
    std::vector<Pulse> reversed(list.rbegin(), list.rend());
    check(shortest_pulse(list, 0, 30).t == 10 && shortest_pulse(reversed, 0, 30).t == 10,
          "shortest pulse: the 3 of 5, 3, 4 in either order");
    check(shortest_pulse(list, 15, 30).width == 4 && shortest_pulse(list, 0, 10).width == 5,
          "shortest pulse: from its start, to before its end");
    check(fails([&] { shortest_pulse(list, 30, 40); }), "shortest pulse: none fails");
}

// every pulse of a free ring is 4 D; parked, every one t_ref/2
void pulses_free() {
    Params p = uniform();
    const double dd = 201.37;
    p.period_ps[3] = {{0, 8 * dd}, {508, 8 * dd}};
    const StageDelays delays(p);
    LoopConfig c;
    c.f_start = 100;
    c.injection = false;
    c.record_pulses = true;
    Loop loop(p, delays, c);
    run_windows(loop, 30);
    const double from = loop.unpark_time() + 2000, to = loop.cycles().back().t_own;
    int count = 0;
    double worst = 0;
    for (const auto& pulse : loop.pulses())
        if (pulse.t >= from && pulse.t < to) {
            ++count;
            worst = std::max(worst, std::fabs(pulse.width - 4 * dd));
        }
    check(worst < 1e-6 && std::abs(count - 16 * (to - from) / (8 * dd)) <= 16,
          "pulses: free ring, every one 4 D, 16 an output period");
    const double t_ref = p.t_ref_ps;
    count = 0;
    worst = 0;
    for (const auto& pulse : loop.pulses())
        if (pulse.t >= 2 * t_ref && pulse.t < loop.unpark_time() - t_ref) {
            ++count;
            worst = std::max(worst, std::fabs(pulse.width - t_ref / 2));
        }
    check(worst < 1e-6 && count >= 16 * 20, "pulses: parked trains, every one t_ref/2");
}

// 64 D = t_ref exactly, so every injection meets its own edge (e = 0) and every pulse is 4 D.
// A phase step of -30 ps makes one injection early by e = 30: the pulses it ends, ph0..ph3 low
// and ph4..ph7 high, read 4 D - 30; +30 makes them 4 D + 30 and leaves the shortest at 4 D.
void pulses_injection() {
    Params p = uniform();
    const double dd = 12500.0 / 64;
    p.period_ps[3] = {{0, 8 * dd}, {508, 8 * dd}};
    const StageDelays delays(p);
    const double t_ref = p.t_ref_ps;
    for (const double step : {-30.0, 30.0}) {
        LoopConfig c;
        c.f_start = 200;
        c.record_pulses = true;
        c.reference = {ReferenceEvent::phase_step(50.25 * t_ref, step)};
        Loop loop(p, delays, c);
        loop.run_until(62 * t_ref);
        const std::string name =
            std::string("pulses: injection ") + (step < 0 ? "early" : "late") + " by 30 ps";
        const auto& cycles = loop.cycles();
        const auto w = std::find_if(cycles.begin(), cycles.end(), [&](const Cycle& x) {
            return near(x.t_ref, 51 * t_ref + step, 1e-9);
        });
        check(w != cycles.end() && w->injected && near(w->e, -step, 1e-9), name + ": e");
        int changed = 0, plain = 0, other = 0;
        bool pairs = true;
        for (const auto& pulse : loop.pulses()) {
            if (pulse.t < 40 * t_ref || pulse.t >= 60 * t_ref) continue;
            if (near(pulse.width, 4 * dd + step, 1e-6)) {
                ++changed;
                pairs = pairs && pulse.high == (pulse.phase >= 4);
            } else if (near(pulse.width, 4 * dd, 1e-6)) {
                ++plain;
            } else {
                ++other;
            }
        }
        check(changed == 8 && pairs && other == 0 && plain > 16 * 8 * 15,
              name + ": eight pulses 4 D + step, ph0..3 low and ph4..7 high, the rest 4 D");
        const Pulse& shortest = shortest_pulse(loop.pulses(), 40 * t_ref, 60 * t_ref);
        check_near(shortest.width / (t_ref / 8), (4 * dd + std::min(step, 0.0)) / (t_ref / 8), 1e-9,
                   name + ": the shortest as a share of t_ref/8");
    }
}

// --- host port -----------------------------------------------------------------------------

// Uniform, locked from F 200. A write of the loop register (kisel 1, lock count 20), a read of
// it queued behind, and a read of status: LOCKED (4), locked, calibrated, band 3 = 1684. Each
// access takes the request through two flops, so host_ack answers at the third clk_div edge.
void host_port() {
    const Params p = uniform();
    const StageDelays d(p);
    LoopConfig c;
    c.f_start = 200;
    c.lock_count = 16;
    c.host = {{1e6, true, 2, (20 << 2) | 1}, {1e6, false, 2, 0}, {2e6, false, 3, 0}};
    Loop loop(p, d, c);
    loop.run_until(2.2e6);
    const auto& host = loop.host();
    const auto third = [&](double t) -> double {
        int n = 0;
        for (const auto& tick : loop.ticks())
            if (tick.t > t && ++n == 3) return tick.t;
        return NAN;
    };
    check(host.size() == 3 && host[0].t_issued == 1e6 && host[0].t_done == third(1e6),
          "host: a write done at the third clk_div edge");
    if (host.size() != 3) return;
    check(host[1].t_issued == host[0].t_done && host[1].t_done == third(host[0].t_done) &&
              host[1].rdata == 81,
          "host: the queued read follows and reads 81 back");
    check(host[2].t_done > 0 && host[2].rdata == 1684, "host: status reads 1684 when locked");
    check(loop.ticks().back().t > 2.1e6, "host: the loop runs on");

    check(fails([] {
              Logic logic({3, 200, 2, 16, true});
              logic.host_request(true, 2, 5);
              logic.host_request(true, 2, 6);
          }),
          "host: a second request before the ack fails");
}


// --- reset in mid run ------------------------------------------------------------------------

// Uniform, locked from F 200; rst_n low at 3 us + 0.37 T_ref for two reference periods. The
// logic's pins park at once; the line takes the park at the first window opening after they
// reach it (logic_ps), and after the release the logic loads its presets and tracks again.
void reset_mid_run() {
    const Params p = uniform();
    const StageDelays d(p);
    LoopConfig c;
    c.f_start = 200;
    c.lock_count = 16;
    const double t_assert = 3e6 + 0.37 * p.t_ref_ps;
    c.resets = {{t_assert, true}, {t_assert + 2 * p.t_ref_ps, false}};
    Loop loop(p, d, c);
    loop.run_until(t_assert - 1);
    check(loop.logic_outputs().locked && !loop.logic_outputs().park, "reset: locked before");
    loop.run_until(t_assert + 1);
    const Logic::Outputs now = loop.logic_outputs();
    check(now.park && !now.inj && !now.locked && now.state == Logic::park_state,
          "reset: the logic's pins park at once");
    loop.run_until(5e6);
    const auto& cycles = loop.cycles();
    const auto taking = std::find_if(cycles.begin(), cycles.end(), [&](const Cycle& w) {
        return w.t_own - p.lead_ps >= t_assert + p.logic_ps;
    });
    check(taking != cycles.end() && taking->parks && loop.parks().size() == 1 &&
              loop.parks()[0] == taking->t_own - p.lead_ps,
          "reset: the line parks at the next window opening");
    check(loop.unparks().size() == 2 && loop.ticks().back().out.state == Logic::locked_state,
          "reset: unparked again, and locked");
    check(fails([&] {
              LoopConfig bad = c;
              bad.resets = {{NAN, true}};
              Loop broken(p, d, bad);
          }),
          "reset: a time that is not a number fails");
}

}  // namespace

void test_loop() {
    free_ring();
    lead_past_a_stage();
    limit_cycle();
    sign_and_balance();
    step_response();
    reference_schedule();
    reference_in_loop();
    hold_and_return();
    search_and_park();
    drift();
    band_hop();
    pulse_list();
    pulses_free();
    pulses_injection();
    host_port();
    reset_mid_run();
}

}  // namespace lanephase::model::test

#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "experiments.hpp"
#include "loop.hpp"
#include "table.hpp"

namespace lanephase::model {

using lanephase::measure::Failure;

namespace {

constexpr double us = 1e6;                // ps
constexpr double settled_by = 3 * us;     // a start from the balance has locked by then
constexpr int locked_kisel = 1;           // the locked Ki register of the loop benches: 1/8
constexpr double relock_bound_us = 100;   // a case that takes longer has not relocked

using Check = std::function<void(bool, const std::string&)>;

std::string text(double v, int digits = 2) {
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, v);
    return buffer;
}

// a run's configuration: noise on, every pulse recorded, the loop benches' locked Ki
LoopConfig base(int f_start, std::uint64_t seed) {
    LoopConfig c;
    c.f_start = std::clamp(f_start, 0, f_max);
    c.kisel = locked_kisel;
    c.lock_count = 64;
    c.seed = seed;
    c.noise = NoiseSwitches::all();
    c.record_pulses = true;
    return c;
}

int balance_code(const Params& params, const StageDelays& delays) {
    return static_cast<int>(std::lround(predicted_balance(params, delays)));
}

// the reference period that puts the loop band's balance at F
double reference_for(const Params& params, const StageDelays& delays, int f) {
    return 8 * delays.period(params.band, f) - params.d_inj_ps + params.z_det_ps;
}

// period change of the loop band per F LSB around F
double slope_per_lsb(const Params& params, const StageDelays& delays, int f) {
    const int low = std::max(0, f - 16);
    const int high = std::min(f_max, f + 16);
    return (delays.period(params.band, high) - delays.period(params.band, low)) / (high - low);
}

const Tick* last_tick_before(const Loop& loop, double t) {
    const Tick* found = nullptr;
    for (const Tick& tick : loop.ticks()) {
        if (tick.t >= t) break;
        found = &tick;
    }
    return found;
}

const Tick* first_tick(const Loop& loop, double t_from, const std::function<bool(const Tick&)>& is) {
    for (const Tick& tick : loop.ticks())
        if (tick.t >= t_from && is(tick)) return &tick;
    return nullptr;
}

double first_edge_after(const Loop& loop, double t) {
    for (const double edge : loop.reference_edges())
        if (edge >= t) return edge;
    return -1;
}

// shortest pulse from t_from on, % of the output period; -1 with none
double min_pulse_from(const Loop& loop, const Params& params, double t_from) {
    double shortest = -1;
    for (const Pulse& pulse : loop.pulses()) {
        if (pulse.t < t_from) continue;
        const double pct = 100 * pulse.width / (params.t_ref_ps / 8);
        if (shortest < 0 || pct < shortest) shortest = pct;
    }
    return shortest;
}

// windows whose own edge falls in [t_from, t_to) that did not inject
int skipped_between(const Loop& loop, double t_from, double t_to) {
    int skipped = 0;
    for (const Cycle& window : loop.cycles())
        if (window.t_own >= t_from && window.t_own < t_to && !window.injected) ++skipped;
    return skipped;
}

int parks_after(const Loop& loop, double t) {
    return static_cast<int>(std::count_if(loop.parks().begin(), loop.parks().end(),
                                          [&](double p) { return p >= t; }));
}

// runs until the lock flag (after t_from) and `beyond` ps more; the flag's time, -1 if none
// within `limit` ps of t_from
double run_to_lock(Loop& loop, double t_from, double limit, double beyond) {
    double t_lock = -1;
    double t = std::max(loop.now(), t_from);
    while (t < t_from + limit) {
        t += 2 * us;
        loop.run_until(t);
        const Tick* tick = first_tick(loop, t_from, [](const Tick& k) { return k.out.locked; });
        if (tick) {
            t_lock = tick->t;
            break;
        }
    }
    if (t_lock >= 0) loop.run_until(t_lock + beyond);
    return t_lock;
}

// relock from the first returning edge after t_resume; fills the result's relock and checks
double relock_after(Loop& loop, double t_resume, const Check& check) {
    const double t_lock = run_to_lock(loop, t_resume, relock_bound_us * us, 2 * us);
    const double t_back = first_edge_after(loop, t_resume);
    check(t_back >= 0, "no reference edge after the return");
    check(t_lock >= 0, "no lock within " + text(relock_bound_us, 0) + " us of the return");
    if (t_lock < 0 || t_back < 0) return -1;
    const Tick* end = last_tick_before(loop, loop.now() + 1);
    check(end && end->out.locked, "the lock flag fell again after relock");
    return std::max(0.0, (t_lock - t_back) / us);
}

// a start from presets at the balance, locked by settled_by
void check_settled(const Loop& loop, const Check& check) {
    const Tick* tick = last_tick_before(loop, settled_by);
    check(tick && tick->out.locked, "not locked at " + text(settled_by / us, 1) + " us");
}

using Body = std::function<void(CaseResult&, const Check&)>;

CaseResult run_case(const std::string& name, const Body& body) {
    CaseResult result;
    result.name = name;
    const Check check = [&](bool ok, const std::string& what) {
        if (!ok) result.failed.push_back(what);
    };
    try {
        body(result, check);
    } catch (const Failure& failure) {
        result.failed.push_back(std::string("the run failed: ") + failure.what());
    }
    return result;
}

// --- the cases --------------------------------------------------------------------------

// reference lost at a phase of the locked cycle, high or low, and back after `gap_ps`
CaseResult stop_case(const Params& params, const StageDelays& delays, int eighth,
                     ReferenceEvent::Level level, double gap_ps, const std::string& name) {
    return run_case(name, [&](CaseResult& r, const Check& check) {
        LoopConfig c = base(balance_code(params, delays), 11 + eighth);
        const double t_stop = settled_by + eighth * params.t_ref_ps / 8;
        const double t_resume = t_stop + gap_ps + 0.3 * params.t_ref_ps;
        c.reference = {ReferenceEvent::stop(t_stop, level, level == ReferenceEvent::Level::truncated ? 0.02 : 0), ReferenceEvent::resume(t_resume)};
        Loop loop(params, delays, c);
        loop.run_until(t_stop);
        check_settled(loop, check);
        const Tick* before = last_tick_before(loop, t_stop);
        loop.run_until(t_resume);
        const Tick* held = first_tick(loop, t_stop, [](const Tick& k) {
            return k.out.state == Logic::hold && k.out.ref_lost;
        });
        check(held != nullptr, "no HOLD with ref_lost after the stop");
        check(parks_after(loop, t_stop) >= 1, "the line did not park");
        const Tick* last = last_tick_before(loop, t_resume);
        check(before && last && std::abs(last->out.code() - before->out.code()) <= 2,
              "F not frozen while the reference was away");
        r.relock_us = relock_after(loop, t_resume, check);
        r.min_pulse_pct = min_pulse_from(loop, params, t_stop - 100);
    });
}

CaseResult gap_case(const Params& params, const StageDelays& delays, int edges) {
    return run_case("gap_" + std::to_string(edges) + "_edges", [&](CaseResult& r, const Check& check) {
        LoopConfig c = base(balance_code(params, delays), 30 + edges);
        const long k1 = std::lround(settled_by / params.t_ref_ps);
        c.reference = {ReferenceEvent::gap(k1, k1 + edges - 1)};
        Loop loop(params, delays, c);
        const double t_gap = k1 * params.t_ref_ps - params.t_ref_ps / 2;
        loop.run_until(t_gap);
        check_settled(loop, check);
        const double t_after = (k1 + edges) * params.t_ref_ps - params.t_ref_ps / 4;
        loop.run_until(t_after + 4 * us);
        const bool lost = loop.ticks().back().out.ref_lost;
        if (edges < 4) check(!lost, "ref_lost after a gap of " + std::to_string(edges));
        else check(lost, "no ref_lost after a gap of " + std::to_string(edges));
        const Tick* dropped = first_tick(loop, t_gap, [](const Tick& k) { return !k.out.locked; });
        r.relock_us = dropped ? relock_after(loop, t_after, check) : 0;
        if (!dropped) loop.run_until(t_after + 2 * us);
        r.min_pulse_pct = min_pulse_from(loop, params, t_gap);
        r.note = dropped ? "lock flag dropped" : "lock held";
    });
}

// four one-edge gaps in 16 cycles: four skipped windows with the reference counting
CaseResult loss_of_lock_case(const Params& params, const StageDelays& delays) {
    return run_case("loss_of_lock", [&](CaseResult& r, const Check& check) {
        LoopConfig c = base(balance_code(params, delays), 41);
        const long k1 = std::lround(settled_by / params.t_ref_ps);
        for (long k = k1; k < k1 + 16; k += 4) c.reference.push_back(ReferenceEvent::gap(k, k));
        Loop loop(params, delays, c);
        const double t_from = k1 * params.t_ref_ps - params.t_ref_ps / 2;
        loop.run_until(t_from);
        check_settled(loop, check);
        const double t_end = (k1 + 16) * params.t_ref_ps;
        loop.run_until(t_end);
        const Tick* lost = first_tick(loop, t_from, [](const Tick& k) { return k.out.lock_lost; });
        check(lost != nullptr, "no loss of lock after four skipped windows in 16");
        check(!loop.ticks().back().out.ref_lost, "ref_lost with the reference counting");
        check(parks_after(loop, t_from) >= 1, "no park and unpark after the loss of lock");
        r.relock_us = relock_after(loop, t_end, check);
        r.min_pulse_pct = min_pulse_from(loop, params, t_from);
    });
}

// R1: F frozen near an end, drift while parked carries the balance 20 LSB past it
CaseResult clamp_case(const Params& params, const StageDelays& delays, bool high) {
    return run_case(high ? "clamp_high" : "clamp_low", [&](CaseResult& r, const Check& check) {
        if (!params.temp_ps_per_k) throw Failure("temp_ps_per_k is not in the parameters");
        Params moved = params;
        const int f_end = high ? f_max - 12 : 12;
        moved.t_ref_ps = reference_for(params, delays, f_end);
        const double slope = slope_per_lsb(params, delays, f_end);
        // high: the ring must get faster (F up); low: slower
        const double dT = (high ? -1 : 1) * 20 * slope / *params.temp_ps_per_k;
        LoopConfig c = base(f_end, 51 + high);
        const double t_stop = settled_by;
        const double t_resume = t_stop + 2 * us;
        c.reference = {ReferenceEvent::stop(t_stop, ReferenceEvent::Level::low),
                       ReferenceEvent::resume(t_resume)};
        c.drift.temp_k.points = {{t_stop, 0}, {t_stop + 1 * us, dT}};
        Loop loop(moved, delays, c);
        loop.run_until(t_stop);
        check_settled(loop, check);
        r.relock_us = relock_after(loop, t_resume, check);
        const int band = loop.ticks().back().out.band;
        const int toward = params.band + (high ? 1 : -1);
        check(band == toward, "band " + std::to_string(band) + " after the clamp, not " +
                                  std::to_string(toward));
        check(parks_after(loop, t_resume) <= 4,
              std::to_string(parks_after(loop, t_resume)) + " parks after the return");
        r.min_pulse_pct = min_pulse_from(loop, moved, t_stop - 100);
        r.note = "dT " + text(dT, 1) + " K, band " + std::to_string(band);
    });
}

// calibration from reset, the reference's first edge at a given eighth of its period
CaseResult cold_start_case(const Params& params, const StageDelays& delays, int eighth) {
    return run_case("cold_start_phase_" + std::to_string(eighth), [&](CaseResult& r, const Check& check) {
        LoopConfig c = base(f_max / 2, 61 + eighth);
        c.start_preset = false;
        if (eighth) c.reference = {ReferenceEvent::phase_step(1, eighth * params.t_ref_ps / 8)};
        Loop loop(params, delays, c);
        const double t_lock = run_to_lock(loop, 0, 1000 * us, 4 * us);
        check(t_lock >= 0, "no lock within 1 ms of reset");
        if (t_lock < 0) return;
        const Tick* tick = first_tick(loop, t_lock, [](const Tick&) { return true; });
        check(tick->out.calibrated && !tick->out.cal_failed, "locked without a calibration");
        check(std::abs(tick->out.band - params.band) <= 1,
              "locked in band " + std::to_string(tick->out.band) + ", the 640 MHz band is " +
                  std::to_string(params.band));
        check(skipped_between(loop, t_lock, loop.now()) == 0, "a skipped window after the flag");
        const Tick* end = last_tick_before(loop, loop.now() + 1);
        check(end->out.locked && !end->out.lock_lost, "lock not held after the flag");
        // O2: the first window after the last unpark injects
        const double t_unpark = loop.unparks().back();
        for (const Cycle& window : loop.cycles())
            if (window.t_own > t_unpark) {
                check(window.injected, "the first window after the unpark did not inject");
                break;
            }
        r.min_pulse_pct = min_pulse_from(loop, params, t_unpark);
        r.note = "locked at " + text(t_lock / us, 1) + " us in band " +
                 std::to_string(tick->out.band) + " F " + std::to_string(tick->out.code());
    });
}

// no band reaches the reference: flag, best band held, retry after 2^16 clk_div cycles;
// with rearm, a host write restarts the search
CaseResult calibration_fails_case(const Params& params, const StageDelays& delays, bool rearm) {
    return run_case(rearm ? "calibration_fails_host_rearm" : "calibration_fails_retry",
                    [&](CaseResult& r, const Check& check) {
        Params slow = params;
        slow.t_ref_ps = 1.1 * 8 * delays.period(bands - 1, f_max);
        LoopConfig c = base(f_max / 2, 71 + rearm);
        c.start_preset = false;
        // the search takes 13 counts of 2048 clk_div cycles at most
        const double t_host = 15 * 2048 * slow.t_ref_ps;
        if (rearm) c.host = {{t_host, true, 0, 2}};
        Loop loop(slow, delays, c);
        const double t_end = rearm ? t_host + 20 * us : t_host + 70000 * 1.2 * slow.t_ref_ps;
        loop.run_until(t_end);
        const Tick* failed = first_tick(loop, 0, [](const Tick& k) { return k.out.cal_failed; });
        check(failed != nullptr, "no cal_failed flag");
        if (!failed) return;
        check(failed->t < t_host, "the search ran past " + text(t_host / us, 0) + " us");
        check(failed->out.band == bands - 1,
              "best band " + std::to_string(failed->out.band) + " held, not the slowest");
        const Tick* retry = first_tick(loop, failed->t, [](const Tick& k) {
            return k.out.state == Logic::acq_coarse;
        });
        check(retry != nullptr, "no new search after the failure");
        if (!retry) return;
        if (rearm) {
            const auto& host = loop.host();
            check(!host.empty() && host[0].t_done > 0, "the host write was not answered");
            if (!host.empty() && host[0].t_done > 0)
                check(retry->t >= host[0].t_issued && retry->t <= host[0].t_done + 10 * slow.t_ref_ps,
                      "the search did not restart at the host's rearm");
        } else {
            const long edges = std::count_if(loop.ticks().begin(), loop.ticks().end(),
                                             [&](const Tick& k) { return k.t > failed->t && k.t <= retry->t; });
            check(edges >= 65000 && edges <= 66000,
                  "retry after " + std::to_string(edges) + " clk_div cycles, not 2^16");
            r.note = "retry after " + std::to_string(edges) + " clk_div cycles";
        }
    });
}

// R1, R3: a slow temperature ramp in lock walks F to its outer eighth; the band hop's
// growing trial keeps every window injected and e within the DJ budget
CaseResult band_hop_case(const Params& params, const StageDelays& delays) {
    return run_case("band_hop_under_drift", [&](CaseResult& r, const Check& check) {
        if (!params.temp_ps_per_k) throw Failure("temp_ps_per_k is not in the parameters");
        if (params.band == bands - 1) throw Failure("the loop band is the slowest: no band to hop to");
        Params moved = params;
        const int f_from = 380;
        moved.t_ref_ps = reference_for(params, delays, f_from);
        const double slope = slope_per_lsb(params, delays, f_from);
        // F rises 0.03 LSB a reference cycle: the ring gets faster
        const double per_cycle_k = -0.03 * slope / *params.temp_ps_per_k;
        // a cold start, so the hop starts from the band step the calibration measured; the
        // ramp from 20 us after the flag (a first run of the same seed finds the flag)
        LoopConfig c = base(f_max / 2, 81);
        c.start_preset = false;
        double t_ramp = -1;
        {
            Loop first(moved, delays, c);
            const double t_lock = run_to_lock(first, 0, 1000 * us, 0);
            check(t_lock >= 0, "no lock within 1 ms of reset");
            if (t_lock < 0) return;
            t_ramp = t_lock + 20 * us;
        }
        const double t_limit = t_ramp + 200 * us;
        c.drift.temp_k.points = {{t_ramp, 0},
                                 {t_limit, per_cycle_k * (t_limit - t_ramp) / moved.t_ref_ps}};
        Loop loop(moved, delays, c);
        loop.run_until(t_ramp);
        {
            const Tick* tick = last_tick_before(loop, t_ramp);
            check(tick && tick->out.locked && tick->out.band == params.band,
                  "not locked in band " + std::to_string(params.band) + " before the ramp");
        }
        double t_hop = -1;
        for (double t = t_ramp; t < t_limit && t_hop < 0; t += 2 * us) {
            loop.run_until(t);
            const Tick* hopped = first_tick(loop, t_ramp, [&](const Tick& k) {
                return k.out.band == params.band + 1;
            });
            if (hopped) t_hop = hopped->t;
        }
        check(t_hop >= 0, "no hop to band " + std::to_string(params.band + 1) + " within 200 us");
        if (t_hop < 0) return;
        loop.run_until(t_hop + 500 * moved.t_ref_ps);
        check(skipped_between(loop, t_ramp, loop.now()) == 0, "a skipped window during the hop");
        const Tick* end = last_tick_before(loop, loop.now() + 1);
        check(end->out.locked && !end->out.lock_lost, "lock lost during the hop");
        double sum = 0;
        int n = 0;
        for (const Cycle& w : loop.cycles())
            if (w.t_own >= t_ramp) {
                sum += w.e;
                ++n;
            }
        const double mean = n ? sum / n : 0;
        double worst = 0;
        for (const Cycle& w : loop.cycles())
            if (w.t_own >= t_ramp) worst = std::max(worst, std::abs(w.e - mean));
        check(worst <= 25, "e strays " + text(worst, 1) + " ps from its mean during the hop");
        r.min_pulse_pct = min_pulse_from(loop, moved, t_ramp);
        r.note = "hop at " + text((t_hop - t_ramp) / us, 1) + " us into the ramp, e within +-" +
                 text(worst, 1) + " ps";
    });
}

// The warm start: a cold start's locked band and F stored, then a power-up from them with
// start_preset. The reset synchroniser takes two parked clk_div edges, the codes load at the
// third and reach the line with the unpark at the fourth: no more may pass parked. Then TRACK,
// and the lock at the stored band with no search.
constexpr int warm_parked_edges = 4;

CaseResult warm_start_case(const Params& params, const StageDelays& delays) {
    return run_case("warm_start_stored_codes", [&](CaseResult& r, const Check& check) {
        LoopConfig cold = base(f_max / 2, 97);
        cold.start_preset = false;
        Loop first(params, delays, cold);
        const double t_cold = run_to_lock(first, 0, 1000 * us, 4 * us);
        check(t_cold >= 0, "the cold start that stores the codes did not lock");
        if (t_cold < 0) return;
        const Logic::Outputs stored = last_tick_before(first, first.now() + 1)->out;
        Params at_band = params;
        at_band.band = stored.band;
        Loop loop(at_band, delays, base(stored.code(), 98));
        const double t_lock = run_to_lock(loop, 0, 100 * us, 2 * us);
        check(!loop.unparks().empty(), "never unparked");
        if (loop.unparks().empty()) return;
        const double t_unpark = loop.unparks().front();
        const int parked = static_cast<int>(std::count_if(
            loop.ticks().begin(), loop.ticks().end(),
            [&](const Tick& k) { return k.t < t_unpark && k.parked; }));
        check(parked <= warm_parked_edges, std::to_string(parked) + " parked clk_div edges before "
              "the unpark, more than " + std::to_string(warm_parked_edges));
        const Tick* after = first_tick(loop, t_unpark, [](const Tick&) { return true; });
        check(after && after->out.state == Logic::track && !after->out.park,
              "the first clk_div edge after the unpark is not in TRACK");
        check(t_lock >= 0, "no lock within 100 us of the warm start");
        const bool searched = std::any_of(loop.ticks().begin(), loop.ticks().end(), [](const Tick& k) {
            return k.out.state == Logic::acq_coarse || k.out.state == Logic::acq_fine ||
                   k.out.state == Logic::recount;
        });
        check(!searched, "the warm start searched or recounted");
        check(loop.unparks().size() == 1, std::to_string(loop.unparks().size()) + " unparks, not one");
        if (t_lock < 0) return;
        const Tick* end = last_tick_before(loop, loop.now() + 1);
        check(end->out.locked && end->out.band == stored.band,
              "not locked in the stored band " + std::to_string(stored.band));
        check(skipped_between(loop, t_unpark, loop.now()) == 0, "a skipped window after the unpark");
        r.note = "stored band " + std::to_string(stored.band) + " F " + std::to_string(stored.code()) +
                 ", " + std::to_string(parked) + " parked clk_div edges, unpark at " +
                 text(t_unpark / 1e3, 1) + " ns, lock " + text((t_lock - t_unpark) / us, 2) + " us after it at F " +
                 std::to_string(end->out.code());
    });
}

// a reset in mid run parks at once and the loop locks again from the presets
CaseResult reset_case(const Params& params, const StageDelays& delays) {
    return run_case("reset_mid_run", [&](CaseResult& r, const Check& check) {
        LoopConfig c = base(balance_code(params, delays), 91);
        const double t_assert = settled_by + 0.37 * params.t_ref_ps;
        const double t_release = t_assert + 2 * params.t_ref_ps;
        c.resets = {{t_assert, true}, {t_release, false}};
        Loop loop(params, delays, c);
        loop.run_until(t_assert);
        check_settled(loop, check);
        loop.run_until(t_assert + 1);
        check(loop.logic_outputs().park && !loop.logic_outputs().inj && !loop.logic_outputs().locked,
              "reset did not park at once");
        r.relock_us = relock_after(loop, t_release, check);
        r.min_pulse_pct = min_pulse_from(loop, params, t_assert);
    });
}

// the status and F read on the host port in lock
CaseResult host_case(const Params& params, const StageDelays& delays) {
    return run_case("host_status_in_lock", [&](CaseResult&, const Check& check) {
        LoopConfig c = base(balance_code(params, delays), 95);
        c.host = {{settled_by, false, 3, 0}, {settled_by + 0.5 * us, false, 4, 0}};
        Loop loop(params, delays, c);
        loop.run_until(settled_by + 1 * us);
        check_settled(loop, check);
        const auto& host = loop.host();
        check(host.size() == 2 && host[0].t_done > 0 && host[1].t_done > 0, "host reads not answered");
        if (host.size() != 2 || host[1].t_done < 0) return;
        const Tick* at = last_tick_before(loop, host[1].t_done + 1);
        const int status = host[0].rdata;
        check((status & 0xF) == Logic::locked_state && (status >> 4 & 1),
              "status " + std::to_string(status) + ": not LOCKED");
        check((status >> 9 & 0xF) == params.band, "status band is not the loop band");
        check(std::abs((host[1].rdata >> 4) - at->out.code()) <= 2, "F read is not the line's F");
    });
}

// frozen codes off by up to 2 %: the first window's reference edge swept across the window
std::vector<CaseResult> entry_sweep(const Params& params, const StageDelays& delays) {
    std::vector<CaseResult> cases;
    const int f0 = balance_code(params, delays);
    const double slope = slope_per_lsb(params, delays, f0);
    const int reach = static_cast<int>(std::ceil(0.02 * params.t_ref_ps / 8 / slope));
    const int step = std::max(1, static_cast<int>(std::lround(20 / (8 * slope))));
    for (int df = -reach; df <= reach; df += step) {
        const int f = std::clamp(f0 + df, 0, f_max);
        cases.push_back(run_case("entry_f" + std::string(df < 0 ? "" : "+") + std::to_string(df),
                                 [&](CaseResult& r, const Check& check) {
            Loop loop(params, delays, base(f, 100 + df));
            loop.run_until(4 * us);
            check(!loop.unparks().empty(), "no unpark");
            if (loop.unparks().empty()) return;
            r.min_pulse_pct = min_pulse_from(loop, params, loop.unparks().front());
            const double e = f == f0 + df ? 8 * (delays.period(params.band, f) -
                                                 delays.period(params.band, f0)) : 0;
            r.note = "first-window offset about " + text(e, 0) + " ps";
        }));
    }
    return cases;
}

// a reference phase step in lock, swept across the window in 20 ps steps
std::vector<CaseResult> step_sweep(const Params& params, const StageDelays& delays) {
    std::vector<CaseResult> cases;
    const int f0 = balance_code(params, delays);
    const double from = -(params.timeout_ps + 40);
    const double to = params.lead_ps + 40;
    int n = 0;
    for (double d = from; d <= to; d += 20, ++n) {
        cases.push_back(run_case("phase_step_" + text(d, 0) + "ps", [&](CaseResult& r, const Check& check) {
            LoopConfig c = base(f0, 200 + n);
            c.reference = {ReferenceEvent::phase_step(settled_by, d)};
            Loop loop(params, delays, c);
            loop.run_until(settled_by);
            check_settled(loop, check);
            loop.run_until(settled_by + 6 * us);
            r.min_pulse_pct = min_pulse_from(loop, params, settled_by - 100);
        }));
    }
    return cases;
}

// drift of supply and temperature while parked, from a calibrated lock (the recount's slope
// is the search's)
CaseResult drift_case(const Params& params, const StageDelays& delays, double dv, double dk,
                      const std::string& name) {
    return run_case(name, [&](CaseResult& r, const Check& check) {
        if (!params.supply_ps_per_v || !params.temp_ps_per_k)
            throw Failure("supply_ps_per_v and temp_ps_per_k must be in the parameters");
        LoopConfig c = base(f_max / 2, 300 + static_cast<int>(dv * 1000) + static_cast<int>(dk));
        c.start_preset = false;
        Loop loop(params, delays, c);
        const double t_lock = run_to_lock(loop, 0, 1000 * us, 0);
        check(t_lock >= 0, "no lock from the cold start");
        if (t_lock < 0) return;
        // events come with the run's configuration, so the run is made again with them
        const double t_stop = t_lock + 2 * us;
        const double t_resume = t_stop + 3 * us;
        c.reference = {ReferenceEvent::stop(t_stop, ReferenceEvent::Level::high),
                       ReferenceEvent::resume(t_resume)};
        if (dv != 0) c.drift.supply_v.points = {{t_stop, 0}, {t_stop + 2 * us, dv}};
        if (dk != 0) c.drift.temp_k.points = {{t_stop, 0}, {t_stop + 2 * us, dk}};
        Loop again(params, delays, c);
        again.run_until(t_resume);
        check(again.parked(), "not parked while the reference was away");
        r.relock_us = relock_after(again, t_resume, check);
        r.min_pulse_pct = min_pulse_from(again, params, t_stop - 100);
        const Tick* recount = first_tick(again, t_resume, [](const Tick& k) {
            return k.out.state == Logic::recount;
        });
        r.note = std::string(recount ? "recounted" : "no recount") + ", band " +
                 std::to_string(again.ticks().back().out.band);
    });
}

// the reference stopped high and low at eight phases of the locked cycle, back 1 us later
void add_stops(const Params& params, const StageDelays& delays, std::vector<CaseResult>& cases) {
    for (int eighth = 0; eighth < 8; ++eighth)
        for (const auto level : {ReferenceEvent::Level::high, ReferenceEvent::Level::low})
            cases.push_back(stop_case(params, delays, eighth, level, 1 * us,
                                      std::string("stop_") +
                                          (level == ReferenceEvent::Level::high ? "high" : "low") +
                                          "_" + std::to_string(eighth) + "of8"));
}

std::vector<CaseResult> relock_cases(const Params& params, const StageDelays& delays) {
    std::vector<CaseResult> cases;
    add_stops(params, delays, cases);
    cases.push_back(stop_case(params, delays, 3, ReferenceEvent::Level::truncated, 1 * us,
                              "stop_truncated_3of8"));
    cases.push_back(stop_case(params, delays, 5, ReferenceEvent::Level::low, 1000 * us, "stop_1ms"));
    for (int edges = 1; edges <= 6; ++edges) cases.push_back(gap_case(params, delays, edges));
    cases.push_back(drift_case(params, delays, 0.09, 0, "drift_supply_up_90mV"));
    cases.push_back(drift_case(params, delays, -0.09, 0, "drift_supply_down_90mV"));
    cases.push_back(drift_case(params, delays, 0, 40, "drift_temp_up_40K"));
    cases.push_back(drift_case(params, delays, 0, -40, "drift_temp_down_40K"));
    // the second review's case 1: enough drift that the first windows skip
    cases.push_back(drift_case(params, delays, -0.05, 20, "drift_skips_after_unpark"));
    return cases;
}

}  // namespace

int LogicBench::failures() const {
    int n = 0;
    for (const CaseResult& c : cases) n += c.failed.empty() ? 0 : 1;
    return n;
}

LogicBench logic_bench(const Params& params, const StageDelays& delays) {
    LogicBench bench;
    auto& cases = bench.cases;
    for (const int eighth : {1, 3, 5, 7}) cases.push_back(cold_start_case(params, delays, eighth));
    cases.push_back(calibration_fails_case(params, delays, false));
    cases.push_back(calibration_fails_case(params, delays, true));
    add_stops(params, delays, cases);
    cases.push_back(stop_case(params, delays, 2, ReferenceEvent::Level::low, 1000 * us, "stop_1ms"));
    for (const int edges : {3, 4}) cases.push_back(gap_case(params, delays, edges));
    cases.push_back(loss_of_lock_case(params, delays));
    cases.push_back(clamp_case(params, delays, false));
    cases.push_back(clamp_case(params, delays, true));
    cases.push_back(drift_case(params, delays, -0.05, 20, "drift_while_parked"));
    cases.push_back(band_hop_case(params, delays));
    cases.push_back(reset_case(params, delays));
    cases.push_back(host_case(params, delays));
    cases.push_back(warm_start_case(params, delays));
    return bench;
}

EventFigures events(const Params& params, const StageDelays& delays) {
    EventFigures figures;
    auto& cases = figures.cases;
    cases = relock_cases(params, delays);
    const std::size_t relocks = cases.size();
    for (auto& c : entry_sweep(params, delays)) cases.push_back(std::move(c));
    for (auto& c : step_sweep(params, delays)) cases.push_back(std::move(c));
    bool first_pulse = true;
    for (std::size_t k = 0; k < cases.size(); ++k) {
        const CaseResult& c = cases[k];
        if (!c.failed.empty()) ++figures.failures;
        if (k < relocks) {
            const double relock = c.relock_us < 0 ? relock_bound_us : c.relock_us;
            if (k == 0 || relock > figures.relock_us) {
                figures.relock_us = relock;
                figures.relock_case = c.name;
            }
        }
        if (c.min_pulse_pct < 0) {
            if (c.failed.empty()) throw Failure("case " + c.name + " recorded no pulse");
            continue;
        }
        if (first_pulse || c.min_pulse_pct < figures.min_pulse_pct) {
            figures.min_pulse_pct = c.min_pulse_pct;
            figures.min_pulse_case = c.name;
            first_pulse = false;
        }
    }
    if (first_pulse) throw Failure("no case recorded a pulse");
    return figures;
}

}  // namespace lanephase::model

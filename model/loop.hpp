// The event-driven loop: reference, ring, taps, div8, selgen's window, detector and the logic.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <limits>
#include <memory>
#include <utility>
#include <vector>

#include "logic.hpp"
#include "params.hpp"
#include "stages.hpp"

namespace lanephase::model {

struct NoiseSwitches {
    bool ring = false;  // white and flicker of each traversal
    bool refbuf = false;
    bool phbuf = false;
    bool detector = false;

    static NoiseSwitches all() { return {true, true, true, true}; }
};

// One change to the reference's rising edges, which sit at k T_ref (k = 1, 2, ...) otherwise.
// Selgen's edge latch makes each rising edge one clean T_ref/2 pulse, so only rising edges
// reach the mux, the parked line and the logic's ref_clk. k numbers the schedule's edges in
// order, gapped ones included: k T_ref up to the first stop, on through the edges after it.
struct ReferenceEvent {
    enum class Kind { gap, stop, resume, phase_step };
    enum class Level { low, high, truncated };
    Kind kind = Kind::gap;
    long k1 = 0;  // gap: edges k1..k2 missing
    long k2 = 0;
    double t_ps = 0;           // stop, resume, phase step: when
    Level level = Level::low;  // stop: how the input stays
    double phase = 0;          // truncated stop: where the last pulse is cut, 0 < phase < 1/2
    double step_ps = 0;        // phase step

    // no edge at or after t. low: the input falls or stays low at t. high: it rises or stays
    // high at t, one more rising edge at t when t falls in a low half (T_ref/2 or more after
    // the last edge). truncated: the pulse of the last edge before t is cut at `phase` of its
    // cycle; the latch still makes it a whole pulse, so no edge after that one.
    static ReferenceEvent stop(double t_ps, Level level, double phase = 0);
    static ReferenceEvent gap(long k1, long k2);
    // edges again at t + j T_ref, j = 0, 1, ..., after a stop; phase steps before it are spent
    static ReferenceEvent resume(double t_ps);
    // every edge after t (as scheduled before this step) moved by step_ps
    static ReferenceEvent phase_step(double t_ps, double step_ps);
};

// The reference's scheduled rising edges, without noise, in order. A garbled list (a gap with
// k2 < k1 or k1 < 1, a stop while stopped, a resume while running, a phase step while stopped,
// a stop and a resume at one time, a truncated phase outside (0, 1/2), a time that is not
// finite or negative) fails here; edges closer than T_ref/2, or a truncated stop with no edge
// before it, fail when reached.
class ReferenceSchedule {
public:
    static constexpr double none = std::numeric_limits<double>::infinity();

    ReferenceSchedule(double t_ref_ps, std::vector<ReferenceEvent> events);
    // the next rising edge (ps), `none` once the reference has stopped for good
    double next();

private:
    bool gapped(long k) const;
    bool deliver(double t);

    double t_ref_;
    std::vector<ReferenceEvent> timed_;  // stops, resumes and steps in time order
    std::vector<std::pair<long, long>> gaps_;
    std::size_t at_ = 0;  // next timed event
    double anchor_ = 0;   // edge j of the running segment: anchor + j T_ref + shift
    long j_ = 1;
    double shift_ = 0;
    long k_ = 0;  // edges scheduled so far, gapped ones included
    bool stopped_ = false;
    double last_ = -none;  // last edge delivered
};

// y(t) given at points (t_ps, y), linear between them, held before the first and after the
// last; none at all is 0. Times must rise strictly and every value be finite.
struct Piecewise {
    std::vector<std::pair<double, double>> points;
    double at(double t_ps) const;
    void check(const char* what) const;
};

// Supply and temperature away from the corner's, as functions of time. Every stage traversal
// takes the factor 1 + (supply_ps_per_v dV + temp_ps_per_k dT) / T_mid, T_mid the loop band's
// free-ring period at the middle of its measured F range; both keys are then required.
struct Drift {
    Piecewise supply_v;
    Piecewise temp_k;
    bool any() const { return !supply_v.points.empty() || !temp_k.points.empty(); }
};

// A register access on the host port, made at t_ps or, if one is still open then, after it.
struct HostAccess {
    double t_ps = 0;
    bool write = false;
    int addr = 0;
    int wdata = 0;
};
struct HostRecord {
    HostAccess access;
    double t_issued = -1;
    double t_done = -1;  // the clk_div edge at which host_ack answered; -1 while open
    int rdata = 0;
};

// rst_n in mid run, asynchronous: the logic's outputs reach the line logic_ps later
struct ResetEdge {
    double t_ps = 0;
    bool asserted = false;
};

struct LoopConfig {
    int f_start = 0;
    int kisel = 2;
    int lock_count = 64;
    bool start_preset = true;  // false: the logic calibrates (search) before tracking
    std::uint64_t seed = 1;
    NoiseSwitches noise;
    bool injection = true;  // false holds selgen's inj low: the ring runs free
    double tone_y = 0;      // sinusoidal y on the ring's free period
    double tone_hz = 0;
    int reset_cycles = 2;   // reference cycles with rst_n low
    std::vector<ReferenceEvent> reference;
    Drift drift;
    bool record_pulses = false;  // every pulse of every phase output (memory: 16 an output cycle)
    std::vector<HostAccess> host;
    std::vector<ResetEdge> resets;  // after the power-up reset of reset_cycles
};

// One window, k counted from the first after unpark.
struct Cycle {
    int k = 0;
    double t_ref = 0;  // the reference edge the detector compared (the injecting one, if any);
                       // NaN when the reference has no edge at all
    double t_own = 0;
    double e = 0;      // t_own - t_ref
    double n_det = 0;  // the detector's noise at this decision
    bool early = false;
    bool injected = false;
    bool late = false;
    bool parks = false;  // the line was parked at this window's opening
    int f = -1;        // F at the line after the logic took this window
    bool locked = false;
    double period_nominal = 0;  // sum of D over the 64 traversals ending here
    double period_tone = 0;     // sum of D * y_tone over the same traversals
    double period_drift = 0;    // sum of D * y_drift over the same traversals
};

// The logic at one clk_div rising edge: the outputs it gave and the parked it saw.
struct Tick {
    double t = 0;
    bool parked = true;
    Logic::Outputs out;
};

// One pulse of a phase output: phase j rises at ring node n % 8 == j (through tap and phase
// buffer) and falls when phase j + 4 rises.
struct Pulse {
    double t = 0;  // where it starts
    int phase = 0;
    bool high = false;
    double width = 0;
};

// the shortest pulse starting in [t_from, t_to); fails when there is none
const Pulse& shortest_pulse(const std::vector<Pulse>& pulses, double t_from, double t_to);

class Loop {
public:
    Loop(const Params& params, const StageDelays& delays, const LoopConfig& config);
    ~Loop();

    // Runs on until done() holds after the logic has taken a window; fails after
    // max_reference_cycles more reference edges, or as many reference periods of time.
    void run(const std::function<bool(const std::vector<Cycle>&)>& done,
             long max_reference_cycles);
    // Runs on until done() holds at a clk_div rising edge; the same limit.
    void run_ticks(const std::function<bool(const Tick&)>& done, long max_reference_cycles);
    // Every event at or before t_ps. A parked line with no reference edges to come has no
    // events left; the run then ends at once.
    void run_until(double t_ps);

    const std::vector<Cycle>& cycles() const;
    // PH rising edges (ps), ph0..ph7
    const std::array<std::vector<double>, 8>& phases() const;
    const std::vector<Pulse>& pulses() const;  // with record_pulses
    const std::vector<Tick>& ticks() const;
    const std::vector<double>& reference_edges() const;  // rising edges at the mux so far
    const std::vector<HostRecord>& host() const;
    double unpark_time() const;                  // the first unpark
    const std::vector<double>& unparks() const;  // every reference edge that unparked
    const std::vector<double>& parks() const;    // every window opening that parked again
    bool parked() const;
    Logic::Outputs logic_outputs() const;  // the logic's pins now
    double now() const;  // the last event's time

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace lanephase::model

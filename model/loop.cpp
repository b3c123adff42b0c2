#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <queue>
#include <string>

#include "logic.hpp"
#include "noise.hpp"
#include "table.hpp"

namespace lanephase::model {

using lanephase::measure::Failure;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int own_node = 63;  // the own edge at the mux feedback input: t_s1 + 63 traversals

std::string ps(double t) { return std::to_string(t) + " ps"; }

// At equal times new codes come first (a code is in force for an edge entering then), then
// the logic's reset, host accesses, the clocks, and the edges.
enum class Kind { codes, reset, host, div8, reference, train_fall, node, window };

struct Event {
    double t = 0;
    Kind kind = Kind::node;
    long order = 0;
    int index = 0;        // node 0..63 (s1, s2, s3, s4, s1b, ... s4b, s1, ...), reference k,
                          // host access; reset: 1 asserted
    long ring_cycle = 0;  // the free cycle a node or window belongs to
    bool parked_train = false;
    double t1 = 0;        // div8: the t1 edge it counts
    double t_own = 0;     // window: the own edge it waits for
};

struct Later {
    bool operator()(const Event& a, const Event& b) const {
        if (a.t != b.t) return a.t > b.t;
        if (a.kind != b.kind) return a.kind > b.kind;
        return a.order > b.order;
    }
};

const char* kind_name(ReferenceEvent::Kind kind) {
    switch (kind) {
        case ReferenceEvent::Kind::gap: return "gap";
        case ReferenceEvent::Kind::stop: return "stop";
        case ReferenceEvent::Kind::resume: return "resume";
        case ReferenceEvent::Kind::phase_step: return "phase step";
    }
    return "?";
}

}  // namespace

ReferenceEvent ReferenceEvent::stop(double t_ps, Level level, double phase) {
    ReferenceEvent e;
    e.kind = Kind::stop;
    e.t_ps = t_ps;
    e.level = level;
    e.phase = phase;
    return e;
}

ReferenceEvent ReferenceEvent::gap(long k1, long k2) {
    ReferenceEvent e;
    e.kind = Kind::gap;
    e.k1 = k1;
    e.k2 = k2;
    return e;
}

ReferenceEvent ReferenceEvent::resume(double t_ps) {
    ReferenceEvent e;
    e.kind = Kind::resume;
    e.t_ps = t_ps;
    return e;
}

ReferenceEvent ReferenceEvent::phase_step(double t_ps, double step_ps) {
    ReferenceEvent e;
    e.kind = Kind::phase_step;
    e.t_ps = t_ps;
    e.step_ps = step_ps;
    return e;
}

ReferenceSchedule::ReferenceSchedule(double t_ref_ps, std::vector<ReferenceEvent> events)
    : t_ref_(t_ref_ps) {
    using K = ReferenceEvent::Kind;
    if (!(t_ref_ps > 0) || !std::isfinite(t_ref_ps))
        throw Failure("reference period " + ps(t_ref_ps) + " is not positive");
    for (const auto& e : events) {
        const std::string what = std::string("reference ") + kind_name(e.kind);
        if (e.kind == K::gap) {
            if (e.k1 < 1 || e.k2 < e.k1)
                throw Failure(what + " " + std::to_string(e.k1) + ".." + std::to_string(e.k2) +
                              ": edges are numbered from 1 and k2 must not be below k1");
            gaps_.emplace_back(e.k1, e.k2);
            continue;
        }
        if (!std::isfinite(e.t_ps) || e.t_ps < 0)
            throw Failure(what + " at " + ps(e.t_ps) + ": the time must be finite, not negative");
        if (e.kind == K::phase_step && !std::isfinite(e.step_ps))
            throw Failure(what + " at " + ps(e.t_ps) + ": the step is not finite");
        if (e.kind == K::stop) {
            const bool truncated = e.level == ReferenceEvent::Level::truncated;
            if (truncated && !(e.phase > 0 && e.phase < 0.5))
                throw Failure(what + " at " + ps(e.t_ps) + ": a truncated pulse is cut at a " +
                              "phase between 0 and 1/2, not " + std::to_string(e.phase));
            if (!truncated && e.phase != 0)
                throw Failure(what + " at " + ps(e.t_ps) + ": a phase is for a truncated stop");
        }
        timed_.push_back(e);
    }
    std::stable_sort(
        timed_.begin(), timed_.end(),
        [](const ReferenceEvent& a, const ReferenceEvent& b) { return a.t_ps < b.t_ps; });
    bool stopped = false;
    for (std::size_t i = 0; i < timed_.size(); ++i) {
        const auto& e = timed_[i];
        const std::string what =
            std::string("reference ") + kind_name(e.kind) + " at " + ps(e.t_ps);
        if (i > 0 && timed_[i - 1].t_ps == e.t_ps &&
            (e.kind != K::phase_step || timed_[i - 1].kind != K::phase_step))
            throw Failure(what + ": another event at the same time");
        if (e.kind == K::stop && stopped) throw Failure(what + ": the reference is stopped");
        if (e.kind == K::resume && !stopped) throw Failure(what + ": the reference runs");
        if (e.kind == K::phase_step && stopped) throw Failure(what + ": the reference is stopped");
        if (e.kind == K::stop) stopped = true;
        if (e.kind == K::resume) stopped = false;
    }
}

bool ReferenceSchedule::gapped(long k) const {
    return std::any_of(gaps_.begin(), gaps_.end(), [k](const std::pair<long, long>& g) {
        return g.first <= k && k <= g.second;
    });
}

bool ReferenceSchedule::deliver(double t) {
    ++k_;
    if (gapped(k_)) return false;
    if (last_ != -none && t - last_ < t_ref_ / 2)
        throw Failure("reference edges at " + ps(last_) + " and " + ps(t) +
                      " are closer than T_ref/2: the edge latch's pulses would overlap");
    last_ = t;
    return true;
}

double ReferenceSchedule::next() {
    using K = ReferenceEvent::Kind;
    for (;;) {
        if (stopped_) {
            if (at_ == timed_.size()) return none;
            const ReferenceEvent& e = timed_[at_++];  // a resume: the constructor checked
            stopped_ = false;
            anchor_ = e.t_ps;
            j_ = 1;
            shift_ = 0;
            if (deliver(e.t_ps)) return e.t_ps;
            continue;
        }
        const double candidate = anchor_ + static_cast<double>(j_) * t_ref_ + shift_;
        if (at_ < timed_.size()) {
            const ReferenceEvent& e = timed_[at_];
            if (e.kind == K::phase_step && e.t_ps < candidate) {
                shift_ += e.step_ps;
                ++at_;
                continue;
            }
            if (e.kind == K::stop && e.t_ps <= candidate) {
                ++at_;
                stopped_ = true;
                if (e.level == ReferenceEvent::Level::truncated && last_ == -none)
                    throw Failure("reference stop at " + ps(e.t_ps) +
                                  ": no pulse before it to truncate");
                const bool low_half = last_ == -none || e.t_ps - last_ >= t_ref_ / 2;
                if (e.level == ReferenceEvent::Level::high && low_half && deliver(e.t_ps))
                    return e.t_ps;
                continue;
            }
        }
        ++j_;
        if (deliver(candidate)) return candidate;
    }
}

double Piecewise::at(double t_ps) const {
    if (points.empty()) return 0;
    if (t_ps <= points.front().first) return points.front().second;
    if (t_ps >= points.back().first) return points.back().second;
    const auto after = std::upper_bound(
        points.begin(), points.end(), t_ps,
        [](double t, const std::pair<double, double>& p) { return t < p.first; });
    const auto& [t1, y1] = *after;
    const auto& [t0, y0] = *(after - 1);
    return y0 + (y1 - y0) * (t_ps - t0) / (t1 - t0);
}

void Piecewise::check(const char* what) const {
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& [t, y] = points[i];
        if (!std::isfinite(t) || !std::isfinite(y))
            throw Failure(std::string(what) + ": point " + std::to_string(i) + " is not finite");
        if (i > 0 && !(t > points[i - 1].first))
            throw Failure(std::string(what) + ": the times do not rise at point " +
                          std::to_string(i));
    }
}

const Pulse& shortest_pulse(const std::vector<Pulse>& pulses, double t_from, double t_to) {
    const Pulse* shortest = nullptr;
    for (const auto& p : pulses)
        if (p.t >= t_from && p.t < t_to && (!shortest || p.width < shortest->width))
            shortest = &p;
    if (!shortest)
        throw Failure("no pulse starts between " + ps(t_from) + " and " + ps(t_to));
    return *shortest;
}

struct Loop::State {
    const Params& params;
    const StageDelays& delays;
    LoopConfig config;
    Logic logic;
    Gaussian white;
    Gaussian refbuf;
    Gaussian phbuf;
    Gaussian n_det;
    Flicker flicker;
    ReferenceSchedule schedule;
    double drift_per_ps = 0;  // y_drift = (supply dV + temp dT) / T_mid

    std::priority_queue<Event, std::vector<Event>, Later> queue;
    long order = 0;
    double now = 0;
    std::vector<double> t_ref{0.0};  // reference edges at the mux, k = 1, 2, ...
    bool ref_ended = false;          // the schedule has no edge after t_ref.back()
    long references = 0;
    std::vector<double> passed;  // reference edges that have reached the mux
    std::deque<Logic::Outputs> codes_in_flight;

    Logic::Outputs line;   // the logic's outputs as they reach the line and selgen
    Logic::Inputs status;  // early, injected, late of the last window; parked
    bool parked = true;
    int div8 = 0;              // Johnson state 0..7: clk_div high in 4..7, st7 in 7
    double preset_until = -1;  // the unpark train's t1 edge falls inside the preset
    std::vector<double> unpark_t;
    std::vector<double> park_t;
    double start_extra = 0;

    long ring_cycle = 0;  // free cycles started
    long injecting_cycle = -1;
    long parking_cycle = -1;  // its own edge ends the free ring
    int inject_k = -1;        // the reference edge an open window waits for
    double sum_nominal = 0;
    double sum_tone = 0;
    double sum_drift = 0;

    std::vector<Cycle> cycles;
    int untaken = -1;
    bool taken = false;
    bool ticked = false;
    std::vector<Tick> ticks;
    std::array<std::vector<double>, 8> phases;
    std::array<double, 8> last_change{};  // each phase output's last edge
    std::array<int, 8> level{};           // 1 high, 0 low, -1 not yet seen
    std::vector<Pulse> pulses;

    std::deque<HostAccess> host_waiting;
    std::vector<HostRecord> host;
    int host_open = -1;  // the record in flight

    State(const Params& p, const StageDelays& d, const LoopConfig& c)
        : params(p),
          delays(d),
          config(c),
          logic({p.band, c.f_start, c.kisel, c.lock_count, c.start_preset}),
          white(c.seed, Source::ring_white, c.noise.ring ? p.white_ps : 0),
          refbuf(c.seed, Source::refbuf, c.noise.refbuf ? p.refbuf_ps : 0),
          phbuf(c.seed, Source::phbuf, c.noise.phbuf ? p.phbuf_ps : 0),
          n_det(c.seed, Source::detector, c.noise.detector ? p.det_noise_ps : 0),
          flicker(c.seed, c.noise.ring ? p.flicker_h : 0),
          schedule(p.t_ref_ps, c.reference) {
        level.fill(-1);
        c.drift.supply_v.check("supply drift");
        c.drift.temp_k.check("temperature drift");
        if (c.drift.any()) {
            if (!p.supply_ps_per_v || !p.temp_ps_per_k)
                throw Failure(p.source + ": a drift needs supply_ps_per_v and temp_ps_per_k");
            const int f_mid = (d.first_f() + d.last_f()) / 2;
            drift_per_ps = 1 / d.period(d.loop_band(), f_mid);
        }
        for (const auto& edge : c.resets)
            if (!std::isfinite(edge.t_ps) || edge.t_ps < 0)
                throw Failure("reset at " + ps(edge.t_ps) + ": not a time");
        for (const auto& access : c.host) {
            if (!std::isfinite(access.t_ps) || access.t_ps < 0)
                throw Failure("host access at " + ps(access.t_ps) + ": not a time");
            if (access.addr < 0 || access.addr > 7 || access.wdata < 0 || access.wdata > 0xFFFF)
                throw Failure("host access at " + ps(access.t_ps) + ": address or data range");
        }
    }

    void push(Event event) {
        event.order = order++;
        queue.push(event);
    }

    // t_ref[k]: the schedule's edge k + refbuf noise, drawn in k order whoever asks first;
    // +inf past the last edge
    double reference(int k) {
        while (!ref_ended && static_cast<int>(t_ref.size()) <= k) {
            const double t = schedule.next();
            if (t == ReferenceSchedule::none)
                ref_ended = true;
            else
                t_ref.push_back(t + refbuf.draw());
        }
        return k < static_cast<int>(t_ref.size()) ? t_ref[static_cast<std::size_t>(k)]
                                                  : ReferenceSchedule::none;
    }

    void reference_through(double t) {
        while (!ref_ended && t_ref.back() <= t) reference(static_cast<int>(t_ref.size()));
    }

    double y_drift(double t) const {
        if (drift_per_ps == 0) return 0;
        return (*params.supply_ps_per_v * config.drift.supply_v.at(t) +
                *params.temp_ps_per_k * config.drift.temp_k.at(t)) *
               drift_per_ps;
    }

    // one stage traversal entered at t, giving ring node `node`: D_i(band, code in force)
    // (1 + y_drift(t)) (1 + y(t)) + white; output cycle node / 8 of a free cycle runs on the
    // hop codes when its bit of the hop mask is set (parked trains on the main codes)
    double traverse(int stage, double t, int node, bool parked_train) {
        const bool hop = !parked_train && ((line.hop_mask >> (node / 8)) & 1) != 0;
        const double nominal =
            hop ? delays.delay(line.band_hop, stage, line.stage_code_hop[stage])
                : delays.delay(line.band, stage, line.stage_code[stage]);
        const double drift = nominal * y_drift(t);
        const double tone = config.tone_y == 0
                                ? 0
                                : config.tone_y * std::sin(2 * pi * config.tone_hz * t * 1e-12);
        const double y = flicker.at(t) + tone;
        sum_nominal += nominal;
        sum_tone += nominal * tone;
        sum_drift += drift;
        const double start = start_extra;
        start_extra = 0;
        return (nominal + drift) * (1 + y) + white.draw() + start;
    }

    void node(int index, double t, long cycle, bool parked_train) {
        Event event;
        event.kind = Kind::node;
        event.index = index;
        event.ring_cycle = cycle;
        event.parked_train = parked_train;
        event.t = t;
        push(event);
    }

    // t_s1 = (injected ? t_ref - d_inj : t_own) + D_0: an injection drops the ring's
    // accumulated jitter ("A Low-Power Multiplying DLL for Low-Jitter Multigigahertz Clock
    // Generation...")
    void start_cycle(double t_enter, bool injected) {
        ++ring_cycle;
        sum_nominal = sum_tone = sum_drift = 0;
        const double t_s1 =
            t_enter - (injected ? params.d_inj_ps : 0) + traverse(0, t_enter, 0, false);
        if (injected) start_extra = params.after_injection_ps;  // on the traversal after s1
        node(0, t_s1, ring_cycle, false);
    }

    // parked: one train of four stages a reference edge, its falling edge t_ref/2 later
    void start_train(double t_enter, int first_node) {
        const double t_s1 = t_enter - params.d_inj_ps + traverse(0, t_enter, first_node, true);
        node(first_node, t_s1, 0, true);
    }

    void on_reference(const Event& edge) {
        ++references;
        passed.push_back(edge.t);
        logic.ref_clk();
        const double t_next = reference(edge.index + 1);
        if (t_next != ReferenceSchedule::none) {
            Event next;
            next.kind = Kind::reference;
            next.index = edge.index + 1;
            next.t = t_next;
            push(next);
        }
        if (parked) {
            if (line.park) {
                start_train(edge.t, 0);
                Event fall;
                fall.kind = Kind::train_fall;
                fall.t = edge.t + params.t_ref_ps / 2;
                push(fall);
            } else {  // unpark: the line runs free from this edge, div8 preset to 0
                parked = false;
                unpark_t.push_back(edge.t);
                if (div8 >= 4) logic.fall();
                div8 = 0;
                preset_until = edge.t;
                start_cycle(edge.t, true);
                start_extra += params.unpark_ps;
            }
            return;
        }
        if (edge.index == inject_k) {
            inject_k = -1;
            start_cycle(edge.t, true);
        }
    }

    // phase j rises; phase j + 4 of the pseudo-differential pair falls with it
    void phase_edge(int j, double t) {
        phases[static_cast<std::size_t>(j)].push_back(t);
        if (!config.record_pulses) return;
        const auto change = [&](int q, int to) {
            const auto i = static_cast<std::size_t>(q);
            if (level[i] == to) return;
            if (level[i] >= 0)
                pulses.push_back({last_change[i], q, level[i] == 1, t - last_change[i]});
            level[i] = to;
            last_change[i] = t;
        };
        change(j, 1);
        change((j + 4) % 8, 0);
    }

    void on_node(const Event& edge) {
        const int n = edge.index;
        phase_edge(n % 8, edge.t + params.phase_ps + phbuf.draw());
        if (n % 8 == 0) {  // s1 rising: t1 clocks div8
            Event clock;
            clock.kind = Kind::div8;
            clock.t1 = edge.t + params.tap_ps;
            clock.t = clock.t1 + params.div8_ps;
            push(clock);
        }
        if (edge.parked_train) {
            if (n % 4 != 3)
                node(n + 1, edge.t + traverse((n + 1) % 4, edge.t, n + 1, true), 0, true);
            return;
        }
        if (n < own_node - 1) {
            node(n + 1, edge.t + traverse((n + 1) % 4, edge.t, n + 1, false), edge.ring_cycle,
                 false);
        } else if (n == own_node - 1) {
            const double t_own = edge.t + traverse(own_node % 4, edge.t, own_node, false);
            node(own_node, t_own, edge.ring_cycle, false);
            Event window;
            window.kind = Kind::window;
            window.t = t_own - params.lead_ps;
            window.t_own = t_own;
            window.ring_cycle = edge.ring_cycle;
            // A stage shorter than the lead happens only far from the balance, with the
            // ring running free in a search or recount: the window can't open before the
            // edge that times it, and nothing integrates its decision. With injection on it
            // would inject at a time the model does not know.
            if (window.t < edge.t) {
                if (line.inj && config.injection)
                    throw Failure("lead_ps " + std::to_string(params.lead_ps) +
                                  " is longer than the stage before the own edge (" +
                                  std::to_string(t_own - edge.t) + " ps) with injection on");
                window.t = edge.t;
            }
            push(window);
        } else if (edge.ring_cycle != injecting_cycle && edge.ring_cycle != parking_cycle) {
            start_cycle(edge.t, false);  // own edge
        }
    }

    // selgen's window in div8 state 7, then the detector. A park the logic asks for while the
    // line runs is taken here: the mux holds the reference input from the opening.
    void on_window(const Event& window) {
        if (div8 != 7) return;
        const double t_open = window.t;
        const double t_own = window.t_own;
        Cycle record;
        record.k = static_cast<int>(cycles.size());
        record.t_own = t_own;
        record.period_nominal = sum_nominal;
        record.period_tone = sum_tone;
        record.period_drift = sum_drift;
        if (line.park && !parked) {
            parked = true;
            parking_cycle = window.ring_cycle;
            park_t.push_back(t_open);
            record.parks = true;
        }
        reference_through(t_own + params.timeout_ps + params.t_ref_ps);
        // last reference edge at or before the opening
        const int last = static_cast<int>(
            std::upper_bound(t_ref.begin() + 1, t_ref.end(), t_open) - t_ref.begin() - 1);
        int compared = -1;
        if (line.inj && config.injection && !parked) {
            const bool high = last >= 1 && t_open < t_ref[last] + params.t_ref_ps / 2;
            if (high) {
                record.late = true;  // skipped: the reference was already high
            } else if (reference(last + 1) <= t_own + params.timeout_ps) {
                record.injected = true;
                compared = last + 1;
                inject_k = compared;
                injecting_cycle = window.ring_cycle;
            }
        }
        if (compared < 0) {  // the edge nearest the own edge
            const int after = static_cast<int>(
                std::upper_bound(t_ref.begin() + 1, t_ref.end(), t_own) - t_ref.begin());
            const int size = static_cast<int>(t_ref.size());
            if (after == size)
                compared = size > 1 ? size - 1 : -1;
            else
                compared = (after > 1 && t_own - t_ref[after - 1] < t_ref[after] - t_own)
                               ? after - 1
                               : after;
        }
        record.t_ref = compared > 0 ? t_ref[compared] : std::nan("");
        record.e = t_own - record.t_ref;
        record.n_det = n_det.draw();
        record.early = record.e + params.z_det_ps + record.n_det < 0;
        status.early = record.early;
        status.injected = record.injected;
        status.late = record.late;
        cycles.push_back(record);
        untaken = record.k;
    }

    void on_div8(const Event& clock) {
        if (preset_until >= 0 && clock.t1 >= preset_until) {
            preset_until = -1;  // the preset still holds div8 at 0
            return;
        }
        div8 = (div8 + 1) % 8;
        if (div8 == 0) logic.fall();
        if (div8 != 4) return;
        status.parked = parked;  // clk_div rising
        const Logic::Outputs out = logic.rise(status);
        ticks.push_back({clock.t, parked, out});
        ticked = true;
        if (untaken >= 0) {
            cycles[static_cast<std::size_t>(untaken)].f = out.code();
            cycles[static_cast<std::size_t>(untaken)].locked = out.locked;
            untaken = -1;
            taken = true;
        }
        host_check(clock.t);
        codes_in_flight.push_back(out);
        Event codes;
        codes.kind = Kind::codes;
        codes.t = clock.t + params.logic_ps;
        push(codes);
    }

    // rst_n: the flops change at once, the line sees them logic_ps later
    void on_reset(const Event& edge) {
        logic.reset(edge.index == 1);
        codes_in_flight.push_back(logic.outputs());
        Event codes;
        codes.kind = Kind::codes;
        codes.t = edge.t + params.logic_ps;
        push(codes);
    }

    void on_codes() {
        line = codes_in_flight.front();
        codes_in_flight.pop_front();
    }

    // the host: one access open at a time, the next issued when host_ack has answered
    void host_issue(double t) {
        if (host_open >= 0 || host_waiting.empty()) return;
        const HostAccess access = host_waiting.front();
        host_waiting.pop_front();
        logic.host_request(access.write, access.addr, access.wdata);
        host.push_back({access, t, -1, 0});
        host_open = static_cast<int>(host.size()) - 1;
    }

    void host_check(double t) {
        if (host_open < 0) return;
        const Logic::HostRead read = logic.host_read();
        if (!read.done) return;
        host[static_cast<std::size_t>(host_open)].t_done = t;
        host[static_cast<std::size_t>(host_open)].rdata = read.rdata;
        host_open = -1;
        host_issue(t);
    }

    void on_host(const Event& event) {
        host_waiting.push_back(config.host[static_cast<std::size_t>(event.index)]);
        host_issue(event.t);
    }

    void step() {
        const Event event = queue.top();
        queue.pop();
        now = event.t;
        switch (event.kind) {
            case Kind::codes: on_codes(); break;
            case Kind::reset: on_reset(event); break;
            case Kind::host: on_host(event); break;
            case Kind::div8: on_div8(event); break;
            case Kind::reference: on_reference(event); break;
            case Kind::train_fall: start_train(event.t, 4); break;
            case Kind::node: on_node(event); break;
            case Kind::window: on_window(event); break;
        }
    }

    // runs until stop() after a step that set `flag`; the limit in reference cycles and in
    // as many periods of time
    void run_while(bool State::*flag, const std::function<bool()>& stop, long max_cycles) {
        const long start = references;
        const double t_start = now;
        while (!queue.empty()) {
            if (queue.top().t - t_start > (max_cycles + 1) * params.t_ref_ps ||
                references - start > max_cycles)
                throw Failure("no result within " + std::to_string(max_cycles) +
                              " reference cycles (" + std::to_string(cycles.size()) +
                              " windows seen)");
            step();
            if (this->*flag) {
                this->*flag = false;
                if (stop()) return;
            }
        }
        throw Failure("the loop ran out of events");
    }
};

Loop::Loop(const Params& params, const StageDelays& delays, const LoopConfig& config)
    : state_(std::make_unique<State>(params, delays, config)) {
    if (config.reset_cycles < 1) throw Failure("reset needs at least one reference cycle");
    state_->logic.reset(true);
    state_->line = state_->logic.outputs();
    Event release;
    release.kind = Kind::reset;
    release.index = 0;
    release.t = (config.reset_cycles + 0.5) * params.t_ref_ps;
    state_->push(release);
    for (const auto& edge : config.resets) {
        Event reset;
        reset.kind = Kind::reset;
        reset.index = edge.asserted ? 1 : 0;
        reset.t = edge.t_ps;
        state_->push(reset);
    }
    const double t_first = state_->reference(1);
    if (t_first != ReferenceSchedule::none) {
        Event first;
        first.kind = Kind::reference;
        first.index = 1;
        first.t = t_first;
        state_->push(first);
    }
    for (std::size_t i = 0; i < config.host.size(); ++i) {
        Event access;
        access.kind = Kind::host;
        access.index = static_cast<int>(i);
        access.t = config.host[i].t_ps;
        state_->push(access);
    }
}

Loop::~Loop() = default;

void Loop::run(const std::function<bool(const std::vector<Cycle>&)>& done,
               long max_reference_cycles) {
    State& state = *state_;
    state.taken = false;
    state.run_while(&State::taken, [&] { return done(state.cycles); }, max_reference_cycles);
}

void Loop::run_ticks(const std::function<bool(const Tick&)>& done, long max_reference_cycles) {
    State& state = *state_;
    state.ticked = false;
    state.run_while(&State::ticked, [&] { return done(state.ticks.back()); },
                    max_reference_cycles);
}

void Loop::run_until(double t_ps) {
    State& state = *state_;
    while (!state.queue.empty() && state.queue.top().t <= t_ps) state.step();
    state.taken = state.ticked = false;
}

const std::vector<Cycle>& Loop::cycles() const { return state_->cycles; }
const std::array<std::vector<double>, 8>& Loop::phases() const { return state_->phases; }
const std::vector<Pulse>& Loop::pulses() const { return state_->pulses; }
const std::vector<Tick>& Loop::ticks() const { return state_->ticks; }
const std::vector<double>& Loop::reference_edges() const { return state_->passed; }
const std::vector<HostRecord>& Loop::host() const { return state_->host; }
double Loop::unpark_time() const {
    return state_->unpark_t.empty() ? -1 : state_->unpark_t.front();
}
const std::vector<double>& Loop::unparks() const { return state_->unpark_t; }
const std::vector<double>& Loop::parks() const { return state_->park_t; }
bool Loop::parked() const { return state_->parked; }
Logic::Outputs Loop::logic_outputs() const { return state_->logic.outputs(); }
double Loop::now() const { return state_->now; }

}  // namespace lanephase::model

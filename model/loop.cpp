#include "loop.hpp"

#include <algorithm>
#include <cmath>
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

// At equal times new codes come first (a code is in force for an edge entering then), then
// the logic's reset, the clocks, and the edges.
enum class Kind { codes, release, div8, reference, train_fall, node, window };

struct Event {
    double t = 0;
    Kind kind = Kind::node;
    long order = 0;
    int index = 0;        // node 0..63 (s1, s2, s3, s4, s1b, ... s4b, s1, ...), or reference k
    long ring_cycle = 0;  // the free cycle a node or window belongs to
    bool parked_train = false;
    double t1 = 0;        // div8: the t1 edge it counts
    double t_own = 0;     // window: the own edge it waits for
    Logic::Outputs codes;
};

struct Later {
    bool operator()(const Event& a, const Event& b) const {
        if (a.t != b.t) return a.t > b.t;
        if (a.kind != b.kind) return a.kind > b.kind;
        return a.order > b.order;
    }
};

}  // namespace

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

    std::priority_queue<Event, std::vector<Event>, Later> queue;
    long order = 0;
    std::vector<double> t_ref{0.0};  // reference edges at the mux, k = 1, 2, ...
    long references = 0;

    Logic::Outputs line;   // the logic's outputs as they reach the line and selgen
    Logic::Inputs status;  // early, injected, late of the last window; parked
    bool parked = true;
    int div8 = 0;              // Johnson state 0..7: clk_div high in 4..7, st7 in 7
    double preset_until = -1;  // the unpark train's t1 edge falls inside the preset
    double unpark_t = -1;
    double start_extra = 0;

    long ring_cycle = 0;  // free cycles started
    long injecting_cycle = -1;
    int inject_k = -1;  // the reference edge an open window waits for
    double sum_nominal = 0;
    double sum_tone = 0;

    std::vector<Cycle> cycles;
    int untaken = -1;
    bool taken = false;
    std::array<std::vector<double>, 8> phases;

    State(const Params& p, const StageDelays& d, const LoopConfig& c)
        : params(p),
          delays(d),
          config(c),
          logic({p.band, c.f_start, c.kisel, c.lock_count}),
          white(c.seed, Source::ring_white, c.noise.ring ? p.white_ps : 0),
          refbuf(c.seed, Source::refbuf, c.noise.refbuf ? p.refbuf_ps : 0),
          phbuf(c.seed, Source::phbuf, c.noise.phbuf ? p.phbuf_ps : 0),
          n_det(c.seed, Source::detector, c.noise.detector ? p.det_noise_ps : 0),
          flicker(c.seed, c.noise.ring ? p.flicker_h : 0) {}

    void push(Event event) {
        event.order = order++;
        queue.push(event);
    }

    // t_ref[k] = k T_ref + refbuf noise, drawn in k order whoever asks first
    double reference(int k) {
        while (static_cast<int>(t_ref.size()) <= k)
            t_ref.push_back(static_cast<double>(t_ref.size()) * params.t_ref_ps + refbuf.draw());
        return t_ref[static_cast<std::size_t>(k)];
    }

    // one stage traversal entered at t: D_i(band, code in force) * (1 + y(t)) + white
    double traverse(int stage, double t) {
        const double nominal = delays.delay(line.band, stage, line.stage_code[stage]);
        const double tone = config.tone_y == 0
                                ? 0
                                : config.tone_y * std::sin(2 * pi * config.tone_hz * t * 1e-12);
        const double y = flicker.at(t) + tone;
        sum_nominal += nominal;
        sum_tone += nominal * tone;
        const double start = start_extra;
        start_extra = 0;
        return nominal * (1 + y) + white.draw() + start;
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
        sum_nominal = sum_tone = 0;
        const double t_s1 = t_enter - (injected ? params.d_inj_ps : 0) + traverse(0, t_enter);
        if (injected) start_extra = params.after_injection_ps;  // on the traversal after s1
        node(0, t_s1, ring_cycle, false);
    }

    // parked: one train of four stages a reference edge, its falling edge t_ref/2 later
    void start_train(double t_enter, int first_node) {
        const double t_s1 = t_enter - params.d_inj_ps + traverse(0, t_enter);
        node(first_node, t_s1, 0, true);
    }

    void on_reference(const Event& edge) {
        ++references;
        Event next;
        next.kind = Kind::reference;
        next.index = edge.index + 1;
        next.t = reference(edge.index + 1);
        push(next);
        if (parked) {
            if (line.park) {
                start_train(edge.t, 0);
                Event fall;
                fall.kind = Kind::train_fall;
                fall.t = edge.t + params.t_ref_ps / 2;
                push(fall);
            } else {  // unpark: the line runs free from this edge, div8 preset to 0
                parked = false;
                unpark_t = edge.t;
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

    void on_node(const Event& edge) {
        const int n = edge.index;
        phases[static_cast<std::size_t>(n % 8)].push_back(edge.t + params.phase_ps +
                                                           phbuf.draw());
        if (n % 8 == 0) {  // s1 rising: t1 clocks div8
            Event clock;
            clock.kind = Kind::div8;
            clock.t1 = edge.t + params.tap_ps;
            clock.t = clock.t1 + params.div8_ps;
            push(clock);
        }
        if (edge.parked_train) {
            if (n % 4 != 3) node(n + 1, edge.t + traverse((n + 1) % 4, edge.t), 0, true);
            return;
        }
        if (n < own_node - 1) {
            node(n + 1, edge.t + traverse((n + 1) % 4, edge.t), edge.ring_cycle, false);
        } else if (n == own_node - 1) {
            const double t_own = edge.t + traverse(own_node % 4, edge.t);
            node(own_node, t_own, edge.ring_cycle, false);
            Event window;
            window.kind = Kind::window;
            window.t = t_own - params.lead_ps;
            window.t_own = t_own;
            window.ring_cycle = edge.ring_cycle;
            if (window.t < edge.t)
                throw Failure("lead_ps " + std::to_string(params.lead_ps) +
                              " is longer than the stage before the own edge (" +
                              std::to_string(t_own - edge.t) + " ps)");
            push(window);
        } else if (edge.ring_cycle != injecting_cycle) {
            start_cycle(edge.t, false);  // own edge
        }
    }

    // selgen's window in div8 state 7, then the detector
    void on_window(const Event& window) {
        if (div8 != 7) return;
        const double t_open = window.t;
        const double t_own = window.t_own;
        while (t_ref.back() <= t_own + params.timeout_ps + params.t_ref_ps)
            reference(static_cast<int>(t_ref.size()));
        // last reference edge at or before the opening
        const int last = static_cast<int>(
            std::upper_bound(t_ref.begin() + 1, t_ref.end(), t_open) - t_ref.begin() - 1);
        Cycle record;
        record.k = static_cast<int>(cycles.size());
        record.t_own = t_own;
        record.period_nominal = sum_nominal;
        record.period_tone = sum_tone;
        int compared = -1;
        if (line.inj && config.injection && !parked) {
            const bool high = last >= 1 && t_open < t_ref[last] + params.t_ref_ps / 2;
            if (high) {
                record.late = true;  // skipped: the reference was already high
            } else if (t_ref[last + 1] <= t_own + params.timeout_ps) {
                record.injected = true;
                compared = last + 1;
                inject_k = compared;
                injecting_cycle = window.ring_cycle;
            }
        }
        if (compared < 0) {  // the edge nearest the own edge
            const int after = static_cast<int>(
                std::upper_bound(t_ref.begin() + 1, t_ref.end(), t_own) - t_ref.begin());
            compared = (after > 1 && t_own - t_ref[after - 1] < t_ref[after] - t_own)
                           ? after - 1
                           : after;
        }
        record.t_ref = t_ref[compared];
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
        if (untaken >= 0) {
            cycles[static_cast<std::size_t>(untaken)].f = out.code();
            cycles[static_cast<std::size_t>(untaken)].locked = out.locked;
            untaken = -1;
            taken = true;
        }
        Event codes;
        codes.kind = Kind::codes;
        codes.t = clock.t + params.logic_ps;
        codes.codes = out;
        push(codes);
    }

    void on_codes(const Event& update) {
        if (!parked && update.codes.park && !line.park)
            throw Failure("the logic parked a running line: parking again is not modelled");
        line = update.codes;
    }
};

Loop::Loop(const Params& params, const StageDelays& delays, const LoopConfig& config)
    : state_(std::make_unique<State>(params, delays, config)) {
    if (config.reset_cycles < 1) throw Failure("reset needs at least one reference cycle");
    state_->logic.reset(true);
    state_->line = state_->logic.outputs();
    Event release;
    release.kind = Kind::release;
    release.t = (config.reset_cycles + 0.5) * params.t_ref_ps;
    state_->push(release);
    Event first;
    first.kind = Kind::reference;
    first.index = 1;
    first.t = state_->reference(1);
    state_->push(first);
}

Loop::~Loop() = default;

void Loop::run(const std::function<bool(const std::vector<Cycle>&)>& done,
               long max_reference_cycles) {
    State& state = *state_;
    const long start = state.references;
    while (!state.queue.empty()) {
        const Event event = state.queue.top();
        state.queue.pop();
        switch (event.kind) {
            case Kind::codes: state.on_codes(event); break;
            case Kind::release: state.logic.reset(false); break;
            case Kind::div8: state.on_div8(event); break;
            case Kind::reference: state.on_reference(event); break;
            case Kind::train_fall: state.start_train(event.t, 4); break;
            case Kind::node: state.on_node(event); break;
            case Kind::window: state.on_window(event); break;
        }
        if (state.taken) {
            state.taken = false;
            if (done(state.cycles)) return;
        }
        if (state.references - start > max_reference_cycles)
            throw Failure("no result within " + std::to_string(max_reference_cycles) +
                          " reference cycles (" + std::to_string(state.cycles.size()) +
                          " windows seen)");
    }
    throw Failure("the loop ran out of events");
}

const std::vector<Cycle>& Loop::cycles() const { return state_->cycles; }
const std::array<std::vector<double>, 8>& Loop::phases() const { return state_->phases; }
double Loop::unpark_time() const { return state_->unpark_t; }

}  // namespace lanephase::model

// The event-driven loop: reference, ring, taps, div8, selgen's window, detector and the logic.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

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

struct LoopConfig {
    int f_start = 0;
    int kisel = 2;
    int lock_count = 64;
    std::uint64_t seed = 1;
    NoiseSwitches noise;
    bool injection = true;  // false holds selgen's inj low: the ring runs free
    double tone_y = 0;      // sinusoidal y on the ring's free period
    double tone_hz = 0;
    int reset_cycles = 2;   // reference cycles with rst_n low
};

// One window, k counted from the first after unpark.
struct Cycle {
    int k = 0;
    double t_ref = 0;  // the reference edge the detector compared (the injecting one, if any)
    double t_own = 0;
    double e = 0;      // t_own - t_ref
    double n_det = 0;  // the detector's noise at this decision
    bool early = false;
    bool injected = false;
    bool late = false;
    int f = -1;        // F at the line after the logic took this window
    bool locked = false;
    double period_nominal = 0;  // sum of D over the 64 traversals ending here
    double period_tone = 0;     // sum of D * y_tone over the same traversals
};

class Loop {
public:
    Loop(const Params& params, const StageDelays& delays, const LoopConfig& config);
    ~Loop();

    // Runs on until done() holds after the logic has taken a window; fails after
    // max_reference_cycles more reference edges.
    void run(const std::function<bool(const std::vector<Cycle>&)>& done,
             long max_reference_cycles);

    const std::vector<Cycle>& cycles() const;
    // PH rising edges (ps), ph0..ph7
    const std::array<std::vector<double>, 8>& phases() const;
    double unpark_time() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace lanephase::model

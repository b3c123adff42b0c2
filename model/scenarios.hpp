// The logic's cases around the loop model: cold start, calibration that can't succeed, the
// reference lost and returning, loss of lock, clamps, drift while parked, band hop and reset;
// and the relock and shortest-pulse figures drawn from the same runs.
#pragma once

#include <string>
#include <vector>

#include "params.hpp"
#include "stages.hpp"

namespace lanephase::model {

// one case: its checks, and what it shows of relock and pulse width
struct CaseResult {
    std::string name;
    std::vector<std::string> failed;  // each check that failed, in words
    double relock_us = -1;            // first returning reference edge to the lock flag
    double min_pulse_pct = -1;        // shortest phase pulse it judges, % of t_ref / 8
    std::string note;                 // what the run did, for the log
};

struct LogicBench {
    std::vector<CaseResult> cases;
    int failures() const;
};

// every case of the logic bench at these parameters
LogicBench logic_bench(const Params& params, const StageDelays& delays);

// relock after loss of reference (stops high and low at eight phases, a truncated stop, a
// 1 ms stop, gaps of one to six edges, drift of supply and temperature while parked) and the
// shortest pulse over those runs, entry to TRACK with the codes off by up to 2 % (the first
// window's reference edge swept across the window in about 20 ps steps) and a reference phase
// step in lock swept across the window in 20 ps steps
struct EventFigures {
    double relock_us = 0;        // the worst case's; a case that did not relock counts 100
    std::string relock_case;
    double min_pulse_pct = 0;
    std::string min_pulse_case;
    int failures = 0;            // cases with a failed check
    std::vector<CaseResult> cases;
};
EventFigures events(const Params& params, const StageDelays& delays);

}  // namespace lanephase::model

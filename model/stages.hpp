// Stage delays D_i(band, c) of the line, built from the measured free-ring periods.
#pragma once

#include <array>
#include <map>
#include <utility>

#include "params.hpp"

namespace lanephase::model {

constexpr int stages = 4;
constexpr int stage_code_max = 127;

// stage i runs at floor((F + i) / 4), clamped (the logic's spread of F)
int stage_code(int f, int stage);

class StageDelays {
public:
    explicit StageDelays(const Params& params);

    // D_i(band, c), c clamped to 0..127; a band with no points takes the loop band's delays
    double delay(int band, int stage, int code) const;
    // free-ring period 2 * sum_i D_i(band, floor((F + i) / 4))
    double period(int band, int f) const;

    int loop_band() const { return band_; }
    int first_f() const { return first_f_; }
    int last_f() const { return last_f_; }
    // codes stage i passes through over the measured F range
    std::pair<int, int> measured_codes(int stage) const;

    // fractional F of the loop band where 8 * period(F) = eight_periods_ps
    double balance(double eight_periods_ps) const;

private:
    int band_;
    int first_f_;
    int last_f_;
    std::array<std::array<double, stage_code_max + 1>, stages> loop_;
    std::map<int, std::pair<double, double>> ends_;  // other bands: period at F 0, F 508
};

}  // namespace lanephase::model

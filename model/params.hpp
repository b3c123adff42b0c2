// Parameter file of the loop model, written by the model and loop benches.
#pragma once

#include <map>
#include <optional>
#include <string>

#include "table.hpp"

namespace lanephase::model {

// A parameter file that cannot be used: names the file, and the line and key where known.
struct ParamError : lanephase::measure::Failure {
    using Failure::Failure;
};

constexpr int bands = 16;
constexpr int f_max = 508;  // 4 stages x 127

struct Params {
    std::string source;
    std::string corner;
    double t_ref_ps = 0;
    int band = 0;
    std::map<int, std::map<int, double>> period_ps;  // band -> F -> free-ring period
    double d_inj_ps = 0;
    double z_det_ps = 0;
    double det_noise_ps = 0;
    double lead_ps = 0;
    double close_ps = 0;
    double timeout_ps = 0;
    double tap_ps = 0;
    double div8_ps = 0;
    double logic_ps = 0;
    double phase_ps = 0;
    double white_ps = 0;
    double flicker_h = 0;
    double refbuf_ps = 0;
    double phbuf_ps = 0;
    double unpark_ps = 0;
    double after_injection_ps = 0;
    std::optional<double> supply_ps_per_v;
    std::optional<double> temp_ps_per_k;
};

Params parse_params(const std::string& text, const std::string& source);
Params read_params(const std::string& path);

}  // namespace lanephase::model

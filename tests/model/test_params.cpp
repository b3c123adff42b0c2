// Parameter file and stage delays.

#include <regex>

#include "check.hpp"
#include "params.hpp"
#include "stages.hpp"

namespace lanephase::model::test {

namespace {

std::string base() { return read(cases + "/uniform.params"); }

// text with the first line starting with `key ` replaced (or removed when `line` is empty)
std::string with(const std::string& key, const std::string& line) {
    const std::regex first("(^|\n)" + key + " [^\n]*");
    return std::regex_replace(base(), first, line.empty() ? "$1" : "$1" + line,
                              std::regex_constants::format_first_only);
}

// the reader fails, and its message names each of `names`
void check_refused(const std::string& name, const std::string& text,
                   const std::vector<std::string>& names, const std::string& what) {
    const std::string path = write(name, text);
    std::string message;
    try {
        parse_params(text, path);
    } catch (const ParamError& e) {
        message = e.what();
    }
    bool named = !message.empty();
    for (const auto& n : names) named = named && message.find(n) != std::string::npos;
    if (!named) std::cout << "  message: '" << message << "'\n";
    check(named, what);
    const Run r = lpmodel({"lock", path, "--f-start", "200"});
    check(r.status == 1 && r.out.empty() && r.err.find(path) != std::string::npos,
          what + " (lpmodel exits 1, names the file)");
}

}  // namespace

void test_params() {
    const Params p = read_params(cases + "/uniform.params");
    check(p.corner == "uniform" && p.band == 3 && p.t_ref_ps == 12500 && p.lead_ps == 120 &&
              p.logic_ps == 300 && p.period_ps.at(3).at(508) == 1716.25,
          "uniform.params reads back");
    check(!p.supply_ps_per_v && !p.temp_ps_per_k, "the drift sensitivities are optional");
    const Params drift = parse_params(base() + "supply_ps_per_v -250\ntemp_ps_per_k 0.4 # per K\n",
                                      "drift");
    check(drift.supply_ps_per_v && *drift.supply_ps_per_v == -250 && drift.temp_ps_per_k &&
              *drift.temp_ps_per_k == 0.4,
          "optional keys read, trailing comment ignored");

    std::string message;
    try {
        read_params(scratch + "/none.params");
    } catch (const ParamError& e) {
        message = e.what();
    }
    check(message.find("none.params") != std::string::npos, "a missing file fails, named");
    const Run missing = lpmodel({"lock", scratch + "/none.params", "--f-start", "200"});
    check(missing.status == 1 && missing.out.empty(), "lpmodel exits 1 on a missing file");

    const int lead_line = 11;  // of uniform.params
    check_refused("no_lead.params", with("lead_ps", ""), {"no_lead.params", "missing key lead_ps"},
                  "a missing key fails");
    check_refused("no_corner.params", with("corner", ""), {"missing key corner"},
                  "a missing corner fails");
    check_refused("unknown.params", with("lead_ps", "lead_ps 120\nleed_ps 120"),
                  {"unknown.params:" + std::to_string(lead_line + 1), "leed_ps", "unknown key"},
                  "an unknown key fails with its line");
    check_refused("twice.params", with("lead_ps", "lead_ps 120\nlead_ps 110"),
                  {"twice.params:" + std::to_string(lead_line + 1), "lead_ps", "given twice"},
                  "a duplicate scalar key fails");
    check_refused("twice_point.params", base() + "period_ps 3 508 1716.3\n",
                  {"period_ps", "given twice"}, "a duplicate period point fails");
    check_refused("garbled.params", with("lead_ps", "lead_ps 12O"),
                  {"garbled.params:" + std::to_string(lead_line), "lead_ps", "'12O'"},
                  "a garbled number fails with its line and key");
    check_refused("nan.params", with("lead_ps", "lead_ps nan"), {"lead_ps", "nan"},
                  "nan is not a finite number");
    check_refused("inf.params", with("timeout_ps", "timeout_ps inf"), {"timeout_ps"},
                  "inf is not a finite number");
    check_refused("fields.params", with("lead_ps", "lead_ps 120 130"), {"lead_ps", "2 values"},
                  "a scalar with two values fails");
    check_refused("fraction.params", with("band", "band 3.5"), {"band", "3.5"},
                  "a fractional band fails");
    check_refused("one_point.params", with("period_ps", ""),
                  {"one_point.params", "band 3", "1 period"},
                  "one period point in the loop's band fails");
    check_refused("other_band.params", with("band", "band 4"), {"band 4", "0 period"},
                  "no period point in the loop's band fails");
    check_refused("interior.params", base() + "period_ps 5 0 1300\nperiod_ps 5 200 1400\n",
                  {"band 5", "F 200"}, "another band with an interior point fails");
    check_refused("one_end.params", base() + "period_ps 5 0 1300\n", {"band 5", "both"},
                  "another band with one end fails");
    check_refused("negative.params", with("white_ps", "white_ps -0.1"), {"white_ps", "negative"},
                  "a negative noise figure fails");
    check_refused("fine.params", base() + "period_ps 3 509 1717\n", {"fine code", "509"},
                  "F past 508 fails");
}

void test_stages() {
    // uneven points, steps of every size: 2 sum_i D_i(floor((F + i)/4)) gives each T(F) exactly
    Params p = parse_params(base(), "uniform");
    p.band = 6;
    p.period_ps[6] = {{150, 1555.0}, {151, 1555.4}, {152, 1555.45}, {155, 1556.3},
                      {163, 1557.0}, {171, 1559.9}};
    const StageDelays d(p);
    double worst = 0;
    for (const auto& [f, t] : p.period_ps[6])
        worst = std::max(worst, std::fabs(d.period(6, f) - t));
    check_near(worst, 0, 1e-9, "stage delays reproduce every measured period");
    for (int i = 0; i < stages; ++i)
        check_near(d.delay(6, i, stage_code(150, i)), 1555.0 / 8, 1e-12,
                   "each stage gets T/8 at the lowest measured F");
    // beyond the ends the end slopes: 0.4 ps of period per F below, 0.3625 above
    check_near(d.period(6, 140) - d.period(6, 150), -4.0, 1e-9, "below the points: first slope");
    check_near(d.period(6, 181) - d.period(6, 171), 3.625, 1e-9, "above the points: last slope");
    // F 152 -> 155 is three steps, of stages 3, 2 and 1 (F = 4c - i), each 0.85/6 ps
    check_near(d.delay(6, 1, 39) - d.delay(6, 1, 38), 0.85 / 6, 1e-12,
               "stage 1 steps to 39 at F 4 x 39 - 1 = 155: its share of 152..155");
    check(d.measured_codes(0) == std::make_pair(37, 42) &&
              d.measured_codes(3) == std::make_pair(38, 43),
          "measured codes by stage (floor((F + i)/4) over 150..171)");
    check_near(d.delay(6, 0, 200), d.delay(6, 0, 127), 0, "codes clamp at 127");
    check_near(d.delay(6, 2, -3), d.delay(6, 2, 0), 0, "codes clamp at 0");

    // another band from its ends, linear; a band with no points takes the loop band's
    p.period_ps[9] = {{0, 1300.0}, {508, 1400.0}};
    const StageDelays two(p);
    check_near(two.period(9, 254), 1350, 1e-9, "another band is linear between F 0 and F 508");
    check_near(two.period(9, 0), 1300, 1e-9, "another band at F 0");
    check_near(two.period(2, 160), two.period(6, 160), 0, "a band with no points takes the loop's");

    const StageDelays uniform(read_params(cases + "/uniform.params"));
    check_near(uniform.balance(12500), 200.5, 1e-9, "uniform balance at F 200.5");
    check_near(uniform.delay(3, 2, 50), 182.78125 + 12.5, 1e-9, "uniform D_i(50)");
    bool refused = false;
    try {
        uniform.balance(20000);
    } catch (const lanephase::measure::Failure&) {
        refused = true;
    }
    check(refused, "a balance outside the band's range fails");
}

}  // namespace lanephase::model::test

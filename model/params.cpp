#include "params.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

namespace lanephase::model {

namespace {

enum class Need { any, positive, not_negative };

struct Scalar {
    double Params::*field;
    Need need;
};

const std::map<std::string, Scalar>& scalars() {
    static const std::map<std::string, Scalar> keys = {
        {"t_ref_ps", {&Params::t_ref_ps, Need::positive}},
        {"d_inj_ps", {&Params::d_inj_ps, Need::any}},
        {"z_det_ps", {&Params::z_det_ps, Need::any}},
        {"det_noise_ps", {&Params::det_noise_ps, Need::not_negative}},
        {"lead_ps", {&Params::lead_ps, Need::positive}},
        {"close_ps", {&Params::close_ps, Need::positive}},
        {"timeout_ps", {&Params::timeout_ps, Need::positive}},
        {"tap_ps", {&Params::tap_ps, Need::not_negative}},
        {"div8_ps", {&Params::div8_ps, Need::not_negative}},
        {"logic_ps", {&Params::logic_ps, Need::not_negative}},
        {"phase_ps", {&Params::phase_ps, Need::not_negative}},
        {"white_ps", {&Params::white_ps, Need::not_negative}},
        {"flicker_h", {&Params::flicker_h, Need::not_negative}},
        {"refbuf_ps", {&Params::refbuf_ps, Need::not_negative}},
        {"phbuf_ps", {&Params::phbuf_ps, Need::not_negative}},
        {"unpark_ps", {&Params::unpark_ps, Need::any}},
        {"after_injection_ps", {&Params::after_injection_ps, Need::any}},
    };
    return keys;
}

const std::map<std::string, std::optional<double> Params::*>& optionals() {
    static const std::map<std::string, std::optional<double> Params::*> keys = {
        {"supply_ps_per_v", &Params::supply_ps_per_v},
        {"temp_ps_per_k", &Params::temp_ps_per_k},
    };
    return keys;
}

std::vector<std::string> fields_of(const std::string& line) {
    std::istringstream in(line.substr(0, line.find('#')));
    std::vector<std::string> fields;
    for (std::string f; in >> f;) fields.push_back(f);
    return fields;
}

struct Line {
    std::string where;  // file:line: key
    std::vector<std::string> fields;

    [[noreturn]] void fail(const std::string& message) const {
        throw ParamError(where + ": " + message);
    }
    void want(std::size_t values, const std::string& form) const {
        if (fields.size() != values + 1)
            fail("expected `" + fields[0] + " " + form + "`, found " +
                 std::to_string(fields.size() - 1) + " values");
    }
    double number(std::size_t k) const {
        try {
            return lanephase::measure::parse_number(fields[k], where);
        } catch (const lanephase::measure::Failure& e) {
            throw ParamError(e.what());
        }
    }
    int whole(std::size_t k, int low, int high, const std::string& what) const {
        const double x = number(k);
        if (x != std::floor(x) || x < low || x > high)
            fail(what + " '" + fields[k] + "' is not a whole number in " + std::to_string(low) +
                 ".." + std::to_string(high));
        return static_cast<int>(x);
    }
};

void check_need(const Line& line, double value, Need need) {
    if (need == Need::positive && !(value > 0)) line.fail("must be positive");
    if (need == Need::not_negative && value < 0) line.fail("must not be negative");
}

}  // namespace

Params parse_params(const std::string& text, const std::string& source) {
    Params p;
    p.source = source;
    std::set<std::string> seen;
    std::istringstream in(text);
    std::string raw;
    for (int number = 1; std::getline(in, raw); ++number) {
        const auto fields = fields_of(raw);
        if (fields.empty()) continue;
        const Line line{source + ":" + std::to_string(number) + ": " + fields[0], fields};
        const std::string& key = fields[0];
        if (key == "period_ps") {
            line.want(3, "BAND F PS");
            const int band = line.whole(1, 0, bands - 1, "band");
            const int f = line.whole(2, 0, f_max, "fine code");
            const double t = line.number(3);
            if (!(t > 0)) line.fail("period must be positive");
            if (!p.period_ps[band].emplace(f, t).second)
                line.fail("band " + std::to_string(band) + " F " + std::to_string(f) +
                          " given twice");
            continue;
        }
        if (!seen.insert(key).second) {
            if (scalars().count(key) || optionals().count(key) || key == "corner" ||
                key == "band")
                line.fail("given twice");
        }
        if (key == "corner") {
            line.want(1, "NAME");
            p.corner = fields[1];
        } else if (key == "band") {
            line.want(1, "B");
            p.band = line.whole(1, 0, bands - 1, "band");
        } else if (const auto s = scalars().find(key); s != scalars().end()) {
            line.want(1, "V");
            const double v = line.number(1);
            check_need(line, v, s->second.need);
            p.*(s->second.field) = v;
        } else if (const auto o = optionals().find(key); o != optionals().end()) {
            line.want(1, "V");
            p.*(o->second) = line.number(1);
        } else {
            line.fail("unknown key");
        }
    }
    std::vector<std::string> required = {"corner", "band"};
    for (const auto& [key, scalar] : scalars()) required.push_back(key);
    for (const auto& key : required)
        if (!seen.count(key)) throw ParamError(source + ": missing key " + key);

    const auto loop = p.period_ps.find(p.band);
    const std::size_t points = loop == p.period_ps.end() ? 0 : loop->second.size();
    if (points < 2)
        throw ParamError(source + ": period_ps: band " + std::to_string(p.band) + " has " +
                         std::to_string(points) +
                         " period points; the loop's band needs at least two");
    for (const auto& [band, curve] : p.period_ps) {
        if (band == p.band) continue;
        for (const auto& [f, t] : curve)
            if (f != 0 && f != f_max)
                throw ParamError(source + ": period_ps: band " + std::to_string(band) + " F " +
                                 std::to_string(f) +
                                 ": a band the loop does not run in takes F 0 and F 508 only");
        if (curve.size() != 2)
            throw ParamError(source + ": period_ps: band " + std::to_string(band) +
                             " needs both F 0 and F 508");
    }
    return p;
}

Params read_params(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw ParamError(path + ": cannot open parameter file");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw ParamError(path + ": read error");
    return parse_params(text.str(), path);
}

}  // namespace lanephase::model

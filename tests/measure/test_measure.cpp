// lpmeasure tests: waveforms with known answers, built here, plus one real ngspice file.
// usage: lpmeasure-test CASES_DIR SCRATCH_DIR

#include <cmath>
#include <algorithm>
#include <array>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <numeric>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "cli.hpp"
#include "measure.hpp"
#include "table.hpp"

namespace m = lanephase::measure;

namespace {

int passed = 0;
int failed = 0;
std::string cases;
std::string scratch;

void check(bool ok, const std::string& what) {
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << '\n';
    }
}

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double pi = 3.14159265358979323846;
constexpr double vdd = 1.8;
constexpr double period = 1562.5 * ps;  // 640 MHz
constexpr double ref_period = 12.5 * ns;

// Command line, run in-process.
struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const {
        const auto found = figures.find(name);
        return found == figures.end() ? NAN : found->second;
    }
};

Run run(const std::vector<std::string>& args) {
    std::ostringstream out, err;
    Run r;
    r.status = m::run(args, out, err);
    r.out = out.str();
    r.err = err.str();
    std::istringstream lines(r.out);
    for (std::string line; std::getline(lines, line);) {
        const auto eq = line.find(" = ");
        if (eq == std::string::npos) continue;
        char* end = nullptr;
        const std::string value = line.substr(eq + 3);
        const double x = std::strtod(value.c_str(), &end);
        if (end != value.c_str() && *end == '\0') r.figures[line.substr(0, eq)] = x;
    }
    return r;
}

bool near(double value, double want, double tolerance) {
    return std::fabs(value - want) <= tolerance;
}

void check_figure(const Run& r, const std::string& name, double want, double tolerance,
                  const std::string& what) {
    const double got = r.figure(name);
    const bool ok = r.status == 0 && near(got, want, tolerance);
    if (!ok) std::cout << "  " << name << " = " << got << ", want " << want << "\n" << r.err;
    check(ok, what);
}

void check_fails(const Run& r, const std::string& what) {
    const bool ok = r.status != 0 && r.out.empty() && !r.err.empty();
    if (!ok) std::cout << "  status " << r.status << " stdout '" << r.out << "'\n";
    check(ok, what);
}

// A CSV's header line, and the start of its first row.
void check_csv_start(const std::string& path, const std::string& header_want,
                     const std::string& first_want, const std::string& what) {
    std::ifstream rows(path);
    std::string header, first;
    std::getline(rows, header);
    std::getline(rows, first);
    check(header == header_want && first.rfind(first_want, 0) == 0, what);
}

// A logic signal: 50 ps linear edges centred on the given crossing times.
struct Crossing {
    double t;
    bool rising;
};

std::vector<Crossing> clock(const std::vector<double>& rising, double high) {
    std::vector<Crossing> c;
    for (const double t : rising) {
        c.push_back({t, true});
        c.push_back({t + high, false});
    }
    return c;
}

double level(const std::vector<Crossing>& crossings, double t) {
    constexpr double half_edge = 25 * ps;
    double v = crossings.empty() || crossings.front().rising ? 0 : vdd;
    for (const auto& c : crossings) {
        if (t < c.t - half_edge) break;
        const double x = std::min(1.0, (t - (c.t - half_edge)) / (2 * half_edge));
        v = c.rising ? x * vdd : (1 - x) * vdd;
    }
    return v;
}

struct Wave {
    std::vector<double> time;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    void add(const std::string& name, const std::vector<Crossing>& crossings) {
        names.push_back(name);
        columns.emplace_back();
        for (const double t : time) columns.back().push_back(level(crossings, t));
    }
    void add_values(const std::string& name, const std::function<double(double)>& f) {
        names.push_back(name);
        columns.emplace_back();
        for (const double t : time) columns.back().push_back(f(t));
    }
    // ngspice wrdata layout.
    std::string text() const {
        std::string s = " time           ";
        for (const auto& n : names) s += " " + n + std::string(n.size() < 15 ? 15 - n.size() : 1, ' ');
        s += "\n";
        char field[32];
        for (std::size_t k = 0; k < time.size(); ++k) {
            std::snprintf(field, sizeof field, "% .8e ", time[k]);
            s += field;
            for (const auto& c : columns) {
                std::snprintf(field, sizeof field, "% .8e ", c[k]);
                s += field;
            }
            s += "\n";
        }
        return s;
    }
};

Wave grid(double end, double step = 5 * ps) {
    Wave w;
    for (long k = 0; k * step <= end + step / 2; ++k) w.time.push_back(k * step);
    return w;
}

std::string write(const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::vector<double> ring_edges(double first, int count, double step = period) {
    std::vector<double> t;
    for (int k = 0; k < count; ++k) t.push_back(first + k * step);
    return t;
}

// 640 MHz, 40 % high, so rising and falling edges tell apart.
std::string square_file() {
    Wave w = grid(20 * period);
    w.add("v(ph0)", clock(ring_edges(100 * ps, 20), 625 * ps));
    return write("square.txt", w.text());
}

void test_frequency() {
    const std::string file = square_file();
    const Run r = run({"freq", file, "ph0", "--vdd", "1.8"});
    check_figure(r, "freq_mhz", 640, 1e-3, "640 MHz square wave gives 640 MHz");
    check_figure(r, "period_ps", 1562.5, 1e-3, "640 MHz square wave period 1562.5 ps");
    const Run w = run({"freq", file, "v(ph0)", "--vdd", "1.8", "--from", "5n", "--to", "20n"});
    check_figure(w, "freq_mhz", 640, 1e-3, "freq in a window");
    const Run low = run({"freq", file, "ph0", "--vdd", "4.0"});
    check_fails(low, "signal below the threshold has too few edges");
}

void test_edges() {
    const std::string file = square_file();
    const Run rise = run({"edges", file, "ph0", "--vdd", "1.8"});
    check_figure(rise, "edge_ps_0", 100, 1e-3, "first rising edge at 100 ps");
    check_figure(rise, "edge_ps_19", 100 + 19 * 1562.5, 1e-3, "last rising edge");
    check_figure(rise, "edge_count", 20, 0, "20 rising edges");
    const Run fall = run({"edges", file, "ph0", "--vdd", "1.8", "--falling"});
    check_figure(fall, "edge_ps_0", 725, 1e-3, "first falling edge at 725 ps, not 100");
    check_figure(fall, "edge_ps_1", 725 + 1562.5, 1e-3, "second falling edge");
}

// Rising edges at the given times, each period's first half high.
std::string stepped_file(const std::vector<double>& rising, double end) {
    std::vector<double> high;
    Wave w = grid(end);
    std::vector<Crossing> c;
    for (std::size_t k = 0; k < rising.size(); ++k) {
        const double next = k + 1 < rising.size() ? rising[k + 1] : rising[k] + 1 * ns;
        c.push_back({rising[k], true});
        c.push_back({(rising[k] + next) / 2, false});
    }
    w.add("v(t1)", c);
    return write("stepped.txt", w.text());
}

// count edges first apart, then count more second apart, from 200 ps
std::vector<double> two_rates(double first, double second, int count) {
    std::vector<double> t;
    for (int k = 0; k < count; ++k) t.push_back(200 * ps + k * first);
    for (int k = 1; k <= count; ++k) t.push_back(200 * ps + (count - 1) * first + k * second);
    return t;
}

void test_periods() {
    const std::string windows = write("windows.csv", "from_ns,to_ns\n0,5.3\n5.5,13.2\n");
    const auto periods = [&](const std::string& file, std::vector<std::string> extra = {}) {
        std::vector<std::string> a = {"periods", file, "t1", "--vdd", "1.8", "--windows", windows};
        a.insert(a.end(), extra.begin(), extra.end());
        return run(a);
    };
    // 1000 ps edges to 5.2 ns, then 1250 ps to 12.7 ns
    const Run up = periods(stepped_file(two_rates(1000 * ps, 1250 * ps, 6), 14 * ns));
    check_figure(up, "period_ps_0", 1000, 1e-3, "first window at 1000 ps");
    check_figure(up, "cycles_0", 5, 0, "first window holds five cycles");
    check_figure(up, "period_ps_1", 1250, 1e-3, "second window at 1250 ps, slower second");
    check_figure(up, "cycles_1", 5, 0, "second window from 6.45 to 12.7 ns: five cycles");
    check_figure(up, "spread_ps_1", 0, 1e-3, "equal periods have no spread");
    const Run down = periods(stepped_file(two_rates(1250 * ps, 1000 * ps, 6), 14 * ns));
    check_figure(down, "period_ps_0", 1250, 1e-3, "first window at 1250 ps, slower first");
    check_figure(down, "period_ps_1", 1000, 1e-3, "second window at 1000 ps");
    auto moved = two_rates(1000 * ps, 1250 * ps, 6);
    moved[2] += 10 * ps;
    const Run spread = periods(stepped_file(moved, 14 * ns));
    check_figure(spread, "spread_ps_0", 20, 1e-3, "an edge 10 ps late spreads the periods by 20 ps");
    check_figure(spread, "period_ps_0", 1000, 1e-3, "a moved inner edge leaves the mean");
    check_fails(periods(stepped_file(two_rates(1000 * ps, 1250 * ps, 6), 14 * ns), {"--min-cycles", "6"}),
                "a window short of its cycles fails");
    // the first edges skipped: the edge 10 ps late, at 2.21 ns, leads from skip 2 and drops out
    // from skip 3
    const auto skipped = [&](const std::string& skips) {
        return run({"periods", stepped_file(moved, 14 * ns), "t1", "--vdd", "1.8", "--windows",
                    write("skips.csv", "from_ns,to_ns,skip\n" + skips)});
    };
    const Run skip3 = skipped("0,5.3,3\n5.5,13.2,0\n");
    check_figure(skip3, "spread_ps_0", 0, 1e-3, "skip 3 leaves the moved edge out");
    check_figure(skip3, "cycles_0", 2, 0, "skip 3 of six edges leaves two cycles");
    check_figure(skip3, "spread_ps_1", 0, 1e-3, "skip applies to its own window only");
    check_figure(skip3, "cycles_1", 5, 0, "the second window keeps its five cycles");
    const Run skip2 = skipped("0,5.3,2\n5.5,13.2,1\n");
    check_figure(skip2, "period_ps_0", 2990.0 / 3, 1e-3, "skip 2 starts at the moved edge");
    check_figure(skip2, "cycles_1", 4, 0, "skip 1 in the second window");
    check_fails(skipped("0,5.3,5\n5.5,13.2,0\n"), "skipping all but one edge fails");
    check_fails(skipped("0,5.3,1.5\n5.5,13.2,0\n"), "a fractional skip fails");
    // the ring stops at 8.2 ns, 5 ns before the second window ends
    check_fails(periods(stepped_file(two_rates(1000 * ps, 1250 * ps, 4), 14 * ns)),
                "a ring that stops inside a window fails");
    const std::string file = stepped_file(two_rates(1000 * ps, 1250 * ps, 6), 14 * ns);
    const auto with = [&](const std::string& csv) {
        return run({"periods", file, "t1", "--vdd", "1.8", "--windows", write("w.csv", csv)});
    };
    check_fails(with("from_ns,to_ns\n5.5,1.0\n"), "a window that ends before it starts fails");
    check_fails(with("from_ns,to_ns\n0,5.x3\n"), "a garbled window fails");
    check_fails(with("from_ns,until_ns\n0,5.3\n"), "a window table without to_ns fails");
    check_fails(with("from_ns,to_ns\n"), "a window table without rows fails");
    check_fails(run({"periods", file, "t1", "--vdd", "1.8", "--windows", scratch + "/absent.csv"}),
                "a missing window table fails");
    check_fails(run({"periods", file, "t9", "--vdd", "1.8", "--windows", windows}),
                "periods of a missing column fails");
}

// t1 rising every first from 200 ps, t1b every second from 700 ps, count edges each
std::string pair_of_rings(double first, double second, int count_t1, int count_t1b) {
    Wave w = grid(8 * ns);
    w.add("v(t1)", clock(ring_edges(200 * ps, count_t1, first), first / 2));
    w.add("v(t1b)", clock(ring_edges(700 * ps, count_t1b, second), second / 2));
    return write("pair_of_rings.txt", w.text());
}

void test_periods_of_signals() {
    const auto periods = [](const std::string& file, const std::string& windows,
                            std::vector<std::string> signals) {
        std::vector<std::string> a = {"periods", file};
        a.insert(a.end(), signals.begin(), signals.end());
        for (const char* x : {"--vdd", "1.8", "--windows"}) a.push_back(x);
        a.push_back(write("sig_windows.csv", "from_ns,to_ns\n" + windows));
        return run(a);
    };
    const std::string same = pair_of_rings(1000 * ps, 1000 * ps, 7, 7);
    // 0.65 to 2.25 ns: t1 at 1.2 and 2.2 ns, t1b at 0.7 and 1.7 ns, one cycle each
    const Run one = periods(same, "0.65,2.25\n", {"t1"});
    check_figure(one, "cycles_0", 1, 0, "t1 alone has one cycle in 1.6 ns");
    const Run both = periods(same, "0.65,2.25\n", {"t1", "t1b"});
    check_figure(both, "cycles_0", 2, 0, "t1 and t1b have a cycle each");
    check_figure(both, "period_ps_0", 1000, 1e-3, "both signals at 1000 ps");
    const std::string unequal = pair_of_rings(1000 * ps, 1100 * ps, 6, 5);
    const Run ab = periods(unequal, "0,5.5\n", {"t1", "t1b"});
    check_figure(ab, "period_ps_0", 9400.0 / 9, 1e-3, "five cycles of 1000 and four of 1100 ps");
    check_figure(ab, "spread_ps_0", 100, 1e-3, "spread across the signals");
    const Run ba = periods(unequal, "0,5.5\n", {"t1b", "t1"});
    check_figure(ba, "period_ps_0", 9400.0 / 9, 1e-3, "the same mean in the other order");
    check_fails(periods(pair_of_rings(1000 * ps, 1100 * ps, 6, 3), "0,5.5\n", {"t1", "t1b"}),
                "one signal that stops fails the window");
    check_fails(periods(same, "0.65,2.25\n", {"t1", "t9"}), "a missing second signal fails");
}

// Pulses every 1562.5 ps from 300 ps, crossing VDD/2 up at 300 ps and down 700 ps later, with
// linear edges of rise and fall from 0 to 100 % of peak.
std::string slewed_file(double rise, double fall, double peak = vdd) {
    Wave w = grid(10 * period, 1 * ps);
    w.add_values("v(s4)", [&](double t) {
        if (t < 200 * ps) return 0.0;
        const double x = std::fmod(t - 300 * ps + period, period);
        double level = 0;
        if (x >= period - rise / 2)
            level = (x - period + rise / 2) / rise;
        else if (x < rise / 2)
            level = (x + rise / 2) / rise;
        else if (x < 700 * ps - fall / 2)
            level = 1;
        else if (x < 700 * ps + fall / 2)
            level = 1 - (x - 700 * ps + fall / 2) / fall;
        return level * peak;
    });
    return write("slewed.txt", w.text());
}

void test_slew() {
    const auto slew = [](const std::string& file, std::vector<std::string> extra = {}) {
        std::vector<std::string> a = {"slew", file, "s4", "--vdd", "1.8", "--from", "1n", "--to",
                                      "14n"};
        a.insert(a.end(), extra.begin(), extra.end());
        return run(a);
    };
    const Run a = slew(slewed_file(50 * ps, 100 * ps));
    check_figure(a, "rise_ps", 30, 1e-3, "a 50 ps rise is 30 ps from 20 to 80 %");
    check_figure(a, "fall_ps", 60, 1e-3, "a 100 ps fall is 60 ps, not the rise");
    const Run b = slew(slewed_file(100 * ps, 50 * ps));
    check_figure(b, "rise_ps", 60, 1e-3, "the slower rise, second");
    check_figure(b, "fall_ps", 30, 1e-3, "the faster fall, second");
    check_figure(b, "rise_count", 8, 0, "eight rising edges from 1 to 14 ns");
    const Run part = slew(slewed_file(50 * ps, 100 * ps), {"--to", "5n"});
    check(part.status == 2, "slew with --to twice is a usage error");
    const Run window = run({"slew", slewed_file(50 * ps, 100 * ps), "s4", "--vdd", "1.8", "--from",
                            "1n", "--to", "5n"});
    check_figure(window, "rise_count", 3, 0, "three rising edges from 1 to 5 ns");
    check_fails(slew(slewed_file(50 * ps, 100 * ps, 0.7 * vdd)), "a swing short of 80 % fails");
    check_fails(run({"slew", slewed_file(50 * ps, 100 * ps), "s4", "--vdd", "1.8", "--from", "15n",
                     "--to", "16n"}),
                "a window with no edge fails");
}

// Rising edges with sinusoidal phase modulation of amplitude a: TIE p-p = 2a.
std::vector<double> modulated(double a, int count, int cycles_per_turn) {
    std::vector<double> t;
    for (int k = 0; k < count; ++k)
        t.push_back(300 * ps + k * period + a * std::sin(2 * pi * k / cycles_per_turn));
    return t;
}

void test_tie() {
    Wave w = grid(34 * period);
    w.add("v(ph0)", clock(modulated(10 * ps, 32, 8), 700 * ps));
    w.add("v(ph1)", clock(modulated(3 * ps, 32, 8), 700 * ps));
    const std::string file = write("tie.txt", w.text());
    const std::vector<std::string> head = {"tie", file, "--vdd", "1.8", "--period", "1.5625n",
                                           "--from", "0", "--to", "60n"};
    auto with = [&](std::vector<std::string> signals) {
        auto a = head;
        a.insert(a.end(), signals.begin(), signals.end());
        return run(a);
    };
    const Run one = with({"ph0", "ph1"});
    check_figure(one, "tie_pp_ps_ph0", 20, 1e-3, "10 ps sinusoidal PM gives 20 ps p-p");
    check_figure(one, "tie_pp_ps_ph1", 6, 1e-3, "3 ps sinusoidal PM gives 6 ps p-p");
    check_figure(one, "tie_pp_ps", 20, 1e-3, "worst TIE, worse signal first");
    const Run two = with({"ph1", "v(ph0)"});
    check_figure(two, "tie_pp_ps", 20, 1e-3, "worst TIE, worse signal last");
    check_figure(two, "tie_pp_ps_ph0", 20, 1e-3, "v(ph0) labelled ph0");

    // A grid 2.5 ps short drifts 2.5 ps an edge: p-p = 2.5 * (n - 1).
    const auto edges = ring_edges(200 * ps, 11);
    const auto tie = m::time_interval_error(edges, 1560 * ps);
    check(near(m::peak_to_peak(tie), 25 * ps, 1e-18), "grid with the wrong period drifts");
    double mean = 0;
    for (const double e : tie) mean += e;
    check(near(mean / tie.size(), 0, 1e-18), "least-squares offset gives zero mean TIE");
    check(near(tie.front(), -12.5 * ps, 1e-18) && near(tie.back(), 12.5 * ps, 1e-18),
          "a drifting grid runs from -12.5 to +12.5 ps");

    // Rising edges on the grid, high time 700 ps + h (p-p 100 ps); and falling edges on the
    // grid, rising edges moved by d (p-p 24 ps), so the wrong edge reads 100 or 0.
    const double h[8] = {0, 60, -20, 40, -40, 20, 10, -30};
    const double d[8] = {0, 15, -9, 6, -9, 12, 3, -6};
    std::vector<double> on_grid, moved;
    std::vector<Crossing> high_varies, rise_moves;
    for (int k = 0; k < 32; ++k) {
        const double t = 300 * ps + k * period;
        on_grid.push_back(t);
        moved.push_back(t + d[k % 8] * ps);
        high_varies.push_back({t, true});
        high_varies.push_back({t + (700 + h[k % 8]) * ps, false});
        rise_moves.push_back({t + d[k % 8] * ps, true});
        rise_moves.push_back({t + 700 * ps, false});
    }
    Wave v = grid(34 * period);
    v.add("v(hv)", high_varies);
    v.add("v(rm)", rise_moves);
    const std::string edge_file = write("tie_edges.txt", v.text());
    const auto tie_of = [&](std::vector<std::string> signals) {
        std::vector<std::string> a = {"tie", edge_file, "--vdd", "1.8", "--period", "1.5625n",
                                      "--from", "0", "--to", "60n"};
        a.insert(a.end(), signals.begin(), signals.end());
        return run(a);
    };
    const Run hv = tie_of({"hv"});
    check_figure(hv, "tie_pp_ps_hv", 0, 1e-3, "rising edges on the grid: TIE 0 whatever the high time");
    check_figure(hv, "tie_pp_ps", 0, 1e-3, "worst of one signal on the grid is 0");
    const Run rm = tie_of({"rm"});
    check_figure(rm, "tie_pp_ps_rm", 24, 1e-3, "rising edges moved 24 ps p-p, falling on the grid");
    const Run hv_rm = tie_of({"hv", "rm"});
    check_figure(hv_rm, "tie_pp_ps", 24, 1e-3, "worst TIE, moved edges last");
    check_figure(hv_rm, "tie_pp_ps_hv", 0, 1e-3, "grid edges beside moved ones stay 0");
    const Run rm_hv = tie_of({"rm", "hv"});
    check_figure(rm_hv, "tie_pp_ps", 24, 1e-3, "worst TIE, moved edges first");

    // the case tells the edges apart: its falling edges read the other pattern
    const auto falling_pp = [&](const std::string& signal) {
        const m::Table t = m::read_wrdata(edge_file);
        return m::peak_to_peak(m::time_interval_error(
            m::crossings(t.columns[0], t.column(signal), vdd / 2, m::Edge::falling), period));
    };
    check(near(falling_pp("hv"), 100 * ps, 1e-15), "falling edges of the varied high time move 100 ps");
    check(near(falling_pp("rm"), 0, 1e-15), "falling edges of the moved rising edges sit on the grid");
    check(near(m::peak_to_peak(m::time_interval_error(on_grid, period)), 0, 1e-18),
          "edges on the grid have no TIE");

    // TIE is late minus ideal: each edge reads its own move less the mean move
    double d_mean = 0;
    for (const double x : d) d_mean += x / 8;
    const auto moved_tie = m::time_interval_error(moved, period);
    bool each = moved_tie.size() == moved.size();
    for (std::size_t k = 0; each && k < moved.size(); ++k)
        each = near(moved_tie[k], (d[k % 8] - d_mean) * ps, 1e-16);
    check(each, "a late edge has positive TIE, an early one negative");
}

// ref at 80 MHz; eight own edges a reference cycle, the first e[k] after ref k.
std::string detector_file(const std::vector<double>& e) {
    std::vector<double> ref, own;
    for (std::size_t k = 0; k < e.size(); ++k) {
        const double t_ref = 1 * ns + k * ref_period;
        ref.push_back(t_ref);
        for (int j = 0; j < 8; ++j) own.push_back(t_ref + e[k] + j * period);
    }
    Wave w = grid(e.size() * ref_period + 2 * ns);
    w.add("v(refp)", clock(ref, 6 * ns));
    w.add("v(s4b)", clock(own, 781.25 * ps));
    return write("detector.txt", w.text());
}

void test_detector() {
    const auto det = [](const std::vector<double>& e, std::vector<std::string> extra = {}) {
        std::vector<std::string> a = {"deterr", detector_file(e), "--vdd", "1.8", "--ref", "refp",
                                      "--own", "s4b"};
        a.insert(a.end(), extra.begin(), extra.end());
        return run(a);
    };
    const Run late = det({20 * ps, 20 * ps, 20 * ps});
    check_figure(late, "e_last_ps", 20, 1e-3, "ring 20 ps late gives e = +20");
    check_figure(late, "e_count", 3, 0, "one e per reference edge");
    const Run early = det({-15 * ps, -15 * ps});
    check_figure(early, "e_last_ps", -15, 1e-3, "ring 15 ps early gives e = -15");
    const std::string csv = scratch + "/deterr.csv";
    const Run varied = det({20 * ps, 12 * ps, 30 * ps, 8 * ps}, {"--out", csv});
    check_figure(varied, "e_last_ps", 8, 1e-3, "e_last is the last cycle");
    check_figure(varied, "e_mean_ps", 17.5, 1e-3, "e_mean over the cycles");
    check_csv_start(csv, "t_ref_ns,e_ps", "1.000000,20.0000", "deterr CSV rows t_ref_ns,e_ps");
    const Run window = det({20 * ps, 12 * ps, 30 * ps, 8 * ps}, {"--from", "10n", "--to", "30n"});
    check_figure(window, "e_mean_ps", 21, 1e-3, "deterr window keeps reference edges 2 and 3");
}

// A complementary pair at 80 MHz: b falls skew_rise[k] after a rises, and rises
// skew_fall after a falls (a is high 6 ns).
std::string pair_file(const std::vector<double>& skew_rise, double skew_fall) {
    std::vector<Crossing> a, b;
    for (std::size_t k = 0; k < skew_rise.size(); ++k) {
        const double t = 1 * ns + k * ref_period;
        a.push_back({t, true});
        a.push_back({t + 6 * ns, false});
        b.push_back({t + skew_rise[k], false});
        b.push_back({t + 6 * ns + skew_fall, true});
    }
    Wave w = grid(skew_rise.size() * ref_period + 2 * ns);
    w.add("v(refp)", a);
    w.add("v(refn)", b);
    return write("pair.txt", w.text());
}

// A window (sel) opening open[k] before an own edge of a 640 MHz ring and closing close
// after it; eight own edges a reference cycle, 781.25 ps high.
std::string window_file(const std::vector<double>& open, double close) {
    std::vector<Crossing> sel;
    std::vector<double> own;
    for (std::size_t k = 0; k < open.size(); ++k) {
        const double t_own = 2 * ns + k * ref_period;
        sel.push_back({t_own - open[k], true});
        sel.push_back({t_own + close, false});
        for (int j = 0; j < 8; ++j) own.push_back(t_own + j * period);
    }
    Wave w = grid(open.size() * ref_period + 2 * ns);
    w.add("v(sel)", sel);
    w.add("v(s4b)", clock(own, 781.25 * ps));
    return write("window.txt", w.text());
}

void test_pairs() {
    const auto pairs = [](const std::string& file, std::vector<std::string> extra) {
        std::vector<std::string> a = {"pairs", file, "--vdd", "1.8"};
        a.insert(a.end(), extra.begin(), extra.end());
        return run(a);
    };
    const std::vector<std::string> rise_pair = {"--a", "refp", "--b", "refn", "--b-falling"};
    const Run up = pairs(pair_file({3 * ps, 9 * ps, -4 * ps}, 2 * ps), rise_pair);
    check_figure(up, "d_mean_ps", 8.0 / 3, 1e-3, "rising pair skew: mean of 3, 9, -4 ps");
    check_figure(up, "d_min_ps", -4, 1e-3, "smallest skew, last");
    check_figure(up, "d_max_ps", 9, 1e-3, "largest skew, in the middle");
    check_figure(up, "d_count", 3, 0, "one pair a rising edge of a");
    const Run down = pairs(pair_file({-4 * ps, 9 * ps, 3 * ps}, 2 * ps), rise_pair);
    check_figure(down, "d_min_ps", -4, 1e-3, "smallest skew, first");
    check_figure(down, "d_max_ps", 9, 1e-3, "largest skew, same place in reverse order");
    const Run fall = pairs(pair_file({3 * ps, 9 * ps, -4 * ps}, 2 * ps),
                           {"--a", "refp", "--a-falling", "--b", "refn"});
    check_figure(fall, "d_mean_ps", 2, 1e-3, "falling pair skew 2 ps, apart from the rising pair");
    const Run wrong = pairs(pair_file({3 * ps, 9 * ps, -4 * ps}, 2 * ps),
                            {"--a", "refp", "--b", "refn"});
    check_figure(wrong, "d_mean_ps", 6002, 1e-3, "refn's rising edge is 6 ns away, not a skew");
    const std::string csv = scratch + "/pairs.csv";
    const Run window = pairs(pair_file({3 * ps, 9 * ps, -4 * ps, 5 * ps}, 2 * ps),
                             {"--a", "refp", "--b", "refn", "--b-falling", "--from", "10n",
                              "--to", "30n", "--csv", csv});
    check_figure(window, "d_mean_ps", 2.5, 1e-3, "pairs window keeps edges 2 and 3 of a");
    check_csv_start(csv, "t_a_ns,d_ps", "13.500000,9.0000", "pairs CSV rows t_a_ns,d_ps");

    const std::string win = window_file({120 * ps, 135 * ps, 110 * ps}, 400 * ps);
    const Run open = pairs(win, {"--a", "sel", "--b", "s4b"});
    check_figure(open, "d_min_ps", 110, 1e-3, "window opens 110 ps before the own edge at least");
    check_figure(open, "d_max_ps", 135, 1e-3, "window opens 135 ps before the own edge at most");
    const Run close = pairs(win, {"--a", "sel", "--a-falling", "--b", "s4b"});
    check_figure(close, "d_mean_ps", -400, 1e-3, "window closes 400 ps after the own edge");
    const Run own_falling = pairs(win, {"--a", "sel", "--b", "s4b", "--b-falling"});
    check_figure(own_falling, "d_min_ps", 110 - 781.25, 1e-3,
                 "the own falling edge is another pair");

    check_fails(pairs(win, {"--a", "sel", "--b", "s4"}), "pairs missing column fails");
    check_fails(run({"pairs", win, "--vdd", "4.0", "--a", "sel", "--b", "s4b"}),
                "pairs with no crossing fails");
    check_fails(pairs(scratch + "/absent.txt", {"--a", "sel", "--b", "s4b"}),
                "pairs missing file fails");
    const Run no_b = pairs(win, {"--a", "sel"});
    check(no_b.status == 2 && no_b.out.empty(), "pairs without --b is a usage error");
}

// Reference edges at 10 ns + k T_ref; in each cycle ph0's first edge 60 ps after the reference
// edge, then eight periods: the last (the injection's) and the first (its second cycle) apart.
std::string pull_file(double first_ps, double second_ps, double rest_ps) {
    std::vector<double> ref, out;
    double t = 10 * ns + 60 * ps;
    for (int k = 0; k < 4; ++k) {
        ref.push_back(10 * ns + k * ref_period);
        t = 10 * ns + k * ref_period + 60 * ps;
        out.push_back(t);
        t += first_ps * ps;
        out.push_back(t);
        for (int j = 2; j < 8; ++j) {
            t += (j == 2 ? second_ps : rest_ps) * ps;
            out.push_back(t);
        }
    }
    ref.push_back(10 * ns + 4 * ref_period);
    Wave w = grid(10 * ns + 5 * ref_period);
    w.add("refp", clock(ref, 6 * ns));
    w.add("ph0", clock(out, 700 * ps));
    return write("pull.txt", w.text());
}

void test_pull() {
    const auto pull = [](const std::string& file, std::vector<std::string> extra) {
        std::vector<std::string> a = {"pull", file, "--vdd", "1.8", "--ref", "refp", "--out", "ph0",
                                      "--period", "12.5n"};
        a.insert(a.end(), extra.begin(), extra.end());
        return run(a);
    };
    // slow free ring: 1567 ps clear of the injection, 1554 and 1545 ps around it
    const std::string slow = pull_file(1554, 1567, 1567);
    const Run r = pull(slow, {});
    check_figure(r, "pull_ps", 8 * 1567.0 - 12500, 0.05, "pull of a ring 4.5 ps a cycle slow: +36 ps");
    check_figure(r, "mean_period_ps", 1567, 0.01, "clear periods only");
    check_figure(r, "pull_periods", 4 * 6, 0, "six clear periods a reference cycle");
    const Run first = pull(slow, {"--skip", "1"});
    check_figure(first, "mean_period_ps", (1554 + 6 * 1567.0) / 7, 0.01,
                 "skip 1 counts the injection's second cycle");
    // fast free ring: the sign turns
    const Run fast = pull(pull_file(1570, 1559, 1559), {});
    check_figure(fast, "pull_ps", 8 * 1559.0 - 12500, 0.05, "pull of a fast ring: -28 ps");
    check_fails(pull(pull_file(1554, 1567, 1567), {"--skip", "9"}), "pull --skip 9 is refused");
    const Run no_period = run({"pull", slow, "--vdd", "1.8", "--ref", "refp", "--out", "ph0"});
    check(no_period.status == 2, "pull without --period is a usage error");
    check_fails(pull(scratch + "/absent.txt", {}), "pull missing file fails");
    // nine output edges in a reference cycle: a wrong count fails
    std::vector<double> ref = {10 * ns, 10 * ns + ref_period};
    std::vector<double> out = ring_edges(10 * ns + 60 * ps, 9, 1380 * ps);
    Wave w = grid(10 * ns + 2 * ref_period);
    w.add("refp", clock(ref, 6 * ns));
    w.add("ph0", clock(out, 600 * ps));
    check_fails(pull(write("pull9.txt", w.text()), {}), "pull with nine edges a cycle fails");
}

// The own edge s4b every 1562.5 ps, s1 190 ps after each own edge, and at each of two
// reference edges (placed `e` before the own edge) s1 `injected` ps after the reference edge.
std::string dinj_file(double injected_ps, double e_ps) {
    std::vector<double> own = ring_edges(10 * ns, 24), ref, s1;
    for (int k = 0; k < 24; ++k) {
        if (k == 8 || k == 16) {
            ref.push_back(own[k] - e_ps * ps);
            s1.push_back(ref.back() + injected_ps * ps);
        } else {
            s1.push_back(own[k] + 190 * ps);
        }
    }
    Wave w = grid(10 * ns + 25 * period);
    w.add("refp", clock(ref, 6 * ns));
    w.add("s4b", clock(own, 781.25 * ps));
    w.add("s1", clock(s1, 781.25 * ps));
    return write("dinj.txt", w.text());
}

void test_dinj() {
    const auto dinj = [](const std::string& file) {
        return run({"dinj", file, "--vdd", "1.8", "--ref", "refp", "--own", "s4b", "--out", "s1"});
    };
    const Run faster = dinj(dinj_file(178, 4));
    check_figure(faster, "own_ps", 190, 0.01, "own edge to s1");
    check_figure(faster, "injected_ps", 178, 0.01, "reference edge to s1");
    check_figure(faster, "d_inj_ps", 12, 0.01, "injected edge 12 ps faster: d_inj +12");
    check_figure(faster, "injected_count", 2, 0, "two reference edges");
    check_figure(faster, "own_count", 7, 0, "own edges between the reference edges, less the window's");
    const Run slower = dinj(dinj_file(199, -6));
    check_figure(slower, "d_inj_ps", -9, 0.01, "injected edge 9 ps slower: d_inj -9");
    check_fails(run({"dinj", dinj_file(178, 4), "--vdd", "1.8", "--ref", "refp", "--own", "s4",
                     "--out", "s1"}), "dinj missing column fails");
    check_fails(dinj(scratch + "/absent.txt"), "dinj missing file fails");
}

void test_power() {
    // Linear draw 2 -> 4 mA over 10 ns, samples dense in the first half only:
    // trapezoids give 3 mA (5.4 mW); a plain sample mean would give about 2.6 mA.
    Wave w;
    for (int k = 0; k < 500; ++k) w.time.push_back(k * 10 * ps);
    for (int k = 5; k <= 10; ++k) w.time.push_back(k * ns);
    w.add_values("i(vdd)", [](double t) { return -(2e-3 + 2e-3 * t / (10 * ns)); });
    const std::string file = write("power.txt", w.text());
    const Run all = run({"power", file, "--current", "vdd", "--vdd", "1.8", "--from", "0",
                         "--to", "10n"});
    check_figure(all, "power_mw", 5.4, 1e-6, "2..4 mA ramp at 1.8 V gives 5.4 mW");
    // Window edges inside samples: mean current is the value at the window's middle.
    const Run part = run({"power", file, "--current", "i(vdd)", "--vdd", "1.8", "--from",
                          "1.234n", "--to", "8.765n"});
    check_figure(part, "power_mw", 1.8 * (2 + 2 * 0.49995), 1e-6, "power over a partial window");
    check_fails(run({"power", file, "--current", "vdd", "--vdd", "1.8", "--from", "0", "--to",
                     "11n"}),
                "power window past the data fails");
    const auto constant = m::average_power({0, 1 * ns, 3 * ns}, {-3e-3, -3e-3, -3e-3}, 1.8,
                                           m::Window{0, 3 * ns});
    check(near(constant, 5.4e-3, 1e-12), "3 mA at 1.8 V is 5.4 mW, not -5.4 or 10.8");
}

std::string cycles_file(int drop_cycle, int extra_cycle) {
    std::vector<double> ref, out;
    for (int k = 0; k < 5; ++k) {
        const double t_ref = 1 * ns + k * ref_period;
        ref.push_back(t_ref);
        for (int j = 0; j < 8; ++j)
            if (!(k == drop_cycle && j == 3)) out.push_back(t_ref + 100 * ps + j * period);
        if (k == extra_cycle) out.push_back(t_ref + 100 * ps + 7.5 * period);
    }
    std::sort(out.begin(), out.end());
    Wave w = grid(5 * ref_period + 2 * ns);
    w.add("v(refp)", clock(ref, 6 * ns));
    w.add("v(t1)", clock(out, 500 * ps));
    return write("cycles.txt", w.text());
}

// Reference edges at 1 ns + k * 12.5 ns (k 0..4); output edges at ref + 400 ps + j * T
// (eight a cycle), less those in drop, plus extra; 150 ps high so close edges stay apart.
std::vector<double> boundary_edges(const std::vector<double>& drop,
                                   const std::vector<double>& extra) {
    std::vector<double> out;
    for (int k = 0; k < 5; ++k)
        for (int j = 0; j < 8; ++j) {
            const double t = 1 * ns + k * ref_period + 400 * ps + j * period;
            if (std::none_of(drop.begin(), drop.end(), [&](double x) { return near(x, t, ps); }))
                out.push_back(t);
        }
    out.insert(out.end(), extra.begin(), extra.end());
    std::sort(out.begin(), out.end());
    return out;
}

std::string boundary_file(const std::vector<double>& out) {
    Wave w = grid(5 * ref_period + 2 * ns);
    w.add("v(refp)", clock(ring_edges(1 * ns, 5, ref_period), 6 * ns));
    w.add("v(t1)", clock(out, 150 * ps));
    return write("boundary.txt", w.text());
}

void test_cycles() {
    const auto count = [](int drop, int extra) {
        return run({"cycles", cycles_file(drop, extra), "--vdd", "1.8", "--ref", "refp", "--out",
                    "t1"});
    };
    const Run even = count(-1, -1);
    check_figure(even, "cycles_min", 8, 0, "eight output cycles a reference cycle");
    check_figure(even, "cycles_max", 8, 0, "no cycle above eight");
    check_figure(even, "ref_cycles", 4, 0, "five reference edges give four cycles");
    const Run first = count(0, 3);
    check_figure(first, "cycles_min", 7, 0, "short cycle first");
    check_figure(first, "cycles_max", 9, 0, "long cycle last");
    const Run last = count(3, 0);
    check_figure(last, "cycles_min", 7, 0, "short cycle last");
    check_figure(last, "cycles_max", 9, 0, "long cycle first");

    // An output edge 20 ps from reference edge 2 (26 ns): after it, it counts in cycle 2;
    // before it, in cycle 1. The per-cycle counts come from the CSV.
    const std::vector<double> t_ref_ns = {1, 13.5, 26, 38.5};
    const auto per_cycle = [&](const std::vector<double>& out, const std::vector<int>& want,
                               const std::string& what) {
        const std::string csv = scratch + "/boundary.csv";
        const Run r = run({"cycles", boundary_file(out), "--vdd", "1.8", "--ref", "refp", "--out",
                           "t1", "--csv", csv});
        const int low = *std::min_element(want.begin(), want.end());
        const int high = *std::max_element(want.begin(), want.end());
        check_figure(r, "cycles_min", low, 0, what + ": cycles_min");
        check_figure(r, "cycles_max", high, 0, what + ": cycles_max");
        check_figure(r, "ref_cycles", 4, 0, what + ": ref_cycles");
        bool rows = false;
        if (r.status == 0) {
            const m::Table t = m::read_csv(csv);
            const auto& n = t.column("cycles");
            const auto& at = t.column("t_ref_ns");
            rows = n.size() == want.size() && at.size() == t_ref_ns.size();
            for (std::size_t k = 0; rows && k < want.size(); ++k)
                rows = n[k] == want[k] && near(at[k], t_ref_ns[k], 1e-6);
        }
        check(rows, what + ": per-cycle counts");
    };
    const double ref2 = 26 * ns;
    const double last_of_1 = 13.5 * ns + 400 * ps + 7 * period;
    per_cycle(boundary_edges({}, {ref2 + 20 * ps}), {8, 8, 9, 8},
              "extra edge just after a reference edge: 8 then 9");
    per_cycle(boundary_edges({}, {ref2 - 20 * ps}), {8, 9, 8, 8},
              "extra edge just before a reference edge: 9 then 8");
    per_cycle(boundary_edges({last_of_1}, {ref2 + 20 * ps}), {8, 7, 9, 8},
              "last edge moved past a reference edge: 7 then 9");
    per_cycle(boundary_edges({last_of_1}, {ref2 - 20 * ps}), {8, 8, 8, 8},
              "last edge moved up to just before a reference edge: 8 then 8");
    per_cycle(boundary_edges({}, {1 * ns - 20 * ps}), {8, 8, 8, 8},
              "an edge just before the first reference edge counts nowhere");

    // [ref_k, ref_k+1): an edge at a reference edge opens its cycle
    const auto at_edges = m::cycles_per_reference({0, 10 * ns, 20 * ns}, {0, 10 * ns, 15 * ns});
    check(at_edges.size() == 2 && at_edges[0].cycles == 1 && at_edges[1].cycles == 2,
          "an output edge on a reference edge counts in the cycle it starts");
}

// Period (ps) = start[band] + 2 t_f F with t_f = 0.25 ps; band 1 has every fourth code, the
// period at bump_fine shortened by bump ps. Rows band and fine ascending.
std::vector<std::string> tuning_rows(const std::vector<double>& start, double bump = 0,
                                     int bump_fine = 100) {
    std::vector<std::string> rows;
    char row[64];
    for (std::size_t band = 0; band < start.size(); ++band)
        for (int fine = 0; fine <= 508; fine += band == 1 ? 4 : 508) {
            const double p = start[band] + 0.5 * fine - (band == 1 && fine == bump_fine ? bump : 0);
            std::snprintf(row, sizeof row, "%zu,%d,%.9f", band, fine, 1e6 / p);
            rows.push_back(row);
        }
    return rows;
}

std::string tuning_file(const std::vector<std::string>& rows) {
    std::string csv = "band,fine,freq_mhz\n";
    for (const auto& r : rows) csv += r + "\n";
    return write("tuning.csv", csv);
}

std::string tuning_csv(const std::vector<double>& start, double bump_at_100 = 0) {
    return tuning_file(tuning_rows(start, bump_at_100));
}

// The same rows reversed, bands descending (fine ascending in each), and shuffled.
std::vector<std::pair<std::string, std::vector<std::string>>> tuning_orders(
    const std::vector<std::string>& rows) {
    std::vector<std::string> reversed(rows.rbegin(), rows.rend());
    std::map<int, std::vector<std::string>> by_band;
    for (const auto& r : rows) by_band[std::stoi(r)].push_back(r);
    std::vector<std::string> descending;
    for (auto b = by_band.rbegin(); b != by_band.rend(); ++b)
        descending.insert(descending.end(), b->second.begin(), b->second.end());
    // row k * stride mod n: a fixed shuffle that visits every row once
    std::size_t stride = 37;
    while (std::gcd(stride, rows.size()) != 1) ++stride;
    std::vector<std::string> shuffled;
    for (std::size_t k = 0; k < rows.size(); ++k) shuffled.push_back(rows[k * stride % rows.size()]);
    return {{"ascending", rows}, {"reversed", reversed}, {"bands descending", descending},
            {"shuffled", shuffled}};
}

void test_tuning() {
    const Run a = run({"tuning", tuning_csv({1000, 1200, 1440})});
    check_figure(a, "overlap_min_pct", 0.967519, 1e-5, "least overlap last");
    check_figure(a, "f_max_mhz", 1000, 1e-6, "fastest row");
    check_figure(a, "f_min_mhz", 590.318772, 1e-5, "slowest row");
    check_figure(a, "t_f_ps", 0.25, 1e-6, "stage delay per fine LSB is half the period step");
    check_figure(a, "linearity_band", 1, 0, "the band with most fine points");
    check_figure(a, "dnl_min_lsb", 0, 1e-5, "uniform steps have zero DNL");
    const Run b = run({"tuning", tuning_csv({1000, 1240, 1440})});
    check_figure(b, "overlap_min_pct", 1.122694, 1e-5, "least overlap first");
    const Run gap = run({"tuning", tuning_csv({1000, 1300})});
    check_figure(gap, "overlap_min_pct", -3.602193, 1e-5, "a gap between bands is negative");
    const Run bump = run({"tuning", tuning_csv({1000, 1200, 1440}, 1.0)});
    check_figure(bump, "dnl_min_lsb", -0.5, 1e-5, "a half-size step gives DNL -0.5");
    check_figure(bump, "t_f_ps", 0.25, 1e-6, "t_f from the band's end codes");
    check_figure(bump, "step_max_lsb", 1.5, 1e-5, "largest step in mean steps, large step last");
    check(bump.figures.count("dnl_max_lsb") == 0, "the largest step is printed once, as step_max_lsb");
    check_figure(a, "step_max_lsb", 1, 1e-5, "uniform steps are one mean step");
    const Run dip = run({"tuning", tuning_csv({1000, 1200, 1440}, -2.0)});
    check_figure(dip, "step_max_lsb", 2, 1e-5, "a double step before the zero step, large step first");
    check_figure(dip, "dnl_min_lsb", -1, 1e-5, "a zero step gives DNL -1");

    // Every figure the same whatever the row order; each worst (least overlap, largest
    // step, fastest and slowest row) both first and last in the file.
    const auto every_order = [](const std::vector<std::string>& rows,
                                const std::map<std::string, double>& want, const std::string& what) {
        for (const auto& [order, ordered] : tuning_orders(rows)) {
            const Run r = run({"tuning", tuning_file(ordered)});
            for (const auto& [name, value] : want)
                check_figure(r, name, value, name == "linearity_band" ? 0 : 1e-5,
                             what + ", rows " + order + ": " + name);
        }
    };
    every_order(tuning_rows({1000, 1200, 1440}),
                {{"f_min_mhz", 590.318772}, {"f_max_mhz", 1000}, {"overlap_min_pct", 0.967519},
                 {"linearity_band", 1}, {"t_f_ps", 0.25}, {"dnl_min_lsb", 0},
                 {"step_max_lsb", 1}},
                "uniform bands, least overlap between bands 1 and 2");
    every_order(tuning_rows({1000, 1240, 1440}), {{"overlap_min_pct", 1.122694}},
                "least overlap between bands 0 and 1");
    every_order(tuning_rows({1000, 1300}),
                {{"overlap_min_pct", -3.602193}, {"f_max_mhz", 1000}, {"f_min_mhz", 1e6 / 1554}},
                "a gap between two bands");
    // bands 0 and 1 tie on three codes, t_f 0.25 and 0.3 ps; band 2 has two
    std::vector<std::string> tie_rows;
    for (const auto& [band, start, slope] :
         {std::tuple{0, 1000.0, 0.5}, std::tuple{1, 1200.0, 0.6}, std::tuple{2, 1440.0, 0.5}})
        for (int fine = 0; fine <= 508; fine += band == 2 ? 508 : 254) {
            char row[64];
            std::snprintf(row, sizeof row, "%d,%d,%.9f", band, fine, 1e6 / (start + slope * fine));
            tie_rows.push_back(row);
        }
    every_order(tie_rows, {{"linearity_band", 0}, {"t_f_ps", 0.25}},
                "two bands tie on the most codes: the lower");
    every_order(tuning_rows({1000, 1200, 1440}, -2.0, 4),
                {{"step_max_lsb", 2}, {"dnl_min_lsb", -1}, {"t_f_ps", 0.25}},
                "double step at the band's first step");
    every_order(tuning_rows({1000, 1200, 1440}, 2.0, 504),
                {{"step_max_lsb", 2}, {"dnl_min_lsb", -1}, {"t_f_ps", 0.25}},
                "double step at the band's last step");
    every_order(tuning_rows({1000, 1200, 1440}, 1.0),
                {{"step_max_lsb", 1.5}, {"dnl_min_lsb", -0.5}},
                "half step then a step and a half");

    check_fails(run({"tuning", tuning_csv({1000})}), "one band fails");
    check_fails(run({"tuning", write("one_fine.csv", "band,fine,freq_mhz\n0,0,900\n0,508,700\n"
                                                      "1,0,720\n")}),
                "band with one fine code fails");
    check_fails(run({"tuning", write("twice.csv", "band,fine,freq_mhz\n0,0,900\n0,0,901\n"
                                                   "0,508,700\n1,0,720\n1,508,600\n")}),
                "repeated row fails");
    check_fails(run({"tuning", write("no_pair.csv", "band,fine,freq_mhz\n0,0,900\n0,508,700\n"
                                                     "2,0,720\n2,508,600\n")}),
                "no adjacent bands fails");
    check_fails(run({"tuning", write("no_freq.csv", "band,fine,mhz\n0,0,900\n0,508,700\n")}),
                "tuning CSV without freq_mhz fails");
    check_fails(run({"tuning", write("garbled.csv", "band,fine,freq_mhz\n0,0,9x0\n0,508,700\n"
                                                     "1,0,720\n1,508,600\n")}),
                "garbled tuning number fails");
}

// 24 cycles, started at F 300 with the predicted code 292; the last 20 are judged. Good
// rows alternate early and late with F 293/292 (back 7 and 8) and e = 10 -+ 5 ps.
struct LockTable {
    std::vector<std::string> rows;
    LockTable() {
        for (int k = 0; k < 24; ++k) {
            const bool early = k % 2 == 0;
            rows.push_back(std::to_string(k) + ",1,8,1," + (early ? "1,293,5" : "0,292,15"));
        }
    }
    // cycle k's fields after the cycle number
    LockTable& set(int k, const std::string& fields) {
        rows[k] = std::to_string(k) + "," + fields;
        return *this;
    }
    std::string file() const { return file_without(-1); }
    // the table with one column left out of the header and every row (-1: none)
    std::string file_without(int column) const {
        std::string csv = edit(header, column, nullptr) + "\n";
        for (const auto& r : rows) csv += edit(r, column, nullptr) + "\n";
        return write("lock.csv", csv);
    }
    // cycle k's row with field column (0 the cycle) replaced by text
    LockTable& field(int k, int column, const std::string& text) {
        rows[k] = edit(rows[k], column, &text);
        return *this;
    }

    static constexpr const char* header = "cycle,injected,out_cycles,lock_flag,early,f,e_ps";

  private:
    // field column replaced by text, or left out where text is null; empty fields kept
    static std::string edit(const std::string& line, int column, const std::string* text) {
        std::vector<std::string> kept;
        std::string::size_type start = 0;
        for (int k = 0;; ++k) {
            const auto comma = line.find(',', start);
            const std::string f = line.substr(start, comma - start);
            if (k != column) kept.push_back(f);
            else if (text) kept.push_back(*text);
            if (comma == std::string::npos) break;
            start = comma + 1;
        }
        std::string joined;
        for (std::size_t k = 0; k < kept.size(); ++k) joined += (k ? "," : "") + kept[k];
        return joined;
    }
};

Run lockcheck(const std::string& file, const std::string& step = "8",
              const std::string& start = "300", const std::string& last = "20") {
    return run({"lockcheck", file, "--last", last, "--f-start", start, "--f-step", step,
                "--back-min", "6", "--early-min", "30", "--early-max", "70", "--max-dev", "15"});
}

void test_lockcheck() {
    const Run good = lockcheck(LockTable().file());
    check_figure(good, "locked", 1, 0, "balanced, steady, F back 7 is locked");
    check_figure(good, "e_mean_ps", 10, 1e-9, "mean e over the last 20");
    check_figure(good, "e_dev_max_ps", 5, 1e-9, "e 5 ps either side of its mean");
    check_figure(good, "early_pct", 50, 1e-9, "half the decisions early");
    check_figure(good, "f_back_min_lsb", 7, 0, "least come-back is 7");
    check_figure(lockcheck(LockTable().set(2, "0,5,0,0,400,900").file()), "locked", 1, 0,
                 "a bad row before the last 20 is ignored");

    check_figure(lockcheck(LockTable().set(23, "0,8,1,0,292,15").file()), "locked", 0, 0,
                 "a missed injection is not locked");
    check_figure(lockcheck(LockTable().set(23, "1,7,1,0,292,15").file()), "locked", 0, 0,
                 "seven output cycles is not locked");
    check_figure(lockcheck(LockTable().set(4, "1,9,1,1,293,5").file()), "locked", 0, 0,
                 "nine output cycles, first row of the window, is not locked");
    check_figure(lockcheck(LockTable().set(23, "1,8,0,0,292,15").file()), "locked", 0, 0,
                 "lock flag low is not locked");

    // F come-back: 6 of 8 passes, 5 fails, from above and from below
    check_figure(lockcheck(LockTable().set(10, "1,8,1,1,294,5").file()), "locked", 1, 0,
                 "F back 6 of 8 is locked");
    const Run short_back = lockcheck(LockTable().set(10, "1,8,1,1,295,5").file());
    check_figure(short_back, "locked", 0, 0, "F back 5 of 8 is not locked");
    check_figure(short_back, "f_back_min_lsb", 5, 0, "least come-back found in mid window");
    LockTable below;
    for (int k = 0; k < 24; ++k) below.set(k, k % 2 ? "1,8,1,0,306,15" : "1,8,1,1,307,5");
    check_figure(lockcheck(below.file(), "-8", "300"), "locked", 1, 0,
                 "started 8 below: F 306..307 is back 6");
    check_figure(lockcheck(below.set(21, "1,8,1,0,305,15").file(), "-8", "300"), "locked", 0, 0,
                 "started 8 below: F 305 is back 5");
    check_figure(lockcheck(LockTable().file(), "-8", "300"), "locked", 0, 0,
                 "F moved away from the prediction is not locked");

    // early share: 6 and 14 of 20 pass, 5 and 15 fail
    const auto early_count = [](int count) {
        LockTable t;
        for (int k = 4; k < 24; ++k)
            t.set(k, (k - 4) < count ? "1,8,1,1,293,10" : "1,8,1,0,292,10");
        return lockcheck(t.file());
    };
    check_figure(early_count(6), "locked", 1, 0, "30 % early is locked");
    check_figure(early_count(5), "locked", 0, 0, "25 % early is not locked");
    check_figure(early_count(5), "early_pct", 25, 1e-9, "5 of 20 is 25 %");
    check_figure(early_count(14), "locked", 1, 0, "70 % early is locked");
    check_figure(early_count(15), "locked", 0, 0, "75 % early is not locked");

    // |e - mean e|: a static offset passes; 15 ps off the mean passes, 16 fails, either sign
    const auto offset = [](double e_hi, double e_lo) {
        LockTable t;
        for (int k = 0; k < 24; ++k) t.set(k, k % 2 ? "1,8,1,0,292,40" : "1,8,1,1,293,40");
        char a[64], b[64];
        std::snprintf(a, sizeof a, "1,8,1,1,293,%g", e_hi);
        std::snprintf(b, sizeof b, "1,8,1,0,292,%g", e_lo);
        return lockcheck(t.set(8, a).set(9, b).file());
    };
    const Run offset_only = offset(40, 40);
    check_figure(offset_only, "locked", 1, 0, "a 40 ps static offset alone is locked");
    check_figure(offset_only, "e_mean_ps", 40, 1e-9, "the offset is printed as mean e");
    check_figure(offset(55, 25), "locked", 1, 0, "e 15 ps either side of the mean is locked");
    check_figure(offset(56, 24), "locked", 0, 0, "e 16 ps either side of the mean is not locked");
    check_figure(offset(56, 24), "e_dev_max_ps", 16, 1e-9, "largest deviation 16 ps");
    check_figure(offset(24, 56), "locked", 0, 0, "the same deviation in the other order");

    check_fails(lockcheck(LockTable().file(), "8", "300", "25"), "fewer rows than --last fails");
    check_fails(lockcheck(LockTable().set(20, "1,8,1,2,292,15").file()),
                "an early value of 2 fails");
    check_fails(lockcheck(LockTable().set(20, "1,8,1,1,29x,15").file()), "a garbled F fails");
    check_fails(lockcheck(LockTable().set(20, "1,8,1,1,292").file()), "a short row fails");
    check_fails(lockcheck(write("no_early.csv", "cycle,injected,out_cycles,lock_flag,f,e_ps\n"
                                                "0,1,8,1,292,0\n"),
                          "8", "300", "1"),
                "a table without early fails");

    // each required column left out in turn
    const std::vector<std::string> columns = {"cycle", "injected", "out_cycles", "lock_flag",
                                              "early", "f", "e_ps"};
    for (std::size_t k = 0; k < columns.size(); ++k)
        check_fails(lockcheck(LockTable().file_without(static_cast<int>(k))),
                    "a table without " + columns[k] + " fails");
    // a non-number in each field of a judged row, and of a row before the judged ones
    for (std::size_t k = 0; k < columns.size(); ++k) {
        check_fails(lockcheck(LockTable().field(20, static_cast<int>(k), "x").file()),
                    "a non-number in " + columns[k] + " fails");
        check_fails(lockcheck(LockTable().field(1, static_cast<int>(k), "1x").file()),
                    "a garbled " + columns[k] + " before the judged rows fails");
        check_fails(lockcheck(LockTable().field(23, static_cast<int>(k), "").file()),
                    "an empty " + columns[k] + " in the last row fails");
    }
    check_fails(lockcheck(LockTable().field(20, 6, "nan").file()), "an e_ps of nan fails");
    check_fails(lockcheck(LockTable().field(20, 2, "8.5").file()), "a fractional out_cycles fails");
    check_fails(lockcheck(LockTable().field(20, 3, "0.5").file()), "a lock_flag of 0.5 fails");
    check_fails(lockcheck(LockTable().field(20, 1, "-1").file()), "an injected of -1 fails");
    // rows with too few or too many fields
    check_fails(lockcheck(LockTable().set(23, "1,8,1,0,292").file()), "a short last row fails");
    check_fails(lockcheck(LockTable().set(1, "1,8,1,0,292").file()),
                "a short row before the judged rows fails");
    LockTable cycle_only;
    cycle_only.rows[23] = "23";
    check_fails(lockcheck(cycle_only.file()), "a row of only the cycle fails");
    check_fails(lockcheck(LockTable().set(20, "1,8,1,1,293,5,0").file()), "a long row fails");
    const Run no_step = run({"lockcheck", LockTable().file(), "--last", "20", "--f-start", "300",
                             "--back-min", "6", "--early-min", "30", "--early-max", "70",
                             "--max-dev", "15"});
    check(no_step.status == 2 && no_step.out.empty(), "lockcheck without --f-step is refused");
    check(lockcheck(LockTable().file(), "0").status == 2, "a zero --f-step is refused");
}

// Eight phases of 640 MHz, phase k at k*T/8 plus its own offset.
std::string phases_file(const std::vector<double>& offset_ps) {
    Wave w = grid(12 * period, 2 * ps);
    for (int k = 0; k < 8; ++k)
        w.add("v(ph" + std::to_string(k) + ")",
              clock(ring_edges(300 * ps + k * period / 8 + offset_ps[k] * ps, 11), period / 2));
    return write("phases.txt", w.text());
}

Run spacing(const std::string& file) {
    std::vector<std::string> args = {"spacing", file, "--vdd", "1.8", "--period", "1.5625n",
                                     "--from", "0", "--to", "20n"};
    for (int k = 0; k < 8; ++k) args.push_back("ph" + std::to_string(k));
    return run(args);
}

void test_spacing() {
    check_figure(spacing(phases_file({0, 0, 0, 0, 0, 0, 0, 0})), "spacing_err_ps", 0, 0.01,
                 "even phases have no spacing error");
    // ph3 6 ps late: interval 2-3 is 6 ps long, 3-4 6 ps short
    const Run late = spacing(phases_file({0, 0, 0, 6, 0, 0, 0, 0}));
    check_figure(late, "spacing_err_ps", 6, 0.01, "one phase 6 ps late");
    check_figure(late, "spacing_cycles", 10, 0, "ten whole cycles in the file");
    // ph6 10 ps early and ph7 4 ps late: interval 6-7 is 14 ps long
    check_figure(spacing(phases_file({0, 0, 0, 0, 0, 0, -10, 4})), "spacing_err_ps", 14, 0.01,
                 "the worst interval, late then early");
    check_figure(spacing(phases_file({0, 4, -10, 0, 0, 0, 0, 0})), "spacing_err_ps", 14, 0.01,
                 "the worst interval, early then late");
    // ph0 3 ps early: the wrap interval 7 -> 0 is 3 ps short
    check_figure(spacing(phases_file({-3, 0, 0, 0, 0, 0, 0, 0})), "spacing_err_ps", 3, 0.01,
                 "the wrap from the last phase to the first");
    // swapped phases: ph1 and ph2 exchanged gives intervals of 2T/8 and ~0 ps
    std::vector<std::string> swapped = {"spacing", phases_file({0, 0, 0, 0, 0, 0, 0, 0}),
                                        "--vdd", "1.8", "--period", "1.5625n", "--from", "0",
                                        "--to", "20n", "ph0", "ph2", "ph1", "ph3", "ph4", "ph5",
                                        "ph6", "ph7"};
    const Run swap = run(swapped);
    check(swap.status == 0 && swap.figure("spacing_err_ps") > 190, "swapped phases are caught");
    check_fails(run({"spacing", phases_file({0, 0, 0, 0, 0, 0, 0, 0}), "--vdd", "1.8",
                     "--period", "1.5625n", "--from", "0", "--to", "20n", "ph0", "ph9"}),
                "a missing phase fails");
    Wave w = grid(12 * period, 2 * ps);
    w.add("v(ph0)", clock(ring_edges(300 * ps, 11), period / 2));
    w.add("v(ph1)", clock(ring_edges(300 * ps + period / 8, 3), period / 2));
    check_fails(run({"spacing", write("stopped.txt", w.text()), "--vdd", "1.8", "--period",
                     "1.5625n", "--from", "0", "--to", "20n", "ph0", "ph1"}),
                "a phase that stops fails");
}

void test_steps() {
    const std::string file = write("steps.txt", " time v(a)\n 0 0\n 1e-12 0\n 3e-12 0\n"
                                                " 10e-12 0\n 12e-12 0\n 20e-12 0\n");
    const Run all = run({"steps", file});
    check_figure(all, "step_max_ps", 8, 1e-9, "largest step 8 ps, last");
    check_figure(all, "step_count", 5, 0, "five steps");
    check_figure(run({"steps", file, "--from", "0", "--to", "12p"}), "step_max_ps", 7, 1e-9,
                 "largest step inside the window, mid file");
    check_figure(run({"steps", file, "--from", "10p", "--to", "20p"}), "step_max_ps", 8, 1e-9,
                 "a small step before a large one");
    check_fails(run({"steps", file, "--from", "4p", "--to", "9p"}),
                "a window with no step in it fails");
    check_fails(run({"steps", write("steps_bad.txt", " time v(a)\n 0 0\n 1e-12 x\n")}),
                "a garbled file fails");
}

// Trapezoids: 0 -> vdd in rise, high 500 ps, back in fall, low 700 ps; a runt peaks at top.
// One injection window a reference cycle: the own edge (s4b) at 2 ns + k T_ref, the window
// opening 120 ps before it; with a reference edge (e before the own edge) it closes 300 ps
// after that edge, without one 400 ps after the own edge. s1 follows s4b by 200 ps, refp by
// d_ref, or the timeout's close by 30 ps. early takes each case's decision 150 ps after its
// reference edge (or at the clock edge), and clk_div rises four output cycles after each own
// edge in a window.
struct CoreCase {
    bool reference;
    double e;
    double d_ref;
    bool early;
};

std::string core_file(const std::vector<CoreCase>& cases, bool early_at_clock = false,
                      double end = 0, bool second_reference = false) {
    std::vector<Crossing> sel, early;
    std::vector<double> refp, s1, own, clk;
    bool early_now = false;
    for (std::size_t k = 0; k < cases.size(); ++k) {
        const CoreCase& c = cases[k];
        const double t_own = 2 * ns + k * ref_period;
        const double t_ref = t_own - c.e;
        sel.push_back({t_own - 120 * ps, true});
        sel.push_back({c.reference ? t_ref + 300 * ps : t_own + 400 * ps, false});
        if (c.reference) {
            refp.push_back(t_ref);
            if (second_reference && k == 1) refp.push_back(t_ref - 1 * ns);
        }
        for (int j = 0; j < 8; ++j) own.push_back(t_own + j * period);
        s1.push_back(c.reference ? t_ref + c.d_ref : t_own + 430 * ps);
        for (int j = 1; j < 8; ++j) s1.push_back(t_own + j * period + 200 * ps);
        clk.push_back(t_own + 4 * period);
        if (c.reference && c.early != early_now) {
            early.push_back({early_at_clock ? t_own + 4 * period : t_ref + 150 * ps, c.early});
            early_now = c.early;
        }
    }
    std::sort(refp.begin(), refp.end());
    Wave w = grid(end > 0 ? end : cases.size() * ref_period + 2 * ns);
    w.add("v(xmdll.sel)", sel);
    w.add("v(xmdll.refp)", clock(refp, 700 * ps));
    w.add("v(xmdll.s4b)", clock(own, 781.25 * ps));
    w.add("v(xmdll.s1)", clock(s1, 700 * ps));
    w.add("v(clk_div)", clock(clk, 6 * ns));
    w.add("v(early)", early);
    w.add_values("v(injected)", [](double) { return vdd; });
    w.add_values("v(late)", [](double) { return 0.0; });
    return write("core.txt", w.text());
}

Run windows(const std::string& file, std::vector<std::string> extra = {}) {
    std::vector<std::string> a = {"windows", file, "--vdd", "1.8", "--sel", "v(xmdll.sel)",
                                  "--ref", "v(xmdll.refp)", "--own", "v(xmdll.s4b)", "--out",
                                  "v(xmdll.s1)", "--clock", "clk_div", "--early", "early",
                                  "--injected", "injected", "--late", "late", "--from", "1n"};
    a.insert(a.end(), extra.begin(), extra.end());
    return run(a);
}

void test_windows() {
    // early where e is below 4 ps: late, early, late, early, then a window with no edge
    const std::vector<CoreCase> cases = {{true, 20 * ps, 180 * ps, false},
                                         {true, -10 * ps, 176 * ps, true},
                                         {true, 8 * ps, 180 * ps, false},
                                         {true, 0, 170 * ps, true},
                                         {false, 0, 0, false}};
    const std::string csv = scratch + "/windows.csv";
    const Run r = windows(core_file(cases), {"--csv", csv});
    check_figure(r, "windows", 5, 0, "five windows");
    check_figure(r, "referenced", 4, 0, "four with a reference edge");
    check_figure(r, "lead_ps", 120, 1e-3, "window opens 120 ps before the own edge");
    check_figure(r, "close_ps", 300, 1e-3, "closes 300 ps after the reference edge");
    check_figure(r, "timeout_ps", 400, 1e-3, "times out 400 ps after the own edge");
    check_figure(r, "timeout_count", 1, 0, "one window timed out");
    check_figure(r, "d_ref_ps", 176.5, 1e-3, "refp to s1, mean of 180, 176, 180, 170 ps");
    check_figure(r, "p_own_ps", 200, 1e-3, "s4b to s1 on own edges");
    check_figure(r, "p_own_count", 28, 0, "seven own edges in each of four full cycles");
    check_figure(r, "d_inj_ps", 23.5, 1e-3, "the injected edge 20 to 30 ps ahead, mean 23.5");
    check_figure(r, "d_inj_min_ps", 20, 1e-3, "smallest injection lead");
    check_figure(r, "d_inj_max_ps", 30, 1e-3, "largest injection lead, fourth window");
    check_figure(r, "d_inj_flip_ps", 25, 1e-3, "d_inj of the windows either side of the flip");
    check_figure(r, "e_early_max_ps", 0, 1e-3, "largest e read early");
    check_figure(r, "e_late_min_ps", 8, 1e-3, "smallest e read late");
    check_figure(r, "flip_e_ps", 4, 1e-3, "the flip between them");
    check_figure(r, "early_count", 2, 0, "two early decisions");
    check_figure(r, "decision_margin_min_ps", 4 * 1562.5 - 160, 1e-3,
                 "early set 150 ps after a reference 10 ps late, read four cycles on");
    check_figure(r, "early_changes_after_clock", 0, 0, "every decision before its clock edge");
    check_csv_start(csv, "t_open_ns,reference,e_ps,lead_ps,close_ps,timeout_ps,d_ref_ps,"
                         "own_edges,p_own_ps,d_inj_ps,early,injected,late,early_settle_ps",
                    "1.8800,1,20.0000,120.0000,300.0000,,180.0000,7,200.0000,20.0000,0,1,0,",
                    "windows CSV, first row late with no change of early");

    // the same cases in the other order: the same worst values
    const std::vector<CoreCase> reversed = {cases[3], cases[2], cases[1], cases[0], cases[4]};
    const Run back = windows(core_file(reversed));
    check_figure(back, "e_early_max_ps", 0, 1e-3, "largest early e, read first");
    check_figure(back, "e_late_min_ps", 8, 1e-3, "smallest late e, read second");
    check_figure(back, "d_inj_min_ps", 20, 1e-3, "smallest injection lead, reversed");
    check_figure(back, "d_inj_max_ps", 30, 1e-3, "largest injection lead, first window");
    check_figure(back, "d_inj_flip_ps", 25, 1e-3, "d_inj either side of the flip, reversed");

    // a window with no edge first: its own edges count, it has no d_inj
    const Run first = windows(core_file({cases[4], cases[0], cases[1]}));
    check_figure(first, "timeout_ps", 400, 1e-3, "timeout in the first window");
    check_figure(first, "p_own_count", 14, 0, "own edges after a timeout count");
    check_figure(first, "d_inj_count", 1, 0, "d_inj needs a reference and a full cycle");

    check_fails(windows(core_file({cases[0], cases[2], {true, 12 * ps, 180 * ps, true}, cases[4]})),
                "early at e = 12 with late at e = 20 and 8 fails");
    check_fails(windows(core_file({cases[0], {true, 30 * ps, 180 * ps, true}})),
                "early at a larger e than late fails");
    check_fails(windows(core_file({cases[1], cases[3]})), "decisions all early fail");
    check_fails(windows(core_file(cases, true)), "early changing at the clock edge fails");
    check_fails(windows(core_file(cases, false, 0, true)), "two reference edges in a window fail");
    check_fails(windows(core_file(cases, false, 4 * ref_period + 2.2 * ns)),
                "a window cut off before its close fails");
    check_fails(windows(core_file(cases, false, 4 * ref_period + 2.5 * ns)),
                "a window with no clock edge after it fails");
    check_fails(windows(core_file(cases), {"--late", "lateq"}), "a missing column fails");
    const Run no_from = run({"windows", core_file(cases), "--vdd", "1.8", "--sel", "v(xmdll.sel)",
                             "--ref", "refp", "--own", "s4b", "--out", "s1", "--clock", "clk_div",
                             "--early", "early", "--injected", "injected", "--late", "late"});
    check(no_from.status == 2 && no_from.out.empty(), "windows without --from is refused");
}

void test_real_ngspice_file() {
    const std::string file = cases + "/pulse.txt";
    check_figure(run({"freq", file, "in", "--vdd", "1.8"}), "freq_mhz", 640, 1e-3,
                 "ngspice pulse at 640 MHz");
    check_figure(run({"edges", file, "v(in)", "--vdd", "1.8"}), "edge_ps_0", 225, 1e-3,
                 "ngspice first rising edge at 0.2n + 25p");
    check_figure(run({"edges", file, "in", "--vdd", "1.8", "--falling"}), "edge_ps_0", 1006.25,
                 1e-3, "ngspice first falling edge");
    check_figure(run({"power", file, "--current", "vdd", "--vdd", "1.8", "--from", "1n", "--to",
                      "7n"}),
                 "power_mw", 5.4, 1e-6, "ngspice 3 mA supply draw is 5.4 mW");
    check_figure(run({"slew", file, "in", "--vdd", "1.8"}), "rise_ps", 30, 1e-3,
                 "ngspice 50 ps pulse edge is 30 ps from 20 to 80 %");
    const Run rc = run({"deterr", file, "--vdd", "1.8", "--ref", "in", "--own", "out"});
    check_figure(rc, "e_mean_ps", 17.5, 2.5, "rc output lags its input by about rc");
}

void test_bad_inputs() {
    const std::string good = " time v(ph0)\n 0 0\n 1e-9 1.8\n 2e-9 0\n 3e-9 1.8\n 4e-9 0\n"
                             " 5e-9 1.8\n";
    const auto freq = [](const std::string& file, const std::string& signal = "ph0") {
        return run({"freq", file, signal, "--vdd", "1.8"});
    };
    check_figure(freq(write("good.txt", good)), "freq_mhz", 500, 1e-6, "hand-written file reads");
    check_fails(freq(scratch + "/absent.txt"), "missing file fails");
    check_fails(freq(write("good.txt", good), "ph9"), "missing column fails");
    check_fails(freq(write("garbled.txt", " time v(ph0)\n 0 0\n 1e-9 1.8\n 2e-9 0.0.3\n"
                                          " 3e-9 1.8\n 4e-9 0\n")),
                "garbled number fails");
    check_fails(freq(write("truncated.txt", good + " 6e-9\n")), "truncated row fails");
    check_fails(freq(write("partial.txt", good + " 6e-9 1.8e\n")), "half-written number fails");
    check_fails(freq(write("backwards.txt", " time v(ph0)\n 0 0\n 2e-9 1.8\n 1e-9 0\n"
                                            " 3e-9 1.8\n 4e-9 0\n 5e-9 1.8\n")),
                "time going back fails");
    check_fails(freq(write("one_edge.txt", " time v(ph0)\n 0 0\n 1e-9 1.8\n 2e-9 1.8\n")),
                "a single edge is too few for a frequency");
    check_fails(freq(write("empty.txt", "")), "empty file fails");
    check_fails(freq(write("header_only.txt", " time v(ph0)\n")), "header without rows fails");
    check_fails(freq(write("no_time.txt", " v(ph0) v(ph1)\n 0 0\n 1 1\n")),
                "first column not time fails");
    check_fails(run({"tie", write("good.txt", good), "--vdd", "1.8", "--period", "2n", "--from",
                     "0", "--to", "10n", "ph0", "ph9"}),
                "tie with one missing signal prints nothing");
    check_fails(run({"deterr", write("good.txt", good), "--vdd", "1.8", "--ref", "ph0", "--own",
                     "ph9"}),
                "deterr missing own column fails");
    check_fails(run({"cycles", write("good.txt", good), "--vdd", "1.8", "--ref", "ph0", "--out",
                     "ph0", "--from", "0.5n", "--to", "1.5n"}),
                "cycles with one reference edge fails");

    const Run no_vdd = run({"freq", write("good.txt", good), "ph0"});
    check(no_vdd.status == 2 && no_vdd.out.empty(), "missing --vdd is a usage error");
    const Run unknown = run({"jitter", "x"});
    check(unknown.status == 2 && unknown.out.empty(), "unknown command is a usage error");
    const Run option = run({"freq", write("good.txt", good), "ph0", "--vdd", "1.8", "--falling"});
    check(option.status == 2 && option.out.empty(), "an option of another command is refused");
    const Run help = run({"--help"});
    check(help.status == 0 && help.out.find("lockcheck CSV --last N --f-start F") !=
                                  std::string::npos,
          "help lists the commands");
}

void test_parsing() {
    check(near(m::parse_quantity("1.5625n", "x"), 1.5625e-9, 1e-24), "1.5625n seconds");
    check(near(m::parse_quantity("2meg", "x"), 2e6, 1e-6), "meg is mega");
    check(near(m::parse_quantity("3m", "x"), 3e-3, 1e-18), "m is milli");
    check(near(m::parse_quantity("-4e-9", "x"), -4e-9, 1e-24), "plain exponent");
    bool refused = false;
    try {
        m::parse_quantity("5x", "x");
    } catch (const std::exception&) {
        refused = true;
    }
    check(refused, "unknown suffix refused");
    const m::Table t = m::parse_wrdata(" time V(PH0) i(vdd)\n 0 1 2\n 1 3 4\n", "inline");
    check(t.column("ph0")[1] == 3 && t.column("vdd")[1] == 4, "columns found by bare name");
}

// --- noise ------------------------------------------------------------------------------------

// Eight phases of a kicked ring (ph0..ph7) and of a free copy (fr0..fr7), both with a slow
// drift; after each kick every later edge of the kicked ring moves by its shift.
struct KickCase {
    std::vector<double> t;      // kick centres
    std::vector<double> q_fc;   // charges
    std::vector<double> shift;  // what each kick does to the later edges
    std::vector<int> twin;
    std::vector<double> unlisted_t;  // shifts in the edges that the kick list leaves out
    std::vector<double> unlisted_shift;
    double drift_ps = 1.5;        // both rings, cubic and quadratic over the run
    double divergence_ps = 0;     // the kicked ring's own, linear from its first kick

    double drift(double t) const {
        const double x = (t - 12 * ns) / (10 * ns);
        return drift_ps * ps * (x * x * x + 0.5 * x * x);
    }
    double displacement(double t) const {
        double d = drift(t);
        if (!this->t.empty() && t > this->t[0])
            d += divergence_ps * ps * (t - this->t[0]) / (10 * ns);
        for (std::size_t k = 0; k < this->t.size(); ++k)
            if (t > this->t[k]) d += shift[k];
        for (std::size_t k = 0; k < unlisted_t.size(); ++k)
            if (t > unlisted_t[k]) d += unlisted_shift[k];
        return d;
    }
    double start_early_ps = 0;    // both rings' first edges come this much early (a start)

    std::vector<double> edges(int phase, bool kicked = true) const {
        std::vector<double> e;
        for (int j = 0; j < 15; ++j) {
            const double nominal = 1 * ns + phase * period / 8 + j * period -
                                   (j == 0 ? start_early_ps * ps : 0.0);
            e.push_back(nominal + (kicked ? displacement(nominal) : drift(nominal)));
        }
        return e;
    }
    // rising edges as edges(), falling 700 ps of nominal time later, each moved as at its time
    std::vector<Crossing> wave(int phase, bool kicked) const {
        std::vector<Crossing> c;
        for (int j = 0; j < 15; ++j) {
            const double rise = 1 * ns + phase * period / 8 + j * period -
                                (j == 0 ? start_early_ps * ps : 0.0);
            const double fall = rise + 700 * ps;
            c.push_back({rise + (kicked ? displacement(rise) : drift(rise)), true});
            c.push_back({fall + (kicked ? displacement(fall) : drift(fall)), false});
        }
        return c;
    }
    std::string files(const std::string& name) const {
        Wave w = grid(26 * ns);
        for (int p = 0; p < 8; ++p) {
            w.add("v(ph" + std::to_string(p) + ")", wave(p, true));
            w.add("v(fr" + std::to_string(p) + ")", wave(p, false));
        }
        std::string csv = "t_ns,q_fc,twin\n";
        char row[80];
        for (std::size_t k = 0; k < t.size(); ++k) {
            std::snprintf(row, sizeof row, "%.6f,%.4f,%d\n", t[k] / ns, q_fc[k], twin[k]);
            csv += row;
        }
        write(name + "_kicks.csv", csv);
        return write(name + ".txt", w.text());
    }
};

double ref_edge_before(const KickCase& c, double t) {
    const auto ref = c.edges(2);
    return *(std::lower_bound(ref.begin(), ref.end(), t - 10 * ps) - 1);
}

// h linear in the phase, 0.1 ps/fC at tau 0 and 0.0008 ps/fC more a ps; the charges alternate.
// Kick 4 repeats kick 3 a period and 2 ps later at twice its charge.
double h_at(double tau) { return (0.1 + 0.0008 * tau / ps) * ps; }  // per fC

KickCase kick_case() {
    KickCase c;
    for (int k = 0; k < 11; ++k) {
        const bool twin = k == 4;
        if (k <= 3)
            c.t.push_back(3 * ns + 37 * ps + k * 1.15 * period);
        else
            c.t.push_back(c.t[3] + period + 2 * ps + (k - 4) * 1.15 * period);
        c.q_fc.push_back(twin ? 2 * c.q_fc[3] : (k % 2 ? -4 : 4));
        c.twin.push_back(twin ? 3 : -1);
        c.shift.push_back(0);
        // the phase against the reference edge before the kick, which earlier kicks moved;
        // modulo the reference's mean period, which the drift and the kicks stretch
        const double tau = c.t[k] - ref_edge_before(c, c.t[k]);
        c.shift[k] = c.q_fc[k] * h_at(tau);
    }
    return c;
}

Run isf(const std::string& name, const std::vector<std::string>& extra = {},
        const std::string& order = "0") {
    std::vector<std::string> a = {"isf", scratch + "/" + name + ".txt", "--vdd", "1.8", "--kicks",
                                  scratch + "/" + name + "_kicks.csv", "--ref", "ph2",
                                  "--settle", "0.5n", "--half-width", "10p", "--tolerance",
                                  "0.01p", "--drift-order", order};
    a.insert(a.end(), extra.begin(), extra.end());
    for (int p = 0; p < 8; ++p) a.push_back("ph" + std::to_string(p) + ":fr" + std::to_string(p));
    return run(a);
}

void test_isf() {
    const KickCase c = kick_case();
    c.files("isf");
    const Run r = isf("isf", {"--csv", scratch + "/isf.csv"});
    const auto ref = c.edges(2);
    const double mean_period = (ref.back() - ref.front()) / (ref.size() - 1);
    const auto tau_of = [&](int k) {
        return std::fmod(c.t[k] - ref_edge_before(c, c.t[k]), mean_period) / ps;
    };
    check_figure(r, "kick_count", 11, 0, "eleven kicks");
    check(c.shift[0] > 0.4 * ps && c.shift[1] < -0.4 * ps, "the case's shifts are sizeable");
    check_figure(r, "shift_ps_0", c.shift[0] / ps, 1e-5, "a kick's shift of the later edges");
    check_figure(r, "shift_ps_1", c.shift[1] / ps, 1e-5, "a negative charge's shift keeps its sign");
    check_figure(r, "h_ps_per_fc_1", c.shift[1] / ps / -4, 1e-5, "h is shift over charge, in ps/fC");
    check_figure(r, "h_ps_per_fc_10", c.shift[10] / ps / c.q_fc[10], 1e-5, "the last kick");
    check_figure(r, "residual_max_ps", 0, 1e-5, "the free copy takes the drift out");
    check_figure(r, "period_ps", mean_period / ps, 1e-4, "the reference's mean period");
    check_figure(r, "linearity_ratio_4", 1, 1e-4, "twice the charge, twice the shift, 2 ps on");
    check_figure(r, "twin_dtau_ps_4", tau_of(4) - tau_of(3), 1e-3,
                 "the twin's phase against its partner's");
    check(std::fabs(tau_of(4) - tau_of(3)) > 1, "the twin is off its partner's phase");
    for (const int k : {0, 5, 10})
        check_figure(r, "tau_ps_" + std::to_string(k), tau_of(k), 1e-4,
                     "kick phase against the reference edge before it");
    check_csv_start(scratch + "/isf.csv", "kick,tau_ps,q_fc,shift_ps,h_ps_per_fc", "0,",
                    "isf csv");

    // a ring's short first period from its start: the window keeps it out of the period
    KickCase started = c;
    started.start_early_ps = 400;
    started.files("isf_started");
    const Run st = isf("isf_started", {"--from", "2n"});
    const auto started_ref = started.edges(2);
    const double settled_period = (started_ref.back() - started_ref[1]) / (started_ref.size() - 2);
    check_figure(st, "period_ps", settled_period / ps, 1e-4,
                 "the reference's mean period over the window, not from the start");
    check_figure(st, "shift_ps_3", c.shift[3] / ps, 1e-5, "the shifts as without the start");
    check(std::fabs(isf("isf_started").figure("period_ps") - mean_period / ps) > 20,
          "without the window the start's short period shortens the mean");

    // the kicked ring drifting off the free one: a drift term takes it
    KickCase diverging = c;
    diverging.divergence_ps = 0.3;
    diverging.files("isf_diverging");
    check_fails(isf("isf_diverging"), "a drift between the rings without its term fails");
    check_figure(isf("isf_diverging", {}, "1"), "shift_ps_3", c.shift[3] / ps, 1e-4,
                 "a linear drift between the rings taken out");

    // pairs the wrong way round: the kicked ring as the free one
    std::vector<std::string> swapped = {"isf", scratch + "/isf.txt", "--vdd", "1.8", "--kicks",
                                        scratch + "/isf_kicks.csv", "--ref", "ph2", "--settle",
                                        "0.5n", "--half-width", "10p", "--tolerance", "0.01p"};
    for (int p = 0; p < 8; ++p) swapped.push_back("fr" + std::to_string(p) + ":ph" + std::to_string(p));
    const Run sw = run(swapped);
    check(sw.status == 0 && near(sw.figure("shift_ps_0"), -c.shift[0] / ps, 1e-3),
          "pairs the wrong way round give the opposite sign");

    KickCase missing = c;
    missing.unlisted_t.push_back(c.t[5] + 0.6 * period);
    missing.unlisted_shift.push_back(0.5 * ps);
    missing.files("isf_missing");
    check_fails(isf("isf_missing"), "a kick missing from the list fails");

    c.files("isf_dropped");
    write("isf_dropped_kicks.csv", "t_ns,q_fc,twin\n3.037,4,-1\n4.8339375,-4,-1\n");
    check_fails(isf("isf_dropped"), "a list short of the kicks in the edges fails");

    KickCase late = c;
    late.t.push_back(24.6 * ns);
    late.q_fc.push_back(4);
    late.shift.push_back(0);
    late.twin.push_back(-1);
    late.files("isf_late");
    check_fails(isf("isf_late"), "a kick with no settled edge after it fails");

    KickCase crowded = c;
    crowded.t[6] = crowded.t[5] + 0.3 * period;
    crowded.files("isf_crowded");
    check_fails(isf("isf_crowded"), "kicks closer than the settle time fail");

    KickCase bent = c;
    bent.shift[4] *= 0.94;
    bent.files("isf_bent");
    const Run b = isf("isf_bent");
    check_figure(b, "linearity_ratio_4", 0.94, 1e-4, "a twin 6 % short");
    check_figure(b, "linearity_err_pct", 6, 0.01, "linearity error in percent");

    c.files("isf_garbled");
    write("isf_garbled_kicks.csv", "t_ns,q_fc,twin\n3.037,4,-1\n4.83x,-4,-1\n");
    check_fails(isf("isf_garbled"), "a garbled kick list fails");
    write("isf_garbled_kicks.csv", "t_ns,q_fc\n3.037,4\n");
    check_fails(isf("isf_garbled"), "a kick list without twins fails");
    write("isf_garbled_kicks.csv", "t_ns,q_fc,twin\n3.037,4,1\n");
    check_fails(isf("isf_garbled"), "a twin that is not an earlier kick fails");
    check_fails(run({"isf", scratch + "/isf.txt", "--vdd", "1.8", "--kicks", scratch + "/none.csv",
                     "--ref", "ph2", "--settle", "0.5n", "--half-width", "10p", "--tolerance",
                     "0.01p", "ph0:fr0"}),
                "a missing kick list fails");
    check_fails(isf("isf", {"ph9:fr0"}), "a missing signal fails");
    const Run lone = run({"isf", scratch + "/isf.txt", "--vdd", "1.8", "--kicks",
                          scratch + "/isf_kicks.csv", "--ref", "ph2", "--settle", "0.5n",
                          "--half-width", "10p", "--tolerance", "0.01p", "ph0"});
    check(lone.status == 2 && lone.out.empty(), "a signal without its free copy is a usage error");
    const Run bare = run({"isf", scratch + "/isf.txt", "ph0:fr0"});
    check(bare.status == 2 && bare.out.empty(), "isf without its options is a usage error");
}

// Noise tables on a period of 1562.5 ps.
std::string isf_table(const std::string& name, const std::vector<std::pair<double, double>>& h) {
    std::string text = "kick,tau_ps,q_fc,shift_ps,h_ps_per_fc\n";
    char row[96];
    for (std::size_t k = 0; k < h.size(); ++k) {
        std::snprintf(row, sizeof row, "%zu,%.6f,4,0,%.6f\n", k, h[k].first, h[k].second);
        text += row;
    }
    return write(name, text);
}

std::string noise_table(const std::string& name,
                        const std::vector<std::array<double, 3>>& rows) {
    std::string text = "tau_ps,white_pa2_per_hz,flicker_pa2\n";
    char row[96];
    for (const auto& r : rows) {
        std::snprintf(row, sizeof row, "%.6f,%.8g,%.8g\n", r[0], r[1], r[2]);
        text += row;
    }
    return write(name, text);
}

Run ringjitter(const std::vector<std::string>& files) {
    std::vector<std::string> a = {"ringjitter", "--period", "1562.5p", "--nodes", "8",
                                  "--traversals", "8"};
    a.insert(a.end(), files.begin(), files.end());
    return run(a);
}

void test_ringjitter() {
    // By hand, h = 0.5 ps/fC = 500 s/C, S = 100 pA^2/Hz = 1e-22 A^2/Hz, T = 1.5625 ns:
    // one node (1/2) h^2 S T = 0.5 * 2.5e5 * 1e-22 * 1.5625e-9 = 1.953125e-26 s^2 (19531.25
    // fs^2); eight nodes 1.5625e-25 s^2, sigma 0.395285 ps; a traversal 1.953125e-26 s^2,
    // 0.139754 ps. K = 1e8 pA^2 = 1e-16 A^2: c = h sqrt(K) T = 7.8125e-15 s; h_y = 8 c^2 / T^2
    // = 8 * 2.5e5 * 1e-16 = 2e-10 = 200 ppm^2.
    const auto flat_h = isf_table("flat_isf.csv", {{100, 0.5}, {900, 0.5}});
    const auto flat_s = noise_table("flat_noise.csv", {{0, 100, 1e8}, {700, 100, 1e8}});
    const Run r = ringjitter({flat_h, flat_s});
    check_figure(r, "white_var_fs2_0", 19531.25, 1e-3, "one node's white variance by hand");
    check_figure(r, "period_sigma_ps", 0.395285, 1e-6, "eight nodes' period sigma by hand");
    check_figure(r, "white_ps", 0.139754, 1e-6, "a traversal's white jitter by hand");
    check_figure(r, "flicker_c_fs_0", 7.8125, 1e-6, "flicker coefficient integral by hand");
    check_figure(r, "flicker_h_ppm2", 200, 1e-4, "flicker h of y by hand");
    const Run two = ringjitter({flat_h, flat_s, flat_h, flat_s});
    check_figure(two, "white_ps", 0.139754 * std::sqrt(2.0), 1e-6, "two kinds add in variance");
    check_figure(two, "flicker_h_ppm2", 400, 1e-4, "two kinds' flicker adds in power");

    // h a triangle from +0.5 to -0.5 and back: mean zero, mean square 0.25 / 3
    const auto triangle = isf_table("triangle_isf.csv", {{0, 0.5}, {781.25, -0.5}});
    const Run t = ringjitter({triangle, flat_s});
    check_figure(t, "white_var_fs2_0", 19531.25 / 3, 1e-3, "a triangle ISF's mean square");
    check_figure(t, "flicker_h_ppm2", 0, 1e-6, "an ISF of zero mean upconverts no flicker");
    // the same triangle given from the other end of the period wraps to the same answer
    const auto wrapped = isf_table("wrapped_isf.csv", {{781.25, -0.5}, {1562.5 + 0, 0.5}});
    check_figure(ringjitter({wrapped, flat_s}), "white_var_fs2_0", 19531.25 / 3, 1e-3,
                 "phases wrap round the period");
    // noise a triangle from 0 to 200 (mean 100) under a constant h
    const auto ramp = noise_table("ramp_noise.csv", {{0, 0, 1e8}, {781.25, 200, 1e8}});
    check_figure(ringjitter({flat_h, ramp}), "white_var_fs2_0", 19531.25, 1e-3,
                 "noise linear in tau between samples");
    // h only where the noise is: h 1 at tau 0 and 0 from 200 ps on, S 100 only near 0
    const auto peak_h = isf_table("peak_isf.csv", {{0, 1}, {200, 0}, {1362.5, 0}});
    const auto peak_s = noise_table("peak_noise.csv", {{0, 100, 0}, {200, 0, 0}, {1362.5, 0, 0}});
    // h^2 S: (1 - x/200)^3 * 100 on each side of 0; integral 2 * 200 ps / 4 * 1e-22 * 1e6
    check_figure(ringjitter({peak_h, peak_s}), "white_var_fs2_0",
                 0.5 * 2 * 200e-12 / 4 * 1e6 * 1e-22 * 1e30, 1e-3,
                 "a product of two linear pieces integrated exactly");

    check_fails(ringjitter({flat_h}), "an ISF without its noise table fails");
    check_fails(ringjitter({flat_h, noise_table("negative.csv", {{0, 100, -1}})}),
                "a negative flicker level fails");
    check_fails(ringjitter({flat_h, write("short_noise.csv", "tau_ps,white_pa2_per_hz\n0,1\n")}),
                "a noise table without its flicker column fails");
    check_fails(ringjitter({flat_h, scratch + "/absent.csv"}), "a missing noise table fails");
    check_fails(ringjitter({write("garbled_isf.csv", "tau_ps,h_ps_per_fc\n0,0.5\n10,x\n"), flat_s}),
                "a garbled ISF table fails");
}

// A .noise density table: frequency and named columns from functions of f.
std::string spectrum(const std::string& name,
                     const std::vector<std::pair<std::string, std::function<double(double)>>> columns,
                     double from = 1e3, double to = 1e10, int per_decade = 10) {
    std::string text = " frequency";
    for (const auto& c : columns) text += " " + c.first;
    text += "\n";
    char field[40];
    const int points = static_cast<int>(std::round(std::log10(to / from) * per_decade));
    for (int k = 0; k <= points; ++k) {
        const double f = from * std::pow(10.0, static_cast<double>(k) / per_decade);
        std::snprintf(field, sizeof field, "% .10e", f);
        text += field;
        for (const auto& c : columns) {
            std::snprintf(field, sizeof field, " % .10e", c.second(f));
            text += field;
        }
        text += "\n";
    }
    return write(name, text);
}

void test_noise_spectra() {
    // 100 pA^2/Hz white and K = 1e8 pA^2: corner 1 MHz
    const auto device = [](double f) { return std::sqrt((100 + 1e8 / f) * 1e-24); };
    const std::string fit_file = spectrum("device.txt", {{"onoise_spectrum", device}});
    const std::vector<std::string> bands = {"--white-from", "100meg", "--white-to", "1g",
                                            "--flicker-from", "1k", "--flicker-to", "100k"};
    auto noisefit = [&](const std::string& file, std::vector<std::string> extra = {}) {
        std::vector<std::string> a = {"noisefit", file};
        a.insert(a.end(), bands.begin(), bands.end());
        a.insert(a.end(), extra.begin(), extra.end());
        return run(a);
    };
    const Run fit = noisefit(fit_file);
    check_figure(fit, "white_pa2_per_hz", 100, 1e-4, "white level of white plus flicker");
    check_figure(fit, "flicker_pa2", 1e8, 1e2, "flicker coefficient, not its square root");
    check_figure(fit, "corner_mhz", 1, 1e-6, "flicker corner");
    check_figure(noisefit(spectrum("flat.txt", {{"onoise_spectrum", [](double) { return 1e-11; }}})),
                 "flicker_pa2", 0, 1e-6, "a flat spectrum has no flicker");
    check_fails(noisefit(spectrum("negative_noise.txt",
                                  {{"onoise_spectrum", [&](double f) { return f > 1e8 ? -device(f) : device(f); }}})),
                "a negative density fails");
    check_fails(noisefit(spectrum("zero_noise.txt", {{"onoise_spectrum", [](double) { return 0.0; }}})),
                "a zero density fails");
    check_fails(noisefit(write("nan_noise.txt", " frequency onoise_spectrum\n 1e3 1e-11\n 1e4 nan\n")),
                "a nan density fails");
    check_fails(noisefit(spectrum("narrow.txt", {{"onoise_spectrum", device}}, 1e3, 1e7)),
                "a spectrum short of the white band fails");
    check_fails(noisefit(fit_file, {"--column", "inoise_spectrum"}), "a missing column fails");
    check_fails(noisefit(write("time_first.txt", " time onoise_spectrum\n 1e3 1e-11\n 1e4 1e-11\n")),
                "a transient table is not a spectrum");

    // 10 nV/sqrt(Hz) flat over 1 kHz to 10 GHz: 10n * sqrt(1e10 - 1e3) = 999.99995 uV
    const auto flat10 = spectrum("flat10.txt", {{"onoise_spectrum", [](double) { return 10e-9; }}});
    check_figure(run({"noiserms", flat10, "--from", "1k", "--to", "10g"}), "rms_uv", 999.99995,
                 1e-4, "flat density integrated in power");
    // K/f with K = 1e-12 V^2 over 1 kHz to 10 GHz: sqrt(1e-12 ln 1e7) = 4.014735 uV
    const auto pink = spectrum("pink.txt", {{"onoise_spectrum", [](double f) { return std::sqrt(1e-12 / f); }}});
    check_figure(run({"noiserms", pink, "--from", "1k", "--to", "10g"}), "rms_uv", 4.014735, 1e-5,
                 "1/f density integrated as a power law");
    check_figure(run({"noiserms", pink, "--from", "3k", "--to", "7g"}), "rms_uv",
                 std::sqrt(1e-12 * std::log(7e9 / 3e3)) * 1e6, 1e-5, "band edges between points");
    check_fails(run({"noiserms", pink, "--from", "100", "--to", "10g"}),
                "a band past the spectrum fails");

    // input 10 nV/sqrt(Hz), gain 20 with a pole at 1 GHz: 10n * sqrt(1e9 - 1e3) = 316.2 uV
    const auto pole = [](double f) { return 20 / std::sqrt(1 + f * f / 1e18); };
    const auto det = spectrum("det.txt", {{"inoise_spectrum", [](double) { return 10e-9; }},
                                          {"onoise_spectrum", [&](double f) { return 10e-9 * pole(f); }}},
                              1e3, 1e11, 20);
    const Run d = run({"detnoise", det, "--from", "1k"});
    check_figure(d, "gain", 20, 1e-6, "detector gain, output over input");
    check_figure(d, "bandwidth_mhz", 1000, 15, "the gain's -3 dB point");
    check_figure(d, "input_rms_uv", 316.2, 3, "input noise up to the -3 dB point");
    const auto flat_gain = spectrum("det_flat.txt", {{"inoise_spectrum", [](double) { return 10e-9; }},
                                                     {"onoise_spectrum", [](double) { return 2e-7; }}});
    check_fails(run({"detnoise", flat_gain, "--from", "1k"}), "a gain that never falls fails");
}

void test_slewrate() {
    // rising 50 ps edges (36 mV/ps at 1.8 V); falling over 100 ps (18 mV/ps)
    Wave w = grid(6 * ns, 1 * ps);
    w.add_values("v(x)", [](double t) {
        const double c = std::fmod(t, 2 * ns);
        if (c < 0.5 * ns) return 0.0;
        if (c < 0.55 * ns) return (c - 0.5 * ns) / (50 * ps) * vdd;
        if (c < 1.2 * ns) return vdd;
        if (c < 1.3 * ns) return vdd * (1 - (c - 1.2 * ns) / (100 * ps));
        return 0.0;
    });
    const std::string file = write("slew.txt", w.text());
    const Run r = run({"slewrate", file, "x", "--vdd", "1.8"});
    check_figure(r, "rise_mv_per_ps", 36, 1e-3, "rising slope in mV/ps");
    check_figure(r, "fall_mv_per_ps", 18, 1e-3, "falling slope, positive, not the rising one");
    check_figure(r, "rise_count", 3, 0, "three rising crossings");
    check_fails(run({"slewrate", file, "x", "--vdd", "1.8", "--from", "0.6n", "--to", "1.1n"}),
                "a window with no crossing fails");

    // the same wave: 0.45 V is a quarter up the rise and three quarters down the fall
    const Run up = run({"crossings", file, "x", "--level", "0.45"});
    check_figure(up, "crossing_ps_0", 512.5, 1e-3, "rising through a quarter of the swing");
    check_figure(up, "crossing_count", 3, 0, "once a cycle");
    const Run down = run({"crossings", file, "x", "--level", "0.45", "--falling", "--from", "2n"});
    check_figure(down, "crossing_ps_0", 3275, 1e-3, "falling, from the window's start");
    check_fails(run({"crossings", file, "x", "--level", "2"}), "a level never reached fails");
    const Run at = run({"sample", file, "--at", "2.52n", "x", "v(x)"});
    check_figure(at, "value_x", 0.72, 1e-6, "a value between points, linear");
    check(at.out.find("value_x = 0.72\nvalue_x = 0.72") != std::string::npos, "v(x) named x");
    check_figure(run({"sample", file, "--at", "3.25n", "x"}), "value_x", 0.9, 1e-6,
                 "half-way down the fall");
    check_fails(run({"sample", file, "--at", "7n", "x"}), "a time past the waveform fails");
    check_fails(run({"sample", file, "--at", "1n", "y"}), "a missing signal fails");
}

}  // namespace

// Step responses: tests/cases/measure/step_transistor.csv (mean 0 over its flag, crossing at
// window 4) and step_model.csv (mean 10, crossing at window 5). Over windows 1 to 4 the
// transistor run's deviations are -20, -16, -8, 2 (RMS sqrt(181)) and the model's -16, -20,
// -10, -4, a difference of 4, -4, -2, -6 (RMS sqrt(18)). Swapped, the span is 1 to 5: own
// deviations -16, -20, -10, -4, 4 (mean square 157.6), differences -4, 4, 2, 6, -3 (16.2).
void test_stepagree() {
    const std::string model = cases + "/step_model.csv";
    const std::string transistor = cases + "/step_transistor.csv";
    const Run r = run({"stepagree", "--model", model, "--transistor", transistor});
    check_figure(r, "step_agree_pct", 100 * std::sqrt(18.0 / 181.0), 1e-4,
                 "RMS difference over the transistor run's own RMS, windows 1 to 4");
    check_figure(r, "diff_rms_ps", std::sqrt(18.0), 1e-4, "difference of the deviations");
    check_figure(r, "own_rms_ps", std::sqrt(181.0), 1e-4, "the transistor run's own deviation");
    check_figure(r, "model_mean_ps", 10, 1e-9, "model's mean over its flagged windows");
    check_figure(r, "transistor_mean_ps", 0, 1e-9, "transistor run's mean over its flag");
    check_figure(r, "model_cross", 5, 0, "model crosses its mean at window 5");
    check_figure(r, "transistor_cross", 4, 0, "transistor run crosses at window 4");
    check_figure(r, "windows", 4, 0, "windows 1 to 4: window 0, the unpark's, left out");
    const Run swapped = run({"stepagree", "--model", transistor, "--transistor", model});
    check_figure(swapped, "step_agree_pct", 100 * std::sqrt(16.2 / 157.6), 1e-4,
                 "swapped: the span and the own RMS are the other run's");
    check_figure(swapped, "windows", 5, 0, "swapped: windows 1 to 5");
    check_fails(run({"stepagree", "--model", cases + "/step_no_locked.csv", "--transistor",
                     transistor}),
                "a run without its lock flag column fails");
    check_fails(run({"stepagree", "--model", model, "--transistor", cases + "/step_empty.csv"}),
                "an empty run fails");
    check_fails(run({"stepagree", "--model", model}), "no transistor run is a usage error");
    check_fails(run({"stepagree", "--model", model, "--transistor", cases + "/absent.csv"}),
                "a missing file fails");
}

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: lpmeasure-test CASES_DIR SCRATCH_DIR\n";
        return 2;
    }
    cases = argv[1];
    scratch = argv[2];
    const std::pair<const char*, void (*)()> groups[] = {
        {"frequency", test_frequency}, {"edges", test_edges},       {"tie", test_tie},
        {"detector", test_detector},   {"pairs", test_pairs},         {"power", test_power},       {"cycles", test_cycles},
        {"tuning", test_tuning},       {"lockcheck", test_lockcheck},
        {"stepagree", test_stepagree},
        {"pull", test_pull},           {"dinj", test_dinj},
        {"periods", test_periods},     {"periods of signals", test_periods_of_signals},
        {"spacing", test_spacing},     {"steps", test_steps},
        {"slew", test_slew},           {"windows", test_windows},
        {"isf", test_isf},             {"ringjitter", test_ringjitter},
        {"noise spectra", test_noise_spectra}, {"slewrate", test_slewrate},
        {"ngspice file", test_real_ngspice_file}, {"bad inputs", test_bad_inputs},
        {"parsing", test_parsing}};
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& e) {
            check(false, std::string(name) + " threw: " + e.what());
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

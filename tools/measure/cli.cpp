#include "cli.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <utility>

#include "measure.hpp"
#include "table.hpp"

namespace lanephase::measure {

const char* const usage =
    "usage: lpmeasure COMMAND ARGS...\n"
    "\n"
    "FILE is ngspice wrdata output (set wr_singlescale, set wr_vecnames). A SIGNAL or\n"
    "current NAME is a column: ph0 matches ph0, v(ph0), i(ph0) or ph0#branch. Edges are\n"
    "crossings of VDD/2, linearly interpolated. Times are seconds, SPICE suffixes allowed\n"
    "(100n, 1.5625n, 12.5n). Output lines are `name = value` in the unit of the name.\n"
    "\n"
    "  edges FILE SIGNAL --vdd V [--falling] [--from S] [--to S]\n"
    "      rising (or falling) crossings: edge_ps_0, edge_ps_1, ... in time order, edge_count\n"
    "  freq FILE SIGNAL --vdd V [--from S] [--to S]\n"
    "      freq_mhz, period_ps: mean over the whole cycles between the first and last\n"
    "      rising edge in the window (needs 2 edges)\n"
    "  periods FILE SIGNAL... --vdd V --windows CSV [--min-cycles N]\n"
    "      CSV header from_ns,to_ns[,skip], one window a row: for window k, period_ps_k\n"
    "      (mean over the whole cycles, rising edge to the next of the same signal, of\n"
    "      every signal, each from its edge number skip, 0 the first, to its last),\n"
    "      cycles_k and spread_ps_k (largest less smallest cycle); fails on a window with\n"
    "      fewer than N cycles in all (default 1) or where a signal's edges stop or start\n"
    "      more than 1.5 periods from its ends\n"
    "  slew FILE SIGNAL --vdd V [--from S] [--to S]\n"
    "      20-80 % times of the edges whose VDD/2 crossing is in the window: rise_ps and\n"
    "      fall_ps (means), rise_count, fall_count; an edge that does not swing 20 to\n"
    "      80 % between its neighbouring crossings fails\n"
    "  tie FILE --vdd V --period S --from S --to S SIGNAL...\n"
    "      TIE of each signal's rising edges against t0 + k*period (t0 least squares):\n"
    "      tie_pp_ps_SIGNAL for each, tie_pp_ps = the worst (needs 2 edges each)\n"
    "  deterr FILE --vdd V --ref SIG --own SIG [--from S] [--to S] [--out CSV]\n"
    "      e = t_own - t_ref for each reference rising edge in the window, t_own the\n"
    "      nearest own rising edge (e > 0: own edge late): e_last_ps, e_mean_ps, e_count;\n"
    "      CSV rows t_ref_ns,e_ps\n"
    "  pairs FILE --vdd V --a SIG --b SIG [--a-falling] [--b-falling] [--from S] [--to S]\n"
    "        [--csv CSV]\n"
    "      d = t_b - t_a for each edge of a in the window (rising, or falling with\n"
    "      --a-falling), t_b the nearest edge of b (rising, or falling with --b-falling):\n"
    "      d_mean_ps, d_min_ps, d_max_ps, d_count; CSV rows t_a_ns,d_ps\n"
    "  power FILE --current NAME --vdd V --from S --to S\n"
    "      power_mw = V * mean(-I) over the window (trapezoids); the current of a source\n"
    "      supplying the circuit is negative\n"
    "  cycles FILE --vdd V --ref SIG --out SIG [--from S] [--to S] [--csv CSV]\n"
    "      rising edges of out in [ref_k, ref_k+1) for each pair of reference rising\n"
    "      edges in the window: cycles_min, cycles_max, ref_cycles; CSV rows t_ref_ns,cycles\n"
    "  tuning CSV\n"
    "      CSV header band,fine,freq_mhz (band 0..15, higher slower; fine 0..508):\n"
    "      f_min_mhz, f_max_mhz, overlap_min_pct (adjacent bands, negative = gap),\n"
    "      linearity_band (the band with most fine points, lowest on a tie), t_f_ps,\n"
    "      dnl_min_lsb, step_max_lsb (the largest fine step in mean steps, 1 + DNL max)\n"
    "  stepagree --model CSV --transistor CSV\n"
    "      two step responses, CSV header with cycle (0 the first window after the unpark,\n"
    "      one row a window in order), e_ps and locked (the lock flag). Each run's mean is\n"
    "      its mean e from its first flagged row on; its crossing the first window from 2\n"
    "      on where e - mean changes sign against window 2's. step_agree_pct = 100 x RMS\n"
    "      over windows 1 to the transistor run's crossing of the difference of the two\n"
    "      deviations from their means, over the RMS of the transistor run's own (window 0,\n"
    "      the unpark's, left out); also diff_rms_ps, own_rms_ps, model_mean_ps,\n"
    "      transistor_mean_ps, model_cross, transistor_cross, windows\n"
    "  lockcheck CSV --last N --f-start F --f-step S --back-min LSB --early-min PCT\n"
    "        --early-max PCT --max-dev PS\n"
    "      CSV header cycle,injected,out_cycles,lock_flag,early,f,e_ps (early: 1 if that\n"
    "      cycle's decision was early; f: integer F after it). Over the last N rows:\n"
    "      locked = 1 if every row has injected 1, out_cycles 8, lock_flag 1 and F back at\n"
    "      least LSB from F toward the predicted code (f_start - f_step), early decisions\n"
    "      are PCT to PCT of the rows, and |e_ps - mean| <= PS every row; also\n"
    "      e_mean_ps, e_dev_max_ps, early_pct, f_back_min_lsb\n"
    "  spacing FILE --vdd V --period S --from S --to S SIGNAL...\n"
    "      phases in order, the last followed by the first a period on: spacing_err_ps =\n"
    "      largest |mean interval - period/n| over the window, spacing_err_cycle_ps the\n"
    "      same for single intervals, spacing_cycles\n"
    "  pull FILE --vdd V --ref SIG --out SIG --period S [--skip J] [--from S] [--to S]\n"
    "      injection pull: in each pair of reference rising edges in the window, E_0 is\n"
    "      out's first rising edge at or after the reference edge; the periods E_j - E_j-1\n"
    "      for j = J..7 (default 2) give pull_ps = 8 x their mean - period, mean_period_ps,\n"
    "      pull_periods; a cycle without exactly 8 edges fails\n"
    "  dinj FILE --vdd V --ref SIG --own SIG --out SIG [--from S] [--to S]\n"
    "      d_inj = own - injected: own_ps, the own (feedback) rising edges that are not the\n"
    "      nearest to a reference edge, to out's next rising edge; injected_ps, each reference\n"
    "      rising edge to out's next rising edge; d_inj_ps, own_count, injected_count\n"
    "  steps FILE [--from S] [--to S]\n"
    "      simulator time steps inside the window: step_max_ps, step_count\n"
    "  windows FILE --vdd V --sel SIG --ref SIG --own SIG --out SIG --clock SIG\n"
    "        --early SIG --injected SIG --late SIG --from S [--to S] [--csv CSV]\n"
    "      injection windows opening (sel rising) in the window; each takes the reference\n"
    "      edge after the window before it closed, or none (timeout): e = t_own - t_ref, own\n"
    "      the first edge after the opening; lead = t_own - t_open; close = t_close - t_ref;\n"
    "      timeout = t_close - t_own; d_ref = the next out edge - t_ref; p_own = out edge less\n"
    "      the own edge before it, over the out edges up to the next opening; d_inj = p_own -\n"
    "      d_ref; early, injected and late read at the first clock edge after the close.\n"
    "      Means and counts of each (a mean only where its count is not zero), d_inj_min_ps,\n"
    "      d_inj_max_ps, e_early_max_ps, e_late_min_ps (fails unless both are seen and\n"
    "      ordered), flip_e_ps between them, d_inj_flip_ps (the mean of those two windows'\n"
    "      d_inj, where both have one), decision_margin_min_ps (early's last change to\n"
    "      the clock edge), early_changes_after_clock; CSV rows t_open_ns,reference,e_ps,\n"
    "      lead_ps,close_ps,timeout_ps,d_ref_ps,own_edges,p_own_ps,d_inj_ps,early,injected,\n"
    "      late,early_settle_ps (empty where a field does not apply)\n"
    "  isf FILE --vdd V --kicks CSV --ref SIG --settle S --half-width S --tolerance S\n"
    "        [--drift-order N] [--from S] [--to S] [--csv CSV] KICKED:FREE...\n"
    "      impulse sensitivity from one transient holding a kicked ring and a free copy:\n"
    "      CSV header t_ns,q_fc,twin (pulse centre, charge, the earlier kick it repeats or\n"
    "      -1). Each edge of a FREE signal in the window (rising and falling), less those\n"
    "      from half-width before a kick to settle after it, is paired with the nearest\n"
    "      like edge of its KICKED signal; the differences (zero before the first kick)\n"
    "      are fitted as a drift from the first kick of order N (default 0: none) + the\n"
    "      shifts of the kicks before them, every residual within tolerance. tau = kick\n"
    "      centre less the last rising edge of --ref before it, modulo that signal's mean\n"
    "      period in the window; shift > 0: later edges late. tau_ps_K, shift_ps_K, h_ps_per_fc_K for\n"
    "      each kick, and for a kick that repeats one: linearity_ratio_K (its h over the\n"
    "      other's, carried to its phase along the line to the nearest single kick that\n"
    "      side) and twin_dtau_ps_K; linearity_err_pct (largest |ratio - 1|), period_ps,\n"
    "      residual_rms_ps, residual_max_ps, edges_used, kick_count; CSV rows\n"
    "      kick,tau_ps,q_fc,shift_ps,h_ps_per_fc\n"
    "  ringjitter --period S --nodes N --traversals N ISF_CSV NOISE_CSV [ISF_CSV NOISE_CSV...]\n"
    "      one pair for each node kind: ISF_CSV columns tau_ps,h_ps_per_fc; NOISE_CSV columns\n"
    "      tau_ps,white_pa2_per_hz,flicker_pa2 (S = white + flicker / f, one-sided), each\n"
    "      linear in tau between samples, wrapping round the period. White variance of a\n"
    "      period = N * sum over kinds of (1/2) integral h^2 white; flicker S_dT(f) = N * sum\n"
    "      of (integral h sqrt(flicker))^2 / f. period_sigma_ps, white_ps (a traversal: the\n"
    "      variance over the traversals a period), flicker_h_ppm2 (S_y = h / f, y = dT / T),\n"
    "      and for each kind K white_var_fs2_K and flicker_c_fs_K (one node)\n"
    "  noisefit FILE --white-from F --white-to F --flicker-from F --flicker-to F [--column NAME]\n"
    "      FILE: wrdata of a .noise, frequency first; NAME (default onoise_spectrum) a density\n"
    "      in A per sqrt(Hz), every point positive. S = white + flicker / f fitted in\n"
    "      relative error over both bands: white_pa2_per_hz, flicker_pa2, corner_mhz,\n"
    "      misfit_pct\n"
    "  noiserms FILE --from F --to F [--column NAME]\n"
    "      rms_uv: the density (V per sqrt(Hz), default onoise_spectrum) integrated in power\n"
    "      over the band, a power law between points\n"
    "  detnoise FILE --from F\n"
    "      gain = onoise_spectrum / inoise_spectrum; bandwidth_mhz where it first falls 3 dB\n"
    "      below its value at F; input_rms_uv: inoise_spectrum integrated from F to there\n"
    "  crossings FILE SIGNAL --level V [--falling] [--from S] [--to S]\n"
    "      rising (or falling) crossings of the level V: crossing_ps_0, ... in time\n"
    "      order, crossing_count\n"
    "  sample FILE --at S SIGNAL...\n"
    "      each signal at time S, linear between points: value_SIGNAL (its unit)\n"
    "  slewrate FILE SIGNAL --vdd V [--from S] [--to S]\n"
    "      slope at the VDD/2 crossings (chord of the samples around each):\n"
    "      rise_mv_per_ps, fall_mv_per_ps (means), rise_count, fall_count\n"
    "\n"
    "Exit status: 0 figures printed, 1 measurement failed (message on stderr, no\n"
    "figures), 2 bad command line.\n";

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Figures = std::vector<std::pair<std::string, double>>;

struct Command {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& option) const { return options.count(option) != 0; }
    const std::string& text(const std::string& option) const {
        const auto found = options.find(option);
        if (found == options.end()) throw UsageError("missing " + option);
        return found->second;
    }
    double number(const std::string& option) const {
        return parse_quantity(text(option), option);
    }
    double vdd() const {
        const double v = number("--vdd");
        if (!(v > 0)) throw UsageError("--vdd must be positive");
        return v;
    }
    Window window() const {
        Window w;
        if (has("--from")) w.from = number("--from");
        if (has("--to")) w.to = number("--to");
        if (!(w.to > w.from)) throw UsageError("--from must be before --to");
        return w;
    }
};

Command parse_command(const std::vector<std::string>& args, std::size_t first,
                      const std::set<std::string>& valued, const std::set<std::string>& flags) {
    Command c;
    for (std::size_t k = first; k < args.size(); ++k) {
        const std::string& a = args[k];
        if (a.size() > 2 && a.compare(0, 2, "--") == 0) {
            if (flags.count(a)) {
                c.flags.insert(a);
            } else if (valued.count(a)) {
                if (k + 1 >= args.size()) throw UsageError(a + " needs a value");
                if (c.options.count(a)) throw UsageError(a + " given twice");
                c.options[a] = args[++k];
            } else {
                throw UsageError("unknown option " + a);
            }
        } else {
            c.positional.push_back(a);
        }
    }
    return c;
}

void want_positional(const Command& c, std::size_t count, const std::string& what) {
    if (c.positional.size() != count) throw UsageError("expected " + what);
}

std::string label(const std::string& signal) {
    std::string name = signal;
    if (name.size() > 3 && (name[0] == 'v' || name[0] == 'i' || name[0] == 'V' || name[0] == 'I') &&
        name[1] == '(' && name.back() == ')')
        name = name.substr(2, name.size() - 3);
    for (auto& ch : name)
        if (!std::isalnum(static_cast<unsigned char>(ch)) && ch != '_') ch = '_';
    return name;
}

std::vector<double> edges_of(const Table& wave, const std::string& signal, double vdd, Edge edge,
                             Window window) {
    return crossings(wave.columns[0], wave.column(signal), vdd / 2, edge, window);
}

std::vector<double> rising(const Table& wave, const std::string& signal, double vdd,
                           Window window = {}) {
    return edges_of(wave, signal, vdd, Edge::rising, window);
}

void write_csv(const std::string& path, const std::string& header,
               const std::vector<std::pair<double, double>>& rows) {
    std::ofstream csv(path);
    if (!csv) throw Failure(path + ": cannot write");
    csv << header << '\n';
    char line[96];
    for (const auto& [a, b] : rows) {
        std::snprintf(line, sizeof line, "%.6f,%.4f\n", a, b);
        csv << line;
    }
    if (!csv) throw Failure(path + ": write error");
}

Figures edges_command(const Command& c) {
    want_positional(c, 2, "FILE SIGNAL");
    const Table wave = read_wrdata(c.positional[0]);
    const Edge edge = c.flags.count("--falling") ? Edge::falling : Edge::rising;
    const auto times = edges_of(wave, c.positional[1], c.vdd(), edge, c.window());
    if (times.empty()) throw Failure("too few edges: " + c.positional[1] + " never crosses VDD/2");
    Figures f;
    for (std::size_t k = 0; k < times.size(); ++k)
        f.emplace_back("edge_ps_" + std::to_string(k), times[k] * 1e12);
    f.emplace_back("edge_count", static_cast<double>(times.size()));
    return f;
}

Figures freq_command(const Command& c) {
    want_positional(c, 2, "FILE SIGNAL");
    const Table wave = read_wrdata(c.positional[0]);
    const double period = mean_period(rising(wave, c.positional[1], c.vdd(), c.window()));
    return {{"freq_mhz", 1e-6 / period}, {"period_ps", period * 1e12}};
}

Figures periods_command(const Command& c) {
    if (c.positional.size() < 2) throw UsageError("expected FILE SIGNAL...");
    int min_cycles = 1;
    if (c.has("--min-cycles")) {
        const double x = c.number("--min-cycles");
        if (x != std::floor(x) || x < 1 || x > 1e6)
            throw UsageError("--min-cycles must be a whole number of at least 1");
        min_cycles = static_cast<int>(x);
    }
    const Table rows = read_csv(c.text("--windows"));
    const auto& from = rows.column("from_ns");
    const auto& to = rows.column("to_ns");
    std::vector<PeriodWindow> windows;
    for (std::size_t r = 0; r < rows.rows(); ++r) {
        PeriodWindow w{{from[r] * 1e-9, to[r] * 1e-9}, 0};
        if (rows.has("skip")) {
            const double skip = rows.column("skip")[r];
            if (skip != std::floor(skip) || skip < 0 || skip > 1e6)
                throw Failure(rows.source + " row " + std::to_string(r + 1) +
                              ": skip must be a whole number");
            w.skip = static_cast<int>(skip);
        }
        windows.push_back(w);
    }
    const Table wave = read_wrdata(c.positional[0]);
    std::vector<std::vector<double>> edges;
    for (std::size_t k = 1; k < c.positional.size(); ++k)
        edges.push_back(rising(wave, c.positional[k], c.vdd()));
    const auto periods = window_periods(edges, windows, min_cycles);
    Figures f;
    for (std::size_t k = 0; k < periods.size(); ++k) {
        const std::string n = std::to_string(k);
        f.emplace_back("period_ps_" + n, periods[k].period * 1e12);
        f.emplace_back("cycles_" + n, static_cast<double>(periods[k].cycles));
        f.emplace_back("spread_ps_" + n, periods[k].spread * 1e12);
    }
    return f;
}

Figures slew_command(const Command& c) {
    want_positional(c, 2, "FILE SIGNAL");
    const Table wave = read_wrdata(c.positional[0]);
    const auto& v = wave.column(c.positional[1]);
    Figures f;
    for (const auto& [edge, name] : {std::pair{Edge::rising, "rise"}, std::pair{Edge::falling, "fall"}}) {
        const auto times = transition_times(wave.columns[0], v, c.vdd(), edge, c.window());
        double sum = 0;
        for (const double t : times) sum += t;
        f.emplace_back(std::string(name) + "_ps", sum / static_cast<double>(times.size()) * 1e12);
        f.emplace_back(std::string(name) + "_count", static_cast<double>(times.size()));
    }
    return f;
}

Figures tie_command(const Command& c) {
    if (c.positional.size() < 2) throw UsageError("expected FILE SIGNAL...");
    if (!c.has("--from") || !c.has("--to")) throw UsageError("tie needs --from and --to");
    const double period = c.number("--period");
    if (!(period > 0)) throw UsageError("--period must be positive");
    const Table wave = read_wrdata(c.positional[0]);
    Figures f;
    double worst = 0;
    for (std::size_t k = 1; k < c.positional.size(); ++k) {
        const std::string& signal = c.positional[k];
        const auto edges = rising(wave, signal, c.vdd(), c.window());
        if (edges.size() < 2) throw Failure("too few edges: " + signal + " in the window");
        const double pp = peak_to_peak(time_interval_error(edges, period));
        f.emplace_back("tie_pp_ps_" + label(signal), pp * 1e12);
        worst = std::max(worst, pp);
    }
    f.emplace_back("tie_pp_ps", worst * 1e12);
    return f;
}

Figures deterr_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const Table wave = read_wrdata(c.positional[0]);
    const auto ref = rising(wave, c.text("--ref"), c.vdd(), c.window());
    const auto own = rising(wave, c.text("--own"), c.vdd());
    const auto samples = detector_error(ref, own);
    double sum = 0;
    std::vector<std::pair<double, double>> rows;
    for (const auto& s : samples) {
        sum += s.e;
        rows.emplace_back(s.t_ref * 1e9, s.e * 1e12);
    }
    if (c.has("--out")) write_csv(c.text("--out"), "t_ref_ns,e_ps", rows);
    return {{"e_last_ps", samples.back().e * 1e12},
            {"e_mean_ps", sum / static_cast<double>(samples.size()) * 1e12},
            {"e_count", static_cast<double>(samples.size())}};
}

Figures pairs_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const Table wave = read_wrdata(c.positional[0]);
    const Edge edge_a = c.flags.count("--a-falling") ? Edge::falling : Edge::rising;
    const Edge edge_b = c.flags.count("--b-falling") ? Edge::falling : Edge::rising;
    const auto a = edges_of(wave, c.text("--a"), c.vdd(), edge_a, c.window());
    const auto b = edges_of(wave, c.text("--b"), c.vdd(), edge_b, Window{});
    const auto pairs = nearest_delays(a, b);
    double sum = 0, low = pairs.front().d, high = low;
    std::vector<std::pair<double, double>> rows;
    for (const auto& p : pairs) {
        sum += p.d;
        low = std::min(low, p.d);
        high = std::max(high, p.d);
        rows.emplace_back(p.t_a * 1e9, p.d * 1e12);
    }
    if (c.has("--csv")) write_csv(c.text("--csv"), "t_a_ns,d_ps", rows);
    return {{"d_mean_ps", sum / static_cast<double>(pairs.size()) * 1e12},
            {"d_min_ps", low * 1e12},
            {"d_max_ps", high * 1e12},
            {"d_count", static_cast<double>(pairs.size())}};
}

Figures power_command(const Command& c) {
    want_positional(c, 1, "FILE");
    if (!c.has("--from") || !c.has("--to")) throw UsageError("power needs --from and --to");
    const Table wave = read_wrdata(c.positional[0]);
    const double watts =
        average_power(wave.columns[0], wave.column(c.text("--current")), c.vdd(), c.window());
    return {{"power_mw", watts * 1e3}};
}

Figures cycles_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const Table wave = read_wrdata(c.positional[0]);
    const auto ref = rising(wave, c.text("--ref"), c.vdd(), c.window());
    const auto out = rising(wave, c.text("--out"), c.vdd());
    const auto counts = cycles_per_reference(ref, out);
    int low = counts.front().cycles, high = low;
    std::vector<std::pair<double, double>> rows;
    for (const auto& n : counts) {
        low = std::min(low, n.cycles);
        high = std::max(high, n.cycles);
        rows.emplace_back(n.t_ref * 1e9, n.cycles);
    }
    if (c.has("--csv")) write_csv(c.text("--csv"), "t_ref_ns,cycles", rows);
    return {{"cycles_min", static_cast<double>(low)},
            {"cycles_max", static_cast<double>(high)},
            {"ref_cycles", static_cast<double>(counts.size())}};
}

Figures tuning_command(const Command& c) {
    want_positional(c, 1, "CSV");
    const auto t = tuning(tuning_points(read_csv(c.positional[0])));
    return {{"f_min_mhz", t.f_min_mhz},           {"f_max_mhz", t.f_max_mhz},
            {"overlap_min_pct", t.overlap_min_pct}, {"linearity_band", t.linearity_band},
            {"t_f_ps", t.t_f_ps},                   {"dnl_min_lsb", t.dnl_min_lsb},
            {"step_max_lsb", t.step_max_lsb}};
}

Figures lockcheck_command(const Command& c) {
    want_positional(c, 1, "CSV");
    const auto integer = [&](const std::string& option) {
        const double x = c.number(option);
        if (x != std::floor(x) || std::fabs(x) > 1e6)
            throw UsageError(option + " must be a whole number");
        return static_cast<int>(x);
    };
    LockLimits limits{integer("--last"),          integer("--f-start"),
                      integer("--f-step"),        integer("--back-min"),
                      c.number("--early-min"),    c.number("--early-max"),
                      c.number("--max-dev")};
    if (limits.last < 1) throw UsageError("--last must be at least 1");
    if (limits.f_step == 0) throw UsageError("--f-step must not be zero");
    if (!(limits.early_min_pct <= limits.early_max_pct))
        throw UsageError("--early-min must not exceed --early-max");
    if (limits.max_dev_ps < 0) throw UsageError("--max-dev must not be negative");
    const auto f = lock_check(lock_rows(read_csv(c.positional[0])), limits);
    return {{"locked", f.locked ? 1.0 : 0.0},
            {"e_mean_ps", f.e_mean_ps},
            {"e_dev_max_ps", f.e_dev_max_ps},
            {"early_pct", f.early_pct},
            {"f_back_min_lsb", static_cast<double>(f.f_back_min_lsb)}};
}

Figures stepagree_command(const Command& c) {
    want_positional(c, 0, "no file but --model and --transistor");
    const auto a = step_agreement(step_rows(read_csv(c.text("--model"))),
                                  step_rows(read_csv(c.text("--transistor"))));
    return {{"step_agree_pct", a.agree_pct},
            {"diff_rms_ps", a.diff_rms_ps},
            {"own_rms_ps", a.own_rms_ps},
            {"model_mean_ps", a.model_mean_ps},
            {"transistor_mean_ps", a.transistor_mean_ps},
            {"model_cross", static_cast<double>(a.model_cross)},
            {"transistor_cross", static_cast<double>(a.transistor_cross)},
            {"windows", static_cast<double>(a.windows)}};
}

Figures spacing_command(const Command& c) {
    if (c.positional.size() < 3) throw UsageError("expected FILE SIGNAL SIGNAL...");
    if (!c.has("--from") || !c.has("--to")) throw UsageError("spacing needs --from and --to");
    const double period = c.number("--period");
    if (!(period > 0)) throw UsageError("--period must be positive");
    const Table wave = read_wrdata(c.positional[0]);
    std::vector<std::vector<double>> phases;
    for (std::size_t k = 1; k < c.positional.size(); ++k)
        phases.push_back(rising(wave, c.positional[k], c.vdd(), c.window()));
    const auto s = phase_spacing(phases, period);
    return {{"spacing_err_ps", s.err_ps},
            {"spacing_err_cycle_ps", s.err_cycle_ps},
            {"spacing_cycles", static_cast<double>(s.cycles)}};
}

Figures pull_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const double period = c.number("--period");
    if (!(period > 0)) throw UsageError("--period must be positive");
    int skip = 2;
    if (c.has("--skip")) {
        const double j = c.number("--skip");
        if (j != std::floor(j) || j < 1 || j > 7) throw UsageError("--skip must be 1 to 7");
        skip = static_cast<int>(j);
    }
    const Table wave = read_wrdata(c.positional[0]);
    const auto ref = rising(wave, c.text("--ref"), c.vdd(), c.window());
    const auto out = rising(wave, c.text("--out"), c.vdd());
    const auto p = injection_pull(ref, out, skip, period);
    return {{"pull_ps", p.pull * 1e12},
            {"mean_period_ps", p.period * 1e12},
            {"pull_periods", static_cast<double>(p.periods)}};
}

Figures dinj_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const Table wave = read_wrdata(c.positional[0]);
    const auto ref = rising(wave, c.text("--ref"), c.vdd(), c.window());
    const auto own = rising(wave, c.text("--own"), c.vdd());
    const auto out = rising(wave, c.text("--out"), c.vdd());
    const auto d = injection_delays(ref, own, out);
    return {{"own_ps", d.own * 1e12},
            {"injected_ps", d.injected * 1e12},
            {"d_inj_ps", d.d_inj * 1e12},
            {"own_count", static_cast<double>(d.own_count)},
            {"injected_count", static_cast<double>(d.injected_count)}};
}

Figures steps_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const Table wave = read_wrdata(c.positional[0]);
    const auto s = time_steps(wave.columns[0], c.window());
    return {{"step_max_ps", s.max_s * 1e12}, {"step_count", static_cast<double>(s.count)}};
}

Figures windows_command(const Command& c) {
    want_positional(c, 1, "FILE");
    if (!c.has("--from")) throw UsageError("windows needs --from (after the unpark)");
    const Table wave = read_wrdata(c.positional[0]);
    const double vdd = c.vdd();
    const Window window = c.window();
    const auto& time = wave.columns[0];
    CoreEdges edges;
    edges.open = rising(wave, c.text("--sel"), vdd);
    edges.close = edges_of(wave, c.text("--sel"), vdd, Edge::falling, Window{});
    edges.ref = rising(wave, c.text("--ref"), vdd);
    edges.own = rising(wave, c.text("--own"), vdd);
    edges.out = rising(wave, c.text("--out"), vdd);
    edges.clock = rising(wave, c.text("--clock"), vdd);
    const auto& early = wave.column(c.text("--early"));
    const auto& injected = wave.column(c.text("--injected"));
    const auto& late = wave.column(c.text("--late"));
    auto early_changes = rising(wave, c.text("--early"), vdd);
    const auto early_falls = edges_of(wave, c.text("--early"), vdd, Edge::falling, Window{});
    early_changes.insert(early_changes.end(), early_falls.begin(), early_falls.end());
    std::sort(early_changes.begin(), early_changes.end());

    const auto windows = injection_windows(edges, window);
    const auto bit = [&](const std::vector<double>& v, double t, const std::string& what) {
        const double x = level_at(time, v, t);
        if (x > 0.2 * vdd && x < 0.8 * vdd)
            throw Failure(what + " is " + std::to_string(x) + " V at the clock edge at " +
                          std::to_string(t * 1e9) + " ns: not settled");
        return x > vdd / 2 ? 1 : 0;
    };

    struct Mean {
        double sum = 0;
        int count = 0;
        void add(double x) { sum += x, ++count; }
    };
    Mean lead, close, timeout, d_ref, p_own, d_inj;
    double d_inj_min = INFINITY, d_inj_max = -INFINITY, margin_min = INFINITY;
    int changes_after = 0;
    std::vector<DecisionSample> decisions;
    std::string csv = "t_open_ns,reference,e_ps,lead_ps,close_ps,timeout_ps,d_ref_ps,own_edges,"
                      "p_own_ps,d_inj_ps,early,injected,late,early_settle_ps\n";
    const auto field = [](const std::optional<double>& x, double scale) {
        if (!x) return std::string();
        char text[32];
        std::snprintf(text, sizeof text, "%.4f", *x * scale);
        return std::string(text);
    };
    for (std::size_t k = 0; k < windows.size(); ++k) {
        const auto& w = windows[k];
        const std::string at = std::to_string(w.t_open * 1e9) + " ns";
        if (!w.t_clock)
            throw Failure("no clock edge after the window opened at " + at +
                          ": the run ends too soon");
        const double t_clock = *w.t_clock;
        const int early_bit = bit(early, t_clock, "early");
        const int injected_bit = bit(injected, t_clock, "injected");
        const int late_bit = bit(late, t_clock, "late");
        std::optional<double> settle;
        const auto change = std::lower_bound(early_changes.begin(), early_changes.end(), t_clock);
        if (change != early_changes.begin() && *(change - 1) > w.t_open)
            settle = t_clock - *(change - 1);
        const double next_open = k + 1 < windows.size() ? windows[k + 1].t_open : INFINITY;
        for (auto after = change; after != early_changes.end() && *after < next_open; ++after)
            ++changes_after;

        lead.add(w.lead);
        if (w.close) close.add(*w.close);
        if (w.timeout) timeout.add(*w.timeout);
        if (w.d_ref) d_ref.add(*w.d_ref);
        if (w.p_own) p_own.sum += *w.p_own * w.own_edges, p_own.count += w.own_edges;
        if (w.d_inj) {
            d_inj.add(*w.d_inj);
            d_inj_min = std::min(d_inj_min, *w.d_inj);
            d_inj_max = std::max(d_inj_max, *w.d_inj);
        }
        if (w.e) {
            decisions.push_back({*w.e, early_bit == 1, w.d_inj});
            if (settle) margin_min = std::min(margin_min, *settle);
        }
        csv += field(w.t_open, 1e9) + "," + (w.t_ref ? "1" : "0") + "," + field(w.e, 1e12) + "," +
               field(w.lead, 1e12) + "," + field(w.close, 1e12) + "," + field(w.timeout, 1e12) +
               "," + field(w.d_ref, 1e12) + "," + std::to_string(w.own_edges) + "," +
               field(w.p_own, 1e12) + "," + field(w.d_inj, 1e12) + "," +
               std::to_string(early_bit) + "," + std::to_string(injected_bit) + "," +
               std::to_string(late_bit) + "," + field(settle, 1e12) + "\n";
    }
    // the rows are written before the bracket is judged, so a failed one can be read
    if (c.has("--csv")) {
        std::ofstream out(c.text("--csv"));
        if (!out) throw Failure(c.text("--csv") + ": cannot write");
        out << csv;
        if (!out) throw Failure(c.text("--csv") + ": write error");
    }
    const auto bracket = decision_bracket(decisions);

    Figures f{{"windows", static_cast<double>(windows.size())},
              {"referenced", static_cast<double>(decisions.size())}};
    const auto mean = [&](const std::string& name, const Mean& m) {
        if (m.count > 0) f.emplace_back(name + "_ps", m.sum / m.count * 1e12);
        f.emplace_back(name + "_count", static_cast<double>(m.count));
    };
    mean("lead", lead);
    mean("close", close);
    mean("timeout", timeout);
    mean("d_ref", d_ref);
    mean("p_own", p_own);
    mean("d_inj", d_inj);
    if (d_inj.count > 0) {
        f.emplace_back("d_inj_min_ps", d_inj_min * 1e12);
        f.emplace_back("d_inj_max_ps", d_inj_max * 1e12);
    }
    f.emplace_back("e_early_max_ps", bracket.early_max * 1e12);
    f.emplace_back("e_late_min_ps", bracket.late_min * 1e12);
    f.emplace_back("flip_e_ps", (bracket.early_max + bracket.late_min) / 2 * 1e12);
    if (bracket.d_inj_early && bracket.d_inj_late)
        f.emplace_back("d_inj_flip_ps", (*bracket.d_inj_early + *bracket.d_inj_late) / 2 * 1e12);
    f.emplace_back("early_count", static_cast<double>(bracket.early_count));
    f.emplace_back("late_count", static_cast<double>(bracket.late_count));
    if (margin_min < INFINITY) f.emplace_back("decision_margin_min_ps", margin_min * 1e12);
    f.emplace_back("early_changes_after_clock", static_cast<double>(changes_after));
    return f;
}

Figures isf_command(const Command& c) {
    if (c.positional.size() < 2) throw UsageError("expected FILE KICKED:FREE...");
    KickOptions o{c.number("--half-width"), c.number("--settle"), 0, c.number("--tolerance")};
    if (c.has("--drift-order")) {
        const double order = c.number("--drift-order");
        if (order != std::floor(order) || order < 0 || order > 6)
            throw UsageError("--drift-order must be a whole number 0 to 6");
        o.drift_order = static_cast<int>(order);
    }
    if (!(o.settle > 0) || !(o.tolerance > 0) || o.half_width < 0)
        throw UsageError("--settle and --tolerance must be positive, --half-width not negative");
    const Table table = read_csv(c.text("--kicks"));
    const auto& t_ns = table.column("t_ns");
    const auto& q_fc = table.column("q_fc");
    const auto& twin = table.column("twin");
    std::vector<Kick> kicks;
    for (std::size_t k = 0; k < t_ns.size(); ++k) {
        if (twin[k] != std::floor(twin[k])) throw Failure("kick " + std::to_string(k) + ": twin is not a kick index");
        kicks.push_back({t_ns[k] * 1e-9, q_fc[k] * 1e-15, static_cast<int>(twin[k])});
    }
    const Table wave = read_wrdata(c.positional[0]);
    const double vdd = c.vdd();
    std::vector<std::vector<double>> kicked, free;
    for (std::size_t k = 1; k < c.positional.size(); ++k) {
        const std::string& pair = c.positional[k];
        const auto colon = pair.find(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == pair.size())
            throw UsageError("expected KICKED:FREE, not '" + pair + "'");
        // both edges: a kick moves one of the ring's two waves first, and the other follows
        // over periods; their mean settles within half a period
        for (const Edge edge : {Edge::rising, Edge::falling}) {
            kicked.push_back(edges_of(wave, pair.substr(0, colon), vdd, edge, Window{}));
            free.push_back(edges_of(wave, pair.substr(colon + 1), vdd, edge, c.window()));
            if (free.back().size() < 2) throw Failure("too few edges: " + pair + " in the window");
        }
    }
    // the reference's edges in the window too: a ring's first period from its start is short
    const auto ref = rising(wave, c.text("--ref"), vdd, c.window());
    const auto s = impulse_sensitivity(kicked, free, ref, kicks, o);
    Figures f;
    std::vector<std::string> rows;
    char line[160];
    for (std::size_t k = 0; k < s.kicks.size(); ++k) {
        const std::string n = std::to_string(k);
        f.emplace_back("tau_ps_" + n, s.kicks[k].tau * 1e12);
        f.emplace_back("shift_ps_" + n, s.kicks[k].shift * 1e12);
        f.emplace_back("h_ps_per_fc_" + n, s.kicks[k].h * 1e-3);
        std::snprintf(line, sizeof line, "%zu,%.4f,%.6g,%.5f,%.6f", k, s.kicks[k].tau * 1e12,
                      kicks[k].q * 1e15, s.kicks[k].shift * 1e12, s.kicks[k].h * 1e-3);
        rows.push_back(line);
    }
    double worst = 0;
    for (const auto& t : s.twins) {
        const std::string n = std::to_string(t.kick);
        f.emplace_back("linearity_ratio_" + n, t.ratio);
        f.emplace_back("twin_dtau_ps_" + n, t.dtau * 1e12);
        worst = std::max(worst, std::fabs(t.ratio - 1));
    }
    if (!s.twins.empty()) f.emplace_back("linearity_err_pct", worst * 100);
    f.emplace_back("period_ps", s.period * 1e12);
    f.emplace_back("residual_rms_ps", s.residual_rms * 1e12);
    f.emplace_back("residual_max_ps", s.residual_max * 1e12);
    f.emplace_back("edges_used", s.edges_used);
    f.emplace_back("kick_count", static_cast<double>(s.kicks.size()));
    if (c.has("--csv")) {
        std::ofstream csv(c.text("--csv"));
        if (!csv) throw Failure(c.text("--csv") + ": cannot write");
        csv << "kick,tau_ps,q_fc,shift_ps,h_ps_per_fc\n";
        for (const auto& row : rows) csv << row << '\n';
        if (!csv) throw Failure(c.text("--csv") + ": write error");
    }
    return f;
}

std::vector<PhaseSample> phase_samples(const Table& table, const std::string& column,
                                       double scale) {
    const auto& tau = table.column("tau_ps");
    const auto& value = table.column(column);
    std::vector<PhaseSample> samples;
    for (std::size_t k = 0; k < tau.size(); ++k)
        samples.push_back({tau[k] * 1e-12, value[k] * scale});
    return samples;
}

Figures ringjitter_command(const Command& c) {
    if (c.positional.empty() || c.positional.size() % 2 != 0)
        throw UsageError("expected ISF_CSV NOISE_CSV pairs");
    const double period = c.number("--period");
    if (!(period > 0)) throw UsageError("--period must be positive");
    const auto whole_number = [&](const std::string& option) {
        const double x = c.number(option);
        if (x != std::floor(x) || x < 1 || x > 1e6)
            throw UsageError(option + " must be a whole number, at least 1");
        return static_cast<int>(x);
    };
    const int nodes = whole_number("--nodes");
    const int traversals = whole_number("--traversals");
    std::vector<NodeNoise> kinds;
    for (std::size_t k = 0; k < c.positional.size(); k += 2) {
        const Table isf = read_csv(c.positional[k]);
        const Table noise = read_csv(c.positional[k + 1]);
        kinds.push_back({phase_samples(isf, "h_ps_per_fc", 1e3),
                         phase_samples(noise, "white_pa2_per_hz", 1e-24),
                         phase_samples(noise, "flicker_pa2", 1e-24)});
    }
    const auto r = ring_jitter(kinds, period, nodes);
    Figures f{{"period_sigma_ps", std::sqrt(r.period_variance) * 1e12},
              {"white_ps", std::sqrt(r.period_variance / traversals) * 1e12},
              {"flicker_h_ppm2", r.flicker_h * 1e12}};
    for (std::size_t k = 0; k < kinds.size(); ++k) {
        f.emplace_back("white_var_fs2_" + std::to_string(k), r.white_variance[k] * 1e30);
        f.emplace_back("flicker_c_fs_" + std::to_string(k), r.flicker_c[k] * 1e15);
    }
    return f;
}

NoiseSpectrum spectrum_file(const Command& c, const std::string& fallback) {
    want_positional(c, 1, "FILE");
    const Table table = read_frequency_data(c.positional[0]);
    return spectrum_of(table, c.has("--column") ? c.text("--column") : fallback);
}

Figures noisefit_command(const Command& c) {
    const NoiseSpectrum s = spectrum_file(c, "onoise_spectrum");
    const auto n = noise_levels(s, c.number("--white-from"), c.number("--white-to"),
                                c.number("--flicker-from"), c.number("--flicker-to"));
    return {{"white_pa2_per_hz", n.white * 1e24},
            {"flicker_pa2", n.flicker * 1e24},
            {"corner_mhz", n.flicker / n.white * 1e-6},
            {"misfit_pct", n.misfit * 100}};
}

Figures noiserms_command(const Command& c) {
    const NoiseSpectrum s = spectrum_file(c, "onoise_spectrum");
    return {{"rms_uv", std::sqrt(band_power(s, c.number("--from"), c.number("--to"))) * 1e6}};
}

Figures detnoise_command(const Command& c) {
    want_positional(c, 1, "FILE");
    const Table table = read_frequency_data(c.positional[0]);
    const auto n = input_noise(spectrum_of(table, "inoise_spectrum"),
                               spectrum_of(table, "onoise_spectrum"), c.number("--from"));
    return {{"gain", n.gain}, {"bandwidth_mhz", n.bandwidth * 1e-6},
            {"input_rms_uv", n.input_rms * 1e6}};
}

Figures crossings_command(const Command& c) {
    want_positional(c, 2, "FILE SIGNAL");
    const Table wave = read_wrdata(c.positional[0]);
    const Edge edge = c.flags.count("--falling") ? Edge::falling : Edge::rising;
    const auto times = crossings(wave.columns[0], wave.column(c.positional[1]),
                                 c.number("--level"), edge, c.window());
    if (times.empty()) throw Failure(c.positional[1] + " never crosses the level in the window");
    Figures f;
    for (std::size_t k = 0; k < times.size(); ++k)
        f.emplace_back("crossing_ps_" + std::to_string(k), times[k] * 1e12);
    f.emplace_back("crossing_count", static_cast<double>(times.size()));
    return f;
}

Figures sample_command(const Command& c) {
    if (c.positional.size() < 2) throw UsageError("expected FILE SIGNAL...");
    const Table wave = read_wrdata(c.positional[0]);
    const double t = c.number("--at");
    const auto& time = wave.columns[0];
    if (t < time.front() || t > time.back()) throw Failure("--at is outside the waveform");
    Figures f;
    for (std::size_t k = 1; k < c.positional.size(); ++k)
        f.emplace_back("value_" + label(c.positional[k]),
                       interpolate(time, wave.column(c.positional[k]), t));
    return f;
}

Figures slewrate_command(const Command& c) {
    want_positional(c, 2, "FILE SIGNAL");
    const Table wave = read_wrdata(c.positional[0]);
    const auto s = slew_rates(wave.columns[0], wave.column(c.positional[1]), c.vdd() / 2,
                              c.window());
    return {{"rise_mv_per_ps", s.rise * 1e-9}, {"fall_mv_per_ps", s.fall * 1e-9},
            {"rise_count", static_cast<double>(s.rise_count)},
            {"fall_count", static_cast<double>(s.fall_count)}};
}

void print(std::ostream& out, const Figures& figures) {
    char buffer[64];
    for (const auto& [name, v] : figures) {
        std::snprintf(buffer, sizeof buffer, "%.6f", v);
        std::string value(buffer);
        value.erase(value.find_last_not_of('0') + 1);
        if (value.back() == '.') value.pop_back();
        if (value == "-0") value = "0";
        out << name << " = " << value << '\n';
    }
}

}  // namespace

double parse_quantity(const std::string& text, const std::string& what) {
    static const std::pair<const char*, double> suffixes[] = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    char* end = nullptr;
    const double mantissa = std::strtod(text.c_str(), &end);
    std::string rest(end);
    std::transform(rest.begin(), rest.end(), rest.begin(),
                   [](unsigned char ch) { return static_cast<char>(std::tolower(ch)); });
    double scale = 1;
    if (!rest.empty()) {
        scale = 0;
        for (const auto& [suffix, factor] : suffixes)
            if (rest == suffix) scale = factor;
    }
    if (end == text.c_str() || scale == 0 || !std::isfinite(mantissa))
        throw UsageError(what + ": not a number: '" + text + "'");
    return mantissa * scale;
}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        err << usage;
        return 2;
    }
    if (args[0] == "--help" || args[0] == "-h" || args[0] == "help") {
        out << usage;
        return 0;
    }
    using Handler = Figures (*)(const Command&);
    struct Spec {
        Handler handler;
        std::set<std::string> valued;
        std::set<std::string> flags;
    };
    const std::map<std::string, Spec> commands = {
        {"edges", {edges_command, {"--vdd", "--from", "--to"}, {"--falling"}}},
        {"freq", {freq_command, {"--vdd", "--from", "--to"}, {}}},
        {"periods", {periods_command, {"--vdd", "--windows", "--min-cycles"}, {}}},
        {"slew", {slew_command, {"--vdd", "--from", "--to"}, {}}},
        {"tie", {tie_command, {"--vdd", "--period", "--from", "--to"}, {}}},
        {"deterr", {deterr_command, {"--vdd", "--ref", "--own", "--from", "--to", "--out"}, {}}},
        {"pairs", {pairs_command, {"--vdd", "--a", "--b", "--from", "--to", "--csv"},
                   {"--a-falling", "--b-falling"}}},
        {"power", {power_command, {"--current", "--vdd", "--from", "--to"}, {}}},
        {"cycles", {cycles_command, {"--vdd", "--ref", "--out", "--from", "--to", "--csv"}, {}}},
        {"tuning", {tuning_command, {}, {}}},
        {"lockcheck", {lockcheck_command, {"--last", "--f-start", "--f-step", "--back-min",
                                           "--early-min", "--early-max", "--max-dev"}, {}}},
        {"stepagree", {stepagree_command, {"--model", "--transistor"}, {}}},
        {"spacing", {spacing_command, {"--vdd", "--period", "--from", "--to"}, {}}},
        {"pull", {pull_command, {"--vdd", "--ref", "--out", "--period", "--skip", "--from", "--to"}, {}}},
        {"dinj", {dinj_command, {"--vdd", "--ref", "--own", "--out", "--from", "--to"}, {}}},
        {"steps", {steps_command, {"--from", "--to"}, {}}},
        {"windows", {windows_command, {"--vdd", "--sel", "--ref", "--own", "--out", "--clock",
                                       "--early", "--injected", "--late", "--from", "--to",
                                       "--csv"}, {}}},
        {"isf", {isf_command, {"--vdd", "--kicks", "--ref", "--settle", "--half-width",
                               "--tolerance", "--drift-order", "--from", "--to", "--csv"}, {}}},
        {"ringjitter", {ringjitter_command, {"--period", "--nodes", "--traversals"}, {}}},
        {"noisefit", {noisefit_command, {"--white-from", "--white-to", "--flicker-from",
                                         "--flicker-to", "--column"}, {}}},
        {"noiserms", {noiserms_command, {"--from", "--to", "--column"}, {}}},
        {"detnoise", {detnoise_command, {"--from"}, {}}},
        {"slewrate", {slewrate_command, {"--vdd", "--from", "--to"}, {}}},
        {"crossings", {crossings_command, {"--level", "--from", "--to"}, {"--falling"}}},
        {"sample", {sample_command, {"--at"}, {}}},
    };
    const auto command = commands.find(args[0]);
    try {
        if (command == commands.end()) throw UsageError("unknown command '" + args[0] + "'");
        const Spec& spec = command->second;
        const Figures figures = spec.handler(parse_command(args, 1, spec.valued, spec.flags));
        for (const auto& figure : figures)
            if (!std::isfinite(figure.second))
                throw Failure(figure.first + " is not finite");
        print(out, figures);
        return 0;
    } catch (const UsageError& e) {
        err << "lpmeasure: " << e.what() << "\n(lpmeasure --help for usage)\n";
        return 2;
    } catch (const std::exception& e) {
        err << "lpmeasure " << args[0] << ": " << e.what() << '\n';
        return 1;
    }
}

}  // namespace lanephase::measure

#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <utility>

#include "experiments.hpp"
#include "params.hpp"
#include "scenarios.hpp"
#include "stages.hpp"
#include "table.hpp"

namespace lanephase::model {

const char* const usage =
    "usage: lpmodel COMMAND PARAMS [OPTIONS]\n"
    "\n"
    "Loop model of the MDLL: the Verilated mdll_logic clocked by an event-driven loop of\n"
    "reference edges, the ring's 64 stage traversals a reference cycle, the tap to div8,\n"
    "selgen's window, park and unpark, and the bang-bang detector. Times are ps. Output lines\n"
    "are `name = value`.\n"
    "\n"
    "The cycle (one reference cycle k):\n"
    "  t_own[k]    = t_s1[k-1] + 63 traversals, each D_i(code in force) (1 + y(t)) + white\n"
    "  e[k]        = t_own[k] - t_ref[k]\n"
    "  injected[k] = window open at t_ref[k]: div8 state 7, inj, not parked, opened lead_ps\n"
    "                before t_own with the reference low, edge before t_own + timeout_ps\n"
    "  t_s1[k]     = (injected[k] ? t_ref[k] - d_inj : t_own[k]) + D_0\n"
    "  early[k]    = e[k] + z_det + n_det[k] < 0\n"
    "  F           += Ki (early) or -= Ki, by the logic at clk_div (div8 entering state 4,\n"
    "                div8_ps after t1), reaching the line logic_ps later, mid cycle\n"
    "Parked, each reference edge passes the line once; the first reference edge after park\n"
    "falls starts the free ring and presets div8, so the first window comes eight output\n"
    "cycles later. Reset holds rst_n low for two reference cycles.\n"
    "\n"
    "PARAMS, one entry a line, `#` starts a comment, fields separated by white space:\n"
    "  corner NAME          printed back\n"
    "  t_ref_ps V           reference period\n"
    "  band B               the coarse band the loop runs in (0..15)\n"
    "  period_ps B F V      free-ring period at band B, fine code F (0..508): at least two in\n"
    "                       the loop's band; any other band F 0 and F 508, both\n"
    "  d_inj_ps V           an injected edge leaves s1 this much sooner than an own edge\n"
    "                       reaching the mux feedback input at the same instant\n"
    "  z_det_ps V           detector zero: early when e + z_det + n_det < 0\n"
    "  det_noise_ps V       detector input-referred noise, rms, white, per decision\n"
    "  lead_ps V            the window opens this long before the own edge at the mux\n"
    "  close_ps V           after an injection the window closes this long after the\n"
    "                       reference edge (read and checked; no event of the model needs it)\n"
    "  timeout_ps V         a window that saw no reference edge closes this long after the\n"
    "                       own edge\n"
    "  tap_ps V             ring node s1 to the tap output t1, which clocks div8\n"
    "  div8_ps V            t1 rising to clk_div and st7 changing\n"
    "  logic_ps V           clk_div rising to the new codes at the line\n"
    "  phase_ps V           ring node to its PH output through tap and phase buffer\n"
    "  white_ps V           rms white jitter of one stage traversal\n"
    "  flicker_h V          flicker of the ring's fractional period y = dT/T: S_y(f) = h/f\n"
    "  refbuf_ps V          additive rms jitter on each reference edge\n"
    "  phbuf_ps V           additive rms jitter on each PH edge (not in the loop)\n"
    "  after_injection_ps V the eight cycles after an injected edge run this much longer than\n"
    "                       eight free periods (negative: shorter), on the first traversal\n"
    "  unpark_ps V          the first period after an unpark runs this much longer than the\n"
    "                       cycles after an injection (the ring's start from its parked state)\n"
    "  supply_ps_per_v V    optional: ring period sensitivity to VDD (no command uses it yet)\n"
    "  temp_ps_per_k V      optional: ring period sensitivity to temperature (same)\n"
    "Every other key is required. A missing file or key, an unknown key, a key given twice, a\n"
    "value that is not a finite number, or a loop band with fewer than two points fails.\n"
    "\n"
    "Stage delays D_i(c), stage i at c = floor((F + i)/4): at the lowest measured F each stage\n"
    "gets T/8; between measured points the period change is shared equally by the stage-code\n"
    "steps between them (stage i steps to c at F = 4c - i), each step dT/(2 steps), so\n"
    "2 sum_i D_i reproduces every measured T(F); end slopes outside; codes clamped to 0..127.\n"
    "Other bands: linear between F 0 and F 508. A band with no points (reset's mid band, while\n"
    "parked) takes the loop band's delays.\n"
    "\n"
    "Noise: white Gaussian per traversal, reference edge, PH edge and decision; flicker as a\n"
    "sum of first-order Gaussian processes, one corner a decade from 10 kHz to 100 MHz (S_y\n"
    "within 0.51 dB of h/f from 100 kHz to 40 MHz). Each source has its own stream, seeded\n"
    "from --seed.\n"
    "\n"
    "Options of every command but stages: --kisel K (0..3: the locked Ki 1/16, 1/8, 1/4, 1;\n"
    "default 2), --lock-count N (2..64, default 64), --seed S (default 1). Ki is 1 LSB until\n"
    "the lock flag.\n"
    "\n"
    "  lock PARAMS --f-start F [--cycles N] [--noise] [--csv FILE]\n"
    "      from reset and park at the loop band and F, N windows after unpark (default: to\n"
    "      the lock flag and 24 beyond), noiseless unless --noise: lock_cycle (first flagged\n"
    "      window; the first window is 0), locked (1 if flagged and every window from the\n"
    "      flag on injected), f_balance (mean F over the flagged windows), e_mean_ps (same\n"
    "      windows), e_first_ps, tie_pp_ph0_ps..tie_pp_ph7_ps (each phase against its own\n"
    "      grid of t_ref/8, least-squares t0, over the flagged windows) and tie_pp_ps (the\n"
    "      worst), pull_ps (8 x the mean ph0 period E_j - E_j-1, j = 2..7, E_0 the first ph0\n"
    "      edge after each injecting reference edge, less t_ref), skipped (windows after the\n"
    "      first that did not inject). CSV rows cycle,t_ref_ns,e_ps,early,injected,late,f,locked\n"
    "  step PARAMS --step S [--noise] [--csv FILE]\n"
    "      the model's own lock from its predicted balance f_predicted (F where 8 T(F) =\n"
    "      t_ref + d_inj - z_det), then a run from park at f_start = round(f_balance_model + S):\n"
    "      e_first_rel_ps (e at the first window less the run's mean e over its flagged\n"
    "      windows), cross_cycles (the window at which e first crosses that mean, counted from\n"
    "      the first window after the unpark as 0 and judged from window 2, the first the logic\n"
    "      integrates),\n"
    "      and that run's lock figures; CSV of the step run\n"
    "  jitter PARAMS [--cycles N] [--csv-prefix P]\n"
    "      from lock at the predicted balance, N windows (default 4096), 16 after the flag:\n"
    "      ph0's TIE against its grid and its one-sided PSD (Hann), from a run with every noise\n"
    "      source and a noiseless run with the same seeds. Bins where the noiseless PSD stands\n"
    "      10 dB above the noisy PSD's median over 33 bins take that median (tones out).\n"
    "      rj_rms_ps = sqrt of the PSD from 100 kHz to 40 MHz; rj_ring_ps (white and flicker),\n"
    "      rj_refbuf_ps, rj_phbuf_ps, rj_det_ps the same from one source alone; rj_dither_ps\n"
    "      the noiseless run's band, tones in. The ring's noise accumulates only between\n"
    "      injections (\"A Low-Power Multiplying DLL for Low-Jitter Multigigahertz Clock\n"
    "      Generation...\"). This random jitter is an estimate from simulated sensitivities:\n"
    "      the parameter file's noise figures (white_ps from each node's impulse sensitivity\n"
    "      and its device noise, \"A General Theory of Phase Noise in Electrical\n"
    "      Oscillators\") carried through the model, not a jitter measured on transistors.\n"
    "      P_psd.csv: f_hz,total,ring,refbuf,phbuf,det,dither in ps^2/Hz\n"
    "  bandwidth PARAMS\n"
    "      the integral loop's bandwidth, measured: a noisy locked run gives e_rms_ps and\n"
    "      detector_rms_ps (of e + n_det, what the sign sees); a tone y = tone_y sin(2 pi f t)\n"
    "      on the ring's free period, tone_ps = tone_y t_ref = detector_rms_ps / 2 of period\n"
    "      change a reference cycle, at ten frequencies from 0.1 to 19 MHz (not 20 MHz: f_ref/4\n"
    "      carries the dithered code's limit cycle), each over whole tone periods (at least\n"
    "      50, and 32768 windows) at the locked Ki with device noise. F's correction (the sum\n"
    "      of stage delays over each cycle, 16 t_f dF) against the tone's period change by\n"
    "      lock-in: gain_db_N at tone_mhz_N; loop_bw_mhz = the -3 dB point of\n"
    "      |correction / tone|, interpolated in log f. zoh_bw_mhz: the -3 dB point of the\n"
    "      zero-order hold from reference phase to output phase (informational: the\n"
    "      injection's transfer, whatever Ki)\n"
    "  logic-bench PARAMS [--log FILE]\n"
    "      the logic's cases around the model, each a run of its own with noise, Ki 1/8 once\n"
    "      locked: cold starts (calibration) with the reference at 1/8, 3/8, 5/8 and 7/8 of\n"
    "      its period, a calibration that can't succeed (no band reaches a reference 10 %\n"
    "      slower than the slowest band's end: flag, slowest band held, a new search 2^16\n"
    "      clk_div cycles later, and at once on a host rearm), the reference stopped high\n"
    "      and low at eight phases of the locked cycle and back 1 us later, a 1 ms stop, gaps\n"
    "      of 3 and 4 edges, loss of lock (four one-edge gaps in 16 cycles), F frozen 12 LSB\n"
    "      from each end with temperature drift while parked carrying the balance 20 LSB past\n"
    "      it, drift of supply and temperature while parked from a calibrated lock, a band hop\n"
    "      under a temperature ramp in lock, a reset in mid run, and the status read on the\n"
    "      host port. failures = the cases with a failed check; ok_NAME = 1 or 0; the log\n"
    "      gives each failed check\n"
    "  events PARAMS [--log FILE]\n"
    "      relock_us: the worst time from the first returning reference edge to the lock flag\n"
    "      over stops high and low at eight phases, a truncated stop, a 1 ms stop, gaps of one\n"
    "      to six edges and drift while parked (supply +-90 mV, temperature +-40 K, and -50 mV\n"
    "      with +20 K), each from a calibrated lock where it drifts; a case that does not\n"
    "      relock within 100 us counts 100. min_pulse_pct: the shortest high or low pulse of\n"
    "      any phase, % of t_ref/8, from each case's first event on, over those cases, entry\n"
    "      to TRACK from presets off the balance by up to 2 % in steps moving the first\n"
    "      window's reference edge about 20 ps, and a reference phase step in lock swept\n"
    "      across the window in 20 ps steps\n"
    "  stages PARAMS\n"
    "      `stage_delay_ps STAGE CODE VALUE` for every stage and code of the loop band's\n"
    "      measured F range\n"
    "\n"
    "Exit status: 0 figures printed, 1 the model failed (message on stderr, no figures),\n"
    "2 bad command line.\n";

namespace {

using lanephase::measure::Failure;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Line {
    std::string name;
    std::string value;
};
using Figures = std::vector<Line>;

std::string number_text(double v) {
    if (!std::isfinite(v)) throw Failure("a figure is not finite");
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6f", v);
    std::string value(buffer);
    value.erase(value.find_last_not_of('0') + 1);
    if (value.back() == '.') value.pop_back();
    if (value == "-0") value = "0";
    return value;
}

void add(Figures& figures, const std::string& name, double v) {
    figures.push_back({name, number_text(v)});
}

struct Command {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& o) const { return options.count(o) != 0; }
    long whole(const std::string& o, long fallback, long low, long high) const {
        const auto found = options.find(o);
        if (found == options.end()) return fallback;
        const std::string& text = found->second;
        char* end = nullptr;
        const long v = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || v < low || v > high)
            throw UsageError(o + " must be a whole number in " + std::to_string(low) + ".." +
                             std::to_string(high) + ", not '" + text + "'");
        return v;
    }
    double real(const std::string& o) const {
        const auto found = options.find(o);
        if (found == options.end()) throw UsageError("missing " + o);
        char* end = nullptr;
        const double v = std::strtod(found->second.c_str(), &end);
        if (found->second.empty() || *end != '\0' || !std::isfinite(v))
            throw UsageError(o + ": not a number: '" + found->second + "'");
        return v;
    }
    Schedule schedule() const {
        Schedule schedule;
        schedule.kisel = static_cast<int>(whole("--kisel", 2, 0, 3));
        schedule.lock_count = static_cast<int>(whole("--lock-count", 64, 2, 64));
        const auto seed = options.find("--seed");
        if (seed != options.end()) {
            char* end = nullptr;
            schedule.seed = std::strtoull(seed->second.c_str(), &end, 10);
            if (seed->second.empty() || *end != '\0' || seed->second[0] == '-')
                throw UsageError("--seed must be a whole number >= 0");
        }
        return schedule;
    }
    NoiseSwitches noise() const {
        return flags.count("--noise") ? NoiseSwitches::all() : NoiseSwitches{};
    }
};

Command parse(const std::vector<std::string>& args, const std::set<std::string>& valued,
              const std::set<std::string>& flags) {
    Command command;
    for (std::size_t k = 1; k < args.size(); ++k) {
        const std::string& a = args[k];
        if (a.size() > 2 && a.compare(0, 2, "--") == 0) {
            if (flags.count(a)) {
                command.flags.insert(a);
            } else if (valued.count(a)) {
                if (k + 1 >= args.size()) throw UsageError(a + " needs a value");
                if (command.options.count(a)) throw UsageError(a + " given twice");
                command.options[a] = args[++k];
            } else {
                throw UsageError("unknown option " + a);
            }
        } else {
            command.positional.push_back(a);
        }
    }
    if (command.positional.size() != 1) throw UsageError("expected one PARAMS file");
    return command;
}

std::ofstream open_csv(const std::string& path) {
    std::ofstream csv(path);
    if (!csv) throw Failure(path + ": cannot write");
    return csv;
}

void write_cycles(const std::string& path, const std::vector<Cycle>& cycles) {
    auto csv = open_csv(path);
    csv << "cycle,t_ref_ns,e_ps,early,injected,late,f,locked\n";
    char row[160];
    for (const auto& window : cycles) {
        std::snprintf(row, sizeof row, "%d,%.6f,%.4f,%d,%d,%d,%d,%d\n", window.k,
                      window.t_ref * 1e-3, window.e, window.early, window.injected, window.late,
                      window.f, window.locked);
        csv << row;
    }
    if (!csv) throw Failure(path + ": write error");
}

void add_lock(Figures& figures, const LockFigures& run) {
    add(figures, "lock_cycle", run.lock_cycle);
    add(figures, "locked", run.locked ? 1 : 0);
    add(figures, "f_balance", run.f_balance);
    add(figures, "e_mean_ps", run.e_mean_ps);
    add(figures, "e_first_ps", run.e_first_ps);
    add(figures, "tie_pp_ps", run.tie_pp_worst_ps);
    for (std::size_t p = 0; p < run.tie_pp_ps.size(); ++p)
        add(figures, "tie_pp_ph" + std::to_string(p) + "_ps", run.tie_pp_ps[p]);
    add(figures, "pull_ps", run.pull_ps);
    add(figures, "skipped", run.skipped);
}

struct Model {
    Params params;
    StageDelays delays;
    explicit Model(const std::string& path) : params(read_params(path)), delays(params) {}
};

Figures lock_command(const Command& command) {
    if (!command.has("--f-start")) throw UsageError("lock needs --f-start");
    const int f_start = static_cast<int>(command.whole("--f-start", 0, 0, f_max));
    const int windows = static_cast<int>(command.whole("--cycles", 0, 2, 1000000));
    const Schedule schedule = command.schedule();
    const Model model(command.positional[0]);
    const LockRun run =
        lock(model.params, model.delays, f_start, schedule, command.noise(), windows);
    if (command.has("--csv")) write_cycles(command.options.at("--csv"), run.cycles);
    Figures figures{{"corner", model.params.corner}};
    add_lock(figures, run.figures);
    return figures;
}

Figures step_command(const Command& command) {
    const double step_lsb = command.real("--step");
    const Schedule schedule = command.schedule();
    const Model model(command.positional[0]);
    const StepRun result = step(model.params, model.delays, step_lsb, schedule, command.noise());
    if (command.has("--csv")) write_cycles(command.options.at("--csv"), result.run.cycles);
    Figures figures{{"corner", model.params.corner}};
    add(figures, "f_predicted", result.f_predicted);
    add(figures, "f_balance_model", result.f_balance_model);
    add(figures, "f_start", result.f_start);
    add(figures, "e_first_rel_ps", result.step.e_first_rel_ps);
    add(figures, "cross_cycles", result.step.cross_cycles);
    add_lock(figures, result.run.figures);
    return figures;
}

void write_psd(const std::string& path, const JitterSpectra& spectra) {
    auto csv = open_csv(path);
    csv << "f_hz,total,ring,refbuf,phbuf,det,dither\n";
    char row[256];
    for (std::size_t k = 1; k < spectra.total.density.size(); ++k) {
        std::snprintf(row, sizeof row, "%.1f,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e\n",
                      spectra.total.frequency(k), spectra.total.density[k], spectra.ring.density[k],
                      spectra.refbuf.density[k], spectra.phbuf.density[k], spectra.det.density[k],
                      spectra.dither.density[k]);
        csv << row;
    }
    if (!csv) throw Failure(path + ": write error");
}

Figures jitter_command(const Command& command) {
    const int windows = static_cast<int>(command.whole("--cycles", 4096, 16, 1 << 20));
    const Schedule schedule = command.schedule();
    const Model model(command.positional[0]);
    const Jitter result = jitter(model.params, model.delays, schedule, windows);
    if (command.has("--csv-prefix"))
        write_psd(command.options.at("--csv-prefix") + "_psd.csv", result.spectra);
    Figures figures{{"corner", model.params.corner}};
    add(figures, "rj_rms_ps", result.rj_rms_ps);
    add(figures, "rj_ring_ps", result.rj_ring_ps);
    add(figures, "rj_refbuf_ps", result.rj_refbuf_ps);
    add(figures, "rj_phbuf_ps", result.rj_phbuf_ps);
    add(figures, "rj_det_ps", result.rj_det_ps);
    add(figures, "rj_dither_ps", result.rj_dither_ps);
    return figures;
}

Figures bandwidth_command(const Command& command) {
    const Schedule schedule = command.schedule();
    const Model model(command.positional[0]);
    const Bandwidth result = bandwidth(model.params, model.delays, schedule);
    Figures figures{{"corner", model.params.corner}};
    add(figures, "e_rms_ps", result.e_rms_ps);
    add(figures, "detector_rms_ps", result.detector_rms_ps);
    add(figures, "tone_ps", result.tone_ps);
    add(figures, "tone_y", result.tone_y);
    for (std::size_t k = 0; k < result.tone_hz.size(); ++k) {
        add(figures, "tone_mhz_" + std::to_string(k), result.tone_hz[k] * 1e-6);
        add(figures, "gain_db_" + std::to_string(k), 20 * std::log10(result.gain[k]));
    }
    add(figures, "loop_bw_mhz", result.loop_bw_hz * 1e-6);
    add(figures, "zoh_bw_mhz", result.zoh_bw_hz * 1e-6);
    return figures;
}

void write_cases(const std::string& path, const std::vector<CaseResult>& cases) {
    std::ofstream log(path);
    if (!log) throw Failure(path + ": cannot write");
    for (const CaseResult& c : cases) {
        log << (c.failed.empty() ? "pass " : "FAIL ") << c.name;
        if (c.relock_us >= 0) log << "  relock " << number_text(c.relock_us) << " us";
        if (c.min_pulse_pct >= 0) log << "  shortest pulse " << number_text(c.min_pulse_pct) << " %";
        if (!c.note.empty()) log << "  (" << c.note << ")";
        log << '\n';
        for (const auto& why : c.failed) log << "    " << why << '\n';
    }
    if (!log) throw Failure(path + ": write error");
}

Figures logic_bench_command(const Command& command) {
    const Model model(command.positional[0]);
    const LogicBench bench = logic_bench(model.params, model.delays);
    if (command.has("--log")) write_cases(command.options.at("--log"), bench.cases);
    Figures figures{{"corner", model.params.corner}};
    add(figures, "cases", static_cast<double>(bench.cases.size()));
    add(figures, "failures", bench.failures());
    for (const CaseResult& c : bench.cases) add(figures, "ok_" + c.name, c.failed.empty() ? 1 : 0);
    return figures;
}

Figures events_command(const Command& command) {
    const Model model(command.positional[0]);
    const EventFigures result = events(model.params, model.delays);
    if (command.has("--log")) write_cases(command.options.at("--log"), result.cases);
    Figures figures{{"corner", model.params.corner}};
    add(figures, "relock_us", result.relock_us);
    add(figures, "min_pulse_pct", result.min_pulse_pct);
    add(figures, "event_cases", static_cast<double>(result.cases.size()));
    add(figures, "event_failures", result.failures);
    return figures;
}

std::vector<std::string> stages_command(const Command& command) {
    const Model model(command.positional[0]);
    std::vector<std::string> lines;
    for (int i = 0; i < stages; ++i) {
        const auto [low, high] = model.delays.measured_codes(i);
        for (int code = low; code <= high; ++code) {
            char line[96];
            std::snprintf(line, sizeof line, "stage_delay_ps %d %d %.6f", i, code,
                          model.delays.delay(model.delays.loop_band(), i, code));
            lines.push_back(line);
        }
    }
    return lines;
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        err << usage;
        return 2;
    }
    if (args[0] == "--help" || args[0] == "-h" || args[0] == "help") {
        out << usage;
        return 0;
    }
    const std::set<std::string> common = {"--kisel", "--lock-count", "--seed"};
    const auto with = [&](std::set<std::string> more) {
        more.insert(common.begin(), common.end());
        return more;
    };
    try {
        std::vector<std::string> lines;
        Figures figures;
        if (args[0] == "lock")
            figures = lock_command(
                parse(args, with({"--f-start", "--cycles", "--csv"}), {"--noise"}));
        else if (args[0] == "step")
            figures = step_command(parse(args, with({"--step", "--csv"}), {"--noise"}));
        else if (args[0] == "jitter")
            figures = jitter_command(parse(args, with({"--cycles", "--csv-prefix"}), {}));
        else if (args[0] == "bandwidth")
            figures = bandwidth_command(parse(args, with({}), {}));
        else if (args[0] == "logic-bench")
            figures = logic_bench_command(parse(args, {"--log"}, {}));
        else if (args[0] == "events")
            figures = events_command(parse(args, {"--log"}, {}));
        else if (args[0] == "stages")
            lines = stages_command(parse(args, {}, {}));
        else
            throw UsageError("unknown command '" + args[0] + "'");
        for (const auto& figure : figures) lines.push_back(figure.name + " = " + figure.value);
        for (const auto& line : lines) out << line << '\n';
        return 0;
    } catch (const UsageError& e) {
        err << "lpmodel: " << e.what() << "\n(lpmodel --help for usage)\n";
        return 2;
    } catch (const std::exception& e) {
        err << "lpmodel " << args[0] << ": " << e.what() << '\n';
        return 1;
    }
}

}  // namespace lanephase::model

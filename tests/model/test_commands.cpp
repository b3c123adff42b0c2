// lpmodel's command line.

#include <regex>
#include <sstream>

#include "check.hpp"

namespace lanephase::model::test {

namespace {

void check_usage_error(const Run& r, const std::string& what) {
    const bool ok = r.status == 2 && r.out.empty() && r.err.find("usage") != std::string::npos;
    if (!ok) std::cout << "  status " << r.status << " err '" << r.err << "'\n";
    check(ok, what);
}

int lines_of(const std::string& text) {
    int n = 0;
    for (const char c : text) n += c == '\n';
    return n;
}

}  // namespace

void test_commands() {
    const std::string uniform = cases + "/uniform.params";
    const std::string tt = cases + "/tt.params";

    check(lpmodel({}).status == 2, "no command is a usage error");
    const Run help = lpmodel({"--help"});
    check(help.status == 0 && help.out.find("estimate from simulated sensitivities") !=
                                  std::string::npos,
          "usage says what the random jitter is");
    for (const char* name : {"lock PARAMS", "step PARAMS", "jitter PARAMS", "bandwidth PARAMS",
                             "stages PARAMS", "period_ps B F V", "supply_ps_per_v"})
        check(help.out.find(name) != std::string::npos, std::string("usage documents ") + name);
    check_usage_error(lpmodel({"relock", uniform}), "an unknown command is refused");
    check_usage_error(lpmodel({"lock", uniform}), "lock without --f-start is refused");
    check_usage_error(lpmodel({"lock", uniform, "--f-start", "600"}),
                      "F start past 508 is refused");
    check_usage_error(lpmodel({"lock", uniform, "--f-start", "20x"}),
                      "a garbled F start is refused");
    check_usage_error(lpmodel({"lock", uniform, "--f-start", "190", "--kisel", "4"}),
                      "kisel past 3 is refused");
    check_usage_error(lpmodel({"lock", uniform, "--f-start", "190", "--lock-count", "65"}),
                      "a lock count past 64 is refused");
    check_usage_error(lpmodel({"lock", uniform, "--f-start", "190", "--seed", "-1"}),
                      "a negative seed is refused");
    check_usage_error(lpmodel({"lock", uniform, "--f-start", "190", "--step", "3"}),
                      "an option of another command is refused");
    check_usage_error(lpmodel({"lock", uniform, uniform, "--f-start", "190"}),
                      "two parameter files are refused");
    check_usage_error(lpmodel({"step", uniform}), "step without --step is refused");
    check_usage_error(lpmodel({"jitter", uniform, "--cycles", "8"}),
                      "too short a jitter record is refused");

    const std::string csv = scratch + "/lock.csv";
    const Run lock = lpmodel({"lock", uniform, "--f-start", "184", "--kisel", "3", "--lock-count",
                              "16", "--csv", csv});
    check(lock.status == 0 && lock.out.rfind("corner = uniform\n", 0) == 0,
          "lock prints its corner first");
    for (const char* name : {"lock_cycle", "locked", "f_balance", "e_mean_ps", "e_first_ps",
                             "tie_pp_ps", "tie_pp_ph0_ps", "tie_pp_ph7_ps", "pull_ps", "skipped"})
        check(lock.figures.count(name) == 1, std::string("lock prints ") + name);
    check_near(lock.figure("e_first_ps"), -66, 1e-6,
               "lock from the command line: e at the first window");
    check(lock.figure("locked") == 1 && lock.figure("skipped") == 0,
          "lock from the command line locks");
    const std::string rows = read(csv);
    check(rows.rfind("cycle,t_ref_ns,e_ps,early,injected,late,f,locked\n0,", 0) == 0,
          "lock CSV header and first row");
    check(lines_of(rows) == 1 + static_cast<int>(lock.figure("lock_cycle")) + 25,
          "lock CSV: a row a window, to 24 past the flag");
    const Run fixed = lpmodel({"lock", uniform, "--f-start", "184", "--kisel", "3", "--lock-count",
                               "16", "--cycles", "50"});
    check(fixed.status == 0, "lock for a fixed count of windows");
    const Run short_run = lpmodel({"lock", uniform, "--f-start", "184", "--cycles", "10"});
    check(short_run.status == 1 && short_run.out.empty() && !short_run.err.empty(),
          "a run too short for the lock flag fails");

    const Run noisy = lpmodel({"lock", tt, "--f-start", "154", "--noise", "--seed", "3"});
    check(noisy.status == 0 && noisy.figure("locked") == 1, "tt-like parameters lock with noise");
    std::cout << "  tt lock from F 154 with noise: lock_cycle " << noisy.figure("lock_cycle")
              << ", f_balance " << noisy.figure("f_balance") << ", e_mean_ps "
              << noisy.figure("e_mean_ps") << ", tie_pp_ps " << noisy.figure("tie_pp_ps")
              << ", pull_ps " << noisy.figure("pull_ps") << '\n';
    const Run again = lpmodel({"lock", tt, "--f-start", "154", "--noise", "--seed", "3"});
    check(again.out == noisy.out, "a fixed seed repeats the run exactly");

    const Run step = lpmodel({"step", tt, "--step", "-8"});
    for (const char* name : {"f_predicted", "f_balance_model", "f_start", "e_first_rel_ps",
                             "cross_cycles", "lock_cycle", "tie_pp_ps"})
        check(step.figures.count(name) == 1, std::string("step prints ") + name);
    check(step.figure("e_first_rel_ps") < -8 && step.figure("cross_cycles") > 3,
          "a fast-side step starts below its mean and takes windows to cross it");

    const std::string prefix = scratch + "/tt";
    const Run jitter = lpmodel({"jitter", tt, "--cycles", "1024", "--csv-prefix", prefix});
    check(jitter.status == 0 && jitter.figures.size() == 6, "jitter prints six figures");
    for (const auto& [name, value] : jitter.figures)
        check(name.find("estimate") == std::string::npos && value >= 0, "jitter figure " + name);
    const std::string psd = read(prefix + "_psd.csv");
    check(psd.rfind("f_hz,total,ring,refbuf,phbuf,det,dither\n", 0) == 0 &&
              lines_of(psd) == 1 + 4096,
          "PSD CSV: header and a row a bin up to 320 MHz");

    const Run stages = lpmodel({"stages", uniform});
    check(stages.status == 0 && lines_of(stages.out) == 4 * 128, "stages: every stage and code");
    check(stages.out.find("stage_delay_ps 2 50 195.281250\n") != std::string::npos,
          "stages: STAGE CODE VALUE");
    const Run tt_stages = lpmodel({"stages", tt});
    check(tt_stages.out.rfind("stage_delay_ps 0 32 ", 0) == 0 && lines_of(tt_stages.out) == 4 * 17,
          "stages: the measured range only (F 128..192)");
}

}  // namespace lanephase::model::test

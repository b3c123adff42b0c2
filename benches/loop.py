#!/usr/bin/env python3
"""The loop at one corner, one script for three benches:
    model  the block parameters of the loop model, measured here, and the model's rows
    loop   the closed loop in two runs (settle, transistor) and the model against them
    full   the single run from park to lock on transistors alone (make loop-full)"""

import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402
import ring  # noqa: E402
import settle  # noqa: E402
import transistor  # noqa: E402
from spicerun import BenchError, F_MAX_CODE, Run, T_REF, lpmeasure, lpmodel, side_by_side  # noqa: E402

# The settle run starts 16 LSB on the fast side of the ring's 640 MHz code at every corner:
# the open window holds a fast ring's own edge for the reference up to its timeout, while a
# slow ring's reference can come before the window opens and be skipped.
SETTLE_STEP = -16
SETTLE_LOCK_COUNT = 16
# locked Ki register: 1/8 LSB (at 1/4 the model measured a loop bandwidth of about 4.9 MHz at
# tt-like parameters, against 4)
KISEL = 1


def write_params(run, corner, values, periods):
    """The model's parameter file, in the run folder."""
    path = run.path("model_params.txt")
    with open(path, "w") as handle:
        handle.write(f"# loop model parameters, measured in this run at corner {corner}\n")
        handle.write(f"corner {corner}\n")
        for key, value in values.items():
            handle.write(f"{key} {value:.6g}\n")
        for (band, f_code), period in sorted(periods.items()):
            handle.write(f"period_ps {band} {f_code} {period:.4f}\n")
    return path


def measure(run, vdd, whole):
    """The parameters both benches measure (the 640 MHz band's curve, d_inj, selgen's times,
    the detector's zero, the tap, divider and logic delays, the cycles after an injection and
    an unpark); with whole, the model bench's rest (every band's ends, supply and temperature,
    the noise)."""
    found = ring.find_640(run, vdd)
    band, f0 = found["band"], found["f0"]
    run.progress(f"640 MHz code: band {band}, F {f0} ({found['period_ps']:.2f} ps)")
    curve = ring.curve(run, vdd, band, f0, found["period_ps"])
    periods = {(band, f_code): period for f_code, period in curve["curve"].items()}
    period0 = curve["curve"][f0]
    run.progress(f"curve: {len(periods)} points, {period0:.2f} ps at F {f0}")
    # the core's run, the logic's delay and (model bench) the rest need only the curve: they run
    # side by side
    jobs = [("core", core.core, (vdd, band, f0, period0), False),
            ("logic", core.logic_delay, (vdd,), False)]
    if whole:
        import noise
        jobs += [("ends", ring.band_ends, (vdd, found["mid_periods_ps"]), False),
                 ("sense", ring.sensitivities, (vdd, band, f0, period0), False),
                 ("noise", noise.noise_parameters, (vdd, band, f0, period0), False)]
    done, _ = side_by_side(run, jobs)
    opened, delay = done["core"], done["logic"]
    windows = opened["windows"]
    # the first window after the unpark against the later on-time ones: its reference edge
    # came offset_ps later than eight free periods after the unpark edge
    unpark = windows[0]["e_ps"] + windows[0]["offset_ps"] - opened["e_on_time_ps"]
    values = {"t_ref_ps": T_REF * 1e12, "band": band,
              "d_inj_ps": opened["d_inj_ps"], "after_injection_ps": opened["after_injection_ps"],
              "unpark_ps": unpark, "z_det_ps": -opened["flip_e_ps"],
              "lead_ps": opened["lead_ps"], "close_ps": opened["close_ps"],
              "timeout_ps": opened["timeout_ps"], "tap_ps": opened["tap_ps"],
              "div8_ps": opened["div8_ps"], "logic_ps": delay["logic_ps"],
              "phase_ps": opened["phase_ps"]}
    run.progress(f"core: d_inj {values['d_inj_ps']:+.2f} ps, after an injection "
                 f"{values['after_injection_ps']:+.2f} ps, unpark {unpark:+.2f} ps, z_det "
                 f"{values['z_det_ps']:+.2f} ps, lead {values['lead_ps']:.1f} ps, timeout "
                 f"{values['timeout_ps']:.1f} ps")
    extra = {"curve": curve, "core": opened, "f0": f0, "period0": period0}
    if whole:
        for end_band, points in done["ends"]["ends_ps"].items():
            for f_code, period in points.items():
                periods.setdefault((end_band, f_code), period)
        sense = done["sense"]
        values["supply_ps_per_v"] = sense["supply_ps_per_v"]
        values["temp_ps_per_k"] = sense["temp_ps_per_k"]
        found_noise = done["noise"]
        for key in ("white_ps", "flicker_h", "refbuf_ps", "phbuf_ps", "det_noise_ps"):
            values[key] = found_noise[key]
        run.progress("noise (estimates from simulated sensitivities and device noise): "
                     + ", ".join(f"{key} {values[key]:.4g}" for key in
                                 ("white_ps", "flicker_h", "refbuf_ps", "phbuf_ps", "det_noise_ps")))
    else:
        # the comparison with a noiseless transistor run is noiseless
        values |= {"white_ps": 0, "flicker_h": 0, "refbuf_ps": 0, "phbuf_ps": 0, "det_noise_ps": 0}
    return values, periods, extra


def model_bench(run, corner, vdd):
    values, periods, extra = measure(run, vdd, whole=True)
    params = write_params(run, corner, values, periods)
    run.progress("model: jitter, bandwidth and a noiseless lock")
    jitter = lpmodel("jitter", params, "--kisel", KISEL, "--seed", 1, "--csv-prefix", run.path("model"))
    width = lpmodel("bandwidth", params, "--kisel", KISEL, "--seed", 2)
    start = min(max(extra["f0"] + SETTLE_STEP, 0), F_MAX_CODE)
    locking = lpmodel("lock", params, "--f-start", start, "--kisel", KISEL,
                      "--lock-count", SETTLE_LOCK_COUNT, "--seed", 3)
    figures = {"rj_rms_ps": jitter["rj_rms_ps"]}
    for source in ("ring", "refbuf", "phbuf", "det", "dither"):
        figures[f"rj_{source}_ps"] = jitter[f"rj_{source}_ps"]
    figures["loop_bw_mhz"] = width["loop_bw_mhz"]
    figures["zoh_bw_mhz"] = width["zoh_bw_mhz"]
    figures["model_locked"] = locking["locked"]
    figures["model_tie_pp_ps"] = locking["tie_pp_ps"]
    figures["model_pull_ps"] = locking["pull_ps"]
    figures["model_f_balance"] = locking["f_balance"]
    run.progress("model: relock and pulse cases, then the logic bench's cases")
    events = lpmodel("events", params, "--log", run.path("events.log"))
    for key in ("relock_us", "min_pulse_pct", "event_cases", "event_failures"):
        figures[key] = events[key]
    show_cases(run, run.path("events.log"))
    logic = lpmodel("logic-bench", params, "--log", run.path("logic_cases.log"))
    figures["logic_failures"] = logic["failures"]
    figures["logic_cases"] = logic["cases"]
    show_cases(run, run.path("logic_cases.log"))
    figures |= {key: value for key, value in values.items()}
    return figures


def show_cases(run, path):
    """A case log's lines in the progress file."""
    with open(path) as handle:
        for line in handle:
            run.progress("  " + line.rstrip())


def loop_bench(run, corner, vdd):
    values, periods, extra = measure(run, vdd, whole=False)
    cpu_measure = run.cpu_seconds
    params = write_params(run, corner, values, periods)
    band, f0 = values["band"], extra["f0"]
    table = lpmodel_stages(params)
    # the fine curve is not monotonic at every carry, so the start is taken from the balance
    # the model finds on the measured curve, not from the ring's 640 MHz code
    predicted = lpmodel("lock", params, "--f-start", min(max(f0 + SETTLE_STEP, 0), F_MAX_CODE),
                        "--kisel", KISEL, "--lock-count", SETTLE_LOCK_COUNT)
    if predicted["locked"] != 1:
        raise BenchError("the model does not lock on the measured parameters")
    f_settle = min(max(round(predicted["f_balance"]) + SETTLE_STEP, 0), F_MAX_CODE)
    run.progress(f"settle run (folder settle): behavioural line and div8, band {band}, from F {f_settle}")
    # the behavioural stage 0 takes an injected edge in D_0 - d_inj; the cycles after it run
    # after_injection_ps longer than free ones, so it lumps both into its injected edge
    done, cpu = side_by_side(run, [
        ("settle", settle.settle,
         (vdd, band, f_settle, table, values["d_inj_ps"] - values["after_injection_ps"],
          {"rise_ps": extra["curve"]["rise_s4b_ps"], "fall_ps": extra["curve"]["fall_s4b_ps"]},
          values["div8_ps"], KISEL, SETTLE_LOCK_COUNT), True)])
    settled, _ = done["settle"]
    run.progress(f"settle run: locked {settled['locked']}, balance F {settled['f_balance']:.2f}, "
                 f"mean e {settled['e_mean_ps']:+.2f} ps, {settled['cpu_minutes']:.1f} CPU-min")
    figures = {f"settle_{key}": value for key, value in settled.items() if not isinstance(value, (list, dict))}
    figures["cpu_measure_minutes"] = cpu_measure / 60
    figures["cpu_settle_minutes"] = cpu["settle"] / 60
    if settled["locked"] != 1:
        figures["locked"] = 0
        run.progress("settle run not locked: no warm start for the transistor run")
        return figures
    # the warm start at the settle run's band, F STEP_LSB below its balance
    f_start = min(max(round(settled["f_balance"]) - transistor.STEP_LSB, 0), F_MAX_CODE)
    run.progress(f"transistor run: warm start at band {band}, F {f_start} ({transistor.STEP_LSB} LSB "
                 f"below the settle run's balance)")
    done, cpu = side_by_side(run, [("transistor", transistor.transistor, (vdd, band, f_start, KISEL), False)])
    tran, _ = done["transistor"]
    figures["cpu_transistor_minutes"] = cpu["transistor"] / 60
    figures |= {f"tr_{key}": value for key, value in tran.items()}
    locked = int(settled["locked"] == 1 and tran.get("locked", 0) == 1)
    figures["locked"] = locked
    if "tie_pp_ps" in tran:
        figures["tie_pp_ps"] = tran["tie_pp_ps"]
        figures["power_mw"] = tran["power_mw"]
        figures["injection_pull_ps"] = tran["injection_pull_ps"]
        figures["fit_error_lsb"] = tran["f_balance"] - settled["f_balance"]
        # the model takes the same step from its own lock; the comparison runs over the windows
        # from the step to the transistor run's first crossing, window 0 (the unpark's) left out
        model_csv = run.path("model_step.csv")
        step = lpmodel("step", params, "--step", f"{tran['step_lsb']:.4f}", "--kisel", KISEL,
                       "--lock-count", transistor.LOCK_COUNT, "--seed", 4, "--csv", model_csv)
        agree = lpmeasure("stepagree", "--model", model_csv, "--transistor", run.path("windows.csv"))
        figures["step_agree_pct"] = agree["step_agree_pct"]
        figures["step_diff_rms_ps"] = agree["diff_rms_ps"]
        figures["step_own_rms_ps"] = agree["own_rms_ps"]
        figures["step_windows"] = agree["windows"]
        figures["model_cross_windows"] = agree["model_cross"]
        figures["tr_step_cross_windows"] = agree["transistor_cross"]
        figures["model_e_first_rel_ps"] = step["e_first_rel_ps"]
        figures["model_f_balance"] = step["f_balance_model"]
        figures["model_tie_pp_ps"] = step["tie_pp_ps"]
        figures["model_pull_ps"] = step["pull_ps"]
        run.progress(f"model against the transistor run over windows 1 to {agree['windows']:.0f}: "
                     f"RMS difference {agree['diff_rms_ps']:.2f} ps over the transistor run's own "
                     f"{agree['own_rms_ps']:.2f} ps, {agree['step_agree_pct']:.1f} %; first crossing "
                     f"at window {agree['model_cross']:.0f} (model) and {agree['transistor_cross']:.0f} "
                     f"(transistor)")
    return figures


def lpmodel_stages(params):
    """The per-stage delay table the model builds from the curve, for the behavioural line."""
    from spicerun import LPMODEL, tool
    table = {}
    for line in tool(LPMODEL, "stages", params).splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "stage_delay_ps":
            table.setdefault(int(words[1]), {})[int(words[2])] = float(words[3])
    if sorted(table) != [0, 1, 2, 3]:
        raise BenchError("lpmodel stages gave no table for every stage")
    return table


def full_bench(run, corner, vdd):
    found = ring.find_640(run, vdd)
    band, f0 = found["band"], found["f0"]
    f_start = min(max(f0 + SETTLE_STEP, 0), F_MAX_CODE)
    figures, _ = transistor.full(run, vdd, band, f_start, KISEL, f0)
    return figures


def steps_check(run, corner, vdd, band, f_start, steps):
    """The transistor run alone from a given warm start at `steps` steps an output cycle: the
    record that the loop's fixed step gives the TIE and pull of 200 (notes/bench_checks.md)."""
    from spicerun import T_OUT
    tran, _ = transistor.transistor(run, vdd, band, f_start, KISEL, T_OUT / steps)
    return {key: value for key, value in tran.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "loop", "full", "steps"])
    parser.add_argument("--band", type=int, help="steps: the warm start's band")
    parser.add_argument("--f-start", type=int, help="steps: the warm start's F")
    parser.add_argument("--steps", type=int, help="steps: time steps an output cycle")
    args = parser.parse_args()
    if args.bench == "steps" and None in (args.band, args.f_start, args.steps):
        parser.error("steps needs --band, --f-start and --steps")
    run = Run(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.time()
    run.progress(f"{args.bench} bench at {corner} ({vdd} V, {os.environ['SIGNOFF_TEMP']} C)")
    if args.bench == "steps":
        figures = steps_check(run, corner, vdd, args.band, args.f_start, args.steps)
    else:
        bench = {"model": model_bench, "loop": loop_bench, "full": full_bench}[args.bench]
        figures = bench(run, corner, vdd)
    figures["cpu_minutes"] = run.cpu_seconds / 60
    if args.bench == "loop":
        split = ", ".join(f"{part} {figures[key]:.1f}" if key in figures else f"{part} not run"
                          for part, key in (("measurements", "cpu_measure_minutes"),
                                            ("settle", "cpu_settle_minutes"),
                                            ("transistor", "cpu_transistor_minutes")))
        run.progress(f"loop bench CPU-minutes: {split}")
    figures["run_minutes"] = (time.time() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    run.progress(f"{args.bench} bench at {corner}: {figures['cpu_minutes']:.1f} CPU-minutes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.stderr.write(f"loop bench failed: {error}\n")
        sys.exit(1)

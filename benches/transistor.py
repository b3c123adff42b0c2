"""The closed loop on transistors: the whole analog core with every load and the logic in
d_cosim. `transistor` is the second of the loop's two runs (started near lock, read over its
flagged cycles); `full` is the single run from park to lock (make loop-full)."""

import os

from spicerun import (BenchError, CODE_PORTS, ROOT, STEP_TRACK, SUPPLY, T_OUT, T_REF,
                      includes, lane_loads, last_time, logic_lines, lpmeasure, window_table)

# lock count register of the transistor run: a count of 4 rises on the 1 LSB a window ramp of
# Ki = 1 itself (four windows move F 3 LSB, inside the lock band of +-4), 6 or more can't
LOCK_COUNT = 8
# windows read at the locked Ki after the flag
LOCKED_WINDOWS = 10
# start below the settle run's balance (the fast side), and the least step the run must show
STEP_LSB = 8
STEP_MIN = 4
# the single run from park: the plan's lock count and window
FULL_LOCK_COUNT = 16
FULL_WINDOW = 24
# a run whose flag has not risen by then has not locked (simulated time)
STOP_NO_LOCK = 1.2e-6
# While parked the ring stands still and the sequencer only counts parked clk_div edges, one a
# reference edge in eight. The warm start takes four: the reset synchroniser's two, the codes',
# then the one that takes them to the line and unparks. The reference's first FAST_EDGES edges
# come at four times its rate: with div8's first edge anywhere in the first eight, they hold
# the first three parked edges, never the fourth, so the unpark comes on an 80 MHz edge at
# least one reference period after the last fast one. The park took 441.5 ns at ff on the
# reference's own rate with five parked edges, 229 to 242 ns with these fast edges (transistor
# runs of ad02ff6), and ends one clk_div period (eight reference edges) sooner with four.
FAST_EDGES = 24
FAST_PERIOD = T_REF / 4
# the first fast edge 1.4 ns after the reset's release (6 ns), not beside it
REF_START = 7.5e-9
REF_EDGE = 150e-12

PROBES = ["v(xmdll.refp)", "v(xmdll.refn)", "v(xmdll.s4b)", "v(xmdll.s4)", "v(xmdll.s1)",
          "v(xmdll.sel)", "v(xmdll.selb)", "v(clk_div)", "v(early)", "v(injected)", "v(parked)",
          "v(locked)"] + [f"v(ph{k})" for k in range(8)]

# the core's blocks by instance, for the power by block
BLOCKS = {"xrefbuf": "refbuf", "xselgen": "selgen", "xline": "line", "xdiv8": "div8",
          "xbbpd": "bbpd"} | {f"xph{k}": "phbuf" for k in range(8)}


def probed_core(run):
    """spice/mdll.spice with each block on its own supply branch, for the power by block: the
    deck's copy only (the IP keeps one supply)."""
    lines = []
    for line in open(os.path.join(ROOT, "spice", "mdll.spice")).read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, seen = [], set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "mdll":
            line = line.replace(" mdll ", " mdll_probed ", 1)
        elif words and words[0] in BLOCKS:
            if "vpwr" not in words:
                raise BenchError(f"mdll.spice: {words[0]} has no vpwr")
            block = BLOCKS[words[0]]
            line = " ".join(("vp_" + block) if w == "vpwr" else w for w in words)
            seen.add(block)
        out.append(line)
    if seen != set(BLOCKS.values()):
        raise BenchError(f"mdll.spice: blocks not found: {sorted(set(BLOCKS.values()) - seen)}")
    ends = next(k for k, line in enumerate(out) if line.lower().startswith(".ends"))
    probes = [f"vprobe_{block} vp_{block} vpwr 0" for block in sorted(seen)]
    out[ends:ends] = ["* supply probes of the bench's copy"] + probes
    path = run.path("mdll_probed.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return path, sorted(seen)


def reference_fast():
    """The parked reference's FAST_EDGES pulses, high half their period, as one PWL source."""
    points = ["0 0"]
    high = FAST_PERIOD / 2 - REF_EDGE
    for k in range(FAST_EDGES):
        rise = REF_START + k * FAST_PERIOD
        points += [f"{rise:.6g} 0", f"{rise + REF_EDGE:.6g} {{vdd}}",
                   f"{rise + REF_EDGE + high:.6g} {{vdd}}", f"{rise + 2 * REF_EDGE + high:.6g} 0"]
    return f"vreffast reffast 0 pwl({' '.join(points)})"


def nominal_start():
    """The first 80 MHz edge, one reference period after the last fast one."""
    return REF_START + (FAST_EDGES - 1) * FAST_PERIOD + T_REF


def reference_lines():
    """The bench's reference through a kit buffer to ref_in: the fast parked edges, then 80 MHz."""
    return ["* reference, 150 ps edges, through a kit buffer: FAST_EDGES edges at four times",
            "* its rate while parked, then 80 MHz (the two sources in series add)",
            reference_fast(),
            f"vrefnom refsrc reffast pulse(0 {{vdd}} {nominal_start():.6g} 150p 150p 6.1n 12.5n)",
            "xrefdrv refsrc 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2"]


def deck(run, vdd, band, f_start, kisel, lock_count, after_flag, stop, step=STEP_TRACK):
    """The whole transistor deck from reset and park, at one step limit throughout. It ends
    `after_flag` after the lock flag rises, or at `stop`."""
    probed, blocks = probed_core(run)
    currents = [f"i(v.xmdll.vprobe_{block})" for block in blocks] + ["i(vsupply)", "i(vlanes)"]
    lines = ["* closed loop from park", *includes(run, parts=[probed]), f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 pwl(0 0 1n {{vdd}})",
             "vlanes vlanes 0 pwl(0 0 1n {vdd})",
             "vlog vlog 0 pwl(0 0 1n {vdd})",
             "vdrv vdrv 0 pwl(0 0 1n {vdd})",
             *reference_lines(),
             "* power-on reset, released at 6 ns",
             "vrst rstsrc 0 pwl(0 0 6n 0 6.1n {vdd})",
             "xrstb rstsrc 0 0 vlog vlog rstb sky130_fd_sc_hd__buf_1",
             "xmdll ref_in rstb park inj " + " ".join(CODE_PORTS)
             + f" ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div early injected parked late {SUPPLY} 0 mdll_probed"]
    lines += [line.replace(f" {SUPPLY} 0 lanesampler", " vlanes 0 lanesampler") for line in lane_loads()]
    lines += logic_lines(run, band, f_start, kisel, lock_count)
    # xtrtol keeps the default trtol: XSPICE would otherwise lower it to 1 for the whole deck
    lines += [".option klu", ".control", "set num_threads=1", "set xtrtol=7",
              "save " + " ".join(PROBES + currents),
              f"stop when v(locked) > {0.8 * vdd:.4g} when time > 50n",
              f"tran 10p {stop:.4g} 0 {step:.4g} uic",
              "let t_last = time[length(time)-1]",
              f"if t_last < {stop - 1e-9:.4g}",
              "  delete all",
              f"  let t_end = t_last + {after_flag:.4g}",
              "  stop when time > $&t_end",
              "  resume",
              "end",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata closedloop.dat " + " ".join(PROBES + currents), ".endc", ".end"]
    return lines, blocks


def cycle_table(run, vdd, data):
    """One row per window after the unpark (spicerun.window_table), also in windows.csv."""
    table, unpark = window_table(run, vdd, data, "v(xmdll.refp)", "v(xmdll.s4b)", "transistor")
    with open(run.path("windows.csv"), "w") as handle:
        handle.write("cycle,t_ref_ns,e_ps,out_cycles,early,injected,locked,f,f_exact\n")
        for r in table:
            handle.write(f"{r['window']},{r['t_ref_ns']:.3f},{r['e_ps']:.3f},{r['out_cycles']},"
                         f"{r['early']},{r['injected']},{r['locked']},{r['f']},{r['f_exact']:.4f}\n")
    return table, unpark


def check_steps(data, t_from, t_to, step=STEP_TRACK):
    steps = lpmeasure("steps", data, "--from", t_from, "--to", t_to)
    if steps["step_max_ps"] > step * 1e12 * 1.001:
        raise BenchError(f"the run took steps up to {steps['step_max_ps']:.2f} ps, "
                         f"not {step * 1e12:.3f}")
    return steps


def flagged_figures(run, vdd, data, blocks, t_from, t_to):
    """det_jitter, spacing, mean e's partners, the pull, d_inj and power by block over the
    flagged windows."""
    phases = [f"v(ph{k})" for k in range(8)]
    span = ["--vdd", vdd, "--from", t_from, "--to", t_to]
    figures = {}
    ties = lpmeasure("tie", data, "--period", T_OUT, *span, *phases)
    figures["tie_pp_ps"] = ties["tie_pp_ps"]
    for k in range(8):
        figures[f"tie_pp_ph{k}_ps"] = ties[f"tie_pp_ps_ph{k}"]
    spacing = lpmeasure("spacing", data, "--period", T_OUT, *span, *phases)
    figures["spacing_err_ps"] = spacing["spacing_err_ps"]
    figures["spacing_err_cycle_ps"] = spacing["spacing_err_cycle_ps"]
    pull = lpmeasure("pull", data, *span, "--ref", "v(xmdll.refp)", "--out", "v(ph0)", "--period", T_REF)
    figures["injection_pull_ps"] = pull["pull_ps"]
    figures["free_period_ps"] = pull["mean_period_ps"]
    dinj = lpmeasure("dinj", data, *span, "--ref", "v(xmdll.refp)", "--own", "v(xmdll.s4b)",
                     "--out", "v(xmdll.s1)")
    figures["d_inj_ps"] = dinj["d_inj_ps"]
    figures["p_own_ps"] = dinj["own_ps"]
    power = ["--vdd", vdd, "--from", t_from, "--to", t_to]
    figures["power_mw"] = lpmeasure("power", data, "--current", "i(vsupply)", *power)["power_mw"] \
        + lpmeasure("power", data, "--current", "i(vlanes)", *power)["power_mw"]
    for block in blocks:
        figures[f"power_{block}_mw"] = lpmeasure("power", data, "--current",
                                                 f"i(v.xmdll.vprobe_{block})", *power)["power_mw"]
    figures["power_lanes_mw"] = lpmeasure("power", data, "--current", "i(vlanes)", *power)["power_mw"]
    opening = lpmeasure("pairs", data, *span, "--a", "v(xmdll.sel)", "--b", "v(xmdll.s4b)")
    closing = lpmeasure("pairs", data, *span, "--a", "v(xmdll.sel)", "--a-falling", "--b", "v(xmdll.s4b)")
    figures["win_open_ps"] = opening["d_mean_ps"]
    figures["win_close_ps"] = -closing["d_mean_ps"]
    rise = lpmeasure("pairs", data, *span, "--a", "v(xmdll.refp)", "--b", "v(xmdll.refn)", "--b-falling")
    fall = lpmeasure("pairs", data, *span, "--a", "v(xmdll.refp)", "--a-falling", "--b", "v(xmdll.refn)")
    figures["ref_skew_rise_ps"] = rise["d_mean_ps"]
    figures["ref_skew_fall_ps"] = fall["d_mean_ps"]
    return figures


def ki_of(row, kisel):
    """The gain the logic applies at this window's update, in LSB."""
    if row["state"] == "4":  # LOCKED
        return {0: 1 / 16, 1: 1 / 8, 2: 1 / 4}.get(kisel, 1 / 16)
    return 1.0


def show(run, table, kisel):
    for r in table:
        run.progress(f"  window {r['window']:2d}: F {r['f_exact']:7.2f} e {r['e_ps']:+7.2f} ps "
                     f"{'early' if r['early'] else 'late '} injected {r['injected']} "
                     f"out {r['out_cycles']} lock {r['locked']} Ki {ki_of(r, kisel):g}")


def transistor(run, vdd, band, f_start, kisel, step=STEP_TRACK):
    """The second of the loop's two runs, a warm start at the settle run's band, 8 LSB below
    its balance, so F must climb to its own balance: every window injects with eight output
    cycles (the right count) and F rises on every decision until e first crosses its locked
    mean (the right sign)."""
    after = LOCKED_WINDOWS * T_REF + 0.6 * T_REF
    lines, blocks = deck(run, vdd, band, f_start, kisel, LOCK_COUNT, after, STOP_NO_LOCK, step)
    run.progress(f"transistor run: band {band}, F {f_start}, lock count {LOCK_COUNT}, "
                 f"{LOCKED_WINDOWS} windows after the flag, step limit {step * 1e12:.3f} ps "
                 f"({T_OUT / step:.0f} an output cycle)")
    run.ngspice("closedloop", lines, logic=True)
    data = run.path("closedloop.dat")
    table, unpark = cycle_table(run, vdd, data)
    show(run, table, kisel)
    flagged = [r for r in table if r["locked"]]
    fig = {"flag_window": flagged[0]["window"] if flagged else -1,
           "flagged_windows": len(flagged)}
    if len(flagged) < LOCKED_WINDOWS:
        fig["locked"] = 0
        run.progress(f"transistor run: {len(flagged)} flagged windows, not locked")
        return fig, table
    t_from = flagged[0]["t_ref_ns"] * 1e-9
    t_to = min(flagged[-1]["t_ref_ns"] * 1e-9 + T_REF, last_time(data))
    check_steps(data, unpark, t_to, step)
    fig |= flagged_figures(run, vdd, data, blocks, t_from, t_to)
    f_lock = sum(r["f_exact"] for r in flagged) / len(flagged)
    e_mean = sum(r["e_ps"] for r in flagged) / len(flagged)
    step = f_start - f_lock
    e_first = table[0]["e_ps"]
    # the logic integrates from the third window after the unpark (the first two carry the
    # ring's start from its parked state): the crossing is judged from there
    if len(table) < 3:
        raise BenchError("fewer than three windows after the unpark")
    above = table[2]["e_ps"] > e_mean
    cross = next((r["window"] for r in table[2:] if (r["e_ps"] > e_mean) != above), -1)
    # every window but the last (its cycle runs past the end) injects with eight output cycles
    right_count = all(r["injected"] == 1 and (r["out_cycles"] == 8 or r is table[-1]) for r in table)
    # F holds over the first two windows, then rises on every decision while e is below its
    # locked mean by more than the flagged windows' own spread (a start on the fast side): the
    # detector's decision may turn a window before the mean, within the limit cycle
    band = max(abs(r["e_ps"] - e_mean) for r in flagged)
    climbing = [r for r in table[2:] if r["e_ps"] < e_mean - band and (cross < 0 or r["window"] < cross)]
    by_window = {r["window"]: r for r in table}
    right_sign = table[0]["f_exact"] == f_start and table[1]["f_exact"] == f_start and all(
        r["window"] - 1 in by_window and r["f_exact"] > by_window[r["window"] - 1]["f_exact"]
        for r in climbing)
    fig |= {"f_start": f_start, "f_balance": f_lock, "step_lsb": step, "e_mean_ps": e_mean,
            "e_first_ps": e_first, "e_first_rel_ps": e_first - e_mean, "cross_windows": cross,
            "right_count": int(right_count), "right_sign": int(right_sign),
            "e_dev_max_ps": max(abs(r["e_ps"] - e_mean) for r in flagged),
            "mean_e_plus_d_inj_ps": e_mean + fig["d_inj_ps"]}
    if step > -STEP_MIN:
        raise BenchError(f"the transistor run's step is {step:+.2f} LSB (F start {f_start} against "
                         f"its own balance {f_lock:.2f}): under {STEP_MIN} LSB or on the slow side")
    fig["sign_band_ps"] = band
    fig["locked"] = int(right_count and right_sign and cross > 0)
    fig["cross_before_flag"] = int(0 < cross < fig["flag_window"])
    fig["unpark_ns"] = unpark * 1e9
    run.progress(f"transistor run: unpark at {unpark * 1e9:.1f} ns; e first crossed its locked mean "
                 f"at window {cross}, the flag rose at window {fig['flag_window']}"
                 + ("" if fig["cross_before_flag"] else " (not after the crossing)"))
    run.progress(f"transistor run: flag at window {fig['flag_window']}, balance F {f_lock:.2f}, "
                 f"step {step:+.2f} LSB, mean e {e_mean:+.2f} ps, TIE {fig['tie_pp_ps']:.2f} ps, "
                 f"pull {fig['injection_pull_ps']:+.2f} ps, power {fig['power_mw']:.3f} mW")
    return fig, table


def full(run, vdd, band, f_start, kisel, f_predicted):
    """The single run from park to lock on transistors alone (make loop-full): the lock test
    of architecture section 6 over the last 20 windows."""
    lines, blocks = deck(run, vdd, band, f_start, kisel, FULL_LOCK_COUNT, FULL_WINDOW * T_REF,
                         1.6e-6)
    run.progress(f"full run: band {band}, F {f_start} (prediction {f_predicted}), lock count "
                 f"{FULL_LOCK_COUNT}, {FULL_WINDOW} windows after the flag")
    run.ngspice("closedloop", lines, logic=True)
    data = run.path("closedloop.dat")
    table, unpark = cycle_table(run, vdd, data)
    show(run, table, kisel)
    # the run's end cuts its last window, whose output cycles cannot be counted whole
    whole = table[:-1] if table and table[-1]["out_cycles"] == -1 else table
    lock_csv = run.path("lock_table.csv")
    with open(lock_csv, "w") as handle:
        handle.write("cycle,injected,out_cycles,lock_flag,early,f,e_ps\n")
        for r in whole:
            handle.write(f"{r['window']},{r['injected']},{r['out_cycles']},{r['locked']},"
                         f"{r['early']},{r['f']},{r['e_ps']:.3f}\n")
    lock = lpmeasure("lockcheck", lock_csv, "--last", 20, "--f-start", f_start,
                     "--f-step", f_start - f_predicted, "--back-min", 8, "--early-min", 30,
                     "--early-max", 70, "--max-dev", 15)
    last = whole[-20:]
    t_from = last[0]["t_ref_ns"] * 1e-9
    t_to = min(last[-1]["t_ref_ns"] * 1e-9 + T_REF, last_time(data))
    check_steps(data, unpark, t_to)
    fig = flagged_figures(run, vdd, data, blocks, t_from, t_to)
    fig |= {"locked": int(lock["locked"]), "f_start": f_start, "f_predicted": f_predicted,
            "f_balance": sum(r["f_exact"] for r in last) / len(last),
            "f_travel_lsb": lock["f_back_min_lsb"], "e_mean_ps": lock["e_mean_ps"],
            "e_dev_max_ps": lock["e_dev_max_ps"], "early_pct": lock["early_pct"],
            "e_first_ps": table[0]["e_ps"], "skipped_windows": sum(1 for r in table if r["injected"] != 1),
            "windows": len(whole)}
    return fig, table

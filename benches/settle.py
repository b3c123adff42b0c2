"""The first of the loop's two runs: the settling run, from park to lock, with the line and div8
behavioural (fitted by the caller to its own ring runs at the corner) and refbuf, selgen, bbpd,
the tap buffers and window taps they read as transistors, the logic in d_cosim."""

import os

from spicerun import (BenchError, CODE_PORTS, F_MAX_CODE, ROOT, STEP_TRACK, SUPPLY, T_REF,
                      includes, join_windows, last_time, logic_lines, lpmeasure, pwl_codes,
                      window_table)
import codes
from transistor import reference_lines

BEHAV_LINE = os.path.join(ROOT, "benches", "behav", "dstage.spice")
BEHAV_DIV8 = os.path.join(ROOT, "benches", "behav", "digital.spice")

# the run starts this far below the predicted code (the fast side), and the lock test asks F to
# travel at least TRAVEL_MIN of it
START_BELOW = 16
TRAVEL_MIN = 8
# reference cycles run after the lock flag, and the last of them the lock test reads
AFTER_FLAG = 24
LAST = 20
# a run whose flag has not risen by then has not locked (simulated time: the warm start's park
# on the fast parked reference takes about 150 ns, TRACK about a cycle a LSB of the start's
# offset)
PARK_TIME = 0.25e-6
SETTLE_CYCLES = 48

# step limit of the run. The behavioural line's delays hold at any step, but at T/50 (tt,
# test tables) e spread 8.6 ps from cycle to cycle against 0.12 at T/90: refp's crossing, read
# between two time points, moves with where they fall on its edge
STEP = STEP_TRACK

# 20-80 % of the cubic smoothstep edge is this share of its full width
EDGE_SHARE = 0.4257185

PROBES = ["v(refp)", "v(refn)", "v(sel)", "v(selb)", "v(s1)", "v(s4)", "v(s4b)", "v(t1)", "v(t4b)",
          "v(clk_div)", "v(st7)", "v(early)", "v(injected)", "v(parked)", "v(locked)", "v(ph0)", "v(ph7)"]


def delay_lookup(stage, table):
    """Stage delay (ns) against the stage's code, linear between the table's codes and held at
    its ends."""
    if not isinstance(table, dict) or not table:
        raise BenchError(f"stage {stage}: no delay table")
    points = sorted((int(code), float(delay)) for code, delay in table.items())
    for code, delay in points:
        if not 0 <= code <= codes.STAGE_MAX_CODE:
            raise BenchError(f"stage {stage}: code {code} outside 0..{codes.STAGE_MAX_CODE}")
        if not 50.0 < delay < 1000.0:
            raise BenchError(f"stage {stage}: delay {delay} ps at code {code} is not a stage delay")
    if len({code for code, _ in points}) != len(points):
        raise BenchError(f"stage {stage}: a code twice")
    low, high = points[0][0], points[-1][0]
    if len(points) == 1:
        return f"bdelay{stage} d{stage} 0 v = {points[0][1] / 1000:.9f}", points
    pairs = ", ".join(f"{code}, {delay / 1000:.9f}" for code, delay in points)
    return f"bdelay{stage} d{stage} 0 v = pwl(min(max(v(code{stage}), {low}), {high}), {pairs})", points


def widths(edges):
    """Full widths (ns) of the behavioural edges from their 20-80 % times (ps)."""
    try:
        rise, fall = float(edges["rise_ps"]), float(edges["fall_ps"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"edges must give rise_ps and fall_ps: {edges!r}")
    for name, value in (("rise", rise), ("fall", fall)):
        if not 5.0 <= value <= 300.0:
            raise BenchError(f"{name} time {value} ps is not an edge of the ring")
    return rise / EDGE_SHARE / 1000, fall / EDGE_SHARE / 1000


def line_lines(stages, d_inj_ps, edges, step, bridged=False):
    """The behavioural line and its delay lookups. An edge's
    output starts half a width before its crossing, so every delay, less d_inj where it
    injects, must exceed the wider half-width and a time step (the step in which the edge is
    seen), or the edge would start before its stage has seen its input. bridged: the code ports
    are read from the logic's bridges (lq_ nodes, inverted)."""
    if sorted(stages) != list(range(codes.STAGES)):
        raise BenchError(f"stage tables for {sorted(stages)}, not 0..{codes.STAGES - 1}")
    rise_w, fall_w = widths(edges)
    d_inj = float(d_inj_ps)
    lines = ["* behavioural line: stage delays against each stage's own fine code"]
    for stage in range(codes.STAGES):
        line, points = delay_lookup(stage, stages[stage])
        least = min(delay for _, delay in points) - (d_inj if stage == 0 else 0.0)
        need = 500 * max(rise_w, fall_w) + step * 1e12
        if least < need:
            raise BenchError(f"stage {stage}: a delay of {least:.1f} ps is shorter than half an "
                             f"edge and a step ({need:.1f} ps)")
        lines.append(line)
    ports = [("lq_" + port) if bridged else port for port in CODE_PORTS]
    lines.append("xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b " + " ".join(ports)
                 + f" code0 code1 code2 code3 d0 d1 d2 d3 {SUPPLY} 0 bline dinj={d_inj / 1000:.9f}"
                 f" wr={rise_w:.9f} wf={fall_w:.9f} vnom={{vdd}} inv={int(bridged)}")
    return lines


def reads_of_line():
    """The tap buffers and window taps that the transistor blocks read, with their loads as in
    line.spice and mdll.spice: t1 (div8's clock, the detector replica's copy, phase 0), t4b (the
    detector's data, selgen's tap copy, phase 7), the window taps on s3b, s1 and s4b. The phase
    buffers keep their 50 fF of wire; the lane samplers behind them, two stages from the taps,
    are left out (they can't move a tap's edge, and were 8 % of the run's CPU time at ff)."""
    return ["* taps the transistor blocks read",
            f"xtap1 s1 t1 {SUPPLY} 0 tapbuf",
            f"xtap4b s4b t4b {SUPPLY} 0 tapbuf",
            f"xwin3b s3b topen {SUPPLY} 0 wintap",
            f"xwin1 s1 s1n {SUPPLY} 0 wintap",
            f"xwin4b s4b s4bn {SUPPLY} 0 wintap",
            f"xtd1_pd t1 dp1 dy1 {SUPPLY} 0 bbpd_pass",
            f"xtd4b_ck t4b {SUPPLY} 0 selgen_tap",
            f"xph0 t1 ph0 {SUPPLY} 0 phbuf",
            f"xph7 t4b ph7 {SUPPLY} 0 phbuf",
            "xwire0 ph0 phf0 0 wire50f", "xwire7 ph7 phf7 0 wire50f"]


def logic_without_code_cells(lines):
    """The logic's deck lines less the kit inverter and wire on each code port: in this run the
    codes reach only the behavioural line, whose reader draws no current, so it reads the
    bridges (lq_ nodes). Those 80 cells and wires were a fifth of the run's CPU time. park and
    inj still reach selgen through their kit inverters and wires, and the logic's inputs are
    untouched."""
    drop = {f"{kind}_{port}" for port in CODE_PORTS for kind in ("xlb", "xlw")}
    kept = [line for line in lines if not (line.split() and line.split()[0] in drop)]
    if len(lines) - len(kept) != len(drop):
        raise BenchError(f"logic lines: {len(lines) - len(kept)} code port cells, not {len(drop)}")
    return kept


def deck(run, vdd, band, f_start, stages, d_inj_ps, edges, div8_ps, kisel, lock_count, stop):
    div8 = float(div8_ps)
    if not 40.0 <= div8 <= 1000.0:
        raise BenchError(f"div8 delay {div8_ps} ps is not a divider's")
    lines = ["* settling run: behavioural line and div8",
             *includes(run, parts=[BEHAV_LINE, BEHAV_DIV8]), f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 pwl(0 0 1n {{vdd}})",
             "vlog vlog 0 pwl(0 0 1n {vdd})",
             "vdrv vdrv 0 pwl(0 0 1n {vdd})",
             *reference_lines(),
             "* power-on reset, released at 6 ns",
             "vrst rstsrc 0 pwl(0 0 6n 0 6.1n {vdd})",
             "xrstb rstsrc 0 0 vlog vlog rstb sky130_fd_sc_hd__buf_1",
             f"xrefbuf ref_in ref {SUPPLY} 0 refbuf",
             f"xselgen ref st7 topen s1n s4bn park inj rstb refp refn sel selb injected parked late pre {SUPPLY} 0 selgen",
             "* est. wire: selgen sits beside dstage0, ~20 um to its select inputs",
             "xwsel sel 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4",
             "xwselb selb 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4",
             f"xbbpd refp refn t4b early {SUPPLY} 0 bbpd",
             "* behavioural div8 on t1, with its input devices as the tap's load",
             f"xdiv8 t1 pre st7 clk_div {SUPPLY} 0 bdiv8 delay={div8 * 1e-12:.6g}",
             f"xdiv8load t1 pre {SUPPLY} 0 div8load"]
    lines += line_lines(stages, d_inj_ps, edges, STEP, bridged=True)
    lines += reads_of_line()
    lines += logic_without_code_cells(logic_lines(run, band, f_start, kisel, lock_count))
    after = (AFTER_FLAG + 0.6) * T_REF
    # xtrtol keeps the default trtol: XSPICE would otherwise lower it to 1 for the whole deck
    lines += [".option klu", ".control", "set num_threads=1", "set xtrtol=7",
              "save " + " ".join(PROBES),
              f"stop when v(locked) > {0.8 * vdd:.4g} when time > 50n",
              f"tran 10p {stop:.4g} 0 {STEP:.4g} uic",
              "let t_last = time[length(time)-1]",
              f"if t_last < {stop - 1e-9:.4g}",
              "  delete all",
              f"  let t_end = t_last + {after:.4g}",
              "  stop when time > $&t_end",
              "  resume",
              "end",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata settle.dat " + " ".join(PROBES), ".endc", ".end"]
    return lines


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("cycle,injected,out_cycles,lock_flag,early,f,f_exact,e_ps,t_ref_ns\n")
        for r in table:
            handle.write(f"{r['window']},{r['injected']},{r['out_cycles']},{r['locked']},{r['early']},"
                         f"{r['f']},{r['f_exact']:.4f},{r['e_ps']:.3f},{r['t_ref_ns']:.3f}\n")


def summary(table, lock, f_start, last=LAST):
    """The run's figures from its table and the lock test over its last rows."""
    if len(table) < last:
        raise BenchError(f"{len(table)} windows after the unpark, fewer than the {last} the lock test reads")
    table = sorted(table, key=lambda r: r["window"])
    tail = table[-last:]
    flagged = [r["window"] for r in table if r["locked"] == 1]
    f_balance = sum(r["f_exact"] for r in tail) / len(tail)
    return {"locked": int(lock["locked"]), "f_start": f_start, "f_balance": f_balance,
            "travel_lsb": f_balance - f_start, "f_back_min_lsb": lock["f_back_min_lsb"],
            "e_mean_ps": lock["e_mean_ps"], "e_dev_max_ps": lock["e_dev_max_ps"],
            "early_pct": lock["early_pct"], "e_first_ps": table[0]["e_ps"],
            "skipped_windows": sum(1 for r in table if r["injected"] != 1),
            "flag_cycle": flagged[0] if flagged else -1, "windows": len(table)}


def reduce(run, vdd, f_start):
    """The run's table and figures from settle.dat and the logic's log in the run folder."""
    data = run.path("settle.dat")
    table, unpark = window_table(run, vdd, data, "v(refp)", "v(s4b)", "settle")
    steps = lpmeasure("steps", data, "--from", unpark, "--to", last_time(data))
    if steps["step_max_ps"] > STEP * 1e12 * 1.001:
        raise BenchError(f"the run took steps up to {steps['step_max_ps']:.2f} ps, not "
                         f"{STEP * 1e12:.3f}")
    table_csv = run.path("settle_cycles.csv")
    write_table(table_csv, table)
    lock = lpmeasure("lockcheck", table_csv, "--last", LAST, "--f-start", f_start,
                     "--f-step", -START_BELOW, "--back-min", TRAVEL_MIN, "--early-min", 30,
                     "--early-max", 70, "--max-dev", 15)
    for r in table:
        run.progress(f"  cycle {r['window']:2d}: F {r['f_exact']:7.2f} e {r['e_ps']:+7.2f} ps "
                     f"{'early' if r['early'] else 'late '} injected {r['injected']} "
                     f"out {r['out_cycles']} lock {r['locked']}")
    fig = summary(table, lock, f_start)
    fig["steps"] = steps["step_count"]
    fig["unpark_ns"] = unpark * 1e9
    return fig, table


def settle(run, vdd, band, f_start, stages, d_inj_ps, edges, div8_ps, kisel, lock_count):
    """Runs the settling run from reset. stages: {stage: {code: delay_ps}} for the band; edges:
    {"rise_ps", "fall_ps"} 20-80 % on the ring nodes. f_start is START_BELOW under the predicted
    code (the lock test measures F's travel back toward it). Returns the figures and the
    per-cycle table (also settle_cycles.csv in the run folder)."""
    if not 0 <= band < 16 or not 0 <= f_start <= F_MAX_CODE:
        raise BenchError(f"band {band}, F {f_start} is no code")
    cpu_before = run.cpu_seconds
    stop = PARK_TIME + (lock_count + SETTLE_CYCLES) * T_REF
    lines = deck(run, vdd, band, f_start, stages, d_inj_ps, edges, div8_ps, kisel, lock_count, stop)
    run.progress(f"settle run: band {band}, F {f_start}, d_inj {float(d_inj_ps):+.2f} ps, "
                 f"lock count {lock_count}, {AFTER_FLAG} cycles after the flag")
    run.ngspice("settle", lines, logic=True)
    fig, table = reduce(run, vdd, f_start)
    fig["cpu_minutes"] = (run.cpu_seconds - cpu_before) / 60
    run.progress(f"settle run: locked {fig['locked']}, flag at cycle {fig['flag_cycle']}, balance "
                 f"F {fig['f_balance']:.2f} (travel {fig['travel_lsb']:+.2f}), mean e "
                 f"{fig['e_mean_ps']:+.2f} ps, first e {fig['e_first_ps']:+.2f} ps, "
                 f"{fig['cpu_minutes']:.2f} CPU-min")
    return fig, table


def expected_period_ps(stages, band, f_code):
    """2 x the sum of the stages' table delays at F (clamped to each table's ends)."""
    total = 0.0
    for stage in range(codes.STAGES):
        points = sorted((int(c), float(d)) for c, d in stages[stage].items())
        code = min(max(codes.stage_code(f_code, stage), points[0][0]), points[-1][0])
        below = max(p for p in points if p[0] <= code)
        above = min(p for p in points if p[0] >= code)
        total += below[1] if above[0] == below[0] else \
            below[1] + (above[1] - below[1]) * (code - below[0]) / (above[0] - below[0])
    return 2 * total


# behavioural line check: three reference edges with sel high, then the ring at one code and
# another (simulated times)
CHECK_RING_FROM = 3e-9
CHECK_SWITCH = 10e-9
CHECK_STOP = 17e-9


def line_check(run, vdd, band, f_codes, stages, d_inj_ps, edges):
    """The behavioural line alone: with sel high three reference edges pass (injected), then
    sel falls and the ring runs at F f_codes[0] and, from CHECK_SWITCH, f_codes[1]. Returns the
    measured period beside 2 x the table's sum at each, and d_inj as own less injected delay to
    s1."""
    first, second = f_codes
    lines = ["* behavioural line alone", *includes(run, parts=[BEHAV_LINE]), f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
             "* reference pair and select through kit buffers",
             "vkick kick 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.0n {vdd} 1.05n 0 1.6n 0 1.65n {vdd})",
             "vsel selsrc 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)",
             "xkp kick 0 0 vlog vlog refp sky130_fd_sc_hd__buf_1",
             "xkn kick 0 0 vlog vlog refn sky130_fd_sc_hd__inv_1",
             "xks selsrc 0 0 vlog vlog sel sky130_fd_sc_hd__buf_1",
             "xksb selsrc 0 0 vlog vlog selb sky130_fd_sc_hd__inv_1"]
    lines += line_lines(stages, d_inj_ps, edges, STEP_TRACK)
    lines += pwl_codes([(0.0, band, first), (CHECK_SWITCH, band, second)])
    probes = ["v(refp)", "v(sel)", "v(s1)", "v(s4b)"]
    lines += [".option klu", ".control", "set num_threads=1", "save " + " ".join(probes),
              f"tran 10p {CHECK_STOP:.4g} 0 {STEP_TRACK:.4g} uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata linecheck.dat " + " ".join(probes), ".endc", ".end"]
    run.ngspice("linecheck", lines)
    data = run.path("linecheck.dat")
    fig = {}
    # each code's ring from a nanosecond after its start (the code's 50 ps edges are over)
    for name, f_code, t_from, t_to in (("first", first, CHECK_RING_FROM, CHECK_SWITCH),
                                       ("second", second, CHECK_SWITCH + 1e-9, CHECK_STOP)):
        period = lpmeasure("freq", data, "v(s1)", "--vdd", vdd, "--from", t_from, "--to", t_to)["period_ps"]
        fig[f"period_{name}_ps"] = period
        fig[f"expected_{name}_ps"] = expected_period_ps(stages, band, f_code)
        fig[f"period_error_{name}_ps"] = period - fig[f"expected_{name}_ps"]
    injected = []
    own = []
    for polarity in ([], ["--a-falling", "--b-falling"]):
        injected.append(lpmeasure("pairs", data, "--vdd", vdd, "--a", "v(refp)", "--b", "v(s1)",
                                  *polarity, "--from", 0.2e-9, "--to", 2.4e-9))
        own.append(lpmeasure("pairs", data, "--vdd", vdd, "--a", "v(s4b)", "--b", "v(s1)",
                             *polarity, "--from", CHECK_RING_FROM, "--to", CHECK_SWITCH))
    if [p["d_count"] for p in injected] != [2, 1]:
        raise BenchError(f"injected edges rising, falling: {[p['d_count'] for p in injected]}, not 2, 1")
    fig["d_inj_rising_ps"] = own[0]["d_mean_ps"] - injected[0]["d_mean_ps"]
    fig["d_inj_falling_ps"] = own[1]["d_mean_ps"] - injected[1]["d_mean_ps"]
    fig["own_delay_ps"] = own[0]["d_mean_ps"]
    return fig


# --- short tests of this file's own reductions (python3 benches/settle.py test) ----------

def _expect_error(function, *args):
    try:
        function(*args)
    except BenchError:
        return
    raise AssertionError(f"{function.__name__}{args!r} did not fail")


def test():
    # lookup: clamped pwl over the table's codes; garbled tables fail
    line, points = delay_lookup(2, {41: 196.0, 39: 195.0})
    assert points == [(39, 195.0), (41, 196.0)]
    assert line == "bdelay2 d2 0 v = pwl(min(max(v(code2), 39), 41), 39, 0.195000000, 41, 0.196000000)", line
    for table in ({}, None, {39: -5.0}, {200: 195.0}, {39: "x"}):
        try:
            delay_lookup(0, table)
        except (BenchError, ValueError):
            continue
        raise AssertionError(f"table {table!r} passed")
    # widths: 20-80 % of the cubic edge is 0.4257 of its width; a missing edge fails
    rise_w, fall_w = widths({"rise_ps": 42.57185, "fall_ps": 85.1437})
    assert abs(rise_w - 0.1) < 1e-9 and abs(fall_w - 0.2) < 1e-9
    _expect_error(widths, {"rise_ps": 70.0})
    _expect_error(widths, {"rise_ps": 70.0, "fall_ps": 0.0})
    # expected period: stage codes floor((F + i)/4), interpolated, held at the table's ends;
    # a slope of opposite sign in one stage moves the sum the other way
    stages = {k: {38: 190.0, 42: 194.0} for k in range(4)}
    assert abs(expected_period_ps(stages, 10, 160) - 2 * 4 * 192.0) < 1e-9
    assert abs(expected_period_ps(stages, 10, 161) - 2 * (192.0 * 3 + 193.0)) < 1e-9
    assert abs(expected_period_ps(stages, 10, 163) - 2 * (192.0 + 193.0 * 3)) < 1e-9
    assert abs(expected_period_ps(stages, 10, 0) - 2 * 4 * 190.0) < 1e-9
    assert abs(expected_period_ps(stages, 10, 508) - 2 * 4 * 194.0) < 1e-9
    stages[3] = {38: 194.0, 42: 190.0}
    assert abs(expected_period_ps(stages, 10, 165) - 2 * (193.0 * 3 + 190.0)) < 1e-9
    # windows: each takes the logic's last row before the next window, whatever the rows'
    # order; a window with no row is left out; none at all fails
    rows = [{"time_ns": t, "state": "3", "f": f, "frac": 0, "early": early, "injected": 1,
             "late": 0, "locked": 0} for t, f, early in ((105.0, 100, 1), (110.0, 101, 0),
                                                          (118.0, 102, 1), (140.0, 103, 0))]
    windows = [(100.0, -7.5), (112.5, 4.0), (125.0, 1.0)]
    for ordered in (rows, rows[::-1]):
        table = join_windows(windows, {100.0: 8, 112.5: 7}, ordered)
        assert [(r["window"], r["f"], r["early"], r["out_cycles"]) for r in table] == \
            [(0, 101, 0, 8), (1, 102, 1, 7)], table
    _expect_error(join_windows, windows, {}, [])
    # summary: balance over the last rows, travel from the start, skipped windows and the
    # first flagged cycle (a later flag first in the list does not count first)
    table = [{"window": k, "e_ps": 10.0 - k, "f_exact": 100.0 + min(k, 10), "injected": 0 if k == 2 else 1,
              "locked": 1 if k >= 8 else 0} for k in range(25)]
    lock = {"locked": 1, "f_back_min_lsb": 9, "e_mean_ps": 0.5, "e_dev_max_ps": 1.0, "early_pct": 50}
    fig = summary(table, lock, 99, last=20)
    assert abs(fig["f_balance"] - (sum(100.0 + min(k, 10) for k in range(5, 25)) / 20)) < 1e-9
    assert abs(fig["travel_lsb"] - (fig["f_balance"] - 99)) < 1e-9
    assert fig["skipped_windows"] == 1 and fig["flag_cycle"] == 8 and fig["e_first_ps"] == 10.0
    backwards = summary(table[::-1], lock, 99, last=20)
    assert backwards["flag_cycle"] == 8 and backwards["f_balance"] == fig["f_balance"]
    assert backwards["e_first_ps"] == 10.0
    _expect_error(summary, table[:19], lock, 99)
    print("settle tests passed")


if __name__ == "__main__":
    import sys
    if sys.argv[1:] != ["test"]:
        raise SystemExit("usage: settle.py test")
    test()

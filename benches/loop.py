#!/usr/bin/env python3
"""Closed-loop bench of the MDLL: finds the 640 MHz code at this corner, then runs the
whole transistor deck with the logic in d_cosim from park to lock."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
from codes import CODE_PORTS  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LPMEASURE = os.path.join(ROOT, "build", "bin", "lpmeasure")
COSIM = os.path.join(ROOT, "build", "cosim")

F_REF = 80e6
T_REF = 1.0 / F_REF
T_OUT = T_REF / 8
F_MAX_CODE = codes.F_MAX_CODE
# The run goes on 24 reference cycles after the lock flag and the lock test reads the last 20:
# the locked gain (1/4 LSB, kisel 2) settles the last LSB or two in about four cycles. With
# 1/8 LSB and 22 cycles the ss run's test window still saw 75 % early decisions.
LOCKED_WINDOW = 24 * T_REF

# lock count register of a transistor run: 16 cycles, as the plan allows, to stay short
LOCK_COUNT = 16

BANDS = 16
F_MID = F_MAX_CODE // 2

# The run starts 16 LSB on the fast side of the predicted code at every corner: the open
# window holds a fast ring's own edge for the reference up to its timeout, while a slow ring's
# reference can come before the window opens and be skipped. F must then travel at least
# 8 LSB to its balance.
F_STEP = -16
TRAVEL_MIN = 8

BEHAVIOURAL_PARTS = {
    "dstage": "benches/behav/dstage.spice",
    "tapbuf": "benches/behav/buffers.spice",
    "phbuf": "benches/behav/buffers.spice",
    "refbuf": "benches/behav/buffers.spice",
    "selgen": "benches/behav/digital.spice",
    "div8": "benches/behav/digital.spice",
    "bbpd": "benches/behav/digital.spice",
}


class BenchError(Exception):
    pass


class OutOfRange(Exception):
    """No coarse band of the line holds the target frequency at this corner."""


def log(message):
    with open(os.path.join(RUN_DIR, "loop.log"), "a") as handle:
        handle.write(message + "\n")


# Polarity at the pins: a port listed in ACTIVE_LOW gets the inverse of the logic's bit. The
# logic's outputs leave the wrapper in CODE_PORTS order (benches/cosim/mdll_logic_cosim.sv).
ACTIVE_LOW = set()
LOGIC_OUTPUTS = ["park", "inj"] + CODE_PORTS + ["locked"]
LOGIC_INPUTS = ["clk_div", "early", "injected", "parked", "late"]


def code_levels(band, f_code):
    """Levels of every code port of mdll/line, as 0/1, by port name."""
    levels = codes.code_levels(band, f_code)
    return {port: (1 - level if port in ACTIVE_LOW else level) for port, level in levels.items()}


def filtered_netlist(behavioural):
    """The cells' netlist with behavioural stand-ins removed (bring-up only)."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    if not behavioural:
        return os.environ["SIGNOFF_NETLIST"]
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in behavioural:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    path = os.path.join(RUN_DIR, "cells_mixed.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def includes(behavioural):
    lines = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {filtered_netlist(behavioural)}"]
    for part in sorted({BEHAVIOURAL_PARTS[block] for block in behavioural}):
        lines.append(f".include {os.path.join(ROOT, part)}")
    for part in ("spice/line.spice", "spice/mdll.spice",
                 "benches/parts/wire50f.spice", "benches/parts/lanesampler.spice"):
        lines.append(f".include {os.path.join(ROOT, part)}")
    return lines


# The supply node is vpwr: on a subckt call as long as line's (103 nodes), ngspice 45 turns a
# node named like a parameter (the header sets vdd) into a new node named {vdd}, left floating.
SUPPLY = "vpwr"


def lane_loads():
    lines = ["* lane loads: 50 fF of wire and four sampler clock inputs on every phase"]
    for phase in range(8):
        lines.append(f"xwire{phase} ph{phase} phf{phase} 0 wire50f")
        for lane in range(4):
            lines.append(f"xlane{phase}_{lane} phf{phase} {SUPPLY} 0 lanesampler")
    return lines


def static_codes(levels):
    """Code ports held by kit buffers from DC levels, as the logic would hold them."""
    lines = ["* codes through kit inverters, from the opposite level"]
    for port in CODE_PORTS:
        lines.append(f"vk_{port} k_{port} 0 {'0' if levels[port] else '{vdd}'}")
        lines.append(f"xk_{port} k_{port} 0 0 vlog vlog {port} sky130_fd_sc_hd__inv_1")
    return lines


CPU_SECONDS = 0.0


def run_ngspice(deck_name, lines):
    """Runs one deck; adds the run's user + sys time to CPU_SECONDS. Every deck ends at its
    own simulated stop time, so no wall-clock limit is set here."""
    global CPU_SECONDS
    path = os.path.join(RUN_DIR, deck_name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    started = time.time()
    with open(os.path.join(RUN_DIR, deck_name + ".log"), "w") as out:
        child = subprocess.Popen(["ngspice", "-b", path], cwd=RUN_DIR, stdout=out,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS += usage.ru_utime + usage.ru_stime
    elapsed = time.time() - started
    text = open(os.path.join(RUN_DIR, deck_name + ".log")).read()
    if child.returncode != 0 or re.search(r"^\s*Error", text, re.M) or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice failed on {deck_name}; see {deck_name}.log")
    log(f"{deck_name}: {elapsed:.1f} s wall, {usage.ru_utime + usage.ru_stime:.1f} s CPU")
    return elapsed


def lpmeasure(*args):
    if not os.access(LPMEASURE, os.X_OK):
        raise BenchError("build/bin/lpmeasure is missing: run make first")
    result = subprocess.run([LPMEASURE, *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"lpmeasure {' '.join(map(str, args))}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# --- 640 MHz code --------------------------------------------------------------------

def ring_frequency(band, f_code, behavioural, vdd):
    """Free-running ring (line, tap and phase buffers, lane loads) at one code."""
    name = f"ring_b{band}_f{f_code}"
    stop = 14e-9
    lines = [f"* ring at band {band}, F {f_code}", *includes(behavioural),
             f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
             "* a reference pulse pair through kit buffers starts the ring differentially",
             "vkick kick 0 pwl(0 0 0.3n 0 0.35n {vdd})",
             "vsel selsrc 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)",
             "xkp kick 0 0 vlog vlog refp sky130_fd_sc_hd__buf_1",
             "xkn kick 0 0 vlog vlog refn sky130_fd_sc_hd__inv_1",
             "xks selsrc 0 0 vlog vlog sel sky130_fd_sc_hd__buf_1",
             "xksb selsrc 0 0 vlog vlog selb sky130_fd_sc_hd__inv_1",
             "xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b t4b topen s1n s4bn "
             + " ".join(CODE_PORTS) + f" {SUPPLY} 0 line"]
    for tap, phase in zip(["1", "2", "3", "4", "1b", "2b", "3b", "4b"], range(8)):
        lines.append(f"xph{phase} t{tap} ph{phase} {SUPPLY} 0 phbuf")
    lines += lane_loads()
    lines += static_codes(code_levels(band, f_code))
    lines += [".option klu", ".control", "set num_threads=1", "save v(ph0)",
              f"tran 10p {stop} 0 {RING_STEP:.4g} uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat v(ph0)", ".endc", ".end"]
    global RING_RUNS
    RING_RUNS += 1
    run_ngspice(name, lines)
    data = os.path.join(RUN_DIR, name + ".dat")
    freq = lpmeasure("freq", data, "v(ph0)", "--vdd", vdd, "--from", 6e-9, "--to", stop)["freq_mhz"]
    # a ring that stops is a dead loop: its last edge must be within 1.5 periods of the end
    edges = lpmeasure("edges", data, "v(ph0)", "--vdd", vdd, "--from", 6e-9, "--to", stop)
    last_ps = max(value for key, value in edges.items() if key.startswith("edge_ps_"))
    if stop * 1e12 - last_ps > 1.5e6 / freq:
        raise BenchError(f"the ring stopped at band {band}, F {f_code}: last edge at "
                         f"{last_ps:.0f} ps of {stop * 1e12:.0f}")
    log(f"ring band {band} F {f_code}: {freq:.2f} MHz")
    return freq


RING_RUNS = 0


def find_code(behavioural, vdd, target_mhz=F_REF * 8 / 1e6):
    """Band from the line's measured curve at this corner, then F by interpolating the period.
    Bands are spaced about equally in percent, so the period at mid F is taken log-linear in the
    band between the fastest and slowest band; each guess is checked at its band's two ends."""
    target_ps = 1e6 / target_mhz
    fast_ps = 1e6 / ring_frequency(0, F_MID, behavioural, vdd)
    slow_ps = 1e6 / ring_frequency(BANDS - 1, F_MID, behavioural, vdd)
    if not fast_ps < slow_ps:
        raise BenchError(f"band {BANDS - 1} is not slower than band 0 at mid F")
    ratio = math.log(slow_ps / fast_ps) / (BANDS - 1)
    # past either end, the end band's own fine range may still reach the target
    band = min(max(round(math.log(target_ps / fast_ps) / ratio), 0), BANDS - 1)
    tried = set()
    reach = ""
    while True:
        if band in tried or not 0 <= band < BANDS:
            raise OutOfRange(f"no coarse band holds {target_mhz} MHz{reach}")
        tried.add(band)
        low_ps = 1e6 / ring_frequency(band, 0, behavioural, vdd)
        high_ps = 1e6 / ring_frequency(band, F_MAX_CODE, behavioural, vdd)
        reach = f" (band {band}: {1e6 / high_ps:.1f} to {1e6 / low_ps:.1f} MHz)"
        margin = 0.1 * (high_ps - low_ps)
        if low_ps + margin <= target_ps <= high_ps - margin:
            break
        # outside: move by the bands the measured step says, at least one
        edge_ps = high_ps if target_ps > high_ps - margin else low_ps
        move = max(1, math.ceil(abs(math.log(target_ps / edge_ps)) / ratio))
        following = band + (move if target_ps > high_ps - margin else -move)
        if following in tried and low_ps <= target_ps <= high_ps:
            break
        band = following
    points = [(0, low_ps), (F_MAX_CODE, high_ps)]
    for _ in range(2):
        points.sort()
        lower = max((p for p in points if p[1] <= target_ps), key=lambda p: p[0])
        upper = min((p for p in points if p[1] >= target_ps), key=lambda p: p[0])
        if upper[0] == lower[0]:
            return band, lower[0]
        guess = round(lower[0] + (target_ps - lower[1]) * (upper[0] - lower[0]) / (upper[1] - lower[1]))
        guess = min(max(guess, 0), F_MAX_CODE)
        if any(p[0] == guess for p in points):
            return band, guess
        points.append((guess, 1e6 / ring_frequency(band, guess, behavioural, vdd)))
    points.sort(key=lambda p: abs(p[1] - target_ps))
    return band, points[0][0]


# --- closed loop ---------------------------------------------------------------------

PROBES = ["v(xmdll.refp)", "v(xmdll.refn)", "v(xmdll.s4b)", "v(xmdll.s4)", "v(xmdll.sel)", "v(xmdll.selb)",
          "v(clk_div)",
          "v(early)", "v(injected)", "v(parked)", "v(locked)"] + [f"v(ph{k})" for k in range(8)] + ["i(vsupply)"]


# Estimated route between the logic and an analog block: a few hundred um of met2/met3 across
# the macro, about 20 fF, as one MIM cap at the analog end.
PIN_WIRE = "sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"

# One step limit, at least 90 steps an output cycle (which the log checks), for the whole run:
# the ring's period depends on the step (at 50 steps the free ring ran 12 ps a cycle slower than
# at 200, band 0, F 99, tt), and ngspice 45 can't change tmax on a resume. A sine on a node of
# its own, on from unpark, held the step before; its truncation error cut the step to about
# T/160 and a third of the time points were rejected, so tracking took 1.9 times the Newton
# iterations of a plain tmax (tt deck, 450 to 550 ns). 200 steps a cycle would take about twice
# the loop's 25 CPU-minutes a corner.
STEP_TRACK = T_OUT / 90
# the search's rings take the closed loop's step
RING_STEP = STEP_TRACK


def loop_deck(band, f_start, behavioural, vdd, stop, kisel):
    lines = ["* closed loop from park", *includes(behavioural), f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 pwl(0 0 1n {{vdd}})",
             "vlog vlog 0 pwl(0 0 1n {vdd})",
             "vdrv vdrv 0 pwl(0 0 1n {vdd})",
             "* 80 MHz reference, 150 ps edges, through a kit buffer",
             "vrefsrc refsrc 0 pulse(0 {vdd} 3n 150p 150p 6.1n 12.5n)",
             "xrefdrv refsrc 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2",
             "* power-on reset, released at 6 ns",
             "vrst rstsrc 0 pwl(0 0 6n 0 6.1n {vdd})",
             "xrstb rstsrc 0 0 vlog vlog rstb sky130_fd_sc_hd__buf_1",
             "xmdll ref_in rstb park inj " + " ".join(CODE_PORTS)
             + f" ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div early injected parked late {SUPPLY} 0 mdll"]
    lines += lane_loads()
    lines += logic_lines(band, f_start, kisel)
    # xtrtol keeps the default trtol: XSPICE would otherwise lower it to 1 for the whole deck
    # The run ends LOCKED_WINDOW after the lock flag rises, or at stop.
    lines += [".option klu", ".control", "set num_threads=1", "set xtrtol=7", "save " + " ".join(PROBES),
              f"stop when v(locked) > {0.8 * vdd:.4g} when time > 50n",
              f"tran 10p {stop:.4g} 0 {STEP_TRACK:.4g} uic",
              "let t_last = time[length(time)-1]",
              f"if t_last < {stop - 1e-9:.4g}",
              "  delete all",
              f"  let t_end = t_last + {LOCKED_WINDOW:.4g}",
              "  stop when time > $&t_end",
              "  resume",
              "end",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata closedloop.dat " + " ".join(PROBES), ".endc", ".end"]
    return lines


def logic_lines(band, f_start, kisel):
    """The logic in d_cosim. Every pin as in the macro: the analog outputs it reads cross a
    wire into a kit buffer before the bridge; its outputs leave through kit inverters and cross
    a wire to the analog blocks."""
    # ngspice lowercases the model line, so the logic's image sits in the run folder and is
    # named without a path (a run under a folder with capitals found no file)
    shutil.copy(os.path.join(COSIM, "mdll_logic_cosim.vvp"), RUN_DIR)
    presets = [(band >> bit) & 1 for bit in range(4)] + [(f_start >> bit) & 1 for bit in range(9)] \
        + [(kisel >> bit) & 1 for bit in range(2)] + [(LOCK_COUNT >> bit) & 1 for bit in range(7)]
    inputs = ["d_clk", "d_rstn", "d_early", "d_inj", "d_parked", "d_late"] + \
        [("d_one" if bit else "d_zero") for bit in presets]
    outputs = [f"dq{k}" for k in range(len(LOGIC_OUTPUTS))]
    lines = ["* logic inputs: wire, kit buffer, then analog to digital at VDD/2"]
    for name in LOGIC_INPUTS:
        lines.append(f"xlw_{name} {name} 0 {PIN_WIRE}")
        lines.append(f"xli_{name} {name} 0 0 vlog vlog li_{name} sky130_fd_sc_hd__buf_1")
    lines += [".model lg_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)",
              ".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)",
              ".model lg_one d_pullup", ".model lg_zero d_pulldown",
              "alg_one d_one lg_one", "alg_zero d_zero lg_zero",
              "aadc [rstb " + " ".join("li_" + n for n in LOGIC_INPUTS) + "] "
              "[d_rstn d_clk d_early d_inj d_parked d_late] lg_adc",
              f".model lg_cosim d_cosim(simulation=\"ivlng\" delay=200p sim_args=[\"mdll_logic_cosim.vvp\" \"+log+mdll_logic.log\"])",
              "acosim [" + " ".join(inputs) + "] [" + " ".join(outputs) + "] lg_cosim",
              "* logic outputs reach the analog blocks through kit inverters, so the bridge",
              "* takes each bit inverted in the digital domain (kept as is for an active-low port)",
              ".model lg_inv d_inverter(rise_delay=10p fall_delay=10p)",
              ".model lg_buf d_buffer(rise_delay=10p fall_delay=10p)"]
    for index, name in enumerate(LOGIC_OUTPUTS):
        gate = "lg_buf" if name in ACTIVE_LOW else "lg_inv"
        lines.append(f"ainv_{name} {outputs[index]} dn_{name} {gate}")
    lines.append("adac [" + " ".join("dn_" + n for n in LOGIC_OUTPUTS) + "] ["
                 + " ".join("lq_" + n for n in LOGIC_OUTPUTS) + "] lg_dac")
    for name in LOGIC_OUTPUTS:
        lines.append(f"xlb_{name} lq_{name} 0 0 vlog vlog {name} sky130_fd_sc_hd__inv_1")
        lines.append(f"xlw_{name} {name} 0 {PIN_WIRE}")
    return lines


def read_logic_log():
    path = os.path.join(RUN_DIR, "mdll_logic.log")
    if not os.path.exists(path):
        raise BenchError("the logic wrote no mdll_logic.log")
    rows = []
    for line in open(path):
        words = line.split()
        if not words or not re.match(r"^[0-9.]+$", words[0]):
            continue
        rows.append({"time_ns": float(words[0]), "state": words[1], "f": int(words[2]),
                     "frac": int(words[3]), "early": int(words[4]), "injected": int(words[5]),
                     "late": int(words[6]), "locked": int(words[7])})
    if not rows:
        raise BenchError("mdll_logic.log is empty")
    return rows


def main():
    global RUN_DIR
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="blocks to replace by bench stand-ins (bring-up)")
    parser.add_argument("--stop-us", type=float, default=1.6)
    parser.add_argument("--kisel", type=int, default=2)
    parser.add_argument("--code", default="", help="BAND,F: skip the code search (bring-up only)")
    parser.add_argument("--search-only", action="store_true", help="the code search alone (bring-up only)")
    args = parser.parse_args()
    RUN_DIR = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    behavioural = [b for b in args.behavioural.split(",") if b]
    for block in behavioural:
        if block not in BEHAVIOURAL_PARTS:
            raise BenchError(f"no stand-in for {block}")
    started = time.time()

    try:
        if args.code:
            band, f_lock_pred = (int(x) for x in args.code.split(","))
        else:
            band, f_lock_pred = find_code(behavioural, vdd)
    except OutOfRange as error:
        # The loop can't lock here: say so, and leave the figures of a lock unmeasured.
        log(f"{error}: the loop is not run")
        print("locked = 0")
        print(f"ring_runs = {RING_RUNS}")
        print(f"cpu_minutes = {CPU_SECONDS / 60:.2f}")
        print(f"run_minutes = {(time.time() - started) / 60:.2f}")
        return
    log(f"code search: {RING_RUNS} ring runs, {CPU_SECONDS / 60:.2f} CPU-min")
    if args.search_only:
        print(f"band = {band}")
        print(f"f_predicted = {f_lock_pred}")
        print(f"ring_runs = {RING_RUNS}")
        print(f"cpu_minutes = {CPU_SECONDS / 60:.2f}")
        print(f"run_minutes = {(time.time() - started) / 60:.2f}")
        return
    f_start = min(max(f_lock_pred + F_STEP, 0), F_MAX_CODE)
    f_step = f_start - f_lock_pred
    log(f"640 MHz code: band {band}, F {f_lock_pred}; start F {f_start}")

    stop = args.stop_us * 1e-6
    run_ngspice("closedloop", loop_deck(band, f_start, behavioural, vdd, stop, args.kisel))
    data = os.path.join(RUN_DIR, "closedloop.dat")

    rows = read_logic_log()
    errors_csv = os.path.join(RUN_DIR, "e_per_cycle.csv")
    lpmeasure("deterr", data, "--vdd", vdd, "--ref", "v(xmdll.refp)", "--own", "v(xmdll.s4b)",
              "--out", errors_csv)
    ref_edges = []
    errors = []
    with open(errors_csv) as handle:
        for record in csv.DictReader(handle):
            ref_edges.append(float(record["t_ref_ns"]))
            errors.append(float(record["e_ps"]))
    cycles_csv = os.path.join(RUN_DIR, "cycles.csv")
    lpmeasure("cycles", data, "--vdd", vdd, "--ref", "v(xmdll.refp)", "--out", "v(ph0)",
              "--csv", cycles_csv)
    out_cycles = [int(float(r["cycles"])) for r in csv.DictReader(open(cycles_csv))]

    # One logic row per reference cycle: the clk_div edge after that cycle's window.
    table = []
    for index, t_ref in enumerate(ref_edges[:-1]):
        t_next = ref_edges[index + 1]
        sample = [r for r in rows if t_ref < r["time_ns"] < t_next]
        if not sample or index >= len(out_cycles):
            continue
        row = sample[-1]
        table.append((index, row["injected"], out_cycles[index], row["locked"], row["early"],
                      row["f"], errors[index]))
    lock_csv = os.path.join(RUN_DIR, "lock_table.csv")
    with open(lock_csv, "w") as handle:
        handle.write("cycle,injected,out_cycles,lock_flag,early,f,e_ps\n")
        for cycle, injected, count, locked, early, f_code, error in table:
            handle.write(f"{cycle},{injected},{count},{locked},{early},{f_code},{error:.3f}\n")
    for cycle, injected, count, locked, early, f_code, error in table:
        log(f"cycle {cycle}: F {f_code} e {error:+.1f} ps early {early} injected {injected} "
            f"out {count} locked {locked}")

    lock = lpmeasure("lockcheck", lock_csv, "--last", 20, "--f-start", f_start, "--f-step", f_step,
                     "--back-min", TRAVEL_MIN, "--early-min", 30, "--early-max", 70, "--max-dev", 15)
    window_from = ref_edges[-21] * 1e-9 if len(ref_edges) > 21 else 0.0
    window_to = ref_edges[-1] * 1e-9
    t_end = last_time(data)
    phases = [f"v(ph{k})" for k in range(8)]

    # every phase runs to the end of the run
    for phase in phases:
        tail = lpmeasure("edges", data, phase, "--vdd", vdd, "--from", t_end - 2 * T_OUT, "--to", t_end)
        if tail["edge_count"] < 1:
            raise BenchError(f"{phase} stopped before the end of the run")

    # the step held from unpark to the end of the run
    unpark_rows = [row for row in rows if row["state"] != rows[0]["state"]]
    if not unpark_rows:
        raise BenchError("the logic never left its first state")
    track_from = unpark_rows[0]["time_ns"] * 1e-9 + T_REF
    # the windows from unpark on: the first one's error, and every window skipped
    tracked = [row for row in table if ref_edges[row[0]] * 1e-9 > track_from]
    if not tracked:
        raise BenchError("no reference cycle after unpark")
    e_first = tracked[0][6]
    skipped = sum(1 for row in tracked if row[1] != 1)
    settle = lpmeasure("steps", data, "--from", track_from, "--to", max(window_from, track_from + T_OUT))
    locked_steps = lpmeasure("steps", data, "--from", window_from, "--to", window_to)
    log(f"time steps: settling max {settle['step_max_ps']:.2f} ps, locked window max "
        f"{locked_steps['step_max_ps']:.2f} ps, {locked_steps['step_count']:.0f} steps")
    for name, steps in (("settling", settle), ("locked window", locked_steps)):
        if steps["step_max_ps"] > STEP_TRACK * 1e12 * 1.001:
            raise BenchError(f"the {name} ran at steps up to {steps['step_max_ps']:.2f} ps, "
                             f"not {STEP_TRACK * 1e12:.3f}")

    ties = lpmeasure("tie", data, "--vdd", vdd, "--period", T_OUT, "--from", window_from, "--to", window_to,
                     *phases)
    tie = ties["tie_pp_ps"]
    spacing = lpmeasure("spacing", data, "--vdd", vdd, "--period", T_OUT, "--from", window_from,
                        "--to", window_to, *phases)
    power = lpmeasure("power", data, "--current", "i(vsupply)", "--vdd", vdd,
                      "--from", window_from, "--to", window_to)["power_mw"]
    # selgen's window against the own edge at the mux, and the reference pair at the mux,
    # over the same cycles
    span = ["--vdd", vdd, "--from", window_from, "--to", window_to]
    opening = lpmeasure("pairs", data, *span, "--a", "v(xmdll.sel)", "--b", "v(xmdll.s4b)")
    closing = lpmeasure("pairs", data, *span, "--a", "v(xmdll.sel)", "--a-falling",
                        "--b", "v(xmdll.s4b)")
    skew_rise = lpmeasure("pairs", data, *span, "--a", "v(xmdll.refp)", "--b", "v(xmdll.refn)",
                          "--b-falling")
    skew_fall = lpmeasure("pairs", data, *span, "--a", "v(xmdll.refp)", "--a-falling",
                          "--b", "v(xmdll.refn)")
    f_lock = table[-1][5] if table else f_start
    print(f"locked = {int(lock['locked'])}")
    print(f"tie_pp_ps = {tie:.3f}")
    for k in range(8):
        print(f"tie_pp_ph{k}_ps = {ties[f'tie_pp_ps_ph{k}']:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"spacing_err_ps = {spacing['spacing_err_ps']:.2f}")
    print(f"spacing_err_cycle_ps = {spacing['spacing_err_cycle_ps']:.2f}")
    print(f"f_lock = {f_lock}")
    print(f"f_step = {f_start - f_lock}")
    print(f"band = {band}")
    print(f"f_predicted = {f_lock_pred}")
    print(f"e_first_ps = {e_first:.2f}")
    print(f"skipped_windows = {skipped}")
    print(f"f_start = {f_start}")
    print(f"f_travel_lsb = {lock['f_back_min_lsb']:.0f}")
    print(f"f_balance = {sum(row[5] for row in table[-20:]) / len(table[-20:]):.2f}")
    print(f"e_mean_ps = {lock['e_mean_ps']:.2f}")
    print(f"e_dev_max_ps = {lock['e_dev_max_ps']:.2f}")
    print(f"early_pct = {lock['early_pct']:.0f}")
    print(f"win_open_ps = {opening['d_mean_ps']:.2f}")
    print(f"win_open_min_ps = {opening['d_min_ps']:.2f}")
    print(f"win_open_max_ps = {opening['d_max_ps']:.2f}")
    print(f"win_close_ps = {-closing['d_mean_ps']:.2f}")
    print(f"win_close_max_ps = {-closing['d_min_ps']:.2f}")
    print(f"ref_skew_rise_ps = {skew_rise['d_mean_ps']:.2f}")
    print(f"ref_skew_fall_ps = {skew_fall['d_mean_ps']:.2f}")
    print(f"step_settle_max_ps = {settle['step_max_ps']:.2f}")
    print(f"step_locked_max_ps = {locked_steps['step_max_ps']:.2f}")
    print(f"ring_runs = {RING_RUNS}")
    print(f"cpu_minutes = {CPU_SECONDS / 60:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


def last_time(path):
    """Time of the last row of a wrdata file."""
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        lines = [line for line in handle.read().decode().splitlines() if line.strip()]
    return float(lines[-1].split()[0])


if __name__ == "__main__":
    RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        log(f"failed: {error}")
        sys.stderr.write(f"loop bench failed: {error}\n")
        sys.exit(1)

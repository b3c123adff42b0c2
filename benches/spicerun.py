"""Shared parts of the loop benches' decks: the run folder, ngspice runs with their CPU time,
lpmeasure, the cell includes, the loads and the code drivers."""

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
from codes import CODE_PORTS  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LPMEASURE = os.path.join(ROOT, "build", "bin", "lpmeasure")
LPMODEL = os.path.join(ROOT, "build", "bin", "lpmodel")

F_REF = 80e6
T_REF = 1.0 / F_REF
T_OUT = T_REF / 8
BANDS = 16
F_MAX_CODE = codes.F_MAX_CODE
F_MID = F_MAX_CODE // 2

# The supply node is vpwr: on a subckt call as long as line's (103 nodes), ngspice 45 turns a
# node named like a parameter (the header sets vdd) into a new node named {vdd}, left floating.
SUPPLY = "vpwr"

# One step limit, at least 90 steps an output cycle, for a whole run: the ring's period depends
# on the step (at 50 steps the free ring ran 12 ps a cycle slower than at 200, band 0, F 99,
# tt), and ngspice 45 can't change tmax on a resume. Every ring the loop is fitted to runs at
# the closed loop's step.
STEP_TRACK = T_OUT / 90

# Estimated route between the logic and an analog block: a few hundred um of met2/met3 across
# the macro, about 20 fF, as one MIM cap at the analog end.
PIN_WIRE = "sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"


# ngspice runs a bench keeps going at once, each on one thread: a bench's independent decks run
# side by side (side_by_side), so its longest chain, not the sum of its decks, sets its wall
# time. signoff runs the three corners of a bench side by side with other benches, so a bench
# takes a quarter of the cores nproc counts (two on eight, one on two): a 2-core machine is
# never oversubscribed, and memory stays bounded (a deck of five ring copies takes about 3.3 GB).
PARALLEL = max(1, len(os.sched_getaffinity(0)) // 4)
# niceness of the settle run, which runs beside the transistor run and ends first, so that on a
# machine full of benches the transistor run, the longest chain of CI, keeps its core. (The
# model bench's decks at this niceness took two to three times their CPU time in wall time on
# such a machine, and the model bench at ff, which signoff starts ninth, came to its 60 minutes.)
BACKGROUND_NICE = 5


class BenchError(Exception):
    pass


class Run:
    """The bench's run folder, its log, and the CPU time of every ngspice run in it. A child
    (child) runs one job of the bench beside others: in the same folder, or in a folder of its
    own where its decks' files would meet another job's (the logic's log of a co-simulation);
    it shares the bench's ngspice slots, and side_by_side adds its CPU time to the bench's."""

    def __init__(self, folder, parent=None, tag="", nice=0):
        self.folder = folder
        self.nice = parent.nice if parent and not nice else nice
        os.makedirs(folder, exist_ok=True)
        self.cpu_seconds = 0.0
        self.runs = 0
        self.parent = parent
        self.tag = tag
        self.progress_path = os.path.join(folder, "progress.log")
        self.slots = parent.slots if parent else threading.BoundedSemaphore(PARALLEL)

    def child(self, tag, own_folder=False, nice=0):
        return Run(self.path(tag) if own_folder else self.folder, self, tag, nice)

    def path(self, name):
        return os.path.join(self.folder, name)

    def log(self, message):
        with open(self.path("bench.log"), "a") as handle:
            handle.write(message + "\n")

    def progress(self, message):
        """A line for whoever follows the run (make loop-tt shows this file as it grows); a
        child in a folder of its own also writes it to the bench's, after its tag."""
        self.log(message)
        with open(self.progress_path, "a") as handle:
            handle.write(message + "\n")
        if self.parent and self.parent.folder != self.folder:
            self.parent.progress(f"[{self.tag}] {message}")

    def follow_logic(self, done):
        """Copies each clk_div edge of the logic's log into the progress file while a deck runs."""
        path = self.path("mdll_logic.log")
        names = {"0": "PARK", "3": "TRACK", "4": "LOCKED", "5": "RECOUNT", "6": "HOLD"}
        seen = 0
        while True:
            finished = done.wait(2.0)
            if os.path.exists(path):
                lines = open(path).read().splitlines()
                for line in lines[seen:]:
                    words = line.split()
                    if len(words) == 8 and words[0] != "time_ns":
                        f_exact = int(words[2]) + int(words[3]) / 16
                        self.progress(f"  {float(words[0]):8.1f} ns  {names.get(words[1], words[1]):6s} "
                                      f"F {f_exact:7.2f}  early {words[4]} injected {words[5]} "
                                      f"late {words[6]} lock {words[7]}")
                seen = len(lines)
            if finished:
                return

    def ngspice(self, deck_name, lines, logic=False):
        """Runs one deck to its own simulated stop time (no wall-clock limit); adds its
        user + system time to cpu_seconds. With logic, the logic's cycles are shown as they come."""
        path = self.path(deck_name + ".sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        done = threading.Event()
        follower = threading.Thread(target=self.follow_logic, args=(done,)) if logic else None
        if follower:
            if os.path.exists(self.path("mdll_logic.log")):
                os.remove(self.path("mdll_logic.log"))
            follower.start()
        with self.slots, open(self.path(deck_name + ".log"), "w") as out:
            started = time.time()
            nice = ["nice", "-n", str(self.nice)] if self.nice else []
            child = subprocess.Popen(nice + ["ngspice", "-b", path], cwd=self.folder, stdout=out,
                                     stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(child.pid, 0)
        if follower:
            done.set()
            follower.join()
        code = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu_seconds += cpu
        self.runs += 1
        text = open(self.path(deck_name + ".log")).read()
        if code != 0 or re.search(r"^\s*Error", text, re.M) or "simulation(s) aborted" in text:
            raise BenchError(f"ngspice failed on {deck_name}; see {deck_name}.log")
        self.log(f"{deck_name}: {time.time() - started:.1f} s wall, {cpu:.1f} s CPU, "
                 f"{usage.ru_maxrss / 1024:.0f} MB at most")
        return text


def side_by_side(run, jobs, background=()):
    """Runs jobs (name, function, args, own_folder) side by side, each function called as
    function(child, *args) on a child run of its own (the jobs named in background at
    BACKGROUND_NICE); the bench's ngspice slots bound how many decks run at once. Returns each
    job's result and CPU seconds by name, once all have ended; a job's error is raised then
    (the first in the list's order)."""
    children = {name: run.child(name, own_folder, BACKGROUND_NICE if name in background else 0)
                for name, _, _, own_folder in jobs}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(function, children[name], *args)
                   for name, function, args, _ in jobs}
        outcomes = {}
        for name, future in futures.items():
            try:
                outcomes[name] = (future.result(), None)
            except Exception as error:  # raised below, after every job has ended
                outcomes[name] = (None, error)
    for child in children.values():
        run.cpu_seconds += child.cpu_seconds
        run.runs += child.runs
    for name, (_, error) in outcomes.items():
        if error is not None:
            raise error
    return ({name: result for name, (result, _) in outcomes.items()},
            {name: child.cpu_seconds for name, child in children.items()})


def figures_of(text):
    """`name = number` lines of a tool's output."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) == "corner":
            continue
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line: {line.strip()}")
    return figures


def tool(binary, *args):
    if not os.access(binary, os.X_OK):
        raise BenchError(f"{os.path.relpath(binary, ROOT)} is missing: run make first")
    result = subprocess.run([binary, *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        name = os.path.basename(binary)
        raise BenchError(f"{name} {' '.join(map(str, args))}: {result.stderr.strip()}")
    return result.stdout


def lpmeasure(*args):
    return figures_of(tool(LPMEASURE, *args))


def lpmodel(*args):
    return figures_of(tool(LPMODEL, *args))


def filtered_netlist(run, behavioural):
    """The cells' netlist less the subcircuits a deck replaces by its own models."""
    if not behavioural:
        return os.environ["SIGNOFF_NETLIST"]
    kept, skipping = [], False
    for line in open(os.environ["SIGNOFF_NETLIST"]).read().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in behavioural:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    path = run.path("cells_" + "_".join(sorted(behavioural)) + ".spice")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def includes(run, behavioural=(), parts=()):
    """Header, cells (less the replaced ones), the levels above them and bench parts."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {filtered_netlist(run, set(behavioural))}"]
    for part in parts:
        lines.append(f".include {part}")
    for part in ("spice/line.spice", "spice/mdll.spice",
                 "benches/parts/wire50f.spice", "benches/parts/lanesampler.spice"):
        lines.append(f".include {os.path.join(ROOT, part)}")
    return lines


def lane_loads():
    lines = ["* lane loads: 50 fF of wire and four sampler clock inputs on every phase"]
    for phase in range(8):
        lines.append(f"xwire{phase} ph{phase} phf{phase} 0 wire50f")
        for lane in range(4):
            lines.append(f"xlane{phase}_{lane} phf{phase} {SUPPLY} 0 lanesampler")
    return lines


def static_codes(levels, supply="vlog"):
    """Code ports held by kit inverters from DC levels, as the logic holds them."""
    lines = ["* codes through kit inverters, from the opposite level"]
    for port in CODE_PORTS:
        lines.append(f"vk_{port} k_{port} 0 {'0' if levels[port] else '{vdd}'}")
        lines.append(f"xk_{port} k_{port} 0 0 {supply} {supply} {port} sky130_fd_sc_hd__inv_1")
    return lines


def pwl_codes(schedule, supply="vlog", edge=50e-12):
    """Code ports through kit inverters from PWL sources that step through a schedule of
    (time, band, F): each port takes its level at each time, with 50 ps edges."""
    lines = ["* stepped codes through kit inverters, from the opposite level"]
    for port in CODE_PORTS:
        points = []
        previous = None
        for t, band, f_code in schedule:
            level = codes.code_levels(band, f_code)[port]
            volts = "0" if level else "{vdd}"
            if previous is None:
                points.append(f"0 {volts}")
            elif volts != previous:
                points.append(f"{t:.6g} {previous} {t + edge:.6g} {volts}")
            previous = volts
        lines.append(f"vk_{port} k_{port} 0 pwl({' '.join(points)})")
        lines.append(f"xk_{port} k_{port} 0 0 {supply} {supply} {port} sky130_fd_sc_hd__inv_1")
    return lines


def last_time(path):
    """Time of the last row of a wrdata file."""
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        lines = [line for line in handle.read().decode().splitlines() if line.strip()]
    return float(lines[-1].split()[0])


# --- the logic in d_cosim -----------------------------------------------------------------

# The logic's outputs leave the wrapper in this order (benches/cosim/mdll_logic_cosim.sv).
LOGIC_OUTPUTS = ["park", "inj"] + CODE_PORTS + ["locked"]
# ref_in is the reference at the macro's pin, which clocks the logic's reference monitor
LOGIC_INPUTS = ["clk_div", "early", "injected", "parked", "late", "ref_in"]
COSIM_IMAGE = os.path.join(ROOT, "build", "cosim", "mdll_logic_cosim.vvp")


def logic_lines(run, band, f_start, kisel, lock_count):
    """The logic in d_cosim with its presets. Every pin as in the macro: the analog outputs it
    reads cross a wire into a kit buffer before the bridge; its outputs leave through kit
    inverters and cross a wire to the analog blocks."""
    import shutil
    # ngspice lowercases the model line, so the logic's image sits in the run folder and is
    # named without a path (a run under a folder with capitals found no file)
    if not os.path.exists(COSIM_IMAGE):
        raise BenchError("build/cosim/mdll_logic_cosim.vvp is missing: run make first")
    shutil.copy(COSIM_IMAGE, run.folder)
    presets = ([(band >> bit) & 1 for bit in range(4)] + [(f_start >> bit) & 1 for bit in range(9)]
               + [(kisel >> bit) & 1 for bit in range(2)] + [(lock_count >> bit) & 1 for bit in range(7)])
    # start_preset = 1: the run tracks from its presets, with no calibration
    inputs = ["d_clk", "d_rstn", "d_early", "d_inj", "d_parked", "d_late"] + \
        [("d_one" if bit else "d_zero") for bit in presets] + ["d_ref", "d_one"]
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
              "[d_rstn d_clk d_early d_inj d_parked d_late d_ref] lg_adc",
              ".model lg_cosim d_cosim(simulation=\"ivlng\" delay=200p "
              "sim_args=[\"mdll_logic_cosim.vvp\" \"+log+mdll_logic.log\"])",
              "acosim [" + " ".join(inputs) + "] [" + " ".join(outputs) + "] lg_cosim",
              "* logic outputs reach the analog blocks through kit inverters, so the bridge",
              "* takes each bit inverted in the digital domain",
              ".model lg_inv d_inverter(rise_delay=10p fall_delay=10p)"]
    for index, name in enumerate(LOGIC_OUTPUTS):
        lines.append(f"ainv_{name} {outputs[index]} dn_{name} lg_inv")
    lines.append("adac [" + " ".join("dn_" + n for n in LOGIC_OUTPUTS) + "] ["
                 + " ".join("lq_" + n for n in LOGIC_OUTPUTS) + "] lg_dac")
    for name in LOGIC_OUTPUTS:
        lines.append(f"xlb_{name} lq_{name} 0 0 vlog vlog {name} sky130_fd_sc_hd__inv_1")
        lines.append(f"xlw_{name} {name} 0 {PIN_WIRE}")
    return lines


def read_logic_log(run):
    """One row per clk_div rising edge, values after the update."""
    path = run.path("mdll_logic.log")
    if not os.path.exists(path):
        raise BenchError("the logic wrote no mdll_logic.log")
    rows = []
    for line in open(path):
        words = line.split()
        if not words or words[0] == "time_ns":
            continue
        if len(words) != 8 or not re.match(r"^[0-9.]+$", words[0]):
            raise BenchError(f"unparsed line in mdll_logic.log: {line.strip()}")
        rows.append({"time_ns": float(words[0]), "state": words[1], "f": int(words[2]),
                     "frac": int(words[3]), "early": int(words[4]), "injected": int(words[5]),
                     "late": int(words[6]), "locked": int(words[7])})
    if not rows:
        raise BenchError("mdll_logic.log is empty")
    return rows


# --- a closed-loop run's windows ----------------------------------------------------------------

def join_windows(windows, counts, rows):
    """One row per window: (t_ref_ns, e_ps) from the detector's inputs, the output cycles that
    followed it, and the logic's row at the last clk_div edge before the next window."""
    table = []
    for index, (t_ref, e_ps) in enumerate(windows):
        t_next = windows[index + 1][0] if index + 1 < len(windows) else t_ref + T_REF * 1e9
        sample = [r for r in rows if t_ref < r["time_ns"] < t_next]
        if not sample:
            continue
        row = max(sample, key=lambda r: r["time_ns"])
        table.append({"window": index, "t_ref_ns": t_ref, "e_ps": e_ps,
                      "out_cycles": counts.get(round(t_ref, 3), -1), "early": row["early"],
                      "injected": row["injected"], "locked": row["locked"], "state": row["state"],
                      "f": row["f"], "f_exact": row["f"] + row["frac"] / 16})
    if not table:
        raise BenchError("no window after the unpark")
    return table


# parked may pulse while the supply ramps (ss: high 1.0 to 1.3 ns, then from 1.5 ns), so the
# unpark is parked's first fall after the reset's release
UNPARK_FROM = 10e-9


def window_table(run, vdd, data, ref, own, prefix):
    """The windows after the unpark of a closed-loop run's waveforms (data) and the logic's log:
    e of the reference edge (ref) against the own edge (own) at the mux, ph0's cycles."""
    import csv
    rows = read_logic_log(run)
    parked = lpmeasure("edges", data, "v(parked)", "--vdd", vdd, "--falling", "--from", UNPARK_FROM)
    if parked.get("edge_count", 0) < 1:
        raise BenchError("the line never left park")
    unpark = parked["edge_ps_0"] * 1e-12
    errors_csv = run.path(f"{prefix}_e.csv")
    lpmeasure("deterr", data, "--vdd", vdd, "--ref", ref, "--own", own,
              "--from", unpark + T_OUT, "--out", errors_csv)
    windows = [(float(r["t_ref_ns"]), float(r["e_ps"])) for r in csv.DictReader(open(errors_csv))]
    cycles_csv = run.path(f"{prefix}_out_cycles.csv")
    lpmeasure("cycles", data, "--vdd", vdd, "--ref", ref, "--out", "v(ph0)",
              "--from", unpark + T_OUT, "--csv", cycles_csv)
    counts = {round(float(r["t_ref_ns"]), 3): int(float(r["cycles"]))
              for r in csv.DictReader(open(cycles_csv))}
    return join_windows(windows, counts, rows), unpark

"""Open-loop measurements of the analog core at the corner's 640 MHz code."""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "gen"))
import codes  # noqa: E402
from codes import CODE_PORTS  # noqa: E402
from spicerun import (BANDS, BenchError, F_MID, LOGIC_INPUTS, PIN_WIRE, STEP_TRACK,  # noqa: E402
                      SUPPLY, T_OUT, T_REF, includes, lpmeasure, static_codes)

PS = 1e-12
NS = 1e-9

SEL, REFP, REFN = "v(xmdll.sel)", "v(xmdll.refp)", "v(xmdll.refn)"
OWN, OWNB, S1, T1 = "v(xmdll.s4b)", "v(xmdll.s4)", "v(xmdll.s1)", "v(xmdll.t1)"

# --- one open-loop transient of the whole core ---------------------------------------------

# Reference edges after the unpark, each eight ring periods after the one before plus an
# offset (ps, later positive): the window after the park, then one on time. After a park the
# ring's first own edge comes up to 100 ps late (ss), so that window's edge comes 50 ps late.
FIXED_OFFSETS_PS = [50, 0]
# The on-time e is -13, +28 and -61 ps at tt, ss and ff, so no one schedule brackets the
# detector's flip at every corner. The run pauses after each window and places the next edge
# at an e chosen from the decisions so far: 40 ps past the largest e read early while none was
# read late (or the other way), then halfway between. The window after them gets no edge.
SEARCH_WINDOWS = 6
SEARCH_STEP = 40 * PS
# near the opening the mux is still turning on (at ss the injected edge slows by 0.6 ps a ps
# of e there); far after the own edge the timeout is near
SEARCH_OPEN_MARGIN = 30 * PS
SEARCH_E_MIN = -150 * PS
# pause after a window's edge at the source
PAUSE_AFTER = 2.5 * NS

REFERENCE_EDGE = 150 * PS
REFERENCE_HIGH = T_REF / 2
LOGIC_EDGE = 50 * PS
RESET_RELEASE = 0.8 * NS
PARKED_EDGE = 1.5 * NS
PARKED_HIGH = 1.5 * NS
PARK_RELEASE = 3.0 * NS
UNPARK_EDGE = 4.5 * NS
# the clk_div edge after the window with no edge comes 4.8 output cycles after its own edge at
# ss, the timeout later than after the other windows
TAIL = 6 * T_OUT

CORE_PROBES = [REFP, REFN, SEL, OWN, OWNB, S1, T1, "v(clk_div)", "v(ph0)", "v(early)",
               "v(injected)", "v(late)"]


def pulse_points(rise, high, vdd, edge=REFERENCE_EDGE):
    """PWL points of one pulse rising at the given mid-crossing."""
    return [(rise - edge / 2, 0), (rise + edge / 2, vdd), (rise + high - edge / 2, vdd),
            (rise + high + edge / 2, 0)]


def points_text(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def rising_points(at, edge=LOGIC_EDGE):
    return [(0, "0"), (at - edge / 2, "0"), (at + edge / 2, "{vdd}")]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


# Lane samplers behind the phase that is read only: ph0 (phase_ps). The ring sees each phase
# buffer's input, whose Miller part follows the buffer's output edge; the wire's near end sets
# that edge and the samplers behind its 250 ohm do not, so every phase keeps its 50 fF wire.
# Free ring at tt, band 10, F 174, 16 cycles from 6.55 ns: 1563.742 ps with every lane,
# 1563.742 with the wires alone on ph1 to ph7, 1563.600 with nothing on them.
LANE_PHASES = (0,)


def phase_loads():
    lines = ["* the phase wires (50 fF) on every phase; four sampler clock inputs on the one read"]
    for phase in range(8):
        lines.append(f"xwire{phase} ph{phase} phf{phase} 0 wire50f")
        if phase in LANE_PHASES:
            for lane in range(4):
                lines.append(f"xlane{phase}_{lane} phf{phase} {SUPPLY} 0 lanesampler")
    return lines


def logic_input_loads():
    """Each input of the logic as in the macro: a wire into a kit buffer."""
    lines = ["* the logic's inputs: wire and kit buffer, no logic behind them"]
    for name in LOGIC_INPUTS:
        lines.append(f"xlw_{name} {name} 0 {PIN_WIRE}")
        lines.append(f"xli_{name} {name} 0 0 vlog vlog li_{name} sky130_fd_sc_hd__buf_1")
    return lines


def window_reads(k, half):
    """Control lines reading window k from its edge at the source, w{k}_src: the edges at the
    mux, s1's and the decision, which then moves the bracket of the flip."""
    return [f"let w{k}_from = w{k}_src", f"let w{k}_to = w{k}_src + 1.5e-9",
            f"meas tran w{k}_refp when {REFP}={half:.6g} rise=1 from=$&w{k}_from to=$&w{k}_to",
            f"let w{k}_from = w{k}_refp - 700e-12", f"let w{k}_to = w{k}_refp + 700e-12",
            f"meas tran w{k}_own when {OWN}={half:.6g} rise=1 from=$&w{k}_from to=$&w{k}_to",
            f"let w{k}_from = w{k}_refp", f"let w{k}_to = w{k}_refp + 900e-12",
            f"meas tran w{k}_s1 when {S1}={half:.6g} rise=1 from=$&w{k}_from to=$&w{k}_to",
            f"let w{k}_at = w{k}_refp + 1.5e-9",
            f"meas tran w{k}_early find v(early) at=$&w{k}_at",
            f"let w{k}_e = w{k}_own - w{k}_refp",
            f"if w{k}_early gt {half:.6g}",
            f"  if (have_early eq 0) or (w{k}_e gt e_early)", f"    let e_early = w{k}_e", "  end",
            "  let have_early = 1",
            "else",
            f"  if (have_late eq 0) or (w{k}_e lt e_late)", f"    let e_late = w{k}_e", "  end",
            "  let have_late = 1",
            "end"]


def search_control(points, after_unpark, vdd, stop):
    """The transient, paused after the fixed windows and after each searching one to place
    the next window's reference edge."""
    half = vdd / 2
    last = len(after_unpark) - 1
    lines = [".control", "set num_threads=1", "save " + " ".join(CORE_PROBES),
             f"set pts = \"{points_text(points)}\"",
             "let have_early = 0", "let have_late = 0", "let e_early = 0", "let e_late = 0"]
    lines += [f"let w{index}_src = {rise:.9g}" for index, rise in enumerate(after_unpark)]
    lines += [f"stop when time > {after_unpark[-1] + PAUSE_AFTER:.9g}",
              f"tran 10p {stop:.9g} 0 {STEP_TRACK:.4g}"]
    for index in range(last + 1):
        lines += window_reads(index, half)
    lines += [f"let open_from = w{last}_own - 500e-12", f"let open_to = w{last}_own",
              f"meas tran w{last}_open when {SEL}={half:.6g} rise=1 from=$&open_from to=$&open_to",
              f"let lead_open = w{last}_own - w{last}_open"]
    for index in range(last + 1, last + 1 + SEARCH_WINDOWS):
        previous = index - 1
        lines += [f"* window {index}",
                  f"let c_own = w{previous}_own - w{previous - 1}_s1",
                  f"let latency = w{previous}_refp - w{previous}_src",
                  "if have_late eq 0",
                  f"  let target = e_early + {SEARCH_STEP:.6g}",
                  f"  if target gt lead_open - {SEARCH_OPEN_MARGIN:.6g}",
                  f"    let target = lead_open - {SEARCH_OPEN_MARGIN:.6g}",
                  "  end",
                  "else",
                  "  if have_early eq 0",
                  f"    let target = e_late - {SEARCH_STEP:.6g}",
                  f"    if target lt {SEARCH_E_MIN:.6g}",
                  f"      let target = {SEARCH_E_MIN:.6g}",
                  "    end",
                  "  else",
                  "    let target = 0.5*(e_early + e_late)",
                  "  end",
                  "end",
                  f"let w{index}_src = w{previous}_s1 + c_own - target - latency",
                  f"let rise_low = w{index}_src - {REFERENCE_EDGE / 2:.6g}",
                  f"let rise_high = w{index}_src + {REFERENCE_EDGE / 2:.6g}",
                  f"let fall_high = w{index}_src + {REFERENCE_HIGH - REFERENCE_EDGE / 2:.6g}",
                  f"let fall_low = w{index}_src + {REFERENCE_HIGH + REFERENCE_EDGE / 2:.6g}",
                  f"set pts = \"$pts $&rise_low 0 $&rise_high {vdd:.6g} $&fall_high {vdd:.6g} "
                  "$&fall_low 0\"",
                  "alter @vrefsrc[pwl] = [ $pts ]",
                  f"echo \"core_target {index} = $&target\"",
                  f"echo \"core_source {index} = $&w{index}_src\"",
                  f"let pause = w{index}_src + {PAUSE_AFTER:.6g}",
                  "delete all", "stop when time > $&pause", "resume"]
        lines += window_reads(index, half)
    lines += ["delete all", "resume",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata core.dat " + " ".join(CORE_PROBES), ".endc", ".end"]
    return lines


def core_deck(run, vdd, band, f0, period_ps):
    """The core from park: reset, one parked pulse, the unpark, then a window a cycle."""
    cycle = 8 * period_ps * PS
    rises = [PARKED_EDGE, UNPARK_EDGE]
    for offset in FIXED_OFFSETS_PS:
        rises.append(rises[-1] + cycle + offset * PS)
    points = [(0, 0)]
    for rise, high in zip(rises, [PARKED_HIGH] + [REFERENCE_HIGH] * (len(rises) - 1)):
        points += pulse_points(rise, high, vdd)
    stop = rises[-1] + (SEARCH_WINDOWS + 1) * cycle + TAIL
    lines = [f"* analog core, open loop at band {band}, F {f0}", *includes(run),
             f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}", "vdrv vdrv 0 {vdd}",
             "* reference through a kit buffer, 150 ps edges; the control block adds its edges",
             f"vrefsrc refsrc 0 pwl({points_text(points)})",
             "xrefdrv refsrc 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2",
             "* reset through a kit buffer; park and the injection enable as the logic drives",
             "* them, a kit inverter and the pin wire: parked from the start, injecting",
             f"vrst rstsrc 0 {pwl(rising_points(RESET_RELEASE))}",
             "xrstb rstsrc 0 0 vlog vlog rstb sky130_fd_sc_hd__buf_1",
             f"vpark parksrc 0 {pwl(rising_points(PARK_RELEASE))}",
             "xpark parksrc 0 0 vlog vlog park sky130_fd_sc_hd__inv_1",
             f"xwpark park 0 {PIN_WIRE}",
             "vinj injsrc 0 0",
             "xinj injsrc 0 0 vlog vlog inj sky130_fd_sc_hd__inv_1",
             f"xwinj inj 0 {PIN_WIRE}",
             "xmdll ref_in rstb park inj " + " ".join(CODE_PORTS)
             + f" ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div early injected parked late {SUPPLY} 0 mdll"]
    lines += phase_loads()
    lines += logic_input_loads()
    lines += static_codes(codes.code_levels(band, f0))
    lines += [".option klu"] + search_control(points, rises[2:], vdd, stop)
    return lines, rises, stop


def read_windows(path):
    rows = []
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                rows.append({key: (float(value) if value != "" else None)
                             for key, value in record.items()})
            except ValueError:
                raise BenchError(f"unparsed row in {os.path.basename(path)}: {record}")
    if not rows:
        raise BenchError(f"{os.path.basename(path)} has no windows")
    return rows


def search_echoes(text, name, first, count):
    """The control block's `core_NAME k = value` lines for windows first .. first+count-1."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == f"core_{name}" and words[2] == "=":
            try:
                found[int(words[1])] = float(words[3])
            except ValueError:
                raise BenchError(f"unparsed line in core.log: {line.strip()}")
    missing = [k for k in range(first, first + count) if k not in found]
    if missing:
        raise BenchError(f"core.log gives no {name} for window {missing[0]}")
    return [found[k] for k in range(first, first + count)]


def core(run, vdd, band, f0, period_ps):
    """The whole core open loop from park at the corner's code (band, f0), whose ring runs
    period_ps: the injection, the window and the detector's decisions."""
    cpu = run.cpu_seconds
    lines, rises, stop = core_deck(run, vdd, band, f0, period_ps)
    text = run.ngspice("core", lines)
    fixed = len(FIXED_OFFSETS_PS)
    edges = rises[2:] + search_echoes(text, "source", fixed, SEARCH_WINDOWS)
    targets = [None] * fixed + [t / PS for t in search_echoes(text, "target", fixed, SEARCH_WINDOWS)]
    cycle = 8 * period_ps * PS
    offsets = [(edge - before - cycle) / PS for edge, before in zip(edges, rises[1:2] + edges[:-1])]

    data = run.path("core.dat")
    table = run.path("windows.csv")
    span = ["--vdd", vdd, "--from", rises[1] + T_REF / 2, "--to", stop]
    found = lpmeasure("windows", data, *span, "--sel", SEL, "--ref", REFP, "--own", OWN,
                      "--out", S1, "--clock", "v(clk_div)", "--early", "v(early)",
                      "--injected", "v(injected)", "--late", "v(late)", "--csv", table)
    rows = read_windows(table)

    # every window of the schedule, in order: an edge that does not come is a failure
    if len(rows) != len(edges) + 1:
        raise BenchError(f"{len(rows)} windows opened after the unpark, not {len(edges) + 1}")
    windows = []
    for index, row in enumerate(rows):
        scheduled = index < len(edges)
        if bool(row["reference"]) != scheduled:
            raise BenchError(f"window {index} at {row['t_open_ns']:.2f} ns "
                             + ("saw no reference edge" if scheduled else "saw a reference edge"))
        if index + 1 < len(rows) and row["own_edges"] != 7:
            raise BenchError(f"window {index}: {row['own_edges']:.0f} own s1 edges before the next "
                             "window, not 7")
        window = {"offset_ps": offsets[index] if scheduled else None,
                  "target_e_ps": targets[index] if scheduled else None,
                  "e_ps": row["e_ps"], "early": int(row["early"]),
                  "injected": int(row["injected"]), "late": int(row["late"]),
                  "d_inj_ps": row["d_inj_ps"]}
        windows.append(window)
        run.log("window {}: {}".format(index, ", ".join(f"{key} {value}" for key, value in window.items())))

    tap = lpmeasure("pairs", data, *span, "--a", S1, "--b", T1)
    phase = lpmeasure("pairs", data, *span, "--a", S1, "--b", "v(ph0)")
    # each clk_div edge against the t1 edge nearest it, which must come before it
    divider = lpmeasure("pairs", data, *span, "--a", "v(clk_div)", "--b", T1)
    if not divider["d_max_ps"] < 0:
        raise BenchError("a clk_div edge comes before the t1 edge that clocks it")
    on_time = [w["e_ps"] for w in windows[1:fixed]]
    e_on_time = sum(on_time) / len(on_time)
    result = {
        "d_inj_ps": found["d_inj_ps"], "d_inj_count": int(found["d_inj_count"]),
        "d_inj_min_ps": found["d_inj_min_ps"], "d_inj_max_ps": found["d_inj_max_ps"],
        "p_own_ps": found["p_own_ps"], "p_own_count": int(found["p_own_count"]),
        "d_ref_ps": found["d_ref_ps"], "d_ref_count": int(found["d_ref_count"]),
        "lead_ps": found["lead_ps"], "lead_count": int(found["lead_count"]),
        "close_ps": found["close_ps"], "close_count": int(found["close_count"]),
        "timeout_ps": found["timeout_ps"], "timeout_count": int(found["timeout_count"]),
        "tap_ps": tap["d_mean_ps"], "tap_count": int(tap["d_count"]),
        "div8_ps": -divider["d_mean_ps"], "div8_count": int(divider["d_count"]),
        "phase_ps": phase["d_mean_ps"], "phase_count": int(phase["d_count"]),
        "e_on_time_ps": e_on_time, "e_on_time_count": len(on_time),
        # eight cycles after an injection less eight periods of the free ring at this code
        "after_injection_ps": e_on_time + found["d_inj_ps"],
        "e_early_max_ps": found["e_early_max_ps"], "e_late_min_ps": found["e_late_min_ps"],
        "flip_e_ps": found["flip_e_ps"], "d_inj_flip_ps": found.get("d_inj_flip_ps"),
        "decision_margin_min_ps": found["decision_margin_min_ps"],
        "early_changes_after_clock": int(found["early_changes_after_clock"]),
        "windows": windows,
    }
    # 20-80 % times at the mux, informational
    for name, signal in (("refp", REFP), ("refn", REFN), ("s4b", OWN), ("s4", OWNB)):
        # the run's last edge may be cut by its end
        edges = lpmeasure("slew", data, signal, "--vdd", vdd, "--from", rises[1] + T_REF / 2,
                          "--to", stop - T_OUT)
        result[f"{name}_rise_ps"] = edges["rise_ps"]
        result[f"{name}_fall_ps"] = edges["fall_ps"]
    result["cpu_seconds"] = run.cpu_seconds - cpu
    return result


# --- the logic's delay to a code port -------------------------------------------------------

# The d_cosim model's output delay and the digital inverter in front of the bridge: the deck
# below starts at the bridge, so logic_ps adds these two to what it measures.
COSIM_DELAY = 200 * PS
DIGITAL_INVERTER = 10 * PS
# stepped ports: a tri-state unit's enable and its complement, the largest binary unit, and a
# coarse bit, which reaches all four stages
STEPPED = ["ft0_0", "ftb0_0", "fnb0_3"]
STEPPED_COARSE = ["c0"]
LOGIC_EVENTS = (1.0 * NS, 2.5 * NS)
LOGIC_STOP = 4.0 * NS


def logic_delay(run, vdd):
    """From a change at the logic's bridge to the code port at the line, through the kit
    inverter and pin wire of spicerun.logic_lines, into the line's own port load."""
    cpu = run.cpu_seconds
    ports = STEPPED + STEPPED_COARSE
    levels = codes.code_levels(BANDS // 2, F_MID)
    held = {port: level for port, level in levels.items() if port not in ports}
    # the bridge takes each bit inverted, as the logic's digital inverter gives it
    with open(run.path("logic_events.txt"), "w") as handle:
        handle.write(f"0 {' '.join(f'{1 - levels[p]}s' for p in ports)}\n")
        handle.write(f"{LOGIC_EVENTS[0]:.6g} {' '.join(f'{levels[p]}s' for p in ports)}\n")
        handle.write(f"{LOGIC_EVENTS[1]:.6g} {' '.join(f'{1 - levels[p]}s' for p in ports)}\n")
    lines = ["* logic to the line's code ports", *includes(run), f".param vdd={vdd}",
             f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
             "* the line held still: select on the reference, which is low",
             "vk_low k_low 0 {vdd}", "vk_high k_high 0 0",
             "xkrefp k_low 0 0 vlog vlog refp sky130_fd_sc_hd__inv_1",
             "xkrefn k_high 0 0 vlog vlog refn sky130_fd_sc_hd__inv_1",
             "xksel k_high 0 0 vlog vlog sel sky130_fd_sc_hd__inv_1",
             "xkselb k_low 0 0 vlog vlog selb sky130_fd_sc_hd__inv_1",
             "xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b t4b "
             "topen s1n s4bn " + " ".join(CODE_PORTS) + f" {SUPPLY} 0 line",
             "* stepped ports as the logic drives them: bridge, kit inverter, pin wire",
             ".model lg_source d_source(input_file=\"logic_events.txt\")",
             ".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)",
             "asource [" + " ".join(f"d_{p}" for p in ports) + "] lg_source",
             "adac [" + " ".join(f"d_{p}" for p in ports) + "] ["
             + " ".join(f"lq_{p}" for p in ports) + "] lg_dac"]
    for port in ports:
        lines.append(f"xlb_{port} lq_{port} 0 0 vlog vlog {port} sky130_fd_sc_hd__inv_1")
        lines.append(f"xlw_{port} {port} 0 {PIN_WIRE}")
    lines.append("* the other ports held at a middle code")
    for port, level in held.items():
        lines.append(f"vk_{port} k_{port} 0 {'0' if level else '{vdd}'}")
        lines.append(f"xk_{port} k_{port} 0 0 vlog vlog {port} sky130_fd_sc_hd__inv_1")
    lines += [".option klu", ".control", "set num_threads=1", "save " + " ".join(f"v({p})" for p in ports),
              f"tran 1p {LOGIC_STOP:.6g} 0 5p", "set wr_singlescale", "set wr_vecnames",
              "wrdata logic.dat " + " ".join(f"v({p})" for p in ports), ".endc", ".end"]
    run.ngspice("logic", lines)
    data = run.path("logic.dat")
    delays = {}
    for port in ports:
        first = [] if levels[port] == 0 else ["--falling"]
        second = ["--falling"] if levels[port] == 0 else []
        for event, flags, name in ((LOGIC_EVENTS[0], first, "to"), (LOGIC_EVENTS[1], second, "back")):
            edges = lpmeasure("edges", data, f"v({port})", "--vdd", vdd, *flags,
                              "--from", event, "--to", event + 1 * NS)
            if edges["edge_count"] != 1:
                raise BenchError(f"{port} crossed VDD/2 {edges['edge_count']:.0f} times after the "
                                 f"change at {event * 1e9:.2f} ns")
            delays[f"{port}_{name}"] = edges["edge_ps_0"] - event / PS
    fine = [value for key, value in delays.items() if key.rsplit("_", 1)[0] in STEPPED]
    coarse = [value for key, value in delays.items() if key.rsplit("_", 1)[0] in STEPPED_COARSE]
    result = {"logic_ps": max(fine) + (COSIM_DELAY + DIGITAL_INVERTER) / PS,
              "logic_coarse_ps": max(coarse) + (COSIM_DELAY + DIGITAL_INVERTER) / PS,
              "bridge_to_port_ps": delays}
    result["cpu_seconds"] = run.cpu_seconds - cpu
    return result


# --- the detector's zero at the corner's code -----------------------------------------------

# own-edge offsets around the edge pair's coincidence (ps): the flip must fall between two of
# them; six bisections of 30 ps leave a bracket of 0.47 ps
DETECTOR_SWEEP = (-45, -15, 15, 45)
DETECTOR_BISECTIONS = 6
DETECTOR_HALF_WIDTH = 0.5
DETECTOR_FIGURES = ("bbpd_zero_lo_ps", "bbpd_zero_hi_ps", "mux_ref_delay_ps", "mux_fb_delay_ps",
                    "bbpd_flips", "bbpd_hold_ok")


def detector_zero(run, vdd, band, f0):
    """The detector's zero at (band, f0), on the bbpd bench's chain of loaded stages with
    selgen parked: the own edge swept, then the flip bisected."""
    import bbpd_bench
    import chain
    cpu = run.cpu_seconds
    deck = bbpd_bench.deck(chain.fixed_codes(band, f0), DETECTOR_SWEEP, DETECTOR_BISECTIONS,
                           bracket=True)
    text = run.ngspice("detector", [deck[0], *includes(run), f".param vdd={vdd}", *deck[1:]])
    if "error: early flipped" in text:
        raise BenchError("the detector's decision did not flip exactly once in the sweep")
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in DETECTOR_FIGURES and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"unparsed line in detector.log: {line.strip()}")
    missing = [name for name in DETECTOR_FIGURES if name not in figures]
    if missing:
        raise BenchError("detector.log lacks " + ", ".join(missing))
    if figures["bbpd_flips"] != 1:
        raise BenchError(f"the decision flipped {figures['bbpd_flips']:.0f} times in the sweep")
    if figures["bbpd_hold_ok"] != 1:
        raise BenchError("the decision before a test edge was not the known one")
    low, high = sorted((figures["bbpd_zero_lo_ps"], figures["bbpd_zero_hi_ps"]))
    if (high - low) / 2 > DETECTOR_HALF_WIDTH:
        raise BenchError(f"the flip is bracketed only to {low:.2f} .. {high:.2f} ps")
    flip = (low + high) / 2
    return {"z_det_ps": -flip, "flip_e_ps": flip, "flip_low_ps": low, "flip_high_ps": high,
            "mux_ref_delay_ps": figures["mux_ref_delay_ps"],
            "mux_fb_delay_ps": figures["mux_fb_delay_ps"],
            "cpu_seconds": run.cpu_seconds - cpu}

#!/usr/bin/env python3
"""Side skew of the free ring at the 640 MHz code, for the stage as drawn and for variants of it.

The ring is the loop benches' free ring (benches/ring.py): the line with its tap buffers, window
taps and tap-load copies, eight phase buffers, the codes held through kit inverters (levels from
benches/codes.py), a reference pulse pair through kit buffers and select high to 2.5 ns, then
the ring on its own feedback, at the closed loop's step limit. The stage is read from the tree
(spice/dstage.spice) and written into the run folder as variants with some device widths scaled
(the drawn stage is one of them, unchanged); the line is the tree's.

Figures, for each variant at the corner's 640 MHz code:
  period_ps     the period on s1, mean over the read cycles
  s4_rise_ps    S_rise on the last stage: s4b's rising crossing of VDD/2 less s4's falling one
  s4_fall_ps    S_fall: s4b's falling crossing less s4's rising one
  s1_rise_ps, s1_fall_ps  the same on s1 and s1b
  s4_drift_ps   S_rise's mean over the read's second half less its first half (settling)
and the same at the range end that is tight at the corner (RANGE_ENDS), with its stage delay
(period over eight): the fastest band at ss (fast_stage_ps), the slowest at ff (slow_stage_ps).
Each name starts with its variant's tag (drawn_s4_rise_ps, cross20_fast_stage_ps).
Each deck runs SETTLE periods after the release unread, then READ periods; each S is the mean
over the read edges of the nearest crossing of the other side (lpmeasure pairs).
"""
import os
import sys
import threading
import time

# the loop benches' free ring and run helpers
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from ring import RING_FREE, ring_deck  # noqa: E402
from spicerun import ROOT, BenchError, Run, STEP_TRACK, T_OUT, lpmeasure, side_by_side  # noqa: E402

# The codes the closed loop of CI's transistor run held at 640 MHz (band, F), by corner (CI's
# run of ad02ff6)
CODE_640 = {"tt": (10, 175), "ss": (4, 325), "ff": (13, 72)}
# Range ends, each at the corner where it is tight: the fastest band (band 0, F 0) at ss, the
# stage's room against the 640 MHz target there, and the slowest (band 15, F 0) at ff, where
# the n keepers are near their latch point (a ring that stops prints stopped = 1); each with a
# first guess of the stage delay, the drawn stage's in the stage study
RANGE_ENDS = {"ss": ("fast", (0, 0), 161e-12), "ff": ("slow", (15, 0), 268e-12)}

# Variants: (tag, words, {device name: width factor}). Drain and source areas and
# perimeters follow the width as the stage writes them (0.29 um diffusion each side).
CROSS = ("xxa_p", "xxa_n", "xxb_p", "xxb_n")
N_KEEPERS = tuple(f"x{side}_k{bit}_{kind}" for side in ("ma", "mb") for bit in range(4)
                  for kind in ("n", "ng"))
VARIANTS = [
    ("drawn", "the stage as drawn (cross pair 3.0/1.5 um)", {}),
    ("cross15", "cross pair 1.5x (4.5/2.25 um)", {name: 1.5 for name in CROSS}),
    ("cross20", "cross pair 2x (6.0/3.0 um)", {name: 2.0 for name in CROSS}),
    ("nkeep11", "n keepers 1.1x (both devices of each stack)", {name: 1.1 for name in N_KEEPERS}),
]

SETTLE = 3
READ = 8
PROBES = ["v(s1)", "v(s1b)", "v(s4)", "v(s4b)"]
# ngspice runs at once, one thread each
PARALLEL = 2
DIFFUSION = 0.29


def scaled_stage(lines, factors):
    """The stage's lines with the widths of the devices named in factors scaled, and ad/as/pd/ps
    recomputed from the new width; every name must be found once."""
    out, seen = [], set()
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in factors:
            if name in seen:
                raise BenchError(f"dstage has {name} twice")
            seen.add(name)
            body, _, comment = line.partition("$")
            params = {}
            kept = []
            for word in body.split():
                key, eq, value = word.partition("=")
                if eq:
                    params[key.lower()] = value
                else:
                    kept.append(word)
            if "w" not in params:
                raise BenchError(f"{name} has no width")
            w = round(float(params["w"]) * factors[name], 4)
            params["w"] = f"{w:g}"
            area = f"{w * DIFFUSION:.4g}"
            perimeter = f"{2 * w + 2 * DIFFUSION:.4g}"
            for key, value in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
                if key in params:
                    params[key] = value
            line = " ".join(kept + [f"{k}={v}" for k, v in params.items()])
            if comment:
                line += " $" + comment
        out.append(line)
    missing = sorted(set(factors) - seen)
    if missing:
        raise BenchError("dstage lacks " + " ".join(missing))
    return out


def ring(run, tag, stage_file, band, f_code, period_guess, vdd):
    """One free ring: period and side skews over the read cycles; a second run when the guess
    was more than 15 % off (its length and so the read window follow the guess)."""
    for attempt in range(2):
        stop = RING_FREE + (SETTLE + READ + 0.5) * period_guess
        name = f"{tag}_b{band}_f{f_code}" + (f"_r{attempt}" if attempt else "")
        run.ngspice(name, ring_deck(run, name, [(0.0, band, f_code)], stop, vdd, PROBES,
                                    behavioural=("dstage",), parts=[stage_file]))
        data = run.path(name + ".dat")
        start = RING_FREE + SETTLE * period_guess
        edges = lpmeasure("edges", data, "v(s1)", "--vdd", vdd, "--from", start)
        if edges["edge_count"] < READ / 2:
            # stopped (or far slower than its guess): no figures
            run.log(f"{name}: {edges['edge_count']:.0f} rising edges on s1 after {start * 1e9:.2f} ns")
            return {"stopped": 1}
        freq = lpmeasure("freq", data, "v(s1)", "--vdd", vdd, "--from", start)
        period = freq["period_ps"] * 1e-12
        if abs(period / period_guess - 1) <= 0.15:
            break
        period_guess = period
    else:
        raise BenchError(f"{name}: the period moved again from its guess ({period * 1e12:.1f} ps)")
    end = stop - period / 2
    figures = {"stopped": 0, "period_ps": freq["period_ps"]}
    for node in ("s1", "s4"):
        for kind, a_flag, b_flag in (("rise", "--a-falling", None), ("fall", None, "--b-falling")):
            args = ["pairs", data, "--vdd", vdd, "--a", f"v({node})", "--b", f"v({node}b)",
                    "--from", start, "--to", end]
            args += [flag for flag in (a_flag, b_flag) if flag]
            csv = run.path(f"{name}_{node}_{kind}.csv")
            got = lpmeasure(*args, "--csv", csv)
            if got["d_count"] < READ - 1:
                raise BenchError(f"{name}: {got['d_count']:.0f} {kind} pairs on {node} "
                                 f"(expected {READ})")
            if max(abs(got["d_min_ps"]), abs(got["d_max_ps"])) > period * 1e12 / 4:
                raise BenchError(f"{name}: an edge of {node}b is over a quarter period from "
                                 f"{node}'s")
            figures[f"{node}_{kind}_ps"] = got["d_mean_ps"]
            if node == "s4" and kind == "rise":
                rows = [float(r.split(",")[1]) for r in open(csv).read().split()[1:]]
                half = len(rows) // 2
                figures["s4_drift_ps"] = sum(rows[half:]) / (len(rows) - half) - sum(rows[:half]) / half
    run.log(f"{name}: " + ", ".join(f"{k} {v:.2f}" for k, v in figures.items()))
    return figures


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in os.environ:
            raise BenchError("missing " + key)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CODE_640:
        raise BenchError(f"no 640 MHz code for corner {corner}")
    run = Run(os.environ["SIGNOFF_DIR"])
    run.slots = threading.BoundedSemaphore(PARALLEL)
    began = time.time()

    stage = open(os.path.join(ROOT, "spice", "dstage.spice")).read().splitlines()
    files = {}
    for tag, _, factors in VARIANTS:
        files[tag] = run.path(f"dstage_{tag}.spice")
        with open(files[tag], "w") as handle:
            handle.write("\n".join(scaled_stage(stage, factors)) + "\n")

    band, f_code = CODE_640[corner]
    cases = [(tag, CODE_640[corner], T_OUT) for tag, _, _ in VARIANTS]
    end = RANGE_ENDS.get(corner)
    if end:
        cases += [(tag, end[1], 8 * end[2]) for tag, _, _ in VARIANTS]
    jobs = [(f"{tag}_b{code[0]}", ring, (tag, files[tag], code[0], code[1], guess, vdd), False)
            for tag, code, guess in cases]
    results, _ = side_by_side(run, jobs)

    print(f"note: corner {corner}, 640 MHz code band {band} F {f_code}; {SETTLE} settling and "
          f"{READ} read periods a ring, step {STEP_TRACK * 1e12:.2f} ps")
    cases = [("640", CODE_640[corner])] + ([(end[0], end[1])] if end else [])
    print("note: %-8s %-12s %9s %8s %8s %8s %8s %8s %8s" % (
        "variant", "case", "period", "stage", "S4 rise", "S4 fall", "S1 rise", "S1 fall", "drift"))
    for tag, about, _ in VARIANTS:
        for case, code in cases:
            r = results[f"{tag}_b{code[0]}"]
            if r["stopped"]:
                print("note: %-8s %-12s stopped" % (tag, f"b{code[0]} F{code[1]}"))
                continue
            print("note: %-8s %-12s %9.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f" % (
                tag, f"b{code[0]} F{code[1]}", r["period_ps"], r["period_ps"] / 8, r["s4_rise_ps"],
                r["s4_fall_ps"], r["s1_rise_ps"], r["s1_fall_ps"], r["s4_drift_ps"]))
        print(f"note: {tag}: {about}")
    for tag, _, _ in VARIANTS:
        for case, code in cases:
            r = results[f"{tag}_b{code[0]}"]
            prefix = f"{tag}_" if case == "640" else f"{tag}_{case}_"
            print(f"{prefix}stopped = {r['stopped']}")
            if r["stopped"]:
                continue
            if case != "640":
                print(f"{prefix}stage_ps = {r['period_ps'] / 8:.3f}")
            for key in ("period_ps", "s4_rise_ps", "s4_fall_ps", "s1_rise_ps", "s1_fall_ps",
                        "s4_drift_ps"):
                print(f"{prefix}{key} = {r[key]:.3f}")
    print(f"run_minutes = {(time.time() - began) / 60:.2f}")
    print(f"cpu_minutes = {run.cpu_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.stderr.write(f"side_skew bench failed: {error}\n")
        sys.exit(1)

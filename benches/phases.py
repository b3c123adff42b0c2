#!/usr/bin/env python3
"""Phase spacing bench: the ring at the corner's 640 MHz code under one mismatch sample, and
(with the argument fine) the fine step across a binary carry under the same mismatch.

Mismatch comes from signoff's header for the sample: it sets MC_MM_SWITCH=1 (the kit's *_mm
libraries) and `.option seed` from SIGNOFF_SEED. In the kit's continuous models every
sky130_fd_pr__nfet_01v8, _lvt and pfet_01v8 subcircuit draws its own AGAUSS(0,1,1) on delvto
(sw_mm_vth0_* / sqrt(l w mult): 3.356, 5.456 and 5.856 mV um for nfet, nfet lvt and pfet,
scaled up by the nfet's size factors), and every cap_mim_m3_1 its own on carea (0.47 % um).
Oxide mismatch is commented out in the kit, and the resistors here have none. Each device
instance gets its own draw, taken in instance order from one stream seeded by the sample, so
the decks of a sample share their first instances (the line and its drivers) and see one die."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import STAGES, code_levels  # noqa: E402
from spicerun import (BANDS, F_MAX_CODE, SUPPLY, T_OUT, BenchError, Run, includes, lane_loads,  # noqa: E402
                      lpmeasure, static_codes)

MISMATCH_NOTE = ("mismatch: signoff's header sets MC_MM_SWITCH=1 and .option seed; every kit "
                 "fet draws its own delvto (sw_mm_vth0 / sqrt(l w)) and every MIM cap its own "
                 "carea, in instance order from the seeded stream; no oxide or resistor mismatch")

TAPS = ["1", "2", "3", "4", "1b", "2b", "3b", "4b"]

# Band and F of the closed loop's balance in CI's run of 5943fb2. The band is kept when its
# F range holds 1562.5 ps at the sample, which the secant's two points show; otherwise the
# band next to it on the side the secant points to.
KNOWN_CODES = {"tt": (10, 175), "ss": (4, 320), "ff": (13, 72)}
# secant points: this far either side of the known F, inside the band
SECANT_SPAN = 48

# The reference pulse pair (kit buffers, from 0.2 ns) sets every stage's state, and select
# falls at 1.75 to 1.8 ns, after the kick's edge has passed s4 at every corner: the ring then
# runs free with one edge, its first lap after the release within 0.4 ps of the later ones (tt).
KICK = 0.2e-9
RELEASE = 1.8e-9
# The secant reads s1 from its first rising edge after the release. The spacing run skips the
# first lap at the phase buffers, where ph3 to ph4 straddles the release.
SPACING_FROM = RELEASE + 1.2 * T_OUT
# a run ends this much past its predicted last read edge
END_MARGIN = 1.05
SECANT_CYCLES = 1
SPACING_CYCLES = 2
# a period this far from 1562.5 ps is not the ring's one-edge mode
MODE_TOLERANCE = 0.15
# Steps a cycle, the same in the secant's runs and the spacing run, since the ring's period
# moves with the step. At 200 the period read 2.2 ps shorter and the spacing error 0.03 and
# 0.26 ps larger (tt samples 1 and 2), for 15 CPU-seconds more a sample.
SECANT_STEPS = 90
SPACING_STEPS = 90

# Fine step: the four stages' steps into the binary carry nearest the code, each code a run of
# its own from the same start over the same window, so the start's drift (the off units'
# floating nodes, several ps over the first tens of ns) is common to every code.
FINE_STEPS = 90
FINE_CYCLES = 1


def secant(f_a, p_a, f_b, p_b, target):
    """F where the straight line through (f_a, p_a) and (f_b, p_b) reaches target."""
    if f_a == f_b or p_a == p_b:
        raise BenchError(f"secant points F {f_a} ({p_a} ps) and F {f_b} ({p_b} ps) give no slope")
    if (p_b - p_a) / (f_b - f_a) <= 0:
        raise BenchError(f"the period falls with F between F {f_a} ({p_a:.3f} ps) and "
                         f"F {f_b} ({p_b:.3f} ps): a slower code must run slower")
    return f_a + (target - p_a) * (f_b - f_a) / (p_b - p_a)


def band_step(f_exact):
    """+1 (a slower band) where the secant's F passes the band's slow end, -1 past its fast
    end, 0 where the band holds it."""
    if f_exact > F_MAX_CODE:
        return 1
    if f_exact < 0:
        return -1
    return 0


def nearest_carry(f_code):
    """The binary carry nearest F: stage code c, a multiple of 8, whose four stage steps lie
    at F = 4c - 3 ... 4c (stage i steps into c at F = 4c - i), and the distance in LSB from
    F to that range."""
    best = None
    for c in range(8, 128, 8):
        low, high = 4 * c - (STAGES - 1), 4 * c
        distance = 0 if low <= f_code <= high else min(abs(f_code - low), abs(f_code - high))
        if best is None or distance < best[1]:
            best = (c, distance)
    return best


def carry_codes(c):
    """F from the step below stage 3's carry to stage 0's: five codes, four steps."""
    return list(range(4 * c - STAGES, 4 * c + 1))


def fine_steps(periods, mean):
    """Steps of consecutive periods (ps), in mean steps (ps); the mean must be positive."""
    if len(periods) < 2:
        raise BenchError("a fine step needs at least two periods")
    for p in list(periods) + [mean]:
        if not (isinstance(p, float) and math.isfinite(p)):
            raise BenchError(f"{p!r} is not a number")
    if min(periods) <= 0:
        raise BenchError("a period is not positive")
    if not mean > 0:
        raise BenchError(f"the mean step {mean:.4g} ps is not positive")
    return [(b - a) / mean for a, b in zip(periods, periods[1:])]


def largest_step(steps):
    """The largest step's size, either sign (mean steps)."""
    if not steps:
        raise BenchError("no fine step")
    return max(abs(step) for step in steps)


def mean_period(edges, cycles):
    """Mean of the first cycles whole cycles of rising edges (ps), a one-edge ring's."""
    if len(edges) < cycles + 1:
        raise BenchError(f"{len(edges)} rising edges, {cycles + 1} wanted")
    period = (edges[cycles] - edges[0]) / cycles
    check_mode(period)
    return period


def check_mode(period):
    if not abs(period / (T_OUT * 1e12) - 1) <= MODE_TOLERANCE:
        raise BenchError(f"period {period:.1f} ps is not the ring's one-edge mode near "
                         f"{T_OUT * 1e12:.1f} ps")


def deviations(intervals, period):
    """Each interval (ps) less an eighth of the period (ps), and the largest magnitude."""
    if len(intervals) != len(TAPS):
        raise BenchError(f"{len(intervals)} intervals, {len(TAPS)} wanted")
    ideal = period / len(TAPS)
    each = [d - ideal for d in intervals]
    return each, max(abs(e) for e in each)


class Bench:
    def __init__(self, run, corner, vdd):
        self.run, self.corner, self.vdd = run, corner, vdd

    def deck(self, name, cases, step, start, cycles, loaded=False, reltol=None):
        """One ngspice run of the line at each (band, F) of cases, every case its own transient
        from the same start (uic from all nodes at 0 V, kicked by a reference pulse pair):
        returns each case's data file. The loaded deck adds the phase buffers with their lane
        loads, div8 on t1 and the detector on t4b, as the macro puts them."""
        probes = ["v(s1)", "v(t1)"] + ([f"v(ph{k})" for k in range(8)] if loaded else [])
        lines = [f"* phases {name}", *includes(self.run),
                 f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
                 f"vkick kick 0 pwl(0 0 {KICK:.4g} 0 {KICK + 50e-12:.4g} {{vdd}})",
                 f"vsel selsrc 0 pwl(0 {{vdd}} {RELEASE - 50e-12:.4g} {{vdd}} {RELEASE:.4g} 0)",
                 "xkp kick 0 0 vlog vlog refp sky130_fd_sc_hd__buf_1",
                 "xkn kick 0 0 vlog vlog refn sky130_fd_sc_hd__inv_1",
                 "xks selsrc 0 0 vlog vlog sel sky130_fd_sc_hd__buf_1",
                 "xksb selsrc 0 0 vlog vlog selb sky130_fd_sc_hd__inv_1",
                 "xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b "
                 "t4b topen s1n s4bn " + " ".join(code_levels(0, 0)) + f" {SUPPLY} 0 line"]
        band, f_code = cases[0]
        lines += static_codes(code_levels(band, f_code))
        # ngspice draws each device's mismatch in instance order from one seeded stream, so
        # every deck of a sample puts the same instances first and the loaded deck's own last:
        # one more instance ahead of the line would give the line another die
        if loaded:
            lines.append("* phase buffers, each with 50 fF of wire and four lane samplers")
            for phase, tap in enumerate(TAPS):
                lines.append(f"xph{phase} t{tap} ph{phase} {SUPPLY} 0 phbuf")
            lines += lane_loads()
            # div8 preset while the ring starts, counting from the release
            lines += ["* div8's clock on t1, the detector's data on t4b",
                      "xkpre selsrc 0 0 vlog vlog pre sky130_fd_sc_hd__buf_1",
                      f"xdiv8 t1 pre st7 clk_div {SUPPLY} 0 div8",
                      f"xbbpd refp refn t4b early {SUPPLY} 0 bbpd"]
        lines += [".option klu" + (f" reltol={reltol:g}" if reltol else ""),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "save " + " ".join(probes)]
        files = []
        period = T_OUT
        for index, (band, f_code) in enumerate(cases):
            if index:
                for port, level in code_levels(band, f_code).items():
                    lines.append(f"alter vk_{port} dc={0 if level else self.vdd:g}")
            # each read signal's first edge comes within a period of start; the loaded run's
            # window also keeps the next phase's edge after the last read edge
            stop = start + (cycles + 1 + (3 / 8 if loaded else 0)) * period * END_MARGIN
            tmax = period / step
            data = f"{name}_{index}.dat"
            lines += [f"tran {tmax / 2:.6g} {stop:.6g} 0 {tmax:.6g} uic",
                      f"wrdata {data} " + " ".join(probes), "destroy all"]
            files.append((self.run.path(data), stop))
        lines += ["quit", ".endc", ".end"]
        self.run.ngspice(name, lines)
        return files

    def period(self, data, signal, start, cycles):
        """Mean period (ps) of the first cycles whole cycles of signal from start."""
        figures = lpmeasure("edges", data, signal, "--vdd", self.vdd, "--from", start)
        count = int(figures.get("edge_count", 0))
        edges = [figures[f"edge_ps_{k}"] for k in range(count)]
        return mean_period(edges, cycles)

    def find_code(self):
        """Band and F of 640 MHz for this sample, and the mean step (ps) between the points: a
        secant through two runs of the unloaded line, in the corner's known band or the one next
        to it."""
        band, known = KNOWN_CODES[self.corner]
        for attempt in range(2):
            f_a = max(0, known - SECANT_SPAN)
            f_b = min(F_MAX_CODE, known + SECANT_SPAN)
            files = self.deck(f"secant_b{band}", [(band, f_a), (band, f_b)], SECANT_STEPS,
                              RELEASE, SECANT_CYCLES)
            p_a = self.period(files[0][0], "v(s1)", RELEASE, SECANT_CYCLES)
            p_b = self.period(files[1][0], "v(s1)", RELEASE, SECANT_CYCLES)
            f_exact = secant(f_a, p_a, f_b, p_b, T_OUT * 1e12)
            print(f"note: band {band}: F {f_a} {p_a:.3f} ps, F {f_b} {p_b:.3f} ps, "
                  f"secant F {f_exact:.1f}")
            move = band_step(f_exact)
            if not move:
                return band, int(round(f_exact)), f_exact, (p_b - p_a) / (f_b - f_a)
            if attempt:
                break
            band += move
            if not 0 <= band < BANDS:
                break
            known = F_MAX_CODE // 2
            print(f"note: F outside its band's range, band {band} next")
        raise BenchError(f"no band holds 1562.5 ps at F 0 to {F_MAX_CODE} (secant F {f_exact:.1f})")

    def spacing(self, band, f_code):
        data, stop = self.deck("loaded", [(band, f_code)], SPACING_STEPS, SPACING_FROM,
                               SPACING_CYCLES, loaded=True)[0]
        # the last read edge of each phase must have its next phase's edge inside the window
        window = ["--vdd", self.vdd, "--from", SPACING_FROM, "--to", stop - T_OUT / 4]
        period = lpmeasure("freq", data, "v(ph0)", *window)["period_ps"]
        check_mode(period)
        figures = lpmeasure("spacing", data, *window, "--period", period * 1e-12,
                            *[f"v(ph{k})" for k in range(8)])
        if figures["spacing_cycles"] < SPACING_CYCLES - 1:
            raise BenchError(f"the loaded run read {figures['spacing_cycles']:.0f} cycles")
        intervals = []
        for k in range(8):
            pair = lpmeasure("pairs", data, *window, "--a", f"v(ph{k})",
                             "--b", f"v(ph{(k + 1) % 8})")
            intervals.append(pair["d_mean_ps"])
        each, worst = deviations(intervals, period)
        # the intervals are the nearest edges of the next phase, spacing pairs each edge with
        # the next one: both must agree
        if abs(worst - figures["spacing_err_ps"]) > 0.05:
            raise BenchError(f"spacing {figures['spacing_err_ps']:.3f} ps against the intervals' "
                             f"{worst:.3f} ps: an interval paired the wrong edge")
        return period, intervals, each, figures

    def fine(self, band, f_code, mean):
        c, distance = nearest_carry(f_code)
        codes = carry_codes(c)
        files = self.deck("fine", [(band, f) for f in codes], FINE_STEPS, RELEASE, FINE_CYCLES,
                          reltol=1e-4)
        periods = [self.period(data, "v(s1)", RELEASE, FINE_CYCLES) for data, _ in files]
        return c, distance, codes, periods, fine_steps(periods, mean)


def main():
    fine = sys.argv[1:] == ["fine"]
    if sys.argv[1:] not in ([], ["fine"]):
        raise BenchError("usage: phases.py [fine]")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_CORNER", "SIGNOFF_SEED"):
        if key not in os.environ:
            raise BenchError("missing " + key)
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in KNOWN_CODES:
        raise BenchError(f"no known code for corner {corner}")
    run = Run(os.environ["SIGNOFF_DIR"])
    bench = Bench(run, corner, float(os.environ["SIGNOFF_VDD"]))
    print("note: " + MISMATCH_NOTE)
    print(f"note: sample seed {os.environ['SIGNOFF_SEED']}")

    band, f_code, f_exact, slope = bench.find_code()
    print(f"note: 640 MHz code band {band} F {f_code} (secant {f_exact:.2f})")
    print(f"code_band = {band}")
    print(f"code_f = {f_code}")

    if fine:
        # the mean step is the secant's slope, over 96 LSB with three binary carries in it as
        # a band has one in 32: the carry's own four steps are all carries, and their mean
        # is no mean step (at ff it is negative, where the carry steps back)
        mean = slope
        c, distance, codes, periods, steps = bench.fine(band, f_code, mean)
        print(f"note: carry into stage code {c} at F {codes[1]} to {codes[-1]}, "
              f"{distance} LSB from the code")
        for f, p in zip(codes, periods):
            print(f"note: F {f} period {p:.4f} ps")
        print(f"fine_mean_step_ps = {mean:.4f}")
        for f, step in zip(codes[1:], steps):
            print(f"note: F {f - 1} to {f}: {step:+.3f} mean steps")
        # a step back is as far from one mean step as its size says: the loop dithers across it
        print(f"fine_step_mismatch_lsb = {largest_step(steps):.4f}")
        print(f"fine_carry_distance_lsb = {distance}")
    else:
        period, intervals, each, figures = bench.spacing(band, f_code)
        print(f"period_ps = {period:.3f}")
        for k, (d, e) in enumerate(zip(intervals, each)):
            print(f"interval_ps_{k} = {d:.3f}")
            print(f"note: ph{k} to ph{(k + 1) % 8} {d:.3f} ps, {e:+.3f} ps from T/8")
        print(f"spacing_err_ps = {figures['spacing_err_ps']:.3f}")
        print(f"spacing_err_cycle_ps = {figures['spacing_err_cycle_ps']:.3f}")
    print(f"note: {run.runs} ngspice runs")
    print(f"cpu_seconds = {run.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.stderr.write(f"phases bench failed: {error}\n")
        sys.exit(1)

"""Free-ring measurements of the loop benches, from stepped transients of the corner and netlist
the bench was given.

The ring's period has a memory. A fine unit turned off (and every unit off at the start, whose
floating nodes the supply step charges) keeps part of its load for hundreds of ns: at tt, band
10, F 158 the free ring ran 1565.0 ps in its second cycle, 1562.0 at 30 ns and 1560.9 at 190 ns
(about 10.6 ps / sqrt(t / 1 ns) above its end value), while at F 508 (every unit on) it held
1652.53 ps from 6 ns on. Returned to F 158 after 4 ns at another code, the ring ran 0.03 ps
slower than the undisturbed ring after F 159, 1.1 ps after F 156, 1.7 ps after F 190 and 5 ps
after F 508, for at least 6 ns. So every curve here is read ascending, in the direction the
loop's F travels from its fast-side start, after one whole cycle at each code past a step of more
than one LSB, and each result states the deck's times (ring age) and its drift."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import (BANDS, CODE_PORTS, F_MAX_CODE, F_MID, STEP_TRACK, SUPPLY,  # noqa: E402
                      T_OUT, BenchError, includes, lpmeasure, pwl_codes)

TAPS = ["1", "2", "3", "4", "1b", "2b", "3b", "4b"]

# select falls at 2.5 to 2.55 ns: the ring runs free from there
RING_FREE = 2.55e-9
# Periods are read on s1 and s1b, each from a rising edge to its own next one: the first whole
# cycle after a change then starts within half a period, not a whole one.
READ_NODES = ("v(s1)", "v(s1b)")
# a code's PWL step is at its port about 0.15 ns after it starts (50 ps edge, kit inverter);
# read on t1, a tap buffer later than s1, a read from 0.15 ns took in a cycle 37 ps short
ARRIVAL = 0.2e-9
# a slot is this much longer than its estimated period asks
SLOT_MARGIN = 1.05
# the first read of a deck starts this long after the release: the kick's first trip takes
# about 1.7 periods
FIRST_READ = 4e-9

# Lane loads (50 fF wire, four samplers) sit behind the phase buffers and are left out of the
# ring decks: at tt, band 10, F 158, all 32 moved the period by +0.24 ps (0.015 %, two decks
# from the same start read over 10 to 30 ns) and cost 26 % more CPU time. ph0 keeps its own four
# in the curve's deck, so phase_ps is read through its real load.
LANES = 0

# Slew and delay probes of the curve's deck
PROBES = ["v(t1)", "v(s1)", "v(s4)", "v(s4b)", "v(ph0)"]


def ring_deck(run, name, schedule, stop, vdd, probes, lanes=(), step=STEP_TRACK, temp=None, uic=True,
              behavioural=(), parts=()):
    """The ring (line with its taps and tap copies, eight phase buffers) kicked by a reference
    pulse pair through kit buffers, its codes stepped through kit inverters by schedule
    [(time, band, F)]; lane loads on the phases listed in lanes. A study's variant of a cell is
    one of parts, with the cell's name in behavioural (left out of the cells' netlist)."""
    lines = [f"* ring {name}", *includes(run, behavioural, parts)]
    if temp is not None:
        # after the header's own .temp: ngspice takes the last
        lines.append(f".temp {temp:g}")
    lines += [f".param vdd={vdd:g}",
              f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
              "* a reference pulse pair through kit buffers starts the ring differentially",
              "vkick kick 0 pwl(0 0 0.3n 0 0.35n {vdd})",
              "vsel selsrc 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)",
              "xkp kick 0 0 vlog vlog refp sky130_fd_sc_hd__buf_1",
              "xkn kick 0 0 vlog vlog refn sky130_fd_sc_hd__inv_1",
              "xks selsrc 0 0 vlog vlog sel sky130_fd_sc_hd__buf_1",
              "xksb selsrc 0 0 vlog vlog selb sky130_fd_sc_hd__inv_1",
              "xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b t4b "
              "topen s1n s4bn " + " ".join(CODE_PORTS) + f" {SUPPLY} 0 line"]
    for phase, tap in enumerate(TAPS):
        lines.append(f"xph{phase} t{tap} ph{phase} {SUPPLY} 0 phbuf")
    for phase in lanes:
        lines.append(f"xwire{phase} ph{phase} phf{phase} 0 wire50f")
        for lane in range(4):
            lines.append(f"xlane{phase}_{lane} phf{phase} {SUPPLY} 0 lanesampler")
    lines += pwl_codes(schedule)
    lines += [".option klu", ".control", "set num_threads=1", "save " + " ".join(probes),
              f"tran 10p {stop:.6g} 0 {step:.6g}" + (" uic" if uic else ""),
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat " + " ".join(probes), ".endc", ".end"]
    return lines


class Step:
    """One code of a stepped run: its estimated period (s) sets its slot, which holds the wait
    for the first rising edge of a read node after the change, skip whole periods unread, then
    read periods."""

    def __init__(self, band, f_code, period, skip=0, read=1):
        if not (0 <= band < BANDS and 0 <= f_code <= F_MAX_CODE):
            raise BenchError(f"code band {band}, F {f_code} is outside the line's codes")
        self.band, self.f, self.period, self.skip, self.read = band, f_code, period, skip, read

    def unread(self):
        return self.skip * self.period * SLOT_MARGIN

    def window(self):
        return (1 / len(READ_NODES) + self.read) * self.period * SLOT_MARGIN


def stepped(run, name, steps, vdd, first_from, probes=READ_NODES, lanes=(), step=STEP_TRACK,
            temp=None):
    """One transient through steps; the first runs from the start and is read from first_from
    (after its unread periods), each later one from its change (after the code's arrival and
    its unread periods). Returns the data file, the read windows [(from, to)] and the periods
    (ps) on the rising edges of READ_NODES."""
    schedule = [(0.0, steps[0].band, steps[0].f)]
    start = first_from + steps[0].unread()
    windows = [(start, start + steps[0].window())]
    for s in steps[1:]:
        t = windows[-1][1]
        if (s.band, s.f) != (schedule[-1][1], schedule[-1][2]):
            schedule.append((t, s.band, s.f))
            t += ARRIVAL
        # the same code read again needs no wait for its arrival
        start = t + s.unread()
        windows.append((start, start + s.window()))
    probes = list(dict.fromkeys(list(READ_NODES) + list(probes)))
    run.ngspice(name, ring_deck(run, name, schedule, windows[-1][1], vdd, probes, lanes, step,
                                temp))
    table = run.path(name + "_windows.csv")
    with open(table, "w") as handle:
        handle.write("from_ns,to_ns\n")
        for start, end in windows:
            handle.write(f"{start * 1e9:.6f},{end * 1e9:.6f}\n")
    data = run.path(name + ".dat")
    figures = lpmeasure("periods", data, *READ_NODES, "--vdd", vdd, "--windows", table)
    periods = [figures[f"period_ps_{k}"] for k in range(len(steps))]
    for k, (s, window) in enumerate(zip(steps, windows)):
        run.log(f"{name}: band {s.band} F {s.f}: {periods[k]:.3f} ps over "
                f"{figures[f'cycles_{k}']:.0f} cycles from {window[0] * 1e9:.2f} ns "
                f"(spread {figures[f'spread_ps_{k}']:.3f} ps)")
    return data, windows, periods


# A band step that switches three or four coarse bits (3-4, 7-8, 11-12) leaves a transient in
# its first cycle: at tt, 7 to 8 read 0.8 % short at F 0 and 0.6 % at mid F, against under
# 0.1 % for the other steps. Such steps leave one whole period unread.
CARRY_BITS = 3


def band_skip(previous, band):
    return 1 if previous is not None and bin(previous ^ band).count("1") >= CARRY_BITS else 0


def cpu_since(run, start):
    return round(run.cpu_seconds - start, 1)


# --- 640 MHz code ----------------------------------------------------------------------------

# Bounds for the first look, before any period of this corner is known: slots for periods of
# 2 ns at band 0 and 4 ns at band 15, mid F (tt's are 1.0 and 2.4 ns)
SCALE_FAST_PERIOD = 2e-9
SCALE_SLOW_PERIOD = 4e-9


def band_scale(run, vdd):
    """Bands 0 and 15 at mid F, the scale that the later decks' slots are cut from."""
    steps = [Step(0, F_MID, SCALE_FAST_PERIOD, skip=0, read=1),
             Step(BANDS - 1, F_MID, SCALE_SLOW_PERIOD, skip=0, read=1)]
    _, _, periods = stepped(run, "find_scale", steps, vdd, RING_FREE + 1.5e-9)
    fast, slow = periods
    if not fast < slow:
        raise BenchError(f"band {BANDS - 1} ({slow:.1f} ps) is not slower than band 0 "
                         f"({fast:.1f} ps) at mid F")
    return fast, slow


def chord(fast_ps, slow_ps, band):
    """Period at mid F on the log-linear chord from band 0 to band 15: bands step about
    equally in percent and more toward the slow end, so the chord lies above the curve."""
    return fast_ps * (slow_ps / fast_ps) ** (band / (BANDS - 1))


def find_640(run, vdd):
    """Coarse band and fine code F0 whose free-ring period is nearest T_OUT: bands 0 and 15 at
    mid F, then every band between at mid F (one transient), then the chosen band's half
    toward the target in 64-LSB steps (one transient), then the interpolation."""
    start = run.cpu_seconds
    target = T_OUT * 1e12
    fast, slow = band_scale(run, vdd)
    mids = {0: fast, BANDS - 1: slow}
    # the chord lies above the curve, so the band that reaches the target at mid F is at or
    # above the chord's; two below it are read as well, and lower ones if the lowest read
    # is still slower than the target
    guess = math.log(target / fast) / math.log(slow / fast) * (BANDS - 1)
    lowest = min(max(int(guess) - 2, 1), BANDS - 1)
    while True:
        middle = [b for b in range(lowest, BANDS - 1) if b not in mids]
        if middle:
            steps = [Step(b, F_MID, chord(fast, slow, b) * 1e-12,
                          skip=band_skip(middle[k - 1] if k else None, b), read=1)
                     for k, b in enumerate(middle)]
            _, _, periods = stepped(run, f"find_bands_{middle[0]}", steps, vdd,
                                    RING_FREE + FIRST_READ)
            mids.update(zip(middle, periods))
        if lowest <= 1 or mids[lowest] < target:
            break
        lowest = max(1, lowest - 4)
    band = min(mids, key=lambda b: abs(math.log(mids[b] / target)))
    run.log(f"find_640: mid-F periods {', '.join(f'{b}: {mids[b]:.1f}' for b in sorted(mids))}; "
            f"band {band}")

    def half(band):
        """The band's half toward the target, F 64 apart from its end to mid F."""
        low = target < mids[band]
        codes = (list(range(0, F_MID, 64)) + [F_MID]) if low else \
            ([F_MID] + list(range(F_MID + 64, F_MAX_CODE, 64)) + [F_MAX_CODE])
        # the upper half runs up to a tenth slower than mid F
        estimate = mids[band] * (1.0 if low else 1.1) * 1e-12
        steps = [Step(band, f, estimate, skip=1, read=1) for f in codes]
        _, _, periods = stepped(run, f"find_fine_b{band}", steps, vdd, RING_FREE + FIRST_READ)
        return dict(zip(codes, periods))

    tried = {band: half(band)}
    fine = tried[band]
    if not min(fine.values()) <= target <= max(fine.values()):
        # the next band toward the target, once
        following = band - 1 if target < min(fine.values()) else band + 1
        if not 0 <= following < BANDS:
            raise BenchError(f"{target:.1f} ps is outside every band: band {band} runs "
                             f"{min(fine.values()):.1f} to {max(fine.values()):.1f} ps")
        tried[following] = half(following)
        if not min(tried[following].values()) <= target <= max(tried[following].values()):
            ranges = "; ".join(f"band {b}: {min(v.values()):.1f} to {max(v.values()):.1f} ps"
                               for b, v in sorted(tried.items()))
            raise BenchError(f"{target:.1f} ps falls between bands ({ranges})")
        band, fine = following, tried[following]

    points = sorted(fine.items())
    f0 = None
    for (f_a, p_a), (f_b, p_b) in zip(points, points[1:]):
        if p_a <= target <= p_b and p_b > p_a:
            f0 = round(f_a + (target - p_a) * (f_b - f_a) / (p_b - p_a))
            break
    if f0 is None:
        raise BenchError(f"band {band}'s periods do not rise through {target:.1f} ps: "
                         + ", ".join(f"F {f}: {p:.2f}" for f, p in points))
    period = next(p_a + (p_b - p_a) * (f0 - f_a) / (f_b - f_a)
                  for (f_a, p_a), (f_b, p_b) in zip(points, points[1:]) if f_a <= f0 <= f_b)
    run.log(f"find_640: band {band}, F {f0} ({period:.2f} ps interpolated)")
    return {"band": band, "f0": f0, "period_ps": round(period, 3),
            "mid_periods_ps": {b: round(mids[b], 2) for b in sorted(mids)},
            "fine_periods_ps": {b: {f: round(p, 3) for f, p in sorted(v.items())}
                                for b, v in sorted(tried.items())},
            "lanes": LANES, "cpu_s": cpu_since(run, start)}


# --- the 640 MHz band's curve ------------------------------------------------------------------

CURVE_DENSE = 8
CURVE_WIDE = 32
CURVE_SPACING = 8
# a slot's period may differ from the estimate by this share before the slots are judged wrong
ESTIMATE_TOLERANCE = 0.04


def curve(run, vdd, band, f0, period_ps=None):
    """Periods at every F within +-8 of f0 and 8 apart out to +-32, read ascending in one
    transient after F0-32 is read twice (the deck's drift); then F0+7 again after F0+8 (one LSB
    down) and F0 again after F0+32 (32 down), the memory of a step. The slews of s4b and s4 and
    the delays from s1 to t1 and to ph0 come from the dense part of the same run, ph0 with its
    own lane loads. period_ps is the estimate the slots are cut for (T_OUT if none)."""
    start = run.cpu_seconds
    estimate = (period_ps if period_ps else T_OUT * 1e12) * 1e-12
    codes = [f for f in range(f0 - CURVE_WIDE, f0 + CURVE_WIDE + 1)
             if 0 <= f <= F_MAX_CODE and (abs(f - f0) <= CURVE_DENSE or (f - f0) % CURVE_SPACING == 0)]
    if f0 not in codes:
        raise BenchError(f"F {f0} is outside the fine code 0..{F_MAX_CODE}")
    # (label, step): F0-32 twice for the drift, the ascending codes, F0+7 after F0+8, the wide
    # codes above, F0 after F0+32
    entries = [("drift", Step(band, codes[0], estimate, skip=0, read=2)),
               (codes[0], Step(band, codes[0], estimate, skip=0, read=2))]
    previous = codes[0]
    for f in [c for c in codes[1:] if c <= f0 + CURVE_DENSE]:
        entries.append((f, Step(band, f, estimate, skip=0 if f - previous == 1 else 1, read=2)))
        previous = f
    small = f0 + CURVE_DENSE - 1 if f0 + CURVE_DENSE in codes else None
    if small is not None:
        entries.append(("small", Step(band, small, estimate, skip=0, read=2)))
    for f in [c for c in codes if c > f0 + CURVE_DENSE]:
        entries.append((f, Step(band, f, estimate, skip=1, read=2)))
    entries.append(("large", Step(band, f0, estimate, skip=1, read=2)))
    name = f"curve_b{band}_f{f0}"
    data, windows, periods = stepped(run, name, [step for _, step in entries], vdd,
                                     RING_FREE + FIRST_READ, probes=PROBES, lanes=(0,))
    read = {label: (p, w) for (label, _), p, w in zip(entries, periods, windows)}
    table = {f: round(read[f][0], 3) for f in codes}
    if abs(table[f0] * 1e-12 / estimate - 1) > ESTIMATE_TOLERANCE:
        raise BenchError(f"{name}: F {f0} ran {table[f0]:.1f} ps, the slots were cut for "
                         f"{estimate * 1e12:.1f} ps: give curve the period")
    (p_a, w_a), (p_b, w_b) = read["drift"], read[codes[0]]
    drift = (p_b - p_a) / ((sum(w_b) - sum(w_a)) / 2 * 1e9)
    dense = [c for c in codes if abs(c - f0) <= CURVE_DENSE and c != codes[0]]

    span = ["--vdd", vdd, "--from", read[dense[0]][1][0], "--to", read[dense[-1]][1][1]]
    slews = {node: lpmeasure("slew", data, f"v({node})", *span) for node in ("s4b", "s4")}
    tap = lpmeasure("pairs", data, "--a", "v(s1)", "--b", "v(t1)", *span)
    tap_fall = lpmeasure("pairs", data, "--a", "v(s1)", "--a-falling", "--b", "v(t1)",
                         "--b-falling", *span)
    phase = lpmeasure("pairs", data, "--a", "v(s1)", "--b", "v(ph0)", *span)
    memory = {}
    if small is not None:
        memory["small_code"] = small
        memory["small_after_up_ps"] = table[small]
        memory["small_after_down_ps"] = round(read["small"][0], 3)
        memory["small_diff_ps"] = round(read["small"][0] - table[small], 3)
    memory["large_code"] = f0
    memory["large_after_up_ps"] = table[f0]
    memory["large_after_down_ps"] = round(read["large"][0], 3)
    memory["large_diff_ps"] = round(read["large"][0] - table[f0], 3)
    result = {"band": band, "f0": f0, "curve": dict(sorted(table.items())),
              "rise_s4b_ps": round(slews["s4b"]["rise_ps"], 2),
              "fall_s4b_ps": round(slews["s4b"]["fall_ps"], 2),
              "rise_s4_ps": round(slews["s4"]["rise_ps"], 2),
              "fall_s4_ps": round(slews["s4"]["fall_ps"], 2),
              "tap_ps": round(tap["d_mean_ps"], 2), "tap_fall_ps": round(tap_fall["d_mean_ps"], 2),
              "phase_ps": round(phase["d_mean_ps"], 2), "memory": memory,
              "drift_ps_per_ns": round(drift, 4),
              "read_from_ns": round(windows[0][0] * 1e9, 2),
              "read_to_ns": round(windows[-1][1] * 1e9, 2), "dense_from_ns":
              round(read[dense[0]][1][0] * 1e9, 2), "dense_to_ns": round(read[dense[-1]][1][1] * 1e9, 2),
              "lanes": LANES, "phase_lanes": 1, "cpu_s": cpu_since(run, start)}
    run.log(f"curve: {result}")
    return result


# --- band ends (model bench) -------------------------------------------------------------------

def band_ends(run, vdd, mid_periods=None):
    """The period at F 0 and F 508 of every band: one transient through F 0 from band 0 up and
    F 508 from band 15 down, one whole cycle read at each code (0.2 % is enough here; the first
    cycle after a step of one band or of the whole fine range is within about 0.1 % of the
    next ones). The slots are cut from mid_periods {band: ps at mid F} (find_640's, at least
    bands 0 and 15), or from bands 0 and 15 at mid F read first."""
    start = run.cpu_seconds
    if mid_periods is None:
        fast, slow = band_scale(run, vdd)
        mid_periods = {0: fast, BANDS - 1: slow}
    known = sorted(mid_periods)
    if known[0] != 0 or known[-1] != BANDS - 1:
        raise BenchError("band_ends needs mid-F periods of bands 0 and 15 at least")

    def mid(band):
        """The chord between the nearest bands known: above the curve between them."""
        lower = max(b for b in known if b <= band)
        upper = min(b for b in known if b >= band)
        if lower == upper:
            return mid_periods[band]
        share = (band - lower) / (upper - lower)
        return mid_periods[lower] * (mid_periods[upper] / mid_periods[lower]) ** share

    order = [(b, 0) for b in range(BANDS)] + [(b, F_MAX_CODE) for b in reversed(range(BANDS))]
    # the fine range is about a tenth of the period, mid F near its middle
    steps = [Step(b, f, mid(b) * (1.0 if f == 0 else 1.08) * 1e-12,
                  skip=band_skip(order[k - 1][0] if k else None, b), read=1)
             for k, (b, f) in enumerate(order)]
    _, windows, periods = stepped(run, "band_ends", steps, vdd, RING_FREE + FIRST_READ)
    ends = {b: {} for b in range(BANDS)}
    for (b, f), p in zip(order, periods):
        ends[b][f] = round(p, 2)
    for b in range(BANDS):
        if not ends[b][0] < ends[b][F_MAX_CODE]:
            raise BenchError(f"band {b}: F {F_MAX_CODE} ({ends[b][F_MAX_CODE]} ps) is not slower "
                             f"than F 0 ({ends[b][0]} ps)")
    return {"ends_ps": ends, "read_from_ns": round(windows[0][0] * 1e9, 2),
            "read_to_ns": round(windows[-1][1] * 1e9, 2), "lanes": LANES,
            "cpu_s": cpu_since(run, start)}


# --- supply and temperature (model bench) ------------------------------------------------------

SUPPLY_STEP = 0.05
TEMP_STEP = 10.0
# each case is its own deck, all read over the same window from the start, because the period
# drifts with the time since the supply came up
SENSE_READ = 3


def header_temp():
    for line in open(os.environ["SIGNOFF_HEADER"]):
        words = line.split()
        if words and words[0].lower() == ".temp":
            return float(words[1])
    raise BenchError("the corner's header sets no .temp")


def sensitivities(run, vdd, band, f0, period_ps=None):
    """The period's sensitivity to supply (VDD +-50 mV) and to temperature (+-10 C) at band,
    f0: four decks read over the same window from the start."""
    start = run.cpu_seconds
    estimate = (period_ps if period_ps else T_OUT * 1e12) * 1e-12
    temp = header_temp()
    cases = {"vdd_low": (vdd - SUPPLY_STEP, None), "vdd_high": (vdd + SUPPLY_STEP, None),
             "temp_low": (vdd, temp - TEMP_STEP), "temp_high": (vdd, temp + TEMP_STEP)}
    period = {}
    for case, (supply, deck_temp) in cases.items():
        # the slots allow a tenth on the estimate: supply and temperature move it by a few %
        step = Step(band, f0, estimate * 1.1, skip=0, read=SENSE_READ)
        _, _, periods = stepped(run, f"sense_{case}", [step], supply, RING_FREE + FIRST_READ,
                                temp=deck_temp)
        period[case] = periods[0]
    per_volt = (period["vdd_high"] - period["vdd_low"]) / (2 * SUPPLY_STEP)
    per_kelvin = (period["temp_high"] - period["temp_low"]) / (2 * TEMP_STEP)
    return {"band": band, "f0": f0, "supply_ps_per_v": round(per_volt, 2),
            "temp_ps_per_k": round(per_kelvin, 4),
            "periods_ps": {k: round(v, 3) for k, v in period.items()}, "temp_c": temp,
            "lanes": LANES, "cpu_s": cpu_since(run, start)}

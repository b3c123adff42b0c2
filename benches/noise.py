"""Noise parameters of the loop model at the bench's corner. Every figure is an estimate from
simulated sensitivities and device noise: no transient here carries a noise source."""

import math
import os
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import CODE_PORTS, code_levels  # noqa: E402
from spicerun import SUPPLY, BenchError, figures_of, includes, lpmeasure, side_by_side  # noqa: E402

TAPS = ["1", "2", "3", "4", "1b", "2b", "3b", "4b"]
STAGE_NODES = [f"s{tap}" for tap in TAPS]


def node(tag, name):
    """A ring's node, by its copy's tag: f for a free ring, k for a kicked one."""
    return f"{tag}_{name}"


def inner(tag, name):
    """A node inside the middle stage (stage 2) of the copy's line."""
    return f"xline_{tag}.xstage2.{name}"


PHASE_REFERENCE = "s3"

# Node kinds, both on the middle stage's side a: its output, and the inner node y that the
# keepers hold. ring: the node in a ring copy; cell: the node in the one-stage deck of
# device_noise; drivers: the nodes whose devices drive it, by their names in the two.
KINDS = {
    "out": {"ring": lambda tag: node(tag, "s3"), "cell": "out",
            "drivers": {"xs.ya": lambda tag: inner(tag, "ya"), "outb": lambda tag: node(tag, "s3b")}},
    "inner": {"ring": lambda tag: inner(tag, "ya"), "cell": "xs.ya",
              "drivers": {"xs.ma": lambda tag: inner(tag, "ma"), "xs.kda": lambda tag: inner(tag, "kda")}},
}
STAGE_INPUTS = {"in": lambda tag: node(tag, "s2"), "inb": lambda tag: node(tag, "s2b")}
# The model counts eight nodes of each kind in the ring (four stages, two sides), each with the
# middle stage's sensitivity and noise shifted in phase.
NODES_PER_KIND = 8
TRAVERSALS_PER_PERIOD = 8

# The ring starts from a kicked reference pair; the free ring's first whole period after START
# gives the bias points and the phase origin of the kicks. The kicked runs hold a free copy,
# so the ring's slow settling from its start (0.2 % in period) needs no waiting.
SELECT_RELEASE = 0.6e-9
START = 1.8e-9

# Each sensitivity run holds the kicked ring and a free copy on one time grid: the kick's
# breakpoints and step changes fall on both, and so does the ring's slow settling from its
# start. Kicks of no charge then move nothing (1e-5 ps); into one ring alone they moved the
# edges by up to 0.36 ps at this step and 0.03 ps at 270 steps a period, and a polynomial fit of
# the settling left up to 0.1 ps in the shifts. The loop's step; the free ring alone runs at it
# too, so that its phases hold in the kicked runs up to the first kick.
STEPS_PER_PERIOD = 90

# Kicks: a 5 ps ramp, 5 ps flat and 5 ps ramp, charge = amplitude * 10 ps. A kick moves one of
# the ring's two waves (rising and falling edges) first and the other follows over a period or
# two; the fit takes both edges of every stage output, whose mean settles within a third of a
# period (at tt, a fit of rising edges alone left 0.06 ps of a 0.3 ps shift in the kicks that
# followed 0.75 of a period later). Edges from 10 ps before a kick's centre to 0.35 of a period
# after it are not used. At ff (band 13, F 70) the free ring's cycle is unstable in one
# direction: the difference a single 0.5 fC kick makes grows about 7 % a period (0.16 ps after
# the kick, 0.51 ps 16 periods on, 23 ps after 90; the same growth from a kick 80 ns after the
# start), so in one kicked copy every kick carries the growth of the ones before it and the
# twins read 8 to 10 % off twice the shift whatever the charge or the spacing (0.25 fC gave
# 13.7 %). A kind that fails the check runs again with each kick in a copy of its own, read
# over one period after its settle time, where the growth adds at most about a tenth of that
# mode's share. Charges: the response bends in proportion to the charge (twice 1 fC on the
# output gave 1.073 of twice the shift at ss; the inner node sits in the keepers' regenerative
# loop, and twice 0.5 fC there gave 1.053 and 0.956 at tt), while the solver's tolerances leave
# about 0.005 ps in a shift.
KICK_RAMP = 5e-12
KICK_CHARGE = {"out": 0.5e-15, "inner": 0.25e-15}
KICK_HALF_WIDTH = 10e-12
SETTLE_PERIODS = 0.35
SPACING_PERIODS = 0.5
# the run again with each kick in a copy of its own: edges read this long after the settle time
COPY_READ_PERIODS = 1.0
# kicked copies a deck beside its free copy: a ring copy takes about 0.65 GB in ngspice (21 in
# one deck took 14 GB, and one at ss was killed for memory)
COPIES_PER_DECK = 4
# such decks run one at a time in a bench (the two kinds' runs and the other decks go on beside
# it): at ss and ff both kinds take copies, and two model benches with three decks each of
# 3.3 GB would not fit in the machine's 24 GB beside the loop benches
COPY_DECKS = threading.BoundedSemaphore(1)
TRANSITION_SPAN = 0.08
KICKS_PER_TRANSITION = 7
KICKS_PER_LEVEL = 2
FIT_TOLERANCE = 0.2e-12
LINEARITY_LIMIT_PCT = 5.0

# Device noise at 8 instants across each of the node's transitions (levels of the swing) and
# the middle of each flat level.
NOISE_LEVELS = [0.03, 0.17, 0.31, 0.45, 0.55, 0.69, 0.83, 0.97]
WHITE_BAND = ("100meg", "1g")
FLICKER_BAND = ("1k", "100k")


def _wave_names(names):
    return " ".join(f"v({name})" for name in names)


def ring_copy(tag):
    """One ring: line with its tap buffers, window taps and tap copies, and the phase buffers,
    started from the shared kick and select sources through kit buffers, its codes through kit
    inverters. The lane samplers sit behind the phase buffers and are left out."""
    n = lambda name: node(tag, name)  # noqa: E731
    lines = [f"* ring {tag}",
             f"xkp_{tag} kick 0 0 vlog vlog {n('refp')} sky130_fd_sc_hd__buf_1",
             f"xkn_{tag} kick 0 0 vlog vlog {n('refn')} sky130_fd_sc_hd__inv_1",
             f"xks_{tag} selsrc 0 0 vlog vlog {n('sel')} sky130_fd_sc_hd__buf_1",
             f"xksb_{tag} selsrc 0 0 vlog vlog {n('selb')} sky130_fd_sc_hd__inv_1",
             f"xline_{tag} " + " ".join(n(x) for x in ["refp", "refn", "sel", "selb"] + STAGE_NODES
                                        + [f"t{tap}" for tap in TAPS] + ["topen", "s1n", "s4bn"]
                                        + CODE_PORTS) + f" {SUPPLY} 0 line"]
    for phase, tap in enumerate(TAPS):
        lines.append(f"xph{phase}_{tag} {n('t' + tap)} {n(f'ph{phase}')} {SUPPLY} 0 phbuf")
    for port in CODE_PORTS:
        lines.append(f"xlv_{tag}_{port} lv_{port} 0 0 vlog vlog {n(port)} sky130_fd_sc_hd__inv_1")
    return lines


def _kick_source(name, target, kicks):
    points = ["0 0"]
    for t, q, _ in kicks:
        amplitude = q / (2 * KICK_RAMP)
        points.append(f"{t - 1.5 * KICK_RAMP:.7e} 0 {t - 0.5 * KICK_RAMP:.7e} {amplitude:.6e} "
                      f"{t + 0.5 * KICK_RAMP:.7e} {amplitude:.6e} {t + 1.5 * KICK_RAMP:.7e} 0")
    return ["* kick stimulus: a kit-free current pulse into the node, a measurement, not a block",
            f"{name} 0 {target} pwl({' '.join(points)})"]


def ring_lines(run, band, f0, stop, step, tags, saves, kicks=None, kicked=None, sources=None,
               state=None):
    """A deck of ring copies from one start; kicks into the node `kicked`, and each of
    `sources` (name, node, kicks) into its own node. With state (free_state's), every copy
    starts from the free ring's saved state instead, its time counted from that instant."""
    if state is None:
        start = ["* a reference pulse pair through kit buffers starts each ring differentially",
                 "vkick kick 0 pwl(0 0 0.3n 0 0.35n {vdd})",
                 f"vsel selsrc 0 pwl(0 {{vdd}} {SELECT_RELEASE:.4g} {{vdd}} "
                 f"{SELECT_RELEASE + 50e-12:.4g} 0)"]
    else:
        start = ["* restarted: the kick and select sources at their levels after the start",
                 "vkick kick 0 {vdd}", "vsel selsrc 0 0"]
    lines = [f"* rings at band {band}, F {f0}", *includes(run),
             f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}", *start,
             "* code levels, each copy's ports through its own kit inverters"]
    levels = code_levels(band, f0)
    for port in CODE_PORTS:
        lines.append(f"vlv_{port} lv_{port} 0 {'0' if levels[port] else '{vdd}'}")
    for tag in tags:
        lines += ring_copy(tag)
    if kicks:
        lines += _kick_source("ikick", kicked, kicks)
    for name, target, copy_kicks in sources or []:
        lines += _kick_source(name, target, copy_kicks)
    if state is not None:
        lines += state_ic(state, tags)
    # A restart starts every node at its saved voltage with uic; the devices' internal body
    # nodes, out of .ic's reach, start at 0 V and settle through their body resistances at
    # once (at tt the restarted ring's edges met the uninterrupted ring's within 0.35 ps, the
    # two time grids' difference). An operating point held by the .ic lines sets them too,
    # but took 20 CPU-seconds a deck of six copies, as long as the deck's transient.
    lines += [".option klu", ".control", "set num_threads=1", f"save {_wave_names(saves)}",
              f"tran 10p {stop:.6e} 0 {step:.4g} uic",
              "set wr_singlescale", "set wr_vecnames"]
    return lines


# --- the free ring's state, for the copy decks' restart ----------------------------------------

# The state deck's copy tag: it appears in no other node or instance name, so each copy's names
# are the state's with the tag replaced.
STATE_TAG = "zq"
# the copy decks start this share of a period before the free ring's second reference edge:
# the fit wants two edges each way of every stage output between the restart and a read's
# end, KICK_CLEAR + (SETTLE_PERIODS + COPY_READ_PERIODS) periods after that edge at the
# soonest (at 0.25 a kick near the edge had one falling edge of s3 there)
RESTART_LEAD = 0.7
# a copy's kick comes at least this long after that edge, which the fit takes as its phase
# reference (lpmeasure isf wants a reference edge a half-width before every kick)
KICK_CLEAR = 2 * KICK_HALF_WIDTH
# the restarted free copy's reference edge against the uninterrupted free ring's: two runs on
# different time grids differ by up to about 0.4 ps (above), a lost state by tens of ps
RESTART_PHASE_LIMIT = 1e-12


def free_state(run, band, f0, ring, at):
    """Every node voltage of the free ring at time `at`: the free ring's deck again to `at`,
    with everything saved over its last steps only, written as an ASCII raw file. The devices'
    internal body nodes are left out (.ic can't name them). {name: volts}, names with
    STATE_TAG for the copy's tag."""
    step = ring["step"]
    lines = ring_lines(run, band, f0, at, step, [STATE_TAG], [])
    # everything saved, over the last three steps only
    lines = [line for line in lines if not line.startswith("save ")]
    lines = [f"save all\ntran 10p {at:.9e} {at - 3 * step:.9e} {step:.4g} uic"
             if line.startswith("tran ") else line for line in lines]
    lines += ["set filetype=ascii", "write free_state.raw", ".endc", ".end"]
    run.ngspice("free_state", lines)
    return read_state(run.path("free_state.raw"), at)


def read_state(path, at):
    """Node voltages at the last point of an ASCII raw file, which must be at time `at`."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        names = [text[text.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values, point = [], []
        for line in text[text.index("Values:") + 1:]:
            words = line.split()
            if len(words) == 2:
                point = [float(words[1])]
                values.append(point)
            elif len(words) == 1:
                point.append(float(words[0]))
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{os.path.basename(path)}: unparsed raw file ({error})")
    if not values or len(values[-1]) != count or names[0] != "time":
        raise BenchError(f"{os.path.basename(path)}: no whole last point")
    last = values[-1]
    if abs(last[0] - at) > 1e-15:
        raise BenchError(f"{os.path.basename(path)} ends at {last[0] * 1e9:.6f} ns, not "
                         f"{at * 1e9:.6f} ns")
    state = {}
    for name, value in zip(names[1:], last[1:]):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = value
    if not any(STATE_TAG in name for name in state):
        raise BenchError(f"{os.path.basename(path)} holds no node of the ring copy")
    return state


def state_ic(state, tags):
    """.ic lines: the shared nodes once, each copy's nodes under its own tag."""
    lines = [f"* every copy from the free ring's state ({len(state)} nodes)"]
    for name, value in state.items():
        if STATE_TAG in name:
            lines += [f".ic v({name.replace(STATE_TAG, tag)})={value:.9g}" for tag in tags]
        else:
            lines.append(f".ic v({name})={value:.9g}")
    return lines


def _crossings(data, signal, level, falling, start, stop):
    args = ["crossings", data, signal, "--level", level, "--from", start, "--to", stop]
    if falling:
        args.append("--falling")
    figures = lpmeasure(*args)
    return [figures[f"crossing_ps_{k}"] * 1e-12 for k in range(int(figures["crossing_count"]))]


def free_ring(run, vdd, band, f0, period_ps):
    """The unkicked ring to a whole period after START and a little beyond: its waveform, period
    and the phases of each node kind's transitions against the phase reference's rising edge."""
    t_guess = period_ps * 1e-12
    step = t_guess / STEPS_PER_PERIOD
    stop = START + 2.7 * t_guess
    tag = "f"
    saves = [node(tag, name) for name in STAGE_NODES] + [inner(tag, x) for x in ("ya", "ma", "kda")]
    lines = ring_lines(run, band, f0, stop, step, [tag], saves)
    lines += [f"wrdata free_ring.dat {_wave_names(saves)}", ".endc", ".end"]
    run.ngspice("free_ring", lines)
    data = run.path("free_ring.dat")
    rising = _crossings(data, node(tag, PHASE_REFERENCE), vdd / 2, False, START, stop)
    if len(rising) < 2:
        raise BenchError("the free ring has no whole period after its start")
    t_a, t_b = rising[0], rising[1]
    period = t_b - t_a
    if abs(period / t_guess - 1) > 0.02:
        raise BenchError(f"the free ring runs at {period * 1e12:.1f} ps, not near {period_ps} ps: "
                         "not the corner's 640 MHz code")
    if stop - t_b < 0.6 * period:
        raise BenchError("the free ring stops too soon after its last whole period")
    ring = {"data": data, "tag": tag, "t_a": t_a, "t_b": t_b, "period": period, "stop": stop,
            "step": step, "plan_period": t_guess, "transitions": {}}
    for kind, spec in KINDS.items():
        signal = spec["ring"](tag)
        found = {}
        for falling in (False, True):
            middle = _crossings(data, signal, vdd / 2, falling, t_a - 1e-12, t_b - 1e-12)
            if len(middle) != 1:
                raise BenchError(f"{signal} crosses VDD/2 {len(middle)} times a period "
                                 f"{'falling' if falling else 'rising'}")
            t_c = middle[0]
            times = []
            for level in NOISE_LEVELS:
                at = _crossings(data, signal, level * vdd, falling,
                                t_c - period / 2, t_c + period / 2)
                times.append(min(at, key=lambda t: abs(t - t_c)))
            found["fall" if falling else "rise"] = {"centre": t_c, "times": sorted(times)}
        ring["transitions"][kind] = found
    run.log(f"free ring: period {period * 1e12:.2f} ps, reference edge {t_a * 1e9:.4f} ns")
    return ring


def _phase(ring, t):
    return (t - ring["t_a"]) % ring["period"]


def kick_phases(ring, kind):
    """(tau, sign of h expected): dense across each transition (its VDD/2 crossing 0.08 of a
    period either side: the inner node's slow top and tail, out to 0.2 of a period from its
    crossing, carry little sensitivity), sparse across each level. A charge that helps a rising
    node brings the edges early."""
    period = ring["period"]
    spans = []
    for name in ("rise", "fall"):
        centre = ring["transitions"][kind][name]["centre"]
        spans.append((centre - TRANSITION_SPAN * period, centre + TRANSITION_SPAN * period))
    phases = []
    for (low, high), sign in zip(spans, (-1, 1)):
        for k in range(KICKS_PER_TRANSITION):
            phases.append((_phase(ring, low + (high - low) * k / (KICKS_PER_TRANSITION - 1)), sign))
    for (_, end), (begin, _) in ((spans[0], spans[1]), (spans[1], spans[0])):
        gap = (begin - end) % period
        for k in range(KICKS_PER_LEVEL):
            phases.append((_phase(ring, end + gap * (k + 1) / (KICKS_PER_LEVEL + 1)), 1))
    return phases


def _repeated_phases(ring, kind, phases):
    """The phases nearest each transition's centre: the linearity check repeats them."""
    period = ring["plan_period"]
    repeated = set()
    for name in ("rise", "fall"):
        centre = _phase(ring, ring["transitions"][kind][name]["centre"])
        repeated.add(min(phases, key=lambda p: abs((p[0] - centre + period / 2) % period
                                                   - period / 2)))
    return repeated


def kick_schedule(ring, kind, spacing=SPACING_PERIODS):
    """Kicks from the free ring's first reference edge on, each the soonest one that keeps the
    spacing, the charges' signs alternating the expected shifts. The kick nearest each
    transition's centre is repeated a period later at twice the charge, for the linearity check,
    and again a period on at its own charge. Rows: (t, q, the kick repeated or -1). The phases advance on the loop's period at this code
    (period_ps); the free ring's first period is not yet settled."""
    period = ring["plan_period"]
    pending = kick_phases(ring, kind)
    repeated = _repeated_phases(ring, kind, pending)
    kicks = []
    t_last = ring["t_a"]
    while pending:
        def soonest(phase):
            earliest = t_last + spacing * period
            return earliest + (ring["t_a"] + phase[0] - earliest) % period
        phase = min(pending, key=soonest)
        pending.remove(phase)
        t = soonest(phase)
        q = (1 if len(kicks) % 2 == 0 else -1) * phase[1] * KICK_CHARGE[kind]
        kicks.append((t, q, -1))
        t_last = t
        if phase in repeated:
            # the twin, and a period later the partner's charge again: the ring's period drifts
            # from the plan, so the twin lands a ps or two off its partner's phase, and the
            # linearity check carries h to the twin's phase between these two
            # whole periods on, at least the spacing
            apart = math.ceil(spacing) * period
            kicks.append((t + apart, 2 * q, len(kicks) - 1))
            kicks.append((t + 2 * apart, q, -1))
            t_last = t + 2 * apart
    return kicks


def _linearity_pct(linearity):
    return 100 * max(abs(ratio - 1) for ratio, _ in linearity.values())


def _isf_spread(run, vdd, band, f0, ring, kind):
    """The kicks spread over the kicked copy, SPACING_PERIODS apart, beside a free copy."""
    period = ring["period"]
    kicks = kick_schedule(ring, kind, SPACING_PERIODS)
    stop = kicks[-1][0] + (SETTLE_PERIODS + 0.35) * period
    name = f"isf_{kind}"
    saves = [node(tag, x) for tag in ("k", "f") for x in STAGE_NODES]
    pairs = [f"{node('k', x)}:{node('f', x)}" for x in STAGE_NODES]
    lines = ring_lines(run, band, f0, stop, ring["step"], ["k", "f"], saves, kicks,
                       KINDS[kind]["ring"]("k"))
    lines += [f"wrdata {name}.dat {_wave_names(saves)}", ".endc", ".end"]
    cpu = run.cpu_seconds
    run.ngspice(name, lines)
    kicks_csv = run.path(f"{name}_kicks.csv")
    with open(kicks_csv, "w") as handle:
        handle.write("t_ns,q_fc,twin\n")
        for t, q, twin in kicks:
            handle.write(f"{t * 1e9:.7f},{q * 1e15:.6g},{twin}\n")
    table = run.path(f"{name}.csv")
    figures = lpmeasure("isf", run.path(f"{name}.dat"), "--vdd", vdd, "--kicks", kicks_csv,
                        "--ref", node("k", PHASE_REFERENCE), "--settle", SETTLE_PERIODS * period,
                        "--half-width", KICK_HALF_WIDTH, "--tolerance", FIT_TOLERANCE,
                        "--from", ring["t_a"] - period / 2, "--csv", table, *pairs)
    points = [(figures[f"tau_ps_{k}"], figures[f"h_ps_per_fc_{k}"], kicks[k][1] * 1e15)
              for k in range(len(kicks))]
    linearity = {k: (figures[f"linearity_ratio_{k}"], figures[f"twin_dtau_ps_{k}"])
                 for k in range(len(kicks)) if kicks[k][2] >= 0}
    return {"table": table, "points": points, "linearity": linearity,
            "linearity_err_pct": figures["linearity_err_pct"], "period_ps": figures["period_ps"],
            "residual_rms_ps": figures["residual_rms_ps"],
            "residual_max_ps": figures["residual_max_ps"], "kicks": len(kicks),
            "copies": False, "cpu_seconds": run.cpu_seconds - cpu}


def _isf_copies(run, vdd, band, f0, ring, kind, state):
    """Each kick in a kicked copy of its own, COPIES_PER_DECK copies a deck beside a free copy;
    each read over COPY_READ_PERIODS after its settle time. Every deck restarts from the free
    ring's state (free_state) a little before its second reference edge, t_b, and each kick
    comes at its phase in the period after t_b (KICK_CLEAR on). The kicks nearest the
    transitions' centres are repeated at twice the charge in two more copies, at the same
    instant. The first deck also holds a copy kicked with no charge, which must read as the
    free copy within the fit's tolerance, and every deck's free copy must meet the
    uninterrupted free ring's t_b within RESTART_PHASE_LIMIT."""
    period = ring["period"]
    phases = kick_phases(ring, kind)
    repeated = _repeated_phases(ring, kind, phases)
    # times from here on are the restarted decks' own, counted from the saved state's instant
    restart = state["at"]
    t_ref = ring["t_b"] - restart
    copies = []  # (tag, t, q, the copy it repeats or -1)
    for k, (tau, sign) in enumerate(phases):
        t = t_ref + KICK_CLEAR + (tau - KICK_CLEAR) % period
        copies.append((f"k{k}", t, sign * KICK_CHARGE[kind], -1))
    for k, phase in enumerate(phases):
        if phase in repeated:
            copies.append((f"k{len(copies)}", copies[k][1], 2 * copies[k][2], k))
    read = (SETTLE_PERIODS + COPY_READ_PERIODS) * period
    # decks of a free copy and COPIES_PER_DECK kicked ones, in the order of their kicks
    order = sorted(range(len(copies)), key=lambda k: copies[k][1])
    groups = [order[g:g + COPIES_PER_DECK] for g in range(0, len(order), COPIES_PER_DECK)]
    # the zero-charge copy, at the first deck's first kick (its source's corners on the grid)
    zero = ("z", copies[groups[0][0]][1], 0.0, -1)
    cpu = run.cpu_seconds

    def one_deck(deck_run, g, group):
        """A free copy and the group's kicked copies in one deck, each kicked copy read."""
        members = [copies[k] for k in group] + ([zero] if g == 0 else [])
        stop = max(t for _, t, _, _ in members) + read + 0.1 * period
        tags = ["f"] + [tag for tag, _, _, _ in members]
        saves = [node(tag, x) for tag in tags for x in STAGE_NODES]
        sources = [(f"ikick_{tag}", KINDS[kind]["ring"](tag), [(t, q, -1)])
                   for tag, t, q, _ in members]
        name = f"isf_{kind}_copies_{g}"
        lines = ring_lines(deck_run, band, f0, stop, ring["step"], tags, saves, sources=sources,
                           state=state["nodes"])
        lines += [f"wrdata {name}.dat {_wave_names(saves)}", ".endc", ".end"]
        with COPY_DECKS:
            deck_run.ngspice(name, lines)
        data = deck_run.path(f"{name}.dat")
        edges = _crossings(data, node("f", PHASE_REFERENCE), vdd / 2, False, 0, stop)
        if not edges:
            raise BenchError(f"{name}: the free copy has no reference edge")
        phase = min(edges, key=lambda t: abs(t - t_ref)) - t_ref
        if abs(phase) > RESTART_PHASE_LIMIT:
            raise BenchError(f"{name}: the restarted free copy's reference edge is "
                             f"{phase * 1e12:+.2f} ps off the free ring's: the state was not "
                             "carried over")
        checks = {"restart_phase_ps": phase * 1e12}
        if g == 0:
            checks["zero_charge_ps"] = _zero_copy(data, vdd, stop) * 1e12
            if checks["zero_charge_ps"] > FIT_TOLERANCE * 1e12:
                raise BenchError(f"{name}: the copy kicked with no charge reads "
                                 f"{checks['zero_charge_ps']:.3f} ps off the free copy")
        read_copies = {}
        for k in group:
            tag, t, q, _ = copies[k]
            kicks_csv = deck_run.path(f"{name}_{tag}_kicks.csv")
            with open(kicks_csv, "w") as handle:
                handle.write(f"t_ns,q_fc,twin\n{t * 1e9:.7f},{q * 1e15:.6g},-1\n")
            pairs = [f"{node(tag, x)}:{node('f', x)}" for x in STAGE_NODES]
            read_copies[k] = lpmeasure("isf", data, "--vdd", vdd, "--kicks",
                                       kicks_csv, "--ref", node(tag, PHASE_REFERENCE), "--settle",
                                       SETTLE_PERIODS * period, "--half-width", KICK_HALF_WIDTH,
                                       "--tolerance", FIT_TOLERANCE, "--from", 0,
                                       "--to", t + read, *pairs)
        return read_copies, checks

    # the decks side by side, up to the bench's ngspice slots
    done, _ = side_by_side(run, [(f"copies_{g}", one_deck, (g, group), False)
                                 for g, group in enumerate(groups)])
    found, phases_off, zero_off = {}, [], None
    for read_copies, checks in done.values():
        found |= read_copies
        phases_off.append(checks["restart_phase_ps"])
        zero_off = checks.get("zero_charge_ps", zero_off)
    run.log(f"isf {kind}: restarted {restart * 1e9:.4f} ns; free copies' reference edge "
            f"{min(phases_off):+.3f} to {max(phases_off):+.3f} ps off the free ring's; the "
            f"zero-charge copy {zero_off:.5f} ps off the free copy at most")
    points, rows, rms, worst, periods = [], [], [], 0.0, []
    for k, (tag, t, q, _) in enumerate(copies):
        figures = found[k]
        points.append((figures["tau_ps_0"], figures["h_ps_per_fc_0"], q * 1e15))
        rows.append(f"{k},{figures['tau_ps_0']:.4f},{q * 1e15:.6g},{figures['shift_ps_0']:.5f},"
                    f"{figures['h_ps_per_fc_0']:.6f}")
        rms.append(figures["residual_rms_ps"])
        worst = max(worst, figures["residual_max_ps"])
        periods.append(figures["period_ps"])
    # a twin against its partner, at the same instant and so the same phase
    linearity = {k: (points[k][1] / points[partner][1], points[k][0] - points[partner][0])
                 for k, (_, _, _, partner) in enumerate(copies) if partner >= 0}
    table = run.path(f"isf_{kind}_copies.csv")
    with open(table, "w") as handle:
        handle.write("kick,tau_ps,q_fc,shift_ps,h_ps_per_fc\n" + "\n".join(rows) + "\n")
    return {"table": table, "points": points, "linearity": linearity,
            "linearity_err_pct": _linearity_pct(linearity),
            "period_ps": sum(periods) / len(periods),
            "residual_rms_ps": math.sqrt(sum(r * r for r in rms) / len(rms)),
            "residual_max_ps": worst, "kicks": len(copies), "copies": True,
            "restart_ns": restart * 1e9, "restart_phase_ps": max(phases_off, key=abs),
            "zero_charge_ps": zero_off, "cpu_seconds": run.cpu_seconds - cpu}


def _zero_copy(data, vdd, stop):
    """The largest difference of any stage output's edge (both ways) between the copy kicked
    with no charge (z) and the free copy (f), in s."""
    worst = 0.0
    for name in STAGE_NODES:
        for falling in (False, True):
            free = _crossings(data, node("f", name), vdd / 2, falling, 0, stop)
            copy = _crossings(data, node("z", name), vdd / 2, falling, 0, stop)
            if len(free) != len(copy) or not free:
                raise BenchError(f"the zero-charge copy's {name} has {len(copy)} edges, the free "
                                 f"copy's {len(free)}")
            worst = max([worst] + [abs(a - b) for a, b in zip(free, copy)])
    return worst


def isf(run, vdd, band, f0, period_ps, ring=None):
    """Impulse sensitivity of the free ring's node kinds ("A General Theory of Phase Noise in
    Electrical Oscillators", Hajimiri and Lee, the impulse sensitivity function), in time: the
    shift of all later edges per charge into the node at phase tau after the middle stage
    output's rising edge (ps/fC). One transient a kind, holding the kicked ring and a free
    copy, the kicks spread over a period; a kind whose twins fail the linearity check runs
    again with each kick in a copy of its own. An estimate from simulated sensitivities."""
    if ring is None:
        ring = free_ring(run, vdd, band, f0, period_ps)
    # the free ring's saved state, made once for both kinds, when a kind first needs it
    shared = {"lock": threading.Lock(), "state": None}

    def state(kind_run):
        with shared["lock"]:
            if shared["state"] is None:
                at = ring["t_b"] - RESTART_LEAD * ring["period"]
                shared["state"] = {"at": at, "nodes": free_state(kind_run, band, f0, ring, at)}
            return shared["state"]

    done, _ = side_by_side(run, [(kind, _isf_kind, (vdd, band, f0, ring, kind, state), False)
                                 for kind in KINDS])
    return {"ring": ring, "kinds": {kind: done[kind] for kind in KINDS}}


def _isf_kind(run, vdd, band, f0, ring, kind, state):
    """One node kind's ISF: the kicks spread over one kicked copy, or, where its twins fail the
    linearity check, each kick in a copy of its own, restarted from the free ring's state."""
    data = _isf_spread(run, vdd, band, f0, ring, kind)
    run.log(f"isf {kind}: {data['kicks']} kicks, residual rms {data['residual_rms_ps']:.3f} "
            f"ps, linearity {data['linearity_err_pct']:.2f} %")
    if data["linearity_err_pct"] > LINEARITY_LIMIT_PCT:
        run.log(f"isf {kind}: linearity {data['linearity_err_pct']:.2f} %, run again with "
                "each kick in a copy of its own")
        data = _isf_copies(run, vdd, band, f0, ring, kind, state(run))
        run.log(f"isf {kind}: {data['kicks']} copies, residual rms "
                f"{data['residual_rms_ps']:.3f} ps, linearity "
                f"{data['linearity_err_pct']:.2f} %")
        if data["linearity_err_pct"] > LINEARITY_LIMIT_PCT:
            raise BenchError(f"isf {kind}: twice the charge moves the edges "
                             f"{data['linearity_err_pct']:.1f} % off twice the shift, "
                             "each kick in a copy of its own: the kicks are not small")
    return data


def _sample(data, t, signals):
    figures = lpmeasure("sample", data, "--at", t, *[f"v({s})" for s in signals])
    return {s: figures["value_" + s.replace(".", "_")] for s in signals}


def noise_instants(ring, kind):
    """Times in the free ring's whole period: eight across each transition, one in the middle
    of each level."""
    period = ring["period"]
    rise = ring["transitions"][kind]["rise"]["times"]
    fall = ring["transitions"][kind]["fall"]["times"]
    high = rise[-1] + ((fall[0] - rise[-1]) % period) / 2
    low = fall[-1] + ((rise[0] - fall[-1]) % period) / 2
    return [ring["t_a"] + _phase(ring, t) for t in rise + [high] + fall + [low]]


def device_noise(run, vdd, band, f0, period_ps, ring=None):
    """Short-circuit noise current of each node kind at the cycle's bias points: one stage, the
    node held at its ring voltage by a source through a 0 V probe, the stage's inputs and the
    nodes that drive the devices on the node held at theirs, the codes at their levels; .noise
    of the probe current through a current-controlled voltage source (noiseless), on the
    default solver (KLU breaks .noise). White level from 100 MHz to 1 GHz and flicker
    coefficient from 1 kHz to 100 kHz at each instant. The next stage's mux pass devices also
    touch the output node; their noise enters between the output and the next stage's mux
    node, which move together through the pass device, and is left out."""
    if ring is None:
        ring = free_ring(run, vdd, band, f0, period_ps)
    levels = code_levels(band, f0)
    # the middle stage's code ports, named as the line names them
    ports = ([f"c{bit}" for bit in range(4)] + [f"cb{bit}" for bit in range(4)]
             + [f"fnb2_{bit}" for bit in range(4)] + [f"ft2_{bit}" for bit in range(7)]
             + [f"ftb2_{bit}" for bit in range(7)])
    tag = ring["tag"]
    result = {}
    for kind, spec in KINDS.items():
        holds = {cell: name(tag) for cell, name in STAGE_INPUTS.items()}
        holds.update({cell: name(tag) for cell, name in spec["drivers"].items()})
        instants = noise_instants(ring, kind)
        held = spec["ring"](tag)
        signals = [held] + list(holds.values())
        lines = [f"* {kind} node noise at the ring's bias points", *includes(run),
                 f"vsupply {SUPPLY} 0 {{vdd}}",
                 "* the middle stage; its mux's reference side tied off as in the line",
                 f"xs in inb 0 {SUPPLY} 0 {SUPPLY} out outb {' '.join(ports)} {SUPPLY} 0 dstage"]
        for port in ports:
            lines.append(f"vc_{port} {port} 0 {'{vdd}' if levels[port] else '0'}")
        lines += ["* the node, through the probe; its drivers and the stage inputs",
                  "vhold hold 0 dc 0 ac 1", f"vprobe hold {spec['cell']} 0",
                  "hsense sense 0 vprobe 1"]
        names = {}
        for index, cell_node in enumerate(holds):
            names[cell_node] = f"vd{index}"
            lines.append(f"vd{index} {cell_node} 0 dc 0")
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        rows = []
        for index, t in enumerate(instants):
            values = _sample(ring["data"], t, signals)
            control.append(f"alter vhold dc = {values[held]:.6f}")
            for cell_node, ring_signal in holds.items():
                control.append(f"alter {names[cell_node]} dc = {values[ring_signal]:.6f}")
            control += ["noise v(sense) vhold dec 10 1k 10g", "setplot previous",
                        f"wrdata noise_{kind}_{index}.dat onoise_spectrum"]
            rows.append((_phase(ring, t), values[held]))
        control += [".endc", ".end"]
        cpu = run.cpu_seconds
        run.ngspice(f"noise_{kind}", lines + control)
        table = run.path(f"noise_{kind}.csv")
        points = []
        with open(table, "w") as handle:
            handle.write("tau_ps,white_pa2_per_hz,flicker_pa2\n")
            for index, (tau, volts) in enumerate(rows):
                fit = lpmeasure("noisefit", run.path(f"noise_{kind}_{index}.dat"),
                                "--white-from", WHITE_BAND[0], "--white-to", WHITE_BAND[1],
                                "--flicker-from", FLICKER_BAND[0], "--flicker-to", FLICKER_BAND[1])
                handle.write(f"{tau * 1e12:.4f},{fit['white_pa2_per_hz']:.6g},{fit['flicker_pa2']:.6g}\n")
                points.append((tau * 1e12, volts, fit["white_pa2_per_hz"], fit["flicker_pa2"],
                               fit["misfit_pct"]))
        result[kind] = {"table": table, "points": points, "cpu_seconds": run.cpu_seconds - cpu}
    return result


def ring_jitter(isf_result, noise_result):
    """White jitter of a stage traversal and the flicker of the ring's fractional period, from
    the sensitivities and the device noise (an estimate from simulated sensitivities)."""
    period = sum(k["period_ps"] for k in isf_result["kinds"].values()) / len(isf_result["kinds"])
    tables = []
    for kind in KINDS:
        tables += [isf_result["kinds"][kind]["table"], noise_result[kind]["table"]]
    # eight nodes of each kind in the ring, eight traversals a period
    figures = lpmeasure("ringjitter", "--period", period * 1e-12, "--nodes", NODES_PER_KIND,
                        "--traversals", TRAVERSALS_PER_PERIOD, *tables)
    return {"white_ps": figures["white_ps"], "flicker_h": figures["flicker_h_ppm2"] * 1e-12,
            "period_sigma_ps": figures["period_sigma_ps"],
            "kinds": {kind: {"white_var_fs2": figures[f"white_var_fs2_{k}"],
                             "flicker_c_fs": figures[f"flicker_c_fs_{k}"]}
                      for k, kind in enumerate(KINDS)}}


# --- buffers and detector --------------------------------------------------------------------

EDGE_STEP = 1e-12
BUFFER_BAND = ("1k", "10g")


def _tap_load(tap, tag, replica=True):
    """A tap buffer output's load in the line: a divider clock inverter copy, a detector
    replica pass (t4b feeds the detector itself instead), and its phase buffer with the lane
    loads."""
    lines = [f"xtl_ck_{tag} {tap} {SUPPLY} 0 selgen_tap",
             f"xtl_ph_{tag} {tap} ph_{tag} {SUPPLY} 0 phbuf", *_lane_load(f"ph_{tag}", tag)]
    if replica:
        lines.append(f"xtl_pd_{tag} {tap} dp_{tag} dy_{tag} {SUPPLY} 0 bbpd_pass")
    return lines


def _lane_load(phase, tag):
    lines = [f"xwire_{tag} {phase} phf_{tag} 0 wire50f"]
    for lane in range(4):
        lines.append(f"xlane_{tag}_{lane} phf_{tag} {SUPPLY} 0 lanesampler")
    return lines


def _selgen_load(ref, tag, reset=False):
    """selgen on the reference buffer's output, its other inputs held by kit inverters: armed
    with the window open, or in reset (so that none of its latches sits at its metastable
    point while the reference is held at mid-rail; its gates on the reference are the same)."""
    inputs = {"st7": 1, "wtap": 0, "s1n": 1, "s4bn": 1, "park": 0, "inj": 1,
              "rstb": 0 if reset else 1}
    lines = []
    for name, level in inputs.items():
        lines += [f"vsg_{name}_{tag} sgk_{name}_{tag} 0 {'0' if level else '{vdd}'}",
                  f"xsg_{name}_{tag} sgk_{name}_{tag} 0 0 vlog vlog sg_{name}_{tag} "
                  "sky130_fd_sc_hd__inv_1"]
    ports = " ".join(f"sg_{name}_{tag}" for name in inputs)
    outputs = " ".join(f"sgo_{name}_{tag}" for name in
                       ("refp", "refn", "sel", "selb", "injected", "parked", "late", "pre"))
    lines.append(f"xsg_{tag} {ref} {ports} {outputs} {SUPPLY} 0 selgen")
    return lines


def _trip_points(run, vdd, cells):
    """Each bare buffer's input level where its output crosses VDD/2: a coarse and a fine DC
    sweep. The loads are gates only and leave the DC transfer as it is; a sweep with selgen on
    the reference buffer took 30 ms a point."""
    half = vdd / 2
    lines = ["* buffer trip points", *includes(run), f"vsupply {SUPPLY} 0 {{vdd}}"]
    control = [".control", "set num_threads=1"]
    for cell in cells:
        lines += [f"vin_{cell} in_{cell} 0 dc 0", f"x_{cell} in_{cell} out_{cell} {SUPPLY} 0 {cell}"]
        control += [f"dc vin_{cell} 0 {vdd} 10m",
                    f"meas dc coarse_{cell} when v(out_{cell})={half}",
                    f"let low = coarse_{cell} - 0.004", f"let high = coarse_{cell} + 0.004",
                    f"dc vin_{cell} $&low $&high 20u",
                    f"meas dc trip_{cell} when v(out_{cell})={half}",
                    f"echo \"{cell} = $&trip_{cell}\" >> trips.txt"]
    if os.path.exists(run.path("trips.txt")):
        os.remove(run.path("trips.txt"))
    run.ngspice("buffer_trips", lines + control + [".endc", ".end"])
    trips = _read_bias(run, "trips.txt")
    for cell in cells:
        if cell not in trips or not 0 < trips[cell] < vdd:
            raise BenchError(f"{cell}: no trip point found")
    return trips


def _buffer_noise(run, vdd, name, cell, load, trip):
    """Output noise of one buffer with its load, its input held by a source at the trip point;
    the spectrum file."""
    half = vdd / 2
    lines = [f"* {name} at its switching bias", *includes(run), f"vsupply {SUPPLY} 0 {{vdd}}",
             "vlog vlog 0 {vdd}", f"vin in 0 dc {trip:.7f} ac 1", f"xb in out {SUPPLY} 0 {cell}",
             *load, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "let bias = v(out)", f"echo \"bias = $&bias\" > bias_{name}.txt",
             "noise v(out) vin dec 10 1k 10g", "setplot previous",
             f"wrdata noise_{name}.dat onoise_spectrum", ".endc", ".end"]
    run.ngspice(f"noise_{name}", lines)
    bias = _read_bias(run, f"bias_{name}.txt")["bias"]
    if abs(bias - half) > 0.05 * vdd:
        raise BenchError(f"{name}: the output sits at {bias:.3f} V at the trip point")
    return run.path(f"noise_{name}.dat")


def _read_bias(run, name):
    return figures_of(open(run.path(name)).read())


def buffer_jitter(run, vdd):
    """Additive jitter of the reference buffer (refbuf_ps) and of the phase path (phbuf_ps, the
    tap buffer's and the phase buffer's in RSS): each buffer's output noise at its switching
    bias (input held where the output crosses VDD/2), integrated from 1 kHz to 10 GHz, over the
    output's slope at VDD/2 on a real edge into the same load. An estimate from device noise:
    the noise at the crossing stands for the noise along the edge."""
    trips = _trip_points(run, vdd, ["refbuf", "tapbuf", "phbuf"])
    spectra = {"refbuf": _buffer_noise(run, vdd, "refbuf", "refbuf",
                                       _selgen_load("out", "n", reset=True), trips["refbuf"]),
               "tapbuf": _buffer_noise(run, vdd, "tapbuf", "tapbuf", _tap_load("out", "n"),
                                       trips["tapbuf"]),
               "phbuf": _buffer_noise(run, vdd, "phbuf", "phbuf", _lane_load("out", "n"),
                                      trips["phbuf"])}
    lines = ["* buffers on real edges: kit buffers from a PWL source, the reference through its",
             "* buffer into selgen, the phase path through a tap buffer loaded as a ring tap",
             *includes(run), f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
             "vedge edge 0 pwl(0 0 0.3n 0 0.35n {vdd} 1n {vdd} 1.05n 0)",
             "xde_r edge 0 0 vlog vlog ein_r sky130_fd_sc_hd__buf_2",
             f"xe_r ein_r eout_r {SUPPLY} 0 refbuf", *_selgen_load("eout_r", "r"),
             "xde_t edge 0 0 vlog vlog ein_t sky130_fd_sc_hd__buf_2",
             f"xe_t ein_t eout_t {SUPPLY} 0 tapbuf", *_tap_load("eout_t", "t"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.1p 1.7n 0 {EDGE_STEP:.3g}",
             "wrdata buffer_edges.dat v(eout_r) v(eout_t) v(ph_t)", ".endc", ".end"]
    run.ngspice("buffer_edges", lines)
    edges = {"refbuf": "eout_r", "tapbuf": "eout_t", "phbuf": "ph_t"}
    result = {}
    for name, spectrum in spectra.items():
        rms_uv = lpmeasure("noiserms", spectrum, "--from", BUFFER_BAND[0],
                           "--to", BUFFER_BAND[1])["rms_uv"]
        slew = lpmeasure("slewrate", run.path("buffer_edges.dat"), edges[name], "--vdd", vdd)
        result[name] = {"rms_uv": rms_uv, "rise_mv_per_ps": slew["rise_mv_per_ps"],
                        "fall_mv_per_ps": slew["fall_mv_per_ps"],
                        "jitter_ps": rms_uv * 1e-3 / slew["rise_mv_per_ps"]}
    return {"refbuf_ps": result["refbuf"]["jitter_ps"],
            "phbuf_ps": math.hypot(result["tapbuf"]["jitter_ps"], result["phbuf"]["jitter_ps"]),
            "buffers": result}


def detector_noise(run, vdd):
    """The detector's input-referred noise in time (det_noise_ps), an estimate from device
    noise: its input pair at the decision bias (both replica nodes held at VDD/2 by sources,
    the clock at evaluation, the latch balanced), the output noise across the latch nodes
    referred to the input through the gain from the pair's gate, integrated from 1 kHz up to
    where that gain has fallen 3 dB (the regeneration bandwidth), over the slope of the data
    edge at the pair's gate at VDD/2 (the ring tap buffer's edge through the replica pass).
    The noise of a decision is taken as that of the balanced small-signal circuit; the latch's
    growth after it is left out."""
    half = vdd / 2
    lines = ["* detector at its decision bias, and on a real data edge", *includes(run),
             f"vsupply {SUPPLY} 0 {{vdd}}", "vlog vlog 0 {vdd}",
             "* noise copy: reference high, its complement low, data high; the pair's gates held",
             "vn_clk nclk 0 {vdd}", "vn_clkb nclkb 0 0", "vn_d nd 0 {vdd}",
             f"xn nclk nclkb nd nearly {SUPPLY} 0 bbpd",
             f"vn_rd xn.rd 0 dc {half} ac 1", f"vn_rc xn.rc 0 dc {half}",
             "* edge copy: the clock held at evaluation by kit inverters; the data from t4b's",
             "* tap buffer with its loads, driven by a kit buffer",
             "vk_hi khi 0 0", "vk_lo klo 0 {vdd}",
             "xk_clk khi 0 0 vlog vlog eclk sky130_fd_sc_hd__inv_1",
             "xk_clkb klo 0 0 vlog vlog eclkb sky130_fd_sc_hd__inv_1",
             "vedge edge 0 pwl(0 0 0.3n 0 0.35n {vdd} 1n {vdd} 1.05n 0)",
             "xde edge 0 0 vlog vlog etin sky130_fd_sc_hd__buf_2",
             f"xet etin et {SUPPLY} 0 tapbuf", *_tap_load("et", "dt", replica=False),
             f"xe eclk eclkb et eearly {SUPPLY} 0 bbpd",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.1p 1.6n 0 {EDGE_STEP:.3g}",
             "wrdata detector_edge.dat v(et) v(xe.rd)",
             "op", "let skew = v(xn.on) - v(xn.op)",
             "echo \"skew = $&skew\" > bias_detector.txt",
             "noise v(xn.on, xn.op) vn_rd dec 20 1k 1t", "setplot previous",
             "wrdata noise_detector.dat inoise_spectrum onoise_spectrum", ".endc", ".end"]
    run.ngspice("detector", lines)
    skew = _read_bias(run, "bias_detector.txt")["skew"]
    if abs(skew) > 0.01 * vdd:
        raise BenchError(f"detector: the latch is not balanced at the decision bias ({skew:.3f} V)")
    noise = lpmeasure("detnoise", run.path("noise_detector.dat"), "--from", "1k")
    gate = lpmeasure("slewrate", run.path("detector_edge.dat"), "xe.rd", "--vdd", vdd)
    tap = lpmeasure("slewrate", run.path("detector_edge.dat"), "et", "--vdd", vdd)
    return {"det_noise_ps": noise["input_rms_uv"] * 1e-3 / gate["rise_mv_per_ps"],
            "input_rms_uv": noise["input_rms_uv"], "gain": noise["gain"],
            "bandwidth_mhz": noise["bandwidth_mhz"], "gate_mv_per_ps": gate["rise_mv_per_ps"],
            "tap_mv_per_ps": tap["rise_mv_per_ps"]}


def noise_parameters(run, vdd, band, f0, period_ps):
    """The five noise parameters of the loop model at the corner, with what they come from and
    each function's CPU seconds. Estimates from simulated sensitivities and device noise."""
    cpu = {}
    start = run.cpu_seconds
    ring = free_ring(run, vdd, band, f0, period_ps)
    cpu["free_ring"] = run.cpu_seconds - start
    # the rest needs only the free ring: side by side
    done, seconds = side_by_side(run, [
        ("isf", isf, (vdd, band, f0, period_ps, ring), False),
        ("device_noise", device_noise, (vdd, band, f0, period_ps, ring), False),
        ("buffer_jitter", buffer_jitter, (vdd,), False),
        ("detector_noise", detector_noise, (vdd,), False)])
    cpu |= seconds
    sensitivity, device = done["isf"], done["device_noise"]
    buffers, detector = done["buffer_jitter"], done["detector_noise"]
    jitter = ring_jitter(sensitivity, device)
    return {"white_ps": jitter["white_ps"], "flicker_h": jitter["flicker_h"],
            "refbuf_ps": buffers["refbuf_ps"], "phbuf_ps": buffers["phbuf_ps"],
            "det_noise_ps": detector["det_noise_ps"],
            "ring": jitter, "isf": sensitivity, "device": device, "buffers": buffers,
            "detector": detector, "cpu_seconds": cpu}


def print_figures(parameters):
    print("# noise parameters: estimates from simulated sensitivities and device noise")
    for name in ("white_ps", "flicker_h", "refbuf_ps", "phbuf_ps", "det_noise_ps"):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"ring_period_sigma_ps = {parameters['ring']['period_sigma_ps']:.6g}")
    print(f"ring_sigma_8_cycles_ps = {math.sqrt(64) * parameters['white_ps']:.6g}")
    for kind, data in parameters["isf"]["kinds"].items():
        print(f"isf_{kind}_linearity_err_pct = {data['linearity_err_pct']:.4g}")
        print(f"isf_{kind}_own_copies = {1 if data['copies'] else 0}")
    for name, seconds in parameters["cpu_seconds"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")

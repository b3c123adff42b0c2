#!/usr/bin/env python3
"""Line studies on the line bench's decks (benches/line.py); no row reads them.

usage: line_study.py lanes | checks

lanes: the sweep band's two ends with the phase buffers, their wire and the lane samplers on
every tap (lanes_period_ppm: what they move the period; lanes_t_f_pct: the band's fine span),
and the two starts from all nodes at 0 V with a supply ramp: the reference-driven start (two
reference pulses with select high, then select low; startup_ok) and the free start, which no
edge of the ring starts (dead_start).

checks: what the bench's lean settings give up, at the corner run. The bench's band cases
(two cycles), then the same cases at the same steps and length (three cycles) from each case's
own operating point, as the bench starts them, and by Newton from one ring state (nodesets), a
start the bench does not take; and the carry sweep at 200 and 100 steps a period, each on the
bench's band ends."""
import os
import re
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'benches'))
import line  # noqa: E402
from line import (CARRY_CYCLES, F_MAX, MARGIN, STEPS_PER_PERIOD, SWEEP_BAND, Case,  # noqa: E402
                  band_periods, carry_periods, carry_run, crossings, netlist, precise_cases,
                  set_codes, side_by_side, tuning_figures)

# reference-driven start: select falls at 4.45 ns; the free start reads from 3 ns on
START_FROM = 4.45e-9
START_CYCLES = 3
DEAD_FROM = 3e-9
DEAD_EDGES = 3
# the bench's band cases before its ring-state start, and the carry sweep's steps compared
OLD_CYCLES = 3
STEP_SETTINGS = (200, 100)
# the ring state a band case's Newton can start from (nodesets): the line at rest with select
# high, band 0, F 0, from one operating point a deck
STATE_BAND = 0
STATE_F = 0


def parse_state(text):
    """Node voltages of an operating point from ngspice's 'print all' lines (name = volts);
    device-internal nodes (name#...) and branch currents are left out. A line of any other
    form, or a state without the ring's nodes, fails."""
    state = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(r'^\s*(\S+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$', line)
        if not match:
            raise RuntimeError('ring state: unparsed line %r' % line)
        name, value = match.group(1), float(match.group(2))
        if '#' in name:
            continue
        if name in state:
            raise RuntimeError('ring state: %s twice' % name)
        state[name] = value
    for node in ('s1', 's1b', 's4', 's4b', 't1', 'sel', 'xline.xstage1.ya', 'xline.xstage1.ta0'):
        if node not in state:
            raise RuntimeError('ring state: no node %s' % node)
    return state


def ring_state(vdd, tag='state'):
    """The line at rest with select high (band STATE_BAND, F STATE_F): every node of one
    operating point, by gmin stepping. A band case's operating point can start from it: nodes
    held there, then Newton, which converges in a few iterations where at ff gmin stepping
    took 4 to 6 s a case. The off fine units' floating nodes start at an operating point's
    levels, but not at the levels each case's own gmin stepping finds (notes/bench_checks.md).
    A transient with uic from these voltages is no such start: the devices' internal body
    nodes can't take an initial condition, start at 0 V, and the first step pulls every node
    toward mid-supply, the floating nodes with them."""
    d = os.environ['SIGNOFF_DIR']
    path = os.path.join(d, tag + '.txt')
    if os.path.exists(path):
        os.remove(path)
    line.simulate(tag, netlist(vdd) + ['.control', 'set num_threads=1'] + set_codes(STATE_BAND, STATE_F, vdd)
             + ['op', 'print all > %s' % path])
    with open(path) as handle:
        return parse_state(handle.read())


def start_deck(vdd, period):
    """Supply ramp from all nodes at 0 V, band SWEEP_BAND at F = 0, from the band's period:
    the reference-driven start, then the free start."""
    d = os.environ['SIGNOFF_DIR']
    out = netlist(vdd) + line.control_head(vdd) + set_codes(SWEEP_BAND, 0, vdd)
    out.append('alter @vsupply[pwl] = [ 0 0 1e-9 %g 1 %g ]' % (vdd, vdd))
    out.append('alter @vselsrc[pwl] = [ 0 0 1e-9 %g 4.4e-9 %g 4.45e-9 0 1 0 ]' % (vdd, vdd))
    out.append('alter @vrefsrc[pwl] = [ 0 0 1.5e-9 0 1.55e-9 %g 2.3e-9 %g 2.35e-9 0 3.1e-9 0 '
               '3.15e-9 %g 3.9e-9 %g 3.95e-9 0 1 0 ]' % (vdd, vdd, vdd, vdd))
    guess = MARGIN * period
    tmax = guess / STEPS_PER_PERIOD
    out.append('tran %g %g 0 %g uic' % (tmax, START_FROM + (START_CYCLES + 1.5) * guess, tmax))
    out.append('wrdata %s v(t1)' % os.path.join(d, 'start_ramp.txt'))
    out.append('destroy all')
    out.append('alter @vselsrc[pwl] = [ 0 0 1 0 ]')
    out.append('alter @vrefsrc[pwl] = [ 0 0 1 0 ]')
    out.append('tran %g %g 0 %g uic' % (tmax, DEAD_FROM + (DEAD_EDGES + 0.5) * guess, tmax))
    out.append('wrdata %s v(t1)' % os.path.join(d, 'start_dead.txt'))
    return out


def sweep_band_ends(vdd):
    """The sweep band's two band cases, as the bench runs them."""
    cases = [case for case in line.band_cases() if case[1] == SWEEP_BAND]
    fast, slow = cases[0][0], cases[1][0]
    cases = [(fast, SWEEP_BAND, 0, line.FIRST_GUESS), (slow, SWEEP_BAND, F_MAX, (line.FIRST_RANGE, fast, fast, fast))]
    return band_periods(vdd, None, cases=cases)


def lanes(vdd):
    periods, lags, _ = sweep_band_ends(vdd)
    lag = lags[(SWEEP_BAND, 0)]
    ends = [(f, periods[(SWEEP_BAND, f)]) for f in (0, F_MAX)]
    bare = [('bare%02d_f%03d' % (SWEEP_BAND, f), SWEEP_BAND, f, period, lag) for f, period in ends]
    loaded = [('loaded%02d_f%03d' % (SWEEP_BAND, f), SWEEP_BAND, f, period, lag) for f, period in ends]
    side_by_side([('loaded', carry_run(loaded, vdd, lanes=True)), ('bare', carry_run(bare, vdd)),
                  ('start', start_deck(vdd, periods[(SWEEP_BAND, 0)]))])
    without = carry_periods(vdd, bare)
    with_lanes = carry_periods(vdd, loaded)

    # the reference-driven start must run to the end; the free start is its own figure
    ramp = Case('start_ramp', vdd, start=START_FROM)
    startup_ok = 0 if ramp.stopped() or len(ramp.rising) < START_CYCLES + 1 else 1
    dead = crossings(os.path.join(os.environ['SIGNOFF_DIR'], 'start_dead.txt'), vdd)
    dead_start = 0 if len([t for t in dead if t > DEAD_FROM]) >= DEAD_EDGES else 1

    key = lambda f: (SWEEP_BAND, f)  # noqa: E731
    for f in (0, F_MAX):
        print('note: band %d F %d with them %.3f ps, without %.3f ps (%+.1f ppm)'
              % (SWEEP_BAND, f, 1e12 * with_lanes[key(f)], 1e12 * without[key(f)],
                 1e6 * (with_lanes[key(f)] / without[key(f)] - 1)))
    span = without[key(F_MAX)] - without[key(0)]
    print('lanes_period_ppm = %.3g' % max(1e6 * abs(with_lanes[key(f)] / without[key(f)] - 1) for f in (0, F_MAX)))
    print('lanes_t_f_pct = %.3g' % (100 * ((with_lanes[key(F_MAX)] - with_lanes[key(0)]) / span - 1)))
    print('startup_ok = %d' % startup_ok)
    print('dead_start = %d' % dead_start)


def worst(new, old):
    """Largest |new/old - 1| over the keys of old, in percent, and its key."""
    if set(new) != set(old):
        raise RuntimeError('the two runs read different cases')
    key = max(old, key=lambda k: abs(new[k] / old[k] - 1))
    return 100 * (new[key] / old[key] - 1), key


def checks(vdd):
    # the bench's band cases: two cycles, each guessed from those before it
    new, new_lags, _ = band_periods(vdd, None, 'tuning_bench')
    # the same cases at the same steps and length, run to three cycles, from each case's own
    # operating point (the bench's start) and by Newton from one ring state
    state = ring_state(vdd)
    fixed = lambda prefix: [('%s%02d_f%03d' % (prefix, band, f), band, f, period)  # noqa: E731
                            for (band, f), period in sorted(new.items())]
    runs = {}
    decks = [('fixed_op', line.band_run(fixed('opband'), vdd, None, OLD_CYCLES)),
             ('fixed_state', line.band_run(fixed('stateband'), vdd, state, OLD_CYCLES))]
    # the carry sweep at each step setting, on the bench's band ends
    for steps in STEP_SETTINGS:
        runs[steps] = precise_cases(new, new_lags, 'p%03d_' % steps)
        decks.append(('carries%03d' % steps, carry_run(runs[steps], vdd, steps=steps)))
    side_by_side(decks)
    sweeps = {steps: carry_periods(vdd, runs[steps]) for steps in STEP_SETTINGS}
    read = {}
    for prefix in ('opband', 'stateband'):
        for cycles in (2, OLD_CYCLES):
            read[(prefix, cycles)] = {}
            for name, band, f, _ in fixed(prefix):
                period = Case(name, vdd).mean_period(None if cycles == OLD_CYCLES else cycles, cycles)
                if period is None:
                    raise RuntimeError('case %s: fewer than %d cycles' % (name, cycles))
                read[(prefix, cycles)][(band, f)] = period

    for label, ends in (('op3', read[('opband', 3)]), ('op2', read[('opband', 2)]),
                        ('state2', read[('stateband', 2)]), ('bench', new)):
        periods = dict(ends)
        periods.update(sweeps[200])
        figures = tuning_figures(periods, 'tuning_' + label)
        for key in ('f_min_mhz', 'f_max_mhz', 'overlap_min_pct'):
            print('%s_%s = %.5g' % (label, key, figures[key]))
    for label, now, before in (('start2', read[('stateband', 2)], read[('opband', 2)]),
                               ('start3', read[('stateband', 3)], read[('opband', 3)]),
                               ('bench', new, read[('opband', 3)])):
        move, (band, f) = worst(now, before)
        print('note: largest period move %s: band %d F %d' % (label, band, f))
        print('period_move_%s_pct = %.4g' % (label, move))
    for steps in STEP_SETTINGS:
        periods = dict(new)
        periods.update(sweeps[steps])
        figures = tuning_figures(periods, 'tuning_%03d' % steps)
        for key in ('fine_step_max_lsb', 'dnl_min_lsb', 't_f_ps', 'overlap_min_pct'):
            name = 'step_max_lsb' if key == 'fine_step_max_lsb' else key
            print('steps%03d_%s = %.4g' % (steps, key, figures[name]))
        print('steps%03d_cpu_minutes = %.2f' % (steps, line.cpu_seconds['carries%03d' % steps] / 60))
    for tag in ('tuning_bench', 'fixed_op', 'fixed_state'):
        print('%s_cpu_minutes = %.2f' % (tag, (line.cpu_seconds.get(tag, 0) + line.cpu_seconds.get(tag + '_again', 0)) / 60))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ('lanes', 'checks'):
        raise RuntimeError('usage: line_study.py lanes | checks')
    vdd = line.check_environment()
    began = time.time()
    (lanes if sys.argv[1] == 'lanes' else checks)(vdd)
    print('note: carry runs of %d cycles; band cases of %d' % (CARRY_CYCLES, line.CYCLES))
    print('run_minutes = %.2f' % ((time.time() - began) / 60))
    line.print_cpu()


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        sys.stderr.write('line study failed: %s\n' % error)
        sys.exit(1)

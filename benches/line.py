#!/usr/bin/env python3
"""Line tuning bench: the four-stage ring with its tap buffers and window taps. Every band at
both ends of F, and the sweep band across every binary carry; the start cases and the loaded
ring are in the line study (studies/line_study.py)."""
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import STAGES, STAGE_MAX_CODE as FINE_MAX, code_levels  # noqa: E402
from spicerun import PARALLEL  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F_MAX = 4 * FINE_MAX
CARRIES = (8, 16, 32, 64)
SWEEP_BAND = 7
# select falls at 200 to 250 ps: the ring runs from there
RELEASE = 0.25e-9
# rising edges of t1 skipped as settling before the measured cycles
SETTLE_EDGES = 1
# band cases: 50 steps a period, at least this many whole cycles (the noiseless ring repeats
# its period once settled)
STEPS_PER_PERIOD = 50
CYCLES = 2
# carry sweep: steps of a tenth of a picosecond, the same cycles in every case; its figures
# move by less than 0.04 LSB from 2 to 4 cycles at tt (a single step by up to 0.15)
CARRY_STEPS = 200
CARRY_CYCLES = 2
# run length over the predicted period: band cases, carry sweep (interpolated in its band)
MARGIN = 1.05
CARRY_MARGIN = 1.02
# the first case only (band 0, F 0), before any period is known: eight stages of 200 ps, above
# the fastest band at every corner (162.6 ps a stage at ss); a guess eight times the slowest
# tt stage ran the ff case for 16 cycles, 100 CPU-seconds
FIRST_GUESS = 8 * 200e-12
# band 0's fine range, before its slow end is known
FIRST_RANGE = 1.5


def line_ports():
    ports = ['refp', 'refn', 'sel', 'selb', 's1', 's2', 's3', 's4', 's1b', 's2b', 's3b', 's4b']
    ports += ['t1', 't2', 't3', 't4', 't1b', 't2b', 't3b', 't4b', 'topen', 's1n', 's4bn']
    return ports + list(code_levels(0, 0)) + ['supply', 'vss']


def count_devices(netlist):
    """Transistors in the dstage subcircuit of the netlist given to the bench."""
    inside = False
    count = 0
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == '.subckt' and len(words) > 1 and words[1].lower() == 'dstage':
                inside = True
            elif words[0].lower().startswith('.ends') and inside:
                break
            elif inside and re.search(r'sky130_fd_pr__[np]fet_', line):
                count += 1
    if not inside or count == 0:
        raise RuntimeError('no dstage transistors in ' + netlist)
    return count


def netlist(vdd, lanes=False, state=None):
    """The ring in its line level; every case alters the code and start sources.
    The phase buffers, their wire and the lane samplers load the tap buffer outputs, two
    inverters from the ring: they are left out (lanes=False) and the period is read on tap
    buffer t1; the line study runs the sweep band's ends with them. state: node voltages each
    case's operating point starts from (nodesets, then Newton; the line checks study), or None
    for gmin stepping, the bench's start."""
    out = []
    out.append('* lanephase line tuning')
    out.append('.include %s' % os.environ['SIGNOFF_HEADER'])
    out.append('.include %s' % os.environ['SIGNOFF_NETLIST'])
    out.append('.include %s' % os.path.join(ROOT, 'spice', 'line.spice'))
    if lanes:
        out.append('.include %s' % os.path.join(ROOT, 'benches', 'parts', 'wire50f.spice'))
        out.append('.include %s' % os.path.join(ROOT, 'benches', 'parts', 'lanesampler.spice'))
    # not vdd: ngspice 45 takes a node of an instance line of over 100 nodes that has the
    # name of a parameter (the header's vdd) for that parameter, and the line floats
    out.append('vsupply supply 0 pwl(0 %g 1 %g)' % (vdd, vdd))
    out.append('vground vss 0 0')

    # select and reference pair through kit buffers, 50 ps edges
    out.append('vselsrc selsrc 0 pwl(0 %g 200p %g 250p 0)' % (vdd, vdd))
    out.append('vrefsrc refsrc 0 pwl(0 0 1 0)')
    out.append('xselinv selsrc vss vss supply supply selbsrc sky130_fd_sc_hd__inv_1')
    out.append('xrefinv refsrc vss vss supply supply refnsrc sky130_fd_sc_hd__inv_1')
    out.append('xbufsel selsrc vss vss supply supply sel sky130_fd_sc_hd__buf_2')
    out.append('xbufselb selbsrc vss vss supply supply selb sky130_fd_sc_hd__buf_2')
    out.append('xbufrefp refsrc vss vss supply supply refp sky130_fd_sc_hd__buf_2')
    out.append('xbufrefn refnsrc vss vss supply supply refn sky130_fd_sc_hd__buf_2')

    # code inputs: DC levels through kit inverters, as the logic drives them
    for net in code_levels(0, 0):
        out.append('vcode_%s code_%s 0 0' % (net, net))
        out.append('xcode_%s code_%s vss vss supply supply %s sky130_fd_sc_hd__inv_1' % (net, net, net))

    out.append('xline ' + ' '.join(line_ports()) + ' line')

    if lanes:
        # phase buffers, wire and four lane samplers on every phase
        taps = ['t1', 't2', 't3', 't4', 't1b', 't2b', 't3b', 't4b']
        for k, t in enumerate(taps):
            out.append('xph%d %s ph%d supply vss phbuf' % (k, t, k))
            out.append('xwire%d ph%d lane%d vss wire50f' % (k, k, k))
            for lane in range(4):
                out.append('xsampler%d_%d lane%d supply vss lanesampler' % (k, lane, k))
    # noopiter: Newton from the last case's end ran its 500 iterations and failed in nearly every
    # case (1 s a case at tt); the gmin stepping that followed finds the same point without it.
    # KLU: 0.58 of Sparse 1.3's analysis time, with the same iterations and the same period to
    # the last digit (ff, band 1, F 0, 50 and 200 steps a period)
    if state:
        # Newton from the ring state, held there first, then released
        out += ['.nodeset v(%s)=%.9g' % (node, volts) for node, volts in sorted(state.items())]
        out.append('.option method=trap itl1=500 klu')
    else:
        out.append('.option method=trap itl1=500 klu noopiter')
    return out


def set_codes(band, f, vdd):
    return ['alter vcode_%s dc=%g' % (net, vdd * (1 - bit)) for net, bit in code_levels(band, f).items()]


def control_head(vdd):
    # t1 alone is read
    return ['.control', 'set num_threads=1', 'save t1', 'set wr_singlescale', 'set wr_vecnames',
            'let half = %g' % (vdd / 2), 'set half = "$&half"']


# CPU seconds of each deck of this bench
cpu_seconds = {}


def simulate(tag, lines):
    """Writes and runs one deck; any ngspice error fails the bench. Its CPU time is its own
    process's, so decks may run side by side."""
    d = os.environ['SIGNOFF_DIR']
    path = os.path.join(d, tag + '.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines + ['quit', '.endc', '.end']) + '\n')
    log = os.path.join(d, tag + '.log')
    with open(log, 'w') as handle:
        child = subprocess.Popen(['ngspice', '-b', path], stdout=handle, stderr=subprocess.STDOUT, cwd=d)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds[tag] = usage.ru_utime + usage.ru_stime
    if child.returncode != 0:
        raise RuntimeError('ngspice failed on %s (see %s)' % (tag, log))
    with open(log) as handle:
        text = handle.read()
    # a band case's measure that finds too few edges only leaves its guess: the edges are read after
    text = re.sub(r'^Error: measure .*$', '', text, flags=re.M)
    if re.search(r'^Error|simulation interrupted|aborted|timestep too small', text, re.M | re.I):
        raise RuntimeError('ngspice error in %s (see %s)' % (tag, log))
    return text


def side_by_side(decks):
    """Decks (tag, lines), as many at a time as the benches take cores (PARALLEL), each the
    next in turn as one ends; the first failure fails all."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for future in [pool.submit(simulate, *deck) for deck in decks]:
            future.result()


def band_run(cases, vdd, state=None, cycles=CYCLES):
    """Free-running cases, (name, band, f, guess): guess is a period in seconds, or a
    (scale, case, case, case) product scale * p1 * p2 / p3 of periods of earlier cases of
    this run. Each case runs to the predicted end of its last measured cycle, and every
    whole cycle it has is read. state: node voltages each case's Newton starts from, or None
    for gmin stepping a case."""
    d = os.environ['SIGNOFF_DIR']
    out = netlist(vdd, state=state) + control_head(vdd)
    # from release to the first edge, in periods; the control script learns it case by case
    out.append('set lag = 1')
    for name, band, f, guess in cases:
        out += set_codes(band, f, vdd)
        if isinstance(guess, tuple):
            scale, a, b, c = guess
            out.append('let guess = %g*$p_%s*$p_%s/$p_%s' % (MARGIN * scale, a, b, c))
        else:
            out.append('let guess = %g' % (MARGIN * guess))
        out.append('let tstop = %g + ($lag + %d)*guess' % (RELEASE, SETTLE_EDGES + cycles))
        out.append('let tmax = guess/%d' % STEPS_PER_PERIOD)
        out.append('let tstep = tmax/2')
        out.append('tran $&tstep $&tstop 0 $&tmax')
        out.append('wrdata %s v(t1)' % os.path.join(d, name + '.txt'))
        # this case's period and lag, or the guess where it has too few edges
        out.append('let ta = 0')
        out.append('let tb = 0')
        out.append('meas tran ta when v(t1)=$half rise=%d' % (SETTLE_EDGES + 1))
        out.append('meas tran tb when v(t1)=$half rise=%d' % (SETTLE_EDGES + 2))
        out.append('let p = guess/%g' % MARGIN)
        out.append('if tb > ta')
        out.append('  if ta > 0')
        out.append('    let p = tb - ta')
        out.append('    let lag = (ta - %g)/p - %d' % (RELEASE, SETTLE_EDGES))
        out.append('    set lag = "$&lag"')
        out.append('  end')
        out.append('end')
        out.append('set p_%s = "$&p"' % name)
        out.append('destroy all')
    return out


def carry_run(cases, vdd, lanes=False, steps=None):
    """Cases (name, band, f, period, lag) of steps of a tenth of a picosecond: each runs at
    steps (CARRY_STEPS) a period and reltol 1e-4 to just past its rising edge SETTLE_EDGES +
    CARRY_CYCLES, the last it reads, from its predicted period and lag."""
    d = os.environ['SIGNOFF_DIR']
    out = netlist(vdd, lanes)
    out.append('.option reltol=1e-4')
    out += control_head(vdd)
    for name, band, f, period, lag in cases:
        out += set_codes(band, f, vdd)
        tstop = RELEASE + (lag + SETTLE_EDGES + CARRY_CYCLES + 0.2) * CARRY_MARGIN * period
        tmax = period / (steps or CARRY_STEPS)
        out.append('tran %g %g 0 %g' % (tmax / 2, tstop, tmax))
        out.append('wrdata %s v(t1)' % os.path.join(d, name + '.txt'))
        out.append('destroy all')
    return out


def lpmeasure(*args):
    tool = os.path.join(ROOT, 'build', 'bin', 'lpmeasure')
    result = subprocess.run([tool] + [str(a) for a in args], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError('lpmeasure %s failed: %s' % (args[0], result.stderr.strip()))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r'\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$', line)
        if not match:
            raise RuntimeError('lpmeasure %s: unparsed line %r' % (args[0], line))
        figures[match.group(1)] = float(match.group(2))
    return figures


def crossings(path, vdd, falling=False):
    """Crossings of VDD/2 in seconds, rising or falling; none if the ring never crossed."""
    tool = os.path.join(ROOT, 'build', 'bin', 'lpmeasure')
    args = [tool, 'edges', path, 'v(t1)', '--vdd', str(vdd)] + (['--falling'] if falling else [])
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        if 'edge' in result.stderr and os.path.exists(path):
            return []
        raise RuntimeError('lpmeasure edges failed: ' + result.stderr.strip())
    edges = []
    count = None
    for line in result.stdout.splitlines():
        match = re.match(r'\s*edge_ps_\d+\s*=\s*([-+\d.eE]+)\s*$', line)
        if match:
            edges.append(float(match.group(1)) * 1e-12)
        elif re.match(r'\s*edge_count\s*=\s*(\d+)\s*$', line):
            count = int(line.split('=')[1])
        else:
            raise RuntimeError('lpmeasure edges: unparsed line %r' % line)
    if count != len(edges):
        raise RuntimeError('lpmeasure edges: %s edges listed, edge_count %s' % (len(edges), count))
    return edges


def end_time(path):
    """Last time point of a wrdata file."""
    last = None
    with open(path) as handle:
        for line in handle:
            if line.strip():
                last = line
    try:
        return float(last.split()[0])
    except (AttributeError, ValueError, IndexError):
        raise RuntimeError('no time points in ' + path)


class Case:
    """The rising edges of one case, and whether its ring still ran at the end: a crossing
    either way within 3/4 of a period of the end (a running ring has one within a half)."""

    def __init__(self, name, vdd, start=0.0):
        path = os.path.join(os.environ['SIGNOFF_DIR'], name + '.txt')
        self.name = name
        self.rising = [t for t in crossings(path, vdd) if t > start]
        falling = [t for t in crossings(path, vdd, falling=True) if t > start]
        self.end = end_time(path)
        self.period = None
        if len(self.rising) >= SETTLE_EDGES + 2:
            self.period = (self.rising[-1] - self.rising[SETTLE_EDGES]) / (len(self.rising) - 1 - SETTLE_EDGES)
        last = max(self.rising[-1:] + falling[-1:]) if self.rising or falling else None
        self.running = self.period is not None and self.end - last <= 0.75 * self.period
        self.cycles = max(0, len(self.rising) - 1 - SETTLE_EDGES)
        self.lag = (self.rising[0] - RELEASE) / self.period if self.period else None

    def stopped(self):
        """Edges that stop before the end fail the case."""
        if self.rising and not self.running:
            raise RuntimeError('case %s: the ring stopped (last edge %.3g ns, end %.3g ns)'
                               % (self.name, 1e9 * self.rising[-1], 1e9 * self.end))
        return not self.rising

    def mean_period(self, cycles, least=CYCLES):
        """Mean of the cycles from rising edge SETTLE_EDGES on: cycles of them, or every
        whole cycle with cycles=None (at least least)."""
        if self.stopped():
            raise RuntimeError('case %s: the ring never ran' % self.name)
        want = least if cycles is None else cycles
        if self.cycles < want:
            return None
        last = len(self.rising) - 1 if cycles is None else SETTLE_EDGES + cycles
        return (self.rising[last] - self.rising[SETTLE_EDGES]) / (last - SETTLE_EDGES)


def band_cases(prefix='band'):
    """Every band at both ends of F, in order, each guessed from the cases before it: F = 0
    from the last band's slow end and the step from the band before it to the last (the same
    overlap or gap again; band 1 from band 0's slow end alone), the slow end from the last
    band's fine range. From the slow end alone, ff's band 15 at F 0 (a gap of 7.5 %) ran short
    and ran again."""
    cases = []
    for band in range(16):
        fast = prefix + '%02d_f%03d' % (band, 0)
        slow = prefix + '%02d_f%03d' % (band, F_MAX)
        if band == 0:
            cases.append((fast, band, 0, FIRST_GUESS))
            cases.append((slow, band, F_MAX, (FIRST_RANGE, fast, fast, fast)))
        else:
            last_fast = prefix + '%02d_f%03d' % (band - 1, 0)
            last_slow = prefix + '%02d_f%03d' % (band - 1, F_MAX)
            if band == 1:
                cases.append((fast, band, 0, (1, last_slow, last_slow, last_slow)))
            else:
                before_slow = prefix + '%02d_f%03d' % (band - 2, F_MAX)
                cases.append((fast, band, 0, (1, last_slow, last_fast, before_slow)))
            cases.append((slow, band, F_MAX, (1, fast, last_slow, last_fast)))
    return cases


def sweep_codes():
    """The sweep band's ends and its carries: stage i carries into code c at F = 4c - i, so
    F = 4c - 4 ... 4c holds all four carry steps."""
    return sorted(set([0, F_MAX] + [f for carry in CARRIES for f in range(4 * carry - 4, 4 * carry + 1)]))


def band_periods(vdd, state, tag='tuning', cycles=CYCLES, cases=None):
    """Band cases (every case of band_cases() by default), read on every whole cycle (at least
    cycles): periods and lags by (band, f). A case cut short by a low guess, with its ring still
    running at the end, runs again longer. Also the cases themselves, to read again."""
    cases = cases or band_cases()
    simulate(tag, band_run(cases, vdd, state, cycles))
    periods = {}
    lags = {}
    short = []
    for name, band, f, _ in cases:
        case = Case(name, vdd)
        period = case.mean_period(None, cycles)
        if period is None:
            guess = case.period or 2 * (case.end - RELEASE) / (1 + SETTLE_EDGES + cycles)
            short.append((name, band, f, guess))
        else:
            periods[(band, f)] = period
            lags[(band, f)] = case.lag
    if short:
        simulate(tag + '_again', band_run(short, vdd, state, cycles))
        for name, band, f, _ in short:
            case = Case(name, vdd)
            period = case.mean_period(None, cycles)
            if period is None:
                raise RuntimeError('case %s: %d cycles, %d wanted' % (name, case.cycles, cycles))
            periods[(band, f)] = period
            lags[(band, f)] = case.lag
    return periods, lags, cases


def precise_cases(periods, lags, prefix='precise'):
    """The carry sweep and the ends of the sweep band's neighbours that meet it, so that its
    DNL and its two overlaps compare runs of the same accuracy: (name, band, f, period, lag),
    the period predicted from the band cases."""
    lag = lags[(SWEEP_BAND, 0)]
    fast = periods[(SWEEP_BAND, 0)]
    slow = periods[(SWEEP_BAND, F_MAX)]
    cases = [('%s%02d_f%03d' % (prefix, SWEEP_BAND - 1, F_MAX), SWEEP_BAND - 1, F_MAX,
              periods[(SWEEP_BAND - 1, F_MAX)], lag),
             ('%s%02d_f%03d' % (prefix, SWEEP_BAND + 1, 0), SWEEP_BAND + 1, 0,
              periods[(SWEEP_BAND + 1, 0)], lag)]
    cases += [('%s%02d_f%03d' % (prefix, SWEEP_BAND, f), SWEEP_BAND, f, fast + (slow - fast) * f / F_MAX, lag)
              for f in sweep_codes()]
    return cases


def carry_periods(vdd, cases):
    """Periods by (band, f) of a carry run's cases, CARRY_CYCLES cycles each."""
    periods = {}
    for name, band, f, _, _ in cases:
        period = Case(name, vdd).mean_period(CARRY_CYCLES)
        if period is None:
            raise RuntimeError('case %s: fewer than %d cycles' % (name, CARRY_CYCLES))
        periods[(band, f)] = period
    return periods


def tuning_figures(periods, tag='tuning'):
    """lpmeasure's tuning figures over periods by (band, f)."""
    csv_path = os.path.join(os.environ['SIGNOFF_DIR'], tag + '.csv')
    with open(csv_path, 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(['band', 'fine', 'freq_mhz'])
        for (band, f), period in sorted(periods.items()):
            writer.writerow([band, f, '%.6f' % (1e-6 / period)])
    figures = lpmeasure('tuning', csv_path)
    for key in ('f_min_mhz', 'f_max_mhz', 'overlap_min_pct', 't_f_ps', 'dnl_min_lsb', 'step_max_lsb'):
        if key not in figures:
            raise RuntimeError('lpmeasure tuning gave no ' + key)
    return figures


def check_environment():
    for key in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_CORNER'):
        if key not in os.environ:
            raise RuntimeError('missing ' + key)
    return float(os.environ['SIGNOFF_VDD'])


def print_cpu():
    for tag, seconds in cpu_seconds.items():
        print('note: deck %s %.2f CPU-minutes' % (tag, seconds / 60))
    print('cpu_minutes = %.2f' % (sum(cpu_seconds.values()) / 60))


def main():
    vdd = check_environment()
    began = time.time()
    devices = count_devices(os.environ['SIGNOFF_NETLIST'])

    # each case's operating point by gmin stepping, as before: Newton from one ring state
    # (nodesets) saved 4.5 CPU-minutes at ff but moved periods by up to 0.26 % there
    # (notes/bench_checks.md)
    periods, lags, _ = band_periods(vdd, None)
    precise = precise_cases(periods, lags)
    simulate('carries', carry_run(precise, vdd))
    periods.update(carry_periods(vdd, precise))
    figures = tuning_figures(periods)

    print('note: phase buffers, wire and lane samplers left out, period read on tap buffer t1')
    print('note: band cases %d cycles read; carry sweep at %d steps a period' % (CYCLES, CARRY_STEPS))
    for key in ('f_min_mhz', 'f_max_mhz', 'overlap_min_pct', 't_f_ps', 'dnl_min_lsb'):
        print('%s = %.4g' % (key, figures[key]))
    # largest fine step of the carry sweep, in mean steps (a limit cycle across it sets the DJ)
    print('fine_step_max_lsb = %.4g' % figures['step_max_lsb'])
    # a period is two passes of the four stages
    print('fastest_stage_ps = %.4g' % (1e6 / (2 * STAGES * figures['f_max_mhz'])))
    print('slowest_stage_ps = %.4g' % (1e6 / (2 * STAGES * figures['f_min_mhz'])))
    print('devices = %d' % devices)
    print('run_minutes = %.2f' % ((time.time() - began) / 60))
    print_cpu()


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        sys.stderr.write('line bench failed: %s\n' % error)
        sys.exit(1)

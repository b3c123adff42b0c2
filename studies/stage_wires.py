#!/usr/bin/env python3
"""Wire loads on the fastest band: the stage deck's ring at band 0, F 0 (as in
studies/stage_loads.py) with kit capacitance added on each side of every stage, one node kind at
a time, and the planned layout's wiring.

Node kinds of dstage: out (out, outb: the ring node, with the abutment to the next stage's mux),
y (ya, yb: the inner node) and mux (ma, mb). Each point adds one sky130_fd_pr__cap_mim_m3_1 from
the node to vss on both sides of every stage, written into a copy of dstage in the run folder:
  out +2, +4, +6 fF; y +1, +2 fF; mux +1, +2 fF
and two cases of the planned wiring (section 8 of the architecture, wiring budget):
  planned   the schematic's wire estimates (xcm*, xco* in dstage, xwire_* in line) deleted and
            the budget's wire put in their place: 6 fF on each output, 1.5 fF on the mux node,
            1 fF on y
  on_top    the same 6, 1.5 and 1 fF added to the estimates
A first check deck at the corner measures the kit capacitor's fF (AC, 1 MHz) for two squares and
for the schematic's estimates; the squares give the area capacitance and the edge growth of
C = ca (w + d)^2, from which each wanted fF gets its side, and a second check deck measures those
sides again: any that misses its fF by over 1 % fails the bench. A node's slope is the least-
squares line through the full ring and its points (stage delay against the fF added).
"""
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_loads as sl  # noqa: E402

ROOT = sl.ROOT
CAP = 'sky130_fd_pr__cap_mim_m3_1'
STAGE_FAST_PS = 168.9          # stage_fast, the drawn stage's limit at every corner

# node kind: the dstage nets of sides a and b
NODES = {'out': ('out', 'outb'), 'y': ('ya', 'yb'), 'mux': ('ma', 'mb')}
POINTS = [('out', 2.0), ('out', 4.0), ('out', 6.0), ('y', 1.0), ('y', 2.0), ('mux', 1.0), ('mux', 2.0)]
PLANNED = {'out': 6.0, 'y': 1.0, 'mux': 1.5}
# the schematic's wire estimates: dstage instances by node kind, and the line's ring-node wire
ESTIMATES_STAGE = {'out': ['xcoa', 'xcob'], 'mux': ['xcma', 'xcmb']}
ESTIMATES_LINE = ['xwire_*']
SQUARES = (1.0, 2.0)           # the check deck's calibration sides, um
TOLERANCE = 0.01


def parse_caps(text, tags):
    """The check deck's `cap_TAG = fF` lines: every tag once, each a finite positive number."""
    found = {}
    for match in re.finditer(r'^cap_(\w+) = (\S+)\s*$', text, re.M):
        tag, value = match.group(1), match.group(2)
        if tag in found:
            raise RuntimeError('check deck: cap_%s printed twice' % tag)
        try:
            number = float(value)
        except ValueError:
            raise RuntimeError('check deck: cap_%s is not a number (%s)' % (tag, value))
        if not math.isfinite(number) or number <= 0:
            raise RuntimeError('check deck: cap_%s = %s is not a positive capacitance' % (tag, value))
        found[tag] = number
    missing = [t for t in tags if t not in found]
    if missing:
        raise RuntimeError('check deck: no cap_%s' % ', cap_'.join(missing))
    return found


def fit_squares(w1, c1, w2, c2):
    """Area capacitance (fF/um^2) and edge growth d (um) of C = ca (w + d)^2 through two squares."""
    if not (w2 > w1 > 0 and c2 > c1 > 0):
        raise RuntimeError('square fit: needs 0 < w1 < w2 and 0 < c1 < c2')
    k = (math.sqrt(c2) - math.sqrt(c1)) / (w2 - w1)
    d = math.sqrt(c1) / k - w1
    return k * k, d


def side_for(c_ff, ca, d):
    """The square's side (um, to the nm) that gives c_ff."""
    w = math.sqrt(c_ff / ca) - d
    if w < 0.1:
        raise RuntimeError('%.3g fF is below the smallest square the fit allows' % c_ff)
    return round(w, 3)


def slope(points):
    """Least-squares slope of (x, y) points."""
    if len(points) < 2:
        raise RuntimeError('slope: fewer than two points')
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    sxx = sum((x - mx) ** 2 for x, _ in points)
    if sxx == 0:
        raise RuntimeError('slope: all points at one x')
    return sum((x - mx) * (y - my) for x, y in points) / sxx


def check_deck(caps):
    """One kit capacitor a tag, each on its own AC source: C = -Im(I) / (2 pi f) at 1 MHz."""
    out = ['* lanephase kit capacitance check', '.include %s' % os.environ['SIGNOFF_HEADER']]
    for tag, (w, l) in caps:
        out.append('vc_%s n_%s 0 dc 0 ac 1' % (tag, tag))
        out.append('xc_%s n_%s 0 %s w=%g l=%g' % (tag, tag, CAP, w, l))
    out += ['.control', 'set num_threads=1', 'ac lin 1 1e6 1e6']
    for tag, _ in caps:
        out.append('let c_%s = -imag(vc_%s#branch)/(2*pi*1e6)*1e15' % (tag, tag))
        out.append('echo "cap_%s = $&c_%s"' % (tag, tag))
    out += ['quit', '.endc', '.end']
    return out


def measure_caps(tag, caps):
    d = os.environ['SIGNOFF_DIR']
    path = os.path.join(d, tag + '.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(check_deck(caps)) + '\n')
    log = os.path.join(d, tag + '.log')
    before = sl.resource.getrusage(sl.resource.RUSAGE_CHILDREN)
    with open(log, 'w') as handle:
        result = sl.subprocess.run(['ngspice', '-b', path], stdout=handle, stderr=sl.subprocess.STDOUT, cwd=d)
    after = sl.resource.getrusage(sl.resource.RUSAGE_CHILDREN)
    sl.cpu_seconds[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise RuntimeError('ngspice failed on %s (see %s)' % (tag, log))
    with open(log) as handle:
        return parse_caps(handle.read(), [t for t, _ in caps])


def estimate_size(lines, name, where):
    """w and l of one estimate instance."""
    hits = sl.matching(lines, name)
    if len(hits) != 1:
        raise RuntimeError('%s: %d instances named %s' % (where, len(hits), name))
    text = ' '.join(l.split('$')[0].lstrip().lstrip('+') for l in lines[hits[0][1]:hits[0][2]])
    words = text.split()
    if len(words) < 4 or words[3].lower() != CAP:
        raise RuntimeError('%s: %s is not a %s' % (where, name, CAP))
    size = dict(w.split('=', 1) for w in words[4:] if '=' in w)
    return float(size['w']), float(size['l'])


def add_caps(stage, added, sides):
    """dstage with one kit capacitor on each side's node for every kind in added (fF)."""
    end = [k for k, line in enumerate(stage) if line.split()[:2] == ['.ends', 'dstage']]
    if len(end) != 1:
        raise RuntimeError('dstage: no single .ends dstage')
    new = []
    for kind, c_ff in sorted(added.items()):
        w = sides[c_ff]
        for side, node in zip('ab', NODES[kind]):
            new.append('xwadd_%s%s %s vss %s w=%g l=%g $ %g fF at the corner, wire stand-in' % (kind, side, node, CAP, w, w, c_ff))
    return stage[:end[0]] + new + stage[end[0]:]


def main():
    vdd, d, stage, line = sl.study_setting()
    began = time.time()
    ports = sl.line_ports(line)
    originals = sl.ring_copies(line)

    # the kit capacitor at this corner: two squares and the schematic's estimates
    est = {'out_stage': estimate_size(stage, ESTIMATES_STAGE['out'][0], 'dstage'),
           'mux_stage': estimate_size(stage, ESTIMATES_STAGE['mux'][0], 'dstage'),
           'out_line': estimate_size(line, 'xwire_s1', 'line')}
    for kind, names in ESTIMATES_STAGE.items():
        if estimate_size(stage, names[1], 'dstage') != est[kind + '_stage']:
            raise RuntimeError('dstage: %s and %s differ' % tuple(names))
    wires = sl.matching(line, ESTIMATES_LINE[0])
    if len(wires) != len(sl.RING_NODES) or any(estimate_size(line, n, 'line') != est['out_line']
                                               for n, _, _ in wires):
        raise RuntimeError('line: expected one like xwire_* on each of the %d ring nodes' % len(sl.RING_NODES))
    squares = [('sq%d' % k, (w, w)) for k, w in enumerate(SQUARES)]
    first = measure_caps('caps_fit', squares + sorted(est.items()))
    ca, grow = fit_squares(SQUARES[0], first['sq0'], SQUARES[1], first['sq1'])
    wanted = sorted({c for _, c in POINTS} | set(PLANNED.values()))
    sides = {c: side_for(c, ca, grow) for c in wanted}
    check = measure_caps('caps_sized', [('f%d' % k, (sides[c], sides[c])) for k, c in enumerate(wanted)])
    actual = {}
    for k, c in enumerate(wanted):
        actual[c] = check['f%d' % k]
        if abs(actual[c] / c - 1) > TOLERANCE:
            raise RuntimeError('a %g um square gives %.4f fF, not %g' % (sides[c], actual[c], c))
    est_ff = {'out': first['out_stage'] + first['out_line'], 'mux': first['mux_stage'], 'y': 0.0}

    runs = [('full', {}, False)]
    runs += [('%s_%g' % (kind, c), {kind: c}, False) for kind, c in POINTS]
    runs += [('planned', dict(PLANNED), True), ('on_top', dict(PLANNED), False)]
    stages = {}
    guess = sl.first_guess(vdd)
    for tag, added, replace in runs:
        s, l = stage, line
        if replace:
            s, _ = sl.delete(s, ESTIMATES_STAGE['out'] + ESTIMATES_STAGE['mux'], 'dstage')
            l, _ = sl.delete(l, ESTIMATES_LINE, 'line')
        s = add_caps(s, added, sides)
        stage_file = os.path.join(d, 'dstage_%s.spice' % tag)
        line_file = os.path.join(d, 'line_%s.spice' % tag)
        for path, text in ((stage_file, s), (line_file, l)):
            with open(path, 'w') as handle:
                handle.write('\n'.join(text) + '\n')
        lines = sl.bench(vdd, ports, stage_file, line_file, originals, True) + \
            sl.reading(vdd, guess).splitlines()
        figures = sl.simulate('ring_' + tag, lines)
        stages[tag] = figures['stage_ps']
        print('note: %-8s stage %.2f ps, skew %+.1f ps, %d transient runs'
              % (tag, figures['stage_ps'], figures['skew_ps'], figures['tran_runs']))
        if tag == 'full':
            guess = 8e-12 * stages['full']

    full = stages['full']
    print('note: band %d, F %d; kit %s at the corner: ca %.4f fF/um^2, edge growth %.4f um '
          '(squares of %g and %g um: %.4f and %.4f fF)'
          % (sl.BAND, sl.FINE, CAP, ca, grow, SQUARES[0], SQUARES[1], first['sq0'], first['sq1']))
    print('note: schematic wire estimates at the corner: out %.3f fF (dstage w=%g l=%g, %.3f; line '
          'w=%g l=%g, %.3f), mux %.3f fF (w=%g l=%g), y none'
          % (est_ff['out'], est['out_stage'][0], est['out_stage'][1], first['out_stage'],
             est['out_line'][0], est['out_line'][1], first['out_line'], est_ff['mux'],
             est['mux_stage'][0], est['mux_stage'][1]))
    for c in wanted:
        print('note: +%g fF: square of %g um, %.4f fF measured' % (c, sides[c], actual[c]))
    print('note: %-10s %9s %9s' % ('case', 'stage ps', 'vs full'))
    print('note: %-10s %9.2f' % ('full', full))
    for tag, _, _ in runs[1:]:
        print('note: %-10s %9.2f %+9.2f' % (tag, stages[tag], stages[tag] - full))
    print('stage_ps_full = %.4f' % full)
    for kind in NODES:
        pts = [(0.0, full)] + [(c, stages['%s_%g' % (k, c)]) for k, c in POINTS if k == kind]
        for c, value in pts[1:]:
            print('stage_ps_%s_%g = %.4f' % (kind, c, value))
        print('ps_per_ff_%s = %.4f' % (kind, slope([(actual.get(c, 0.0), y) for c, y in pts])))
    for kind in NODES:
        print('est_ff_%s = %.4f' % (kind, est_ff[kind]))
    for tag in ('planned', 'on_top'):
        print('stage_ps_%s = %.4f' % (tag, stages[tag]))
        print('margin_ps_%s = %.4f' % (tag, STAGE_FAST_PS - stages[tag]))
    print('run_minutes = %.2f' % ((time.time() - began) / 60))
    print('cpu_minutes = %.2f' % (sl.cpu_seconds[0] / 60))


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        sys.stderr.write('stage_wires bench failed: %s\n' % error)
        sys.exit(1)

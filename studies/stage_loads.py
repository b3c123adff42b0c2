#!/usr/bin/env python3
"""Load shares of the fastest band: the stage deck's ring at band 0, F 0, with one kind of load
deleted at a time.

The stage and the line are read from the tree (spice/dstage.spice, spice/line.spice) and written
into the run folder as variants with the instance lines of one kind of load deleted:
  keepers  the keepers and, where their gates hang on a keeper driver, the driver (*_k*_*,
           *_d1*, *_d2* in dstage)
  fine     the fine bank (*_dn*, *_dt* in dstage)
  window   the window taps (xwin* in line)
  copies   copies of the detector's and selgen's inputs on the ring nodes (xdpass*, xdsel* in
           line) and the originals the bench then adds on the ring nodes that lack a copy
  taps     the tap buffers (xtap* in line) with what hangs on their outputs: the tap loads'
           copies (xtd* in line) and the bench's phase buffers
  bare     all of the above
Each ring starts as in studies/stage.sp (supply ramp, select high to 1.5 ns with the reference
pair into stage 0 through kit buffers, then the feedback) and is read as there: crossings of
VDD/2 on s1, two settling cycles, then six read ones, 50 steps a period. A load's share is the
full ring's stage delay (period / 8) less the stage delay without it.
"""
import fnmatch
import os
import re
import resource
import subprocess
import sys
import time

# the benches' code map
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'benches'))
from codes import code_levels  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RING_NODES = ['s1', 's2', 's3', 's4', 's1b', 's2b', 's3b', 's4b']
TAPS_OUT = ['t1', 't2', 't3', 't4', 't1b', 't2b', 't3b', 't4b']
BAND = 0
FINE = 0


def first_guess(vdd):
    """The first run's period, before any is known, by the corner read from the supply (the
    full ring of revision 3 at ss, tt, ff); a guess off by over 15 % runs again."""
    return 1.27e-9 if vdd < 1.75 else 0.72e-9 if vdd > 1.85 else 0.95e-9


# dstage device names, line instance names
KEEPERS = ['*_k*_*']
DRIVER = ['*_d1*', '*_d2*']
FINE_BANK = ['*_dn*', '*_dt*']
WINDOW = ['xwin*']
COPIES = ['xdpass*', 'xdsel*']
TAPS = ['xtap*']
TAP_COPIES = ['xtd*']

KINDS = [('keepers', 'keepers and their driver'),
         ('fine', 'fine bank'),
         ('window', 'window taps'),
         ('copies', 'input copies on the ring nodes'),
         ('taps', 'tap buffers with their loads'),
         ('bare', 'all of them: the bare stage')]


def read_lines(path):
    if not os.path.isfile(path):
        raise RuntimeError('missing file ' + path)
    with open(path) as handle:
        return handle.read().splitlines()


def instances(lines):
    """Index ranges of the instance lines (with their + continuations), by lower-case name."""
    found = []
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith(('*', '.', '+', '$')):
            continue
        end = k + 1
        while end < len(lines) and lines[end].lstrip().startswith('+'):
            end += 1
        found.append((words[0].lower(), k, end))
    return found


def matching(lines, pattern):
    return [(name, a, b) for name, a, b in instances(lines) if fnmatch.fnmatchcase(name, pattern)]


def delete(lines, patterns, where, required=True):
    """The lines without the instances that match the patterns; a required pattern that
    matches nothing fails the bench."""
    drop = set()
    for pattern in patterns:
        hits = matching(lines, pattern)
        if required and not hits:
            raise RuntimeError('pattern %s matches nothing in %s' % (pattern, where))
        for _, a, b in hits:
            drop.update(range(a, b))
    return [line for k, line in enumerate(lines) if k not in drop], len(drop)


def subckt_ports(lines, name):
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == '.subckt' and words[1].lower() == name:
            return [w.lower() for w in words[2:]]
    raise RuntimeError('no .subckt %s' % name)


def driver_needed(stage):
    """The keepers' gates: on the stage's own ports (the output, revision 2) or on inner nets,
    which a keeper driver must then drive. The code gates (c*, cb*) are left out."""
    ports = set(subckt_ports(stage, 'dstage'))
    gates = set()
    for name, a, _ in matching(stage, KEEPERS[0]):
        gate = stage[a].split()[2].lower()
        if not re.match(r'cb?\d+$', gate):
            gates.add(gate)
    if not gates:
        raise RuntimeError('no keeper gate found in dstage')
    return sorted(g for g in gates if g not in ports)


def ring_copies(line):
    """Copies of the top's inputs on the ring nodes, by cell: the ring nodes they sit on, and a
    template line. The original of each sits at the top on the ring node without a copy."""
    kinds = {}
    for pattern in COPIES:
        for name, a, _ in matching(line, pattern):
            words = line[a].split()
            node = words[1].lower()
            if node not in RING_NODES:
                raise RuntimeError('%s is not on a ring node (%s)' % (name, node))
            kinds.setdefault(words[-1].lower(), ([], words))[0].append(node)
    originals = []
    for cell, (nodes, words) in sorted(kinds.items()):
        missing = [n for n in RING_NODES if n not in nodes]
        if len(missing) != 1:
            raise RuntimeError('copies of %s on %s: expected all ring nodes but one' % (cell, nodes))
        node = missing[0]
        nets = [node]
        for net in words[2:-1]:
            nets.append({'vdd': 'vpwr', 'vss': 'vss'}.get(net.lower(), '%s_%s' % (net, node)))
        originals.append('x%sload %s %s' % (node, ' '.join(nets), cell))
    return originals


def line_ports(line):
    """The line's ports as the bench wires them: each on the top net of its own name, the
    supply on vpwr. Every code port of benches/codes.py must be one of them, and every ring
    node and tap."""
    ports = subckt_ports(line, 'line')
    wanted = RING_NODES + TAPS_OUT + list(code_levels(0, 0)) + ['vdd', 'vss']
    missing = [p for p in wanted if p not in ports]
    if missing:
        raise RuntimeError('line.spice lacks the ports %s' % ' '.join(missing))
    return [{'vdd': 'vpwr'}.get(p, p) for p in ports]


def code_sources(vdd):
    """Code levels as in the stage deck: each source the inverse of its net through a kit
    inverter, and a complement net (cb of c, ftb of ft) from a second inverter on its net."""
    levels = code_levels(BAND, FINE)
    out = []
    for net, level in levels.items():
        true = re.sub(r'^(c|ft)b', r'\1', net)
        if true != net and true in levels:
            if levels[true] != 1 - level:
                raise RuntimeError('codes.py: %s is not the complement of %s' % (net, true))
            out.append('xinv_%s %s vss vss vpwr vpwr %s sky130_fd_sc_hd__inv_1' % (net, true, net))
        else:
            out.append('vsrc_%s src_%s 0 %g' % (net, net, vdd * (1 - level)))
            out.append('xinv_%s src_%s vss vss vpwr vpwr %s sky130_fd_sc_hd__inv_1' % (net, net, net))
    return out


def bench(vdd, ports, stage_file, line_file, extra, phase_buffers):
    """The stage deck's ring at band BAND, F FINE."""
    out = ['* lanephase stage load share',
           '.include %s' % os.environ['SIGNOFF_HEADER'],
           '.include %s' % os.environ['SIGNOFF_NETLIST'],
           '.include %s' % stage_file,
           '.include %s' % line_file,
           'vsupply vpwr 0 pwl(0 0 0.5n %g)' % vdd,
           'vground vss 0 0',
           'vselsrc selsrc 0 pwl(0 0 0.5n %g 1.5n %g 1.55n 0)' % (vdd, vdd),
           'vrefsrc refsrc 0 0',
           'xselinv selsrc vss vss vpwr vpwr selbsrc sky130_fd_sc_hd__inv_1',
           'xrefinv refsrc vss vss vpwr vpwr refnsrc sky130_fd_sc_hd__inv_1',
           'xbufsel selsrc vss vss vpwr vpwr sel sky130_fd_sc_hd__buf_2',
           'xbufselb selbsrc vss vss vpwr vpwr selb sky130_fd_sc_hd__buf_2',
           'xbufrefp refsrc vss vss vpwr vpwr refp sky130_fd_sc_hd__buf_2',
           'xbufrefn refnsrc vss vss vpwr vpwr refn sky130_fd_sc_hd__buf_2']
    out += code_sources(vdd)
    out.append('xline ' + ' '.join(ports) + ' line')
    out += extra
    if phase_buffers:
        for k, tap in enumerate(TAPS_OUT):
            out.append('xph%d %s ph%d vpwr vss phbuf' % (k, tap, k))
    out.append('.option method=trap klu')
    return out


def reading(vdd, guess):
    """The stage deck's reading for one case: nine periods after the release at 50 steps a
    period, again at the period found when the guess was off by over 15 %; crossings of VDD/2
    on s1, the last six cycles after at least two settling ones."""
    return r'''.control
set num_threads=1
let half = %g
let trel = 1.55e-9
let guess = %g
let ok = 0
let period = 0
let high = 0
let runs = 0
let attempt = 0
let done = 0
while done eq 0
  let tstop = trel + 9*guess
  let tmax = guess/50
  tran $&tmax $&tstop 0 $&tmax uic
  let wv = v(s1)
  let wt = time
  let wn = length(wv)
  let wsa = wv[1,wn-1]
  let wsb = wv[0,wn-2]
  let wta = wt[1,wn-1]
  let wtb = wt[0,wn-2]
  let wlate = wta gt trel
  let wr = (wsa gt half)*(wsb le half)*wlate
  let wf = (wsa le half)*(wsb gt half)*wlate
  let wd = wsa - wsb
  let wd = wd + (wd eq 0)
  let wc = wtb + (half - wsb)*(wta - wtb)/wd
  let nr = mean(wr)*length(wr)
  let tl = vecmax((wr + wf)*wc)
  let pe = guess
  let tlast = 0
  if nr gt 1.5
    let tlast = vecmax(wr*wc)
    let tfirst = vecmin(wr*wc + (1 - wr))
    let pe = (tlast - tfirst)/(nr - 1)
  end
  let span = guess
  if pe gt guess
    let span = pe
  end
  let running = (tstop - tl) lt 0.75*span
  if running
    if nr gt 8.5
      let tw = vecmax(wr*wc*(wc lt (tlast - 5.5*pe)))
      let per = (tlast - tw)/6
      let inr = wr*(wc gt (tw - per/4))*(wc lt (tlast - per/4))
      let inf = wf*(wc gt tw)*(wc lt tlast)
      let cr = mean(inr)*length(inr)
      let cf = mean(inf)*length(inf)
      let hi = (mean(inf*wc) - mean(inr*wc))*length(wc)/6
      let redo = (abs(per/guess - 1) gt 0.15)*(attempt lt 2)
      if redo
        let const.guess = per
      else
        let const.done = 1
        if (abs(cr - 6) lt 0.5)*(abs(cf - 6) lt 0.5)
          let const.period = per
          let const.high = hi
          let const.ok = 1
        end
      end
    else
      if attempt lt 3
        let const.guess = 1.05*pe
        if nr lt 1.5
          let const.guess = 3*guess
        end
      else
        let const.done = 1
      end
    end
  else
    let const.done = 1
  end
  let const.attempt = attempt + 1
  let const.runs = runs + 1
  destroy all
  setplot const
end
let stopped = 1 - ok
let stage = period/8*1e12
let skew = (high - period/2)*1e12
echo "stopped = $&stopped"
echo "stage_ps = $&stage"
echo "skew_ps = $&skew"
echo "tran_runs = $&runs"
quit
.endc
.end''' % (vdd / 2, guess)


cpu_seconds = [0.0]


def simulate(tag, lines):
    """Runs one deck; an ngspice error or a stopped ring fails the bench."""
    d = os.environ['SIGNOFF_DIR']
    path = os.path.join(d, tag + '.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    log = os.path.join(d, tag + '.log')
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, 'w') as handle:
        result = subprocess.run(['ngspice', '-b', path], stdout=handle, stderr=subprocess.STDOUT, cwd=d)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise RuntimeError('ngspice failed on %s (see %s)' % (tag, log))
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^Error|singular matrix|simulation interrupted|aborted|timestep too small",
                 text, re.M | re.I):
        raise RuntimeError('ngspice error in %s (see %s)' % (tag, log))
    figures = {}
    for key in ('stopped', 'stage_ps', 'skew_ps', 'tran_runs'):
        match = re.search(r'^%s = ([-+\d.eE]+)\s*$' % key, text, re.M)
        if not match:
            raise RuntimeError('%s: no %s in %s' % (tag, key, log))
        figures[key] = float(match.group(1))
    if figures['stopped'] != 0:
        raise RuntimeError('%s: the ring stopped (see %s)' % (tag, log))
    return figures


def study_setting():
    """The corner's supply and run folder from signoff's environment, and the tree's stage and
    line: what every study of the stage's ring starts from."""
    for key in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD'):
        if key not in os.environ:
            raise RuntimeError('missing ' + key)
    stage = read_lines(os.path.join(ROOT, 'spice', 'dstage.spice'))
    line = read_lines(os.path.join(ROOT, 'spice', 'line.spice'))
    return float(os.environ['SIGNOFF_VDD']), os.environ['SIGNOFF_DIR'], stage, line


def main():
    vdd, d, stage, line = study_setting()
    began = time.time()
    ports = line_ports(line)

    # which loads this tree has
    inner = driver_needed(stage)
    keeper_patterns = KEEPERS + (DRIVER if inner else [])
    if not inner and any(matching(stage, p) for p in DRIVER):
        raise RuntimeError('keepers gated from the output, yet devices named as a keeper driver')
    originals = ring_copies(line)
    has_copies = bool(originals)
    tap_copies = any(matching(line, p) for p in TAP_COPIES)

    def variant(removed):
        """The stage, the line and the bench's own loads without the kinds removed, and the
        count of instance lines deleted from the stage and from the line."""
        s, l = stage, line
        cut = [0, 0]
        if 'keepers' in removed:
            s, n = delete(s, keeper_patterns, 'dstage')
            cut[0] += n
        if 'fine' in removed:
            s, n = delete(s, FINE_BANK, 'dstage')
            cut[0] += n
        if 'window' in removed:
            l, n = delete(l, WINDOW, 'line')
            cut[1] += n
        if 'copies' in removed and has_copies:
            l, n = delete(l, COPIES, 'line', required=False)
            cut[1] += n
        if 'taps' in removed:
            l, n = delete(l, TAPS, 'line')
            cut[1] += n
            if tap_copies:
                l, n = delete(l, TAP_COPIES, 'line')
                cut[1] += n
        extra = [] if ('copies' in removed) else originals
        return s, l, extra, 'taps' not in removed, cut

    runs = [('full', ())] + [(kind, (kind,)) for kind, _ in KINDS[:-1]]
    runs.append(('bare', tuple(kind for kind, _ in KINDS[:-1])))
    # every variant is cut before the first run, so a pattern that matches nothing fails at once
    variants = [(tag, variant(removed)) for tag, removed in runs if tag != 'copies' or has_copies]
    stages = {}
    skews = {}
    guess = first_guess(vdd)
    for tag, (s, l, extra, phase_buffers, cut) in variants:
        if tag != 'full':
            bench_cut = [] if phase_buffers else ['the 8 phase buffers']
            if len(extra) < len(originals):
                bench_cut.append('the %d originals' % len(originals))
            print('note: %s: %d device lines deleted from dstage, %d instance lines from line%s'
                  % (tag, cut[0], cut[1], ''.join(', and from the bench ' + ' and '.join(bench_cut)
                                                  for _ in bench_cut[:1])))
        stage_file = os.path.join(d, 'dstage_%s.spice' % tag)
        line_file = os.path.join(d, 'line_%s.spice' % tag)
        for path, text in ((stage_file, s), (line_file, l)):
            with open(path, 'w') as handle:
                handle.write('\n'.join(text) + '\n')
        lines = bench(vdd, ports, stage_file, line_file, extra, phase_buffers) + reading(vdd, guess).splitlines()
        figures = simulate('ring_' + tag, lines)
        stages[tag] = figures['stage_ps']
        skews[tag] = figures['skew_ps']
        if tag == 'full':
            guess = 8e-12 * stages['full']

    full = stages['full']
    print('note: band %d, F %d; keeper gates on %s' % (BAND, FINE, ', '.join(inner) if inner else 'the outputs'))
    if has_copies:
        print('note: originals on the ring nodes without a copy: %s' % '; '.join(originals))
    else:
        print('note: no input copies on the ring nodes (xdpass*, xdsel*): their share is 0')
    print('note: %-44s %9s %9s %8s' % ('load removed', 'stage ps', 'share ps', 'share %'))
    print('note: %-44s %9.2f' % ('none (full ring)', full))
    for kind, about in KINDS:
        value = stages.get(kind, full)
        if kind == 'keepers' and not inner:
            about = 'keepers (no keeper driver)'
        print('note: %-44s %9.2f %9.2f %8.1f' % (about, value, full - value, 100 * (full - value) / full))
    alone = sum(full - stages.get(kind, full) for kind, _ in KINDS[:-1])
    print('note: %-44s %9s %9.2f %8.1f' % ('sum of the five shares', '', alone, 100 * alone / full))
    print('stage_ps_full = %.4f' % full)
    print('skew_ps_full = %.4f' % skews['full'])
    for kind, _ in KINDS:
        value = stages.get(kind, full)
        # the bare stage's share is that of all the loads together
        name = 'bare' if kind == 'bare' else 'no_' + kind
        share = 'all' if kind == 'bare' else kind
        print('stage_ps_%s = %.4f' % (name, value))
        print('share_ps_%s = %.4f' % (share, full - value))
        print('share_pct_%s = %.3f' % (share, 100 * (full - value) / full))
    print('run_minutes = %.2f' % ((time.time() - began) / 60))
    print('cpu_minutes = %.2f' % (cpu_seconds[0] / 60))


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        sys.stderr.write('stage_loads bench failed: %s\n' % error)
        sys.exit(1)

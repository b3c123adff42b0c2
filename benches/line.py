#!/usr/bin/env python3
"""Line tuning bench: the four-stage ring with its tap and phase buffers and lane loads."""
import csv
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# f_max_mhz at tt (band 0, F = 0) of this bench on the 144-device stage with the tri-state
# units' nfet input at the output and a window tap on every stage output, signoff sim at tt,
# whole case list (2026-12-22)
F_MAX_TT_MHZ = 663.1

STAGES = 4
FINE_MAX = 127
F_MAX = 4 * FINE_MAX
CARRIES = (8, 16, 32, 64)
SWEEP_BAND = 7
STEPS_PER_PERIOD = 50
PERIODS_MEASURED = 4
# carry sweep: the fixed run of every case, in periods, and its steps a period
PRECISE_PERIODS = 7
PRECISE_STEPS = 200
PRECISE_FIRST_EDGE = 1


def stage_code(f, stage):
    return min(FINE_MAX, (f + stage) // 4)


def fine_bits(code):
    fn = [(code >> 3 >> k) & 1 for k in range(4)]
    ft = [1 if (code & 7) > j else 0 for j in range(7)]
    return fn, ft


def code_levels(band, f):
    """DC level (0/1) of every code input of the line."""
    levels = {}
    for k in range(4):
        bit = (band >> k) & 1
        levels['c%d' % k] = bit
        levels['cb%d' % k] = 1 - bit
    for i in range(STAGES):
        fn, ft = fine_bits(stage_code(f, i))
        for k in range(4):
            levels['fn%d_%d' % (i, k)] = fn[k]
        for j in range(7):
            levels['ft%d_%d' % (i, j)] = ft[j]
            levels['ftb%d_%d' % (i, j)] = 1 - ft[j]
    return levels


def line_ports():
    ports = ['refp', 'refn', 'sel', 'selb', 's1', 's2', 's3', 's4', 's1b', 's2b', 's3b', 's4b']
    ports += ['t1', 't2', 't3', 't4', 't1b', 't2b', 't3b', 't4b', 'topen']
    ports += ['c%d' % k for k in range(4)] + ['cb%d' % k for k in range(4)]
    for i in range(STAGES):
        ports += ['fn%d_%d' % (i, k) for k in range(4)]
        ports += ['ft%d_%d' % (i, j) for j in range(7)]
        ports += ['ftb%d_%d' % (i, j) for j in range(7)]
    return ports + ['vdd', 'vss']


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


def netlist(vdd):
    """The ring and its loads; every case alters the code and start sources."""
    out = []
    out.append('* lanephase line tuning')
    out.append('.include %s' % os.environ['SIGNOFF_HEADER'])
    out.append('.include %s' % os.environ['SIGNOFF_NETLIST'])
    out.append('.include %s' % os.path.join(ROOT, 'spice', 'line.spice'))
    out.append('.include %s' % os.path.join(ROOT, 'benches', 'parts', 'wire50f.spice'))
    out.append('.include %s' % os.path.join(ROOT, 'benches', 'parts', 'lanesampler.spice'))
    out.append('vsupply vdd 0 pwl(0 %g 1 %g)' % (vdd, vdd))
    out.append('vground vss 0 0')

    # select and reference pair through kit buffers, 50 ps edges
    out.append('vselsrc selsrc 0 pwl(0 %g 200p %g 250p 0)' % (vdd, vdd))
    out.append('vrefsrc refsrc 0 pwl(0 0 1 0)')
    out.append('xselinv selsrc vss vss vdd vdd selbsrc sky130_fd_sc_hd__inv_1')
    out.append('xrefinv refsrc vss vss vdd vdd refnsrc sky130_fd_sc_hd__inv_1')
    out.append('xbufsel selsrc vss vss vdd vdd sel sky130_fd_sc_hd__buf_2')
    out.append('xbufselb selbsrc vss vss vdd vdd selb sky130_fd_sc_hd__buf_2')
    out.append('xbufrefp refsrc vss vss vdd vdd refp sky130_fd_sc_hd__buf_2')
    out.append('xbufrefn refnsrc vss vss vdd vdd refn sky130_fd_sc_hd__buf_2')

    # code inputs: DC levels through kit inverters, as the logic drives them
    for net in code_levels(0, 0):
        out.append('vcode_%s code_%s 0 0' % (net, net))
        out.append('xcode_%s code_%s vss vss vdd vdd %s sky130_fd_sc_hd__inv_1' % (net, net, net))

    out.append('xline ' + ' '.join(line_ports()) + ' line')

    # phase buffers, wire and four lane samplers on every phase
    taps = ['t1', 't2', 't3', 't4', 't1b', 't2b', 't3b', 't4b']
    for k, t in enumerate(taps):
        out.append('xph%d %s ph%d vdd vss phbuf' % (k, t, k))
        out.append('xwire%d ph%d lane%d vss wire50f' % (k, k, k))
        for lane in range(4):
            out.append('xsampler%d_%d lane%d vdd vss lanesampler' % (k, lane, k))
    out.append('.option method=trap')
    return out


def set_codes(band, f, vdd):
    return ['alter vcode_%s dc=%g' % (net, vdd * (1 - bit)) for net, bit in code_levels(band, f).items()]


def run_cases(tag, cases, vdd, guess, extra=(), precise=False):
    """One ngspice run for a list of (name, band, f, ratio to the last period).
    The control script carries its period estimate from case to case, so each
    run lasts about 1.3 settling and PERIODS_MEASURED measured periods.
    A precise run (the carry sweep) resolves steps of a tenth of a picosecond: every case
    runs the same fixed time, so its measured periods have the same index and the same
    settling, at 200 steps a period and a relative tolerance of 1e-4."""
    d = os.environ['SIGNOFF_DIR']
    out = netlist(vdd)
    if precise:
        out.append('.option reltol=1e-4')
    out.append('.control')
    out.append('set num_threads=1')
    out.append('set wr_singlescale')
    out.append('set wr_vecnames')
    out.append('let half = %g' % (vdd / 2))
    out.append('set half = "$&half"')
    out.append('let guess = %g' % guess)
    out.append('set guess = "$&guess"')
    # the estimate is kept in a variable because destroy all clears vectors
    for name, band, f, ratio in cases:
        out += set_codes(band, f, vdd)
        if precise:
            out.append('let tstop = 0.3e-9 + %g*%g' % (PRECISE_PERIODS + 0.5, guess))
            out.append('let tmax = %g/%d' % (guess, PRECISE_STEPS))
        else:
            out.append('let guess = $guess*%g' % ratio)
            out.append('let tstop = 0.3e-9 + %g*guess' % (PERIODS_MEASURED + 2.0))
            out.append('let tmax = 0.9*guess/%d' % STEPS_PER_PERIOD)
        out.append('let tstep = tmax/2')
        out.append('tran $&tstep $&tstop 0 $&tmax')
        out.append('wrdata %s v(ph0)' % os.path.join(d, name + '.txt'))
        out.append('let ta = 0')
        out.append('let tb = 0')
        out.append('meas tran ta when v(ph0)=$half rise=3')
        out.append('meas tran tb when v(ph0)=$half rise=4')
        out.append('if tb > ta')
        out.append('  if ta > 0')
        out.append('    let guess = 1.1*(tb - ta)')
        out.append('    set guess = "$&guess"')
        out.append('  end')
        out.append('end')
        out.append('destroy all')
    out += list(extra)
    out.append('quit')
    out.append('.endc')
    out.append('.end')
    path = os.path.join(d, tag + '.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(out) + '\n')
    log = os.path.join(d, tag + '.log')
    with open(log, 'w') as handle:
        result = subprocess.run(['ngspice', '-b', path], stdout=handle, stderr=subprocess.STDOUT, cwd=d)
    if result.returncode != 0:
        raise RuntimeError('ngspice failed on %s (see %s)' % (tag, log))
    with open(log) as handle:
        text = handle.read()
    if re.search(r'^Error|simulation interrupted|aborted|timestep too small', text, re.M | re.I):
        raise RuntimeError('ngspice error in %s (see %s)' % (tag, log))


def start_cases(vdd):
    """Supply ramp from all nodes at 0 V: the reference-driven start (two
    reference pulses with select high, then select low) and the free start."""
    d = os.environ['SIGNOFF_DIR']
    out = set_codes(SWEEP_BAND, 0, vdd)
    out.append('alter @vsupply[pwl] = [ 0 0 1e-9 %g 1 %g ]' % (vdd, vdd))
    out.append('alter @vselsrc[pwl] = [ 0 0 1e-9 %g 4.4e-9 %g 4.45e-9 0 1 0 ]' % (vdd, vdd))
    out.append('alter @vrefsrc[pwl] = [ 0 0 1.5e-9 0 1.55e-9 %g 2.3e-9 %g 2.35e-9 0 3.1e-9 0 '
               '3.15e-9 %g 3.9e-9 %g 3.95e-9 0 1 0 ]' % (vdd, vdd, vdd, vdd))
    out.append('let guess = $guess')
    out.append('let tmax = 0.9*guess/%d' % STEPS_PER_PERIOD)
    out.append('let tstop = 4.6e-9 + %g*guess' % (PERIODS_MEASURED + 2.0))
    out.append('tran $&tmax $&tstop 0 $&tmax uic')
    out.append('wrdata %s v(ph0)' % os.path.join(d, 'start_ramp.txt'))
    out.append('destroy all')
    out.append('alter @vselsrc[pwl] = [ 0 0 1 0 ]')
    out.append('alter @vrefsrc[pwl] = [ 0 0 1 0 ]')
    out.append('let guess = $guess')
    out.append('let tmax = 0.9*guess/%d' % STEPS_PER_PERIOD)
    out.append('let tstop = 4.6e-9 + %g*guess' % (PERIODS_MEASURED + 2.0))
    out.append('tran $&tmax $&tstop 0 $&tmax uic')
    out.append('wrdata %s v(ph0)' % os.path.join(d, 'start_dead.txt'))
    return out


def lpmeasure(*args):
    tool = os.path.join(ROOT, 'build', 'bin', 'lpmeasure')
    result = subprocess.run([tool] + [str(a) for a in args], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError('lpmeasure %s failed: %s' % (args[0], result.stderr.strip()))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r'\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$', line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def rising_edges(path, vdd):
    """Rising crossings of VDD/2 in seconds; none if the ring never crossed."""
    result = subprocess.run([os.path.join(ROOT, 'build', 'bin', 'lpmeasure'), 'edges', path, 'v(ph0)',
                             '--vdd', str(vdd)], capture_output=True, text=True)
    if result.returncode != 0:
        if 'edge' in result.stderr:
            return []
        raise RuntimeError('lpmeasure edges failed: ' + result.stderr.strip())
    edges = []
    for line in result.stdout.splitlines():
        match = re.match(r'\s*edge_ps_\d+\s*=\s*([-+\d.eE]+)\s*$', line)
        if match:
            edges.append(float(match.group(1)) * 1e-12)
    return edges


def case_period(name, vdd, first=None):
    """Mean period of the last PERIODS_MEASURED cycles, from the second cycle on; or, with
    first, of the PERIODS_MEASURED cycles from that rising edge on (the same cycles in every
    case of a precise run)."""
    path = os.path.join(os.environ['SIGNOFF_DIR'], name + '.txt')
    edges = rising_edges(path, vdd)
    if first is not None:
        if len(edges) < first + PERIODS_MEASURED + 1:
            return None
        return (edges[first + PERIODS_MEASURED] - edges[first]) / PERIODS_MEASURED
    if len(edges) < PERIODS_MEASURED + 2:
        return None
    start = edges[-(PERIODS_MEASURED + 1)] - 1e-12
    return lpmeasure('freq', path, 'v(ph0)', '--vdd', vdd, '--from', start)['period_ps'] * 1e-12


def stage_figures(vdd):
    """The one-stage bench (benches/stage.sp) at this corner: fastest-band stage delay and
    the bank's fixed part, in a deck of its own."""
    d = os.environ['SIGNOFF_DIR']
    body = open(os.path.join(ROOT, 'benches', 'stage.sp')).read().splitlines()[1:]
    deck = ['* one stage at this corner',
            '.include %s' % os.environ['SIGNOFF_HEADER'],
            '.include %s' % os.environ['SIGNOFF_NETLIST'],
            '.param vdd=%g' % vdd] + body
    path = os.path.join(d, 'stage.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(deck) + '\n')
    log = os.path.join(d, 'stage.log')
    with open(log, 'w') as handle:
        result = subprocess.run(['ngspice', '-b', path], stdout=handle, stderr=subprocess.STDOUT, cwd=d)
    text = open(log).read()
    if result.returncode != 0 or re.search(r'^Error', text, re.M):
        raise RuntimeError('ngspice failed on the stage deck (see %s)' % log)
    figures = {}
    for key in ('stage_fast_ps', 'bank_fixed_ps', 'stage_slow_ps'):
        match = re.search(r'^%s = ([-+\d.eE]+)\s*$' % key, text, re.M)
        if not match:
            raise RuntimeError('the stage deck printed no ' + key)
        figures[key] = float(match.group(1))
    return figures


def main():
    for key in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_CORNER'):
        if key not in os.environ:
            raise RuntimeError('missing ' + key)
    vdd = float(os.environ['SIGNOFF_VDD'])
    corner = os.environ['SIGNOFF_CORNER']
    d = os.environ['SIGNOFF_DIR']
    began = time.time()

    devices = count_devices(os.environ['SIGNOFF_NETLIST'])

    # every band at both ends of F, then the carry sweep of one middle band
    cases = []
    for band in range(16):
        cases.append(('band%02d_f%03d' % (band, 0), band, 0, 1.0 if band == 0 else 0.9))
        cases.append(('band%02d_f%03d' % (band, F_MAX), band, F_MAX, 1.3))
    # the precise run: the sweep band's ends, its carries, and the ends of its neighbours that
    # meet it, so that its DNL and its two overlaps compare runs of the same accuracy. Stage i
    # carries into code c at F = 4c - i, so F = 4c - 4 ... 4c holds all four carry steps
    sweep = sorted(set([0, F_MAX] + [f for carry in CARRIES for f in range(4 * carry - 4, 4 * carry + 1)]))
    sweep_cases = [('precise%02d_f%03d' % (SWEEP_BAND - 1, F_MAX), SWEEP_BAND - 1, F_MAX, 1.0),
                   ('precise%02d_f%03d' % (SWEEP_BAND + 1, 0), SWEEP_BAND + 1, 0, 1.0)]
    sweep_cases += [('precise%02d_f%03d' % (SWEEP_BAND, f), SWEEP_BAND, f, 1.0) for f in sweep]

    guess = {'tt': 2.4e-9, 'ss': 3.6e-9, 'ff': 1.7e-9}.get(corner, 2.4e-9)
    run_cases('tuning', cases, vdd, guess, extra=start_cases(vdd))
    # the sweep's fixed run time from the slowest code of its band, which the bands run measured
    slow_end = case_period('band%02d_f%03d' % (SWEEP_BAND, F_MAX), vdd)
    if slow_end is None:
        raise RuntimeError('band %d at its largest fine code did not oscillate' % SWEEP_BAND)
    run_cases('carries', sweep_cases, vdd, slow_end, precise=True)
    precise = {}
    for name, band, f, _ in sweep_cases:
        period = case_period(name, vdd, first=PRECISE_FIRST_EDGE)
        if period is None:
            raise RuntimeError('precise case %s: too few cycles' % name)
        precise[(band, f)] = 1e-6 / period

    # cases cut short by a low period estimate run again with a long one
    rows = [(band, f, freq) for (band, f), freq in precise.items()]
    missing = []
    for name, band, f, _ in cases:
        if (band, f) in precise:
            continue
        period = case_period(name, vdd)
        if period is None:
            missing.append((name, band, f))
        else:
            rows.append((band, f, 1e-6 / period))
    if missing:
        longest = max(1e-6 / r[2] for r in rows) if rows else guess
        run_cases('tuning_again', [(n, b, f, 1.0) for n, b, f in missing], vdd, 2.0 * longest)
        for name, band, f in missing:
            period = case_period(name, vdd)
            if period is None:
                raise RuntimeError('case %s: no steady oscillation' % name)
            rows.append((band, f, 1e-6 / period))

    csv_path = os.path.join(d, 'tuning.csv')
    with open(csv_path, 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(['band', 'fine', 'freq_mhz'])
        for band, f, freq in sorted(rows):
            writer.writerow([band, f, '%.4f' % freq])

    tool = os.path.join(ROOT, 'build', 'bin', 'lpmeasure')
    result = subprocess.run([tool, 'tuning', csv_path], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError('lpmeasure tuning failed: ' + result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r'\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$', line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key in ('f_min_mhz', 'f_max_mhz', 'overlap_min_pct', 't_f_ps', 'dnl_min_lsb', 'step_max_lsb'):
        if key not in figures:
            raise RuntimeError('lpmeasure tuning gave no ' + key)

    # reference-driven start must run; the free start is reported either way
    ramp = rising_edges(os.path.join(d, 'start_ramp.txt'), vdd)
    startup_ok = 1 if len([t for t in ramp if t > 4.6e-9]) >= PERIODS_MEASURED + 1 else 0
    dead = rising_edges(os.path.join(d, 'start_dead.txt'), vdd)
    dead_start = 0 if len([t for t in dead if t > 3e-9]) >= 3 else 1

    with open(os.path.join(d, 'line_runtime.txt'), 'w') as handle:
        handle.write('%.1f s\n' % (time.time() - began))
    for key in ('f_min_mhz', 'f_max_mhz', 'overlap_min_pct', 't_f_ps', 'dnl_min_lsb'):
        print('%s = %.4g' % (key, figures[key]))
    # largest fine step of the carry sweep, in mean steps (a limit cycle across it sets the DJ)
    print('fine_step_max_lsb = %.4g' % figures['step_max_lsb'])
    print('fastest_stage_ps = %.4g' % (1e6 / (8 * figures['f_max_mhz'])))
    print('speed_ratio = %.4g' % (figures['f_max_mhz'] / F_MAX_TT_MHZ))
    stage = stage_figures(vdd)
    print('stage_fast_ps = %.4g' % stage['stage_fast_ps'])
    print('bank_fixed_ps = %.4g' % stage['bank_fixed_ps'])
    print('devices = %d' % devices)
    print('startup_ok = %d' % startup_ok)
    print('dead_start = %d' % dead_start)
    print('run_minutes = %.2f' % ((time.time() - began) / 60))


if __name__ == '__main__':
    try:
        main()
    except Exception as error:
        sys.stderr.write('line bench failed: %s\n' % error)
        sys.exit(1)

#!/usr/bin/env python3
"""Short tests of the ISF copy decks' restart (benches/noise.py): the saved state's reading, its
.ic lines and the zero-charge copy's comparison. No simulator runs; the last needs lpmeasure
(make all)."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', '..', 'benches'))
import noise  # noqa: E402
from spicerun import BenchError  # noqa: E402

CASE = os.path.join(HERE, '..', 'cases', 'benches', 'free_state_raw.txt')
AT = 4.2e-9


def garbled(text):
    handle = tempfile.NamedTemporaryFile('w', suffix='.raw', delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class ReadState(unittest.TestCase):
    def test_known(self):
        state = noise.read_state(CASE, AT)
        # the last point; currents and the devices' internal nodes left out
        self.assertEqual(state, {'kick': 1.8, 'zq_s3': 0.35, 'xline_zq.xstage2.ya': 0.95})

    def test_wrong_instant(self):
        with self.assertRaises(BenchError):
            noise.read_state(CASE, 2 * AT)

    def test_missing_file(self):
        with self.assertRaises(BenchError):
            noise.read_state(CASE + '.none', AT)

    def test_garbled(self):
        text = open(CASE).read()
        cut = text[:text.rindex('9.5')]  # the last point cut short
        for bad in (text.replace('3.500000000000000e-01', '3.5x'), cut,
                    text.replace('Values:', 'Value:'), text.replace('No. Variables: 6', ''),
                    text.replace('zq', 'qq')):
            with self.assertRaises(BenchError):
                noise.read_state(garbled(bad), AT)


class StateIc(unittest.TestCase):
    def test_tags(self):
        lines = noise.state_ic({'kick': 1.8, 'zq_s3': 0.35, 'xline_zq.xstage2.ya': 0.95},
                               ['f', 'k0'])
        self.assertEqual(lines[1:], ['.ic v(kick)=1.8',
                                     '.ic v(f_s3)=0.35', '.ic v(k0_s3)=0.35',
                                     '.ic v(xline_f.xstage2.ya)=0.95',
                                     '.ic v(xline_k0.xstage2.ya)=0.95'])


def waves(path, shifts, period=1.0e-9, edge=50e-12, stop=3.2e-9):
    """Square waves of both copies' stage outputs, each node a 1/8 period later; shifts
    {(tag, node): s} move one node's edges after 1.5 ns."""
    names = [noise.node(tag, x) for tag in ('f', 'z') for x in noise.STAGE_NODES]
    rows = []
    steps = 6400
    for i in range(steps + 1):
        t = stop * i / steps
        row = [t]
        for name in names:
            tag, node = name.split('_', 1)
            delay = noise.STAGE_NODES.index(node) * period / 8
            if t > 1.5e-9:
                delay += shifts.get((tag, node), 0.0)
            phase = (t - delay) % period
            level = min(1.0, phase / edge) if phase < period / 2 else max(0.0, 1 - (phase - period / 2) / edge)
            row.append(1.8 * level)
        rows.append(row)
    with open(path, 'w') as handle:
        handle.write(' time ' + ' '.join(f'v({n})' for n in names) + '\n')
        for row in rows:
            handle.write(' '.join(f'{v:.10e}' for v in row) + '\n')


class ZeroCopy(unittest.TestCase):
    def test_equal(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'w.dat')
            waves(path, {})
            self.assertLess(noise._zero_copy(path, 1.8, 3.2e-9), 1e-14)

    def test_worst_both_orders(self):
        # 0.3 ps on s2 of the zero copy, 0.7 ps on s3b of the free copy, and the other way round
        for shifts in ({('z', 's2'): 0.3e-12, ('f', 's3b'): 0.7e-12},
                       {('z', 's2'): 0.7e-12, ('f', 's3b'): 0.3e-12}):
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, 'w.dat')
                waves(path, shifts)
                self.assertAlmostEqual(noise._zero_copy(path, 1.8, 3.2e-9), 0.7e-12, delta=0.05e-12)

    def test_missing_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'w.dat')
            waves(path, {('z', 's1'): 0.6e-9})  # s1 of the copy loses an edge at the window's end
            with self.assertRaises(BenchError):
                noise._zero_copy(path, 1.8, 3.2e-9)


if __name__ == '__main__':
    unittest.main()

#!/usr/bin/env python3
"""Short tests of the line checks study's reading of its ring state (studies/line_study.py,
parse_state): the node voltages of ngspice's 'print all' after an operating point. No simulator
runs."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'studies'))
import line_study as line  # noqa: E402

RING = ('s1', 's1b', 's4', 's4b', 't1', 'sel', 'xline.xstage1.ya', 'xline.xstage1.ta0')


def dump(values):
    return ''.join('%s = %s\n' % item for item in values)


# a state as ngspice prints it: ring nodes, a device-internal body node, a branch current
KNOWN = [('s1', '2.120201e-07'), ('s1b', '1.800000e+00'), ('s4', '1.799999e+00'),
         ('s4b', '-3.1e-09'), ('t1', '0.000000e+00'), ('sel', '1.8'),
         ('xline.xstage1.ya', '1.799990e+00'), ('xline.xstage1.ta0', '1.730914e+00'),
         ('m.xline.xstage1.xma_inp.msky130_fd_pr__pfet_01v8#body', '1.800000e+00'),
         ('vsupply#branch', '-2.5e-03')]


class State(unittest.TestCase):
    def test_known(self):
        state = line.parse_state('\n' + dump(KNOWN) + '\n')
        self.assertEqual(set(state), set(RING))
        self.assertEqual(state['xline.xstage1.ta0'], 1.730914)
        self.assertEqual(state['s1b'], 1.8)
        self.assertEqual(state['s4b'], -3.1e-9)
        # high and low sides not swapped
        self.assertLess(state['s1'], state['s1b'])
        self.assertGreater(state['s4'], state['s4b'])

    def test_missing_node(self):
        for node in RING:
            with self.assertRaises(RuntimeError, msg=node):
                line.parse_state(dump([item for item in KNOWN if item[0] != node]))

    def test_empty(self):
        with self.assertRaises(RuntimeError):
            line.parse_state('')

    def test_garbled(self):
        for bad in ('s1 = 1.8x\n', 's1 = \n', 's1 1.8\n', 'Error: no such vector\n', 's1 = nan\n',
                    's1 = 0.9\n'):
            with self.assertRaises(RuntimeError, msg=bad):
                line.parse_state(dump(KNOWN) + bad)


if __name__ == '__main__':
    unittest.main()

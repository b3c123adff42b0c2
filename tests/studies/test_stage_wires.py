#!/usr/bin/env python3
"""Short tests of the wire-load study's own measurements (studies/stage_wires.py): the check
deck's reading, the kit capacitor's square fit and the slope. No simulator runs."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'studies'))
import stage_wires as sw  # noqa: E402

# the kit's mim capacitor at ss: 2.231 fF/um^2, each edge grown by 0.245 um
CA, GROW = 2.231, 0.245


def square(w):
    return CA * (w + GROW) ** 2


class Reading(unittest.TestCase):
    LOG = 'Reference value :  1.00000e+06\ncap_sq0 = 3.45656\ncap_sq1 = 11.2446\nngspice-45 done\n'

    def test_known(self):
        self.assertEqual(sw.parse_caps(self.LOG, ['sq0', 'sq1']), {'sq0': 3.45656, 'sq1': 11.2446})

    def test_missing(self):
        with self.assertRaises(RuntimeError):
            sw.parse_caps(self.LOG, ['sq0', 'sq1', 'sq2'])

    def test_garbled(self):
        for bad in ('cap_sq0 = 3.4x\n', 'cap_sq0 = nan\n', 'cap_sq0 = -3.4\n', 'cap_sq0 = 0\n',
                    'cap_sq0 = 3.4\ncap_sq0 = 3.4\n'):
            with self.assertRaises(RuntimeError, msg=bad):
                sw.parse_caps(bad, ['sq0'])


class Sizing(unittest.TestCase):
    def test_fit_known(self):
        ca, d = sw.fit_squares(1.0, square(1.0), 2.0, square(2.0))
        self.assertAlmostEqual(ca, CA, places=9)
        self.assertAlmostEqual(d, GROW, places=9)
        self.assertAlmostEqual(square(sw.side_for(1.0, ca, d)), 1.0, delta=0.005)
        self.assertAlmostEqual(sw.side_for(6.0, ca, d), 1.395, places=3)

    def test_fit_bad(self):
        with self.assertRaises(RuntimeError):
            sw.fit_squares(2.0, square(2.0), 1.0, square(1.0))
        with self.assertRaises(RuntimeError):
            sw.fit_squares(1.0, 5.0, 2.0, 4.0)

    def test_too_small(self):
        with self.assertRaises(RuntimeError):
            sw.side_for(0.1, CA, GROW)

    def test_slope(self):
        self.assertAlmostEqual(sw.slope([(0, 162.0), (2, 166.6), (4, 171.2), (6, 175.8)]), 2.3)
        with self.assertRaises(RuntimeError):
            sw.slope([(1, 2.0), (1, 3.0)])
        with self.assertRaises(RuntimeError):
            sw.slope([(1, 2.0)])


if __name__ == '__main__':
    unittest.main()

#!/usr/bin/env python3
"""Short tests of the phases bench's own arithmetic (benches/phases.py): the secant, the band and
carry picks, the fine steps, the period of a run and the spacing deviations. No simulator runs."""
import os
import subprocess
import sys
import unittest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'benches')
sys.path.insert(0, BENCHES)
import phases as ph  # noqa: E402
from spicerun import BenchError  # noqa: E402

T8 = 1562.5 / 8


class Secant(unittest.TestCase):
    def test_known(self):
        # 0.25 ps a code through 1550 ps at F 100: 1562.5 ps at F 150
        self.assertAlmostEqual(ph.secant(100, 1550.0, 200, 1575.0, 1562.5), 150.0, places=9)

    def test_points_either_order(self):
        self.assertAlmostEqual(ph.secant(200, 1575.0, 100, 1550.0, 1562.5), 150.0, places=9)

    def test_outside_the_points(self):
        self.assertAlmostEqual(ph.secant(100, 1550.0, 200, 1575.0, 1500.0), -100.0, places=9)

    def test_no_or_wrong_slope(self):
        for args in ((100, 1550.0, 100, 1575.0), (100, 1550.0, 200, 1550.0),
                     (100, 1575.0, 200, 1550.0)):
            with self.assertRaises(BenchError, msg=args):
                ph.secant(*args, 1562.5)


class Bands(unittest.TestCase):
    def test_steps(self):
        # a higher F and a higher band run slower: past F 508 the next slower band
        self.assertEqual(ph.band_step(0.0), 0)
        self.assertEqual(ph.band_step(508.0), 0)
        self.assertEqual(ph.band_step(-0.5), -1)
        self.assertEqual(ph.band_step(508.5), 1)


class Carries(unittest.TestCase):
    def test_inside(self):
        # F 189 to 192 are the four stages' steps into stage code 48
        self.assertEqual(ph.nearest_carry(190), (48, 0))
        self.assertEqual(ph.nearest_carry(189), (48, 0))
        self.assertEqual(ph.nearest_carry(192), (48, 0))

    def test_either_side(self):
        # 175: 15 above 40's range (157..160), 14 below 48's (189..192)
        self.assertEqual(ph.nearest_carry(175), (48, 14))
        self.assertEqual(ph.nearest_carry(172), (40, 12))
        self.assertEqual(ph.nearest_carry(35), (8, 3))

    def test_codes(self):
        self.assertEqual(ph.carry_codes(48), [188, 189, 190, 191, 192])


class FineSteps(unittest.TestCase):
    def test_known(self):
        # steps of 0.25, 0.5, -0.25 and 0.25 ps on a mean step of 0.25 ps
        steps = ph.fine_steps([1000.0, 1000.25, 1000.75, 1000.5, 1000.75], 0.25)
        for got, want in zip(steps, [1.0, 2.0, -1.0, 1.0]):
            self.assertAlmostEqual(got, want, places=9)

    def test_largest_either_sign_and_order(self):
        self.assertEqual(ph.largest_step([1.0, -3.5, 2.0]), 3.5)
        self.assertEqual(ph.largest_step([2.0, -3.5, 1.0]), 3.5)
        self.assertEqual(ph.largest_step([-1.0, 3.5, -2.0]), 3.5)
        self.assertEqual(ph.largest_step([3.5, 1.0]), 3.5)
        self.assertEqual(ph.largest_step([1.0, 3.5]), 3.5)

    def test_garbled(self):
        for periods, mean in (([1000.0], 0.25), ([1000.0, float('nan')], 0.25),
                              ([1000.0, 1000.25], 0.0), ([1000.0, 1000.25], -0.25),
                              ([1000.0, 1000.25], float('inf')), ([0.0, 0.25], 0.25)):
            with self.assertRaises(BenchError, msg=(periods, mean)):
                ph.fine_steps(periods, mean)
        with self.assertRaises(BenchError):
            ph.largest_step([])


class Period(unittest.TestCase):
    def test_known(self):
        edges = [100.0, 100.0 + 1560.0, 100.0 + 2 * 1560.0 + 6.0]
        self.assertAlmostEqual(ph.mean_period(edges, 1), 1560.0, places=9)
        self.assertAlmostEqual(ph.mean_period(edges, 2), 1563.0, places=9)

    def test_too_few_edges(self):
        with self.assertRaises(BenchError):
            ph.mean_period([100.0], 1)
        with self.assertRaises(BenchError):
            ph.mean_period([100.0, 1660.0], 2)

    def test_other_modes(self):
        # a ring with three edges runs a third of the period; half the period is not the ring
        for period in (1562.5 / 3, 1562.5 / 2, 2 * 1562.5):
            with self.assertRaises(BenchError, msg=period):
                ph.mean_period([0.0, period], 1)
        # edges out of order (falling time) give a negative period
        with self.assertRaises(BenchError):
            ph.mean_period([1562.5, 0.0], 1)


class Deviations(unittest.TestCase):
    def test_known(self):
        intervals = [T8] * 8
        intervals[3] += 6.0
        intervals[4] -= 6.0
        each, worst = ph.deviations(intervals, 1562.5)
        self.assertAlmostEqual(each[3], 6.0, places=9)
        self.assertAlmostEqual(each[4], -6.0, places=9)
        self.assertAlmostEqual(worst, 6.0, places=9)

    def test_worst_either_order(self):
        for first, second in ((-10.0, 4.0), (4.0, -10.0)):
            intervals = [T8] * 8
            intervals[1] += first
            intervals[6] += second
            self.assertAlmostEqual(ph.deviations(intervals, 1562.5)[1], 10.0, places=9)

    def test_against_the_measured_period(self):
        # every interval an eighth of 1600 ps: no error there, 4.6875 ps against 1562.5
        self.assertAlmostEqual(ph.deviations([200.0] * 8, 1600.0)[1], 0.0, places=9)
        self.assertAlmostEqual(ph.deviations([200.0] * 8, 1562.5)[1], 4.6875, places=9)

    def test_count(self):
        for n in (7, 9, 0):
            with self.assertRaises(BenchError):
                ph.deviations([T8] * n, 1562.5)


class Command(unittest.TestCase):
    def test_missing_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
        result = subprocess.run([sys.executable, os.path.join(BENCHES, 'phases.py')], env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn('missing SIGNOFF_', result.stderr)
        self.assertNotIn('spacing_err_ps', result.stdout)

    def test_unknown_argument_fails(self):
        result = subprocess.run([sys.executable, os.path.join(BENCHES, 'phases.py'), 'coarse'],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == '__main__':
    unittest.main()

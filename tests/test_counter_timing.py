import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "dev"))

import counter_timing as ct  # noqa: E402

VDD = 0.7


def square(time, rises, width, edge=20e-12):
    """A clock that rises at each moment in rises and falls width later, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


class LoadEdges(unittest.TestCase):
    def test_only_edges_with_load(self):
        time = np.linspace(0, 3e-9, 30001)
        rises = [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9]
        out = square(time, rises, 0.25e-9)
        load = square(time, [1.3e-9], 0.3e-9)
        edges = ct.load_edges(time, out, load, VDD / 2)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0], 1.5e-9, delta=0.2e-12)

    def test_no_load(self):
        time = np.linspace(0, 3e-9, 3001)
        out = square(time, [0.5e-9, 1.0e-9], 0.25e-9)
        self.assertEqual(len(ct.load_edges(time, out, np.zeros_like(time), VDD / 2)), 0)


class StateAt(unittest.TestCase):
    def wave(self, levels):
        time = np.array([0.0, 1e-9])
        names = ["c0", "c1", "c2", "b0_state", "b1_state", "mc"]
        return time, {name: np.full(2, level) for name, level in zip(names, levels)}

    def test_known_state(self):
        time, wave = self.wave([VDD, 0, VDD, 0, VDD, VDD])
        self.assertEqual(ct.state_at(time, wave, 0.5e-9, VDD), (5, 2, 1))
        time, wave = self.wave([0, VDD, 0, VDD, 0, 0])
        self.assertEqual(ct.state_at(time, wave, 0.5e-9, VDD), (2, 1, 0))

    def test_undecided_bit(self):
        time, wave = self.wave([VDD, 0, VDD, 0, 0.5 * VDD, VDD])
        self.assertIsNone(ct.state_at(time, wave, 0.5e-9, VDD))

    def test_expected_state(self):
        self.assertEqual(ct.expected_state((7, 3)), (7, 3, 1))
        self.assertEqual(ct.expected_state((4, 0)), (4, 0, 0))


class Boundary(unittest.TestCase):
    def test_setup_side(self):
        found = ct.boundary(lambda lead: lead >= 32.2e-12, 150e-12, -150e-12, 0.5e-12)
        self.assertGreaterEqual(found, 32.2e-12)
        self.assertLess(found, 32.7e-12)

    def test_negative_boundary(self):
        found = ct.boundary(lambda lag: lag >= -4.1e-12, 150e-12, -150e-12, 0.5e-12)
        self.assertGreaterEqual(found, -4.1e-12)
        self.assertLess(found, -3.6e-12)

    def test_bad_bracket(self):
        with self.assertRaises(ValueError):
            ct.boundary(lambda lead: lead >= 200e-12, 150e-12, -150e-12, 0.5e-12)
        with self.assertRaises(ValueError):
            ct.boundary(lambda lead: True, 150e-12, -150e-12, 0.5e-12)


if __name__ == "__main__":
    unittest.main()

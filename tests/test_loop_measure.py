import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure_loop as m  # noqa: E402


class Crossings(unittest.TestCase):
    def test_ramp(self):
        times = np.array([0.0, 1.0, 2.0, 3.0])
        values = np.array([0.0, 1.0, 0.0, 1.0])
        self.assertTrue(np.allclose(m.crossings(times, values, 0.25), [0.25, 2.25]))
        self.assertTrue(np.allclose(m.crossings(times, values, 0.25, rising=False), [1.75]))

    def test_repeated_time_point(self):
        self.assertTrue(np.allclose(m.crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.4, 1.0], 0.7), [1.5]))

    def test_garbled(self):
        with self.assertRaises(m.MeasureError):
            m.crossings([0, 1, 0.5], [0, 1, 0], 0.5)
        with self.assertRaises(m.MeasureError):
            m.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
        with self.assertRaises(m.MeasureError):
            m.crossings([0, 1], [0, 1, 0], 0.5)


class PhaseErrors(unittest.TestCase):
    def test_late_divider_is_positive(self):
        reference = np.arange(10) * 4e-9
        errors = m.phase_errors(reference, reference + 20e-12)[:, 1]
        self.assertTrue(np.allclose(errors, 20e-12))
        errors = m.phase_errors(reference + 20e-12, reference)[:, 1]
        self.assertTrue(np.allclose(errors, -20e-12))

    def test_too_few(self):
        with self.assertRaises(m.MeasureError):
            m.phase_errors([0.0, 4e-9], [0.0, 4e-9])


class Settling(unittest.TestCase):
    def decay(self, cycles, tau, offset):
        index = np.arange(cycles)
        return 20e-12 * np.exp(-index / tau) * np.cos(index / 5) + offset

    def test_settled_with_residual(self):
        settled, start, residual = m.settling(self.decay(400, 30, 1.5e-12), 50, 0.5e-12)
        self.assertTrue(settled)
        self.assertAlmostEqual(residual, 1.5e-12, delta=0.05e-12)
        self.assertTrue(50 < start < 300)

    def test_still_ringing(self):
        settled, _, _ = m.settling(self.decay(400, 300, 0), 50, 0.5e-12)
        self.assertFalse(settled)

    def test_drifting(self):
        drift = np.linspace(0, 5e-12, 400)
        settled, _, _ = m.settling(drift, 50, 0.5e-12)
        self.assertFalse(settled)

    def test_short_or_garbled(self):
        with self.assertRaises(m.MeasureError):
            m.settling(np.zeros(60), 50, 1e-12)
        with self.assertRaises(m.MeasureError):
            m.settling(np.r_[np.zeros(150), np.nan], 50, 1e-12)


class Spur(unittest.TestCase):
    def test_tone_amplitude(self):
        times = np.linspace(0, 100e-9, 20001)
        values = 0.35 + 1e-3 * np.sin(2 * np.pi * 250e6 * times + 0.3) + 0.5e-3 * np.sin(2 * np.pi * 500e6 * times)
        amplitude = m.tone_amplitude(times, values, 250e6, 10e-9, 90e-9)
        self.assertAlmostEqual(amplitude, 1e-3, delta=0.01e-3)
        self.assertAlmostEqual(m.tone_amplitude(times, values, 500e6, 10e-9, 90e-9), 0.5e-3, delta=0.01e-3)

    def test_spur_formula(self):
        # beta = 3.6e9 * 1e-4 / 250e6 = 1.44e-3, sideband beta/2
        self.assertAlmostEqual(m.spur_dbc(1e-4, 3.6e9, 250e6), 20 * math.log10(0.72e-3), places=9)
        self.assertLess(m.spur_dbc(1e-4, 3.6e9, 250e6), m.spur_dbc(2e-4, 3.6e9, 250e6))
        self.assertAlmostEqual(m.spur_dbc(2e-4, 3.6e9, 250e6) - m.spur_dbc(1e-4, 3.6e9, 250e6), 20 * math.log10(2), places=9)

    def test_bad_window(self):
        times = np.linspace(0, 10e-9, 1001)
        with self.assertRaises(m.MeasureError):
            m.tone_amplitude(times, np.zeros_like(times), 250e6, 0, 5e-9)
        with self.assertRaises(m.MeasureError):
            m.tone_amplitude(times, np.zeros_like(times), 250e6, 0, 20e-9)
        with self.assertRaises(m.MeasureError):
            m.spur_dbc(0, 3.6e9, 250e6)


class Corrections(unittest.TestCase):
    def test_signs(self):
        errors = np.array([10e-12, -10e-12, 1e-12, 30e-12])
        self.assertEqual(m.wrong_corrections(errors, np.array([1, -1, -1, 1]) * 1e-15, 5e-12), (3, 0))
        self.assertEqual(m.wrong_corrections(errors, np.array([-1, 1, -1, 1]) * 1e-15, 5e-12), (3, 2))
        self.assertEqual(m.wrong_corrections(errors[::-1], np.array([1, -1, 1, -1]) * 1e-15, 5e-12), (3, 2))

    def test_mismatched(self):
        with self.assertRaises(m.MeasureError):
            m.wrong_corrections(np.zeros(3), np.zeros(2), 1e-12)


class Files(unittest.TestCase):
    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(m.MeasureError):
                m.read_columns(pathlib.Path(folder) / "absent.data", 2)
            bad = pathlib.Path(folder) / "bad.data"
            bad.write_text("0 1\n1 x\n")
            with self.assertRaises(m.MeasureError):
                m.read_columns(bad, 2)
            short = pathlib.Path(folder) / "short.data"
            short.write_text("0 1 2\n1 2 3\n")
            with self.assertRaises(m.MeasureError):
                m.read_columns(short, 2)


if __name__ == "__main__":
    unittest.main()


class FinfetCount(unittest.TestCase):
    netlist = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2 $ reason
Np y a vdd vdd pmos_lvt l=21n
+ nfin=3
c1 y vss 1f
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
Nx m a vss vss nmos_rvt l=21n nfin=1
.ends
"""

    def test_counts_each_instance(self):
        self.assertEqual(m.finfet_count(self.netlist, "inv"), 2)
        self.assertEqual(m.finfet_count(self.netlist, "PAIR"), 5)

    def test_missing_subcircuit(self):
        with self.assertRaises(m.MeasureError):
            m.finfet_count(self.netlist.replace(".subckt inv", ".subckt other"), "pair")

import math
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

PERIOD = 160e-12
CHARGE = 1e-15


def sensitivity(phase):
    """A made-up ISF in rad/C with a mean, so that both its rms and its mean are tested."""
    return 2e13 * np.sin(2 * np.pi * phase) + 0.5e13 * np.cos(4 * np.pi * phase) + 0.3e13


def kicked_edges(kicks, sets=4, cycles=200, ringing=True):
    """Crossing sets of an oscillator that each kick shifts by its sensitivity, with a decaying wobble after it."""
    offsets = [0.0]
    for time in kicks:
        shift = offsets[-1] - sensitivity(((time - 3e-12 - offsets[-1]) / PERIOD) % 1) * CHARGE * PERIOD / (2 * math.pi)
        offsets.append(shift)
    result = []
    for index in range(sets):
        edges = np.arange(cycles) * PERIOD + index * PERIOD / sets + 3e-12
        stretch = np.searchsorted(kicks, edges)
        moved = edges + np.array(offsets)[stretch]
        if ringing:
            since = edges - np.r_[-1.0, kicks][stretch]
            moved += 0.2e-12 * np.exp(-since / (0.3 * PERIOD)) * (stretch > 0)
        result.append(moved)
    return result


def kick_plan(count=12):
    return np.array([(6 * index + 3 + (index * 5 % count) / count) * PERIOD for index in range(count)])


class ImpulseSensitivity(unittest.TestCase):
    def test_known_sensitivity_and_phase(self):
        kicks = kick_plan()
        found, phase = noise.isf_from_edges(kicked_edges(kicks), kicks, CHARGE, PERIOD, 2 * PERIOD)
        expected_phase = ((kicks - 3e-12) / PERIOD) % 1
        self.assertTrue(np.allclose(phase, expected_phase, atol=0.02))
        self.assertTrue(np.allclose(found, sensitivity(phase), rtol=0.02, atol=2e11))

    def test_late_edge_is_negative(self):
        kicks = np.array([5.3 * PERIOD])
        sets = [np.arange(20) * PERIOD + np.where(np.arange(20) * PERIOD > kicks[0], 1e-12, 0)]
        found, _ = noise.isf_from_edges(sets, kicks, CHARGE, PERIOD, PERIOD)
        self.assertAlmostEqual(found[0], -2 * math.pi * 1e-12 / PERIOD / CHARGE, delta=1e9)

    def test_ringing_is_left_out(self):
        kicks = kick_plan()
        found, phase = noise.isf_from_edges(kicked_edges(kicks), kicks, CHARGE, PERIOD, 0)
        self.assertFalse(np.allclose(found, sensitivity(phase), rtol=0.02, atol=2e11))

    def test_missing_edge_fails(self):
        kicks = kick_plan()
        sets = kicked_edges(kicks)
        sets[1] = np.delete(sets[1], 40)
        with self.assertRaises(noise.NoiseError):
            noise.isf_from_edges(sets, kicks, CHARGE, PERIOD, 2 * PERIOD)

    def test_kicks_too_close_fail(self):
        kicks = np.array([10 * PERIOD, 10.5 * PERIOD, 20 * PERIOD])
        with self.assertRaises(noise.NoiseError):
            noise.isf_from_edges(kicked_edges(kicks), kicks, CHARGE, PERIOD, 2 * PERIOD)

    def test_unordered_kicks_fail(self):
        kicks = kick_plan()[::-1]
        with self.assertRaises(noise.NoiseError):
            noise.isf_from_edges(kicked_edges(np.sort(kicks)), kicks, CHARGE, PERIOD, 2 * PERIOD)

    def test_grid_ignores_order(self):
        phase = np.array([0.1, 0.35, 0.6, 0.85])
        values = np.array([1.0, 4.0, -2.0, 3.0])
        order = np.array([2, 0, 3, 1])
        self.assertTrue(np.allclose(noise.on_grid(values, phase, 8), noise.on_grid(values[order], phase[order], 8)))
        self.assertAlmostEqual(noise.on_grid(values, phase, 8)[0], 3.0 + (1.0 - 3.0) * 0.15 / 0.25)


class Plausible(unittest.TestCase):
    def test_smooth_table_passes(self):
        white = np.array([[1e-22, 2e-22, 1.5e-22], [3e-22, 1e-22, 2e-22]])
        self.assertTrue(np.array_equal(noise.plausible(white), white))

    def test_outliers_fail_either_way(self):
        for outlier in (1e-18, 1e-26, 0.0):
            white = np.full((3, 16), 2e-22)
            white[2, 4] = outlier
            with self.assertRaises(noise.NoiseError):
                noise.plausible(white)


def op_log(*points):
    return "".join("Doing analysis at TEMP = 100.000000\nop_begin\n" + "".join(f"{name} = {value:.10e}\n"
                   for name, value in point.items()) + "op_end\n" for point in points)


GOOD_POINT = {"en": 0.665, "ring_out": 0.1827, "xring.ph1": 0.6546, "xring.hd1": 0.5321, "n.xring.nn1#di": 0.0312,
              "vh0#branch": -8.1e-4, "sense0": -8.1e-4}
# the ring noise run's operating point at ss, bias point 15, while it still carried the outbuf
FAULT_POINT = dict(GOOD_POINT, clk_out=1.6581369160e16, clk_pre=3.3162384063e16, **{"xbuf.mid": 3.3162384063e16,
                   "hs0#branch": -6.380312473e22})


class OperatingPoints(unittest.TestCase):
    def test_points_within_rails(self):
        self.assertEqual(noise.operating_points(op_log(GOOD_POINT, GOOD_POINT), 0.665, 2), [None, None])

    def test_runaway_node_is_found(self):
        faults = noise.operating_points(op_log(GOOD_POINT, FAULT_POINT), 0.665, 2)
        self.assertIsNone(faults[0])
        self.assertIn("clk_pre at 3.316e+16 V", faults[1])
        faults = noise.operating_points(op_log(FAULT_POINT, GOOD_POINT), 0.665, 2)
        self.assertIn("outside the rails", faults[0])
        self.assertIsNone(faults[1])

    def test_worst_node_either_order(self):
        for first, second in ((-0.3, 0.665 + 0.2), (0.665 + 0.2, -0.3)):
            point = dict(GOOD_POINT, ring_out=first, **{"xring.ph1": second})
            self.assertIn("-0.3 V", noise.operating_points(op_log(point), 0.665, 1)[0])

    def test_rail_margin_both_sides(self):
        for value, fails in ((0.665 + 0.09, False), (0.665 + 0.11, True), (-0.09, False), (-0.11, True)):
            fault = noise.operating_points(op_log(dict(GOOD_POINT, ring_out=value)), 0.665, 1)[0]
            self.assertEqual(fault is not None, fails, value)

    def test_skipped_nodes(self):
        log = op_log(dict(GOOD_POINT, fsum=4.7))
        self.assertEqual(noise.operating_points(log, 0.665, 1, skip=("fsum",)), [None])
        self.assertIn("fsum", noise.operating_points(log, 0.665, 1)[0])

    def test_missing_or_garbled_point_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "1 operating points, 2 expected"):
            noise.operating_points(op_log(GOOD_POINT), 0.665, 2)
        with self.assertRaises(noise.NoiseError):
            noise.operating_points("op_begin\nop_end\n", 0.665, 1)
        with self.assertRaises(noise.NoiseError):
            noise.operating_points("op_begin\nring_out = 0.3\nNote: Starting dynamic gmin stepping\nop_end\n", 0.665, 1)
        with self.assertRaises(noise.NoiseError):
            noise.operating_points("op_begin\nring_out = 0.3x\nop_end\n", 0.665, 1)
        self.assertIsNotNone(noise.operating_points("op_begin\nring_out = nan\nop_end\n", 0.665, 1)[0])


class FakeRunner:
    """Prints a runaway operating point for the units listed against each option set."""

    def __init__(self, runaway):
        self.vdd = 0.665
        self.retries = 0
        self.runaway = runaway
        self.calls = []

    def spice(self, name, body, outputs=(), timeout=1200, options=""):
        units = [int(word) for word in body.split()]
        self.calls.append((name, units, list(outputs), options))
        bad = self.runaway.get(options, ())
        return "".join(op_log(*[FAULT_POINT if unit in bad and node == 1 else GOOD_POINT for node in range(3)])
                       for unit in units)


class Settled(unittest.TestCase):
    def run_units(self, runner):
        return noise.settled(runner, "noise_ring", range(4), lambda units: " ".join(map(str, units)),
                             lambda units: [f"ring_noise_{unit}.txt" for unit in units], 3)

    def test_only_failed_units_run_again(self):
        runner = FakeRunner({"": (1, 3), "itl1=1000": (3,)})
        self.run_units(runner)
        self.assertEqual([(name, units, options) for name, units, _, options in runner.calls],
                         [("noise_ring", [0, 1, 2, 3], ""), ("noise_ring_retry1", [1, 3], "itl1=1000"),
                          ("noise_ring_retry2", [3], "gminsteps=0")])
        self.assertEqual(runner.calls[1][2], ["ring_noise_1.txt", "ring_noise_3.txt"])
        self.assertEqual(runner.retries, 3)

    def test_clean_run_runs_once(self):
        runner = FakeRunner({})
        self.run_units(runner)
        self.assertEqual(len(runner.calls), 1)
        self.assertEqual(runner.retries, 0)

    def test_unit_that_never_settles_fails(self):
        runner = FakeRunner({options: (2,) for options in noise.CONVERGENCE})
        with self.assertRaisesRegex(noise.NoiseError, "unit 2 puts clk_pre"):
            self.run_units(runner)
        self.assertEqual(len(runner.calls), len(noise.CONVERGENCE))


class Conversions(unittest.TestCase):
    def test_white_ring_noise(self):
        # 1e13 rad/C on 1e-22 A^2/Hz at 1 MHz: 1e4 / (2 (2 pi 1e6)^2), one node
        offsets = np.array([1e6])
        value = noise.ring_phase_noise(offsets, [[1e13] * 4], [[1e-22] * 4], np.zeros((1, 4, 1)))
        self.assertAlmostEqual(value[0], 10 * math.log10(1e4 / (2 * (2 * math.pi * 1e6) ** 2)), places=3)
        self.assertAlmostEqual(value[0], -98.975, places=2)

    def test_nodes_add(self):
        offsets = np.array([1e6])
        one = noise.ring_phase_noise(offsets, [[1e13] * 4], [[1e-22] * 4], np.zeros((1, 4, 1)))
        three = noise.ring_phase_noise(offsets, [[1e13] * 4] * 3, [[1e-22] * 4] * 3, np.zeros((3, 4, 1)))
        self.assertAlmostEqual(three[0] - one[0], 10 * math.log10(3), places=3)

    def test_flicker_sees_only_the_mean(self):
        offsets = np.array([1e5, 1e6])
        flicker = np.ones((1, 4, 2)) * np.array([1e-21, 1e-22])
        with np.errstate(divide="ignore"):
            odd = noise.ring_phase_noise(offsets, [[1e13, -1e13, 1e13, -1e13]], np.zeros((1, 4)), flicker)
        self.assertTrue(np.all(np.isneginf(odd)))
        even = noise.ring_phase_noise(offsets, [[1e13] * 4], np.zeros((1, 4)), flicker)
        self.assertAlmostEqual(even[1], -98.975, places=2)
        self.assertAlmostEqual(even[0] - even[1], 30.0, places=3)

    def test_white_weighted_by_phase(self):
        # noise only where the sensitivity is: a quarter of the cycle
        offsets = np.array([1e6])
        value = noise.ring_phase_noise(offsets, [[2e13, 0, 0, 0]], [[1e-22, 1e-20, 1e-20, 1e-20]], np.zeros((1, 4, 1)))
        self.assertAlmostEqual(value[0], -98.975 + 10 * math.log10(4 / 4), places=2)

    def test_frequency_noise(self):
        # 1e4 Hz^2/Hz at 1 MHz: 1e4 / 2e12
        self.assertAlmostEqual(noise.frequency_phase_noise([1e6], [1e4])[0], -83.010, places=3)

    def test_timing_noise(self):
        # 1e-30 s^2/Hz on a 250 MHz reference: (2 pi 250e6)^2 1e-30 / 2
        self.assertAlmostEqual(noise.timing_phase_noise([1e-30])[0], -119.088, places=3)

    def test_mismatched_tables_fail(self):
        with self.assertRaises(noise.NoiseError):
            noise.ring_phase_noise([1e6, 1e7], [[1e13] * 4], [[1e-22] * 4], np.zeros((1, 4, 1)))


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, header, rows):
        path = self.path / name
        path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
        return path

    def grid(self):
        return 1e3 * 10 ** (np.arange(noise.OFFSET_COUNT) / 10)

    def test_spectrum_squares_density(self):
        path = self.write("spectrum.txt", " frequency onoise_spectrum", [(f, 2e-9) for f in self.grid()])
        frequency, density = noise.spectrum(path, "onoise_spectrum")
        self.assertAlmostEqual(frequency[10], 1e4, delta=1e-3)
        self.assertTrue(np.allclose(density, 4e-18))

    def test_missing_output_fails(self):
        path = self.write("spectrum.txt", " frequency inoise_spectrum", [(f, 2e-9) for f in self.grid()])
        with self.assertRaises(noise.NoiseError):
            noise.spectrum(path, "onoise_spectrum")

    def test_missing_file_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.spectrum(self.path / "absent.txt", "onoise_spectrum")

    def test_short_spectrum_fails(self):
        path = self.write("spectrum.txt", " frequency onoise_spectrum", [(f, 2e-9) for f in self.grid()[:30]])
        with self.assertRaises(noise.NoiseError):
            noise.spectrum(path, "onoise_spectrum")

    def test_garbled_spectrum_fails(self):
        path = self.path / "spectrum.txt"
        path.write_text(" frequency onoise_spectrum\n" + "\n".join(f"{f:.6e} nan" for f in self.grid()) + "\n")
        with self.assertRaises(noise.NoiseError):
            noise.spectrum(path, "onoise_spectrum")
        path.write_text(" frequency onoise_spectrum\n" + "\n".join(f"{f:.6e} 1e-9 x" for f in self.grid()) + "\n")
        with self.assertRaises(noise.NoiseError):
            noise.spectrum(path, "onoise_spectrum")

    def test_printed_value(self):
        self.assertEqual(noise.printed("held_n = 3.2e-01\n", ["held_n"]), {"held_n": 0.32})
        with self.assertRaises(noise.NoiseError):
            noise.printed("held_p = 3.2e-01\n", ["held_n"])
        with self.assertRaises(noise.NoiseError):
            noise.printed("held_n = nan\n", ["held_n"])

    def test_ports_by_name(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt cp up dn hold vcp vdd vss rscale={rscale} cscale={cscale}\n.ends cp\n")
        line = noise.instance("xcp", "cp", netlist, {"vss": "0", "vdd": "vdd", "vcp": "out", "up": "a", "dn": "b",
                                                      "hold": "0", "spare": "c"})
        self.assertEqual(line, "xcp a b 0 out vdd 0 cp")
        with self.assertRaises(noise.NoiseError):
            noise.instance("xcp", "cp", netlist, {"vss": "0", "vdd": "vdd"})
        with self.assertRaises(noise.NoiseError):
            noise.instance("xbias", "bias", netlist, {})

    def test_receiver_stages(self):
        netlist = self.path / "cells.spice"
        netlist.write_text(".subckt pfd ref_in div up vdd vss\n"
                           "Nr1n ref_a ref_in vss vss nmos_lvt l=21n nfin=2 $ first\n"
                           "Nr2n ref_c ref_a vss vss nmos_lvt l=21n nfin=3\n"
                           "Nd1n div_a div vss vss nmos_lvt l=21n nfin=2\n.ends pfd\n")
        self.assertEqual(noise.receiver(netlist).splitlines(),
                         ["Nrxr1n ref_a ref_in 0 0 nmos_lvt l=21n nfin=2", "Nrxr2n ref_c ref_a 0 0 nmos_lvt l=21n nfin=3"])
        netlist.write_text(".subckt pfd ref_in div up vdd vss\nNd1n div_a div vss vss nmos_lvt l=21n nfin=2\n.ends pfd\n")
        with self.assertRaises(noise.NoiseError):
            noise.receiver(netlist)

    def test_missing_simulator_fails(self):
        runner = noise.Runner(self.path, self.path / "header", self.path / "netlist",
                              {"vdd": 0.7, "rscale": 1, "cscale": 1, "wire_ring": 1, "wire_div": 1})
        with mock.patch.dict(os.environ, {"PATH": str(self.path)}):
            with self.assertRaises(noise.NoiseError):
                runner.spice("empty", "")


class ResistorNoise(unittest.TestCase):
    FREQUENCY = 1e3 * 10 ** (np.arange(61) / 10)

    def test_known_resistor(self):
        # 10 kohm at 25 C is 12.83 nV/sqrt(Hz), and its 1 pF halves the power at 15.9 MHz
        density = noise.resistor_noise([1e3, 1 / (2 * math.pi * 1e-8)], 10e3, 1e-12, 25)
        self.assertAlmostEqual(math.sqrt(density[0]) * 1e9, 12.83, places=2)
        self.assertAlmostEqual(density[1] / density[0], 0.5, places=6)
        self.assertAlmostEqual(noise.resistor_noise([1e3], 10e3, 1e-12, 100)[0] / density[0], 373.15 / 298.15, places=6)

    def test_calibration_against_closed_form(self):
        exact = noise.resistor_noise(self.FREQUENCY, noise.CALIBRATION_OHM, noise.CALIBRATION_FARAD, 25)
        self.assertAlmostEqual(noise.calibration_error_db(self.FREQUENCY, exact, 25), 0.0, places=9)
        self.assertAlmostEqual(noise.calibration_error_db(self.FREQUENCY, 2 * exact, 25), 3.0103, places=3)
        self.assertAlmostEqual(noise.calibration_error_db(self.FREQUENCY, exact / 2, 25), 3.0103, places=3)
        # the wrong temperature or a corner moved by a factor of 2 is seen
        self.assertGreater(noise.calibration_error_db(self.FREQUENCY, exact, -40), noise.CALIBRATION_TOLERANCE_DB)
        moved = noise.resistor_noise(self.FREQUENCY, noise.CALIBRATION_OHM, 2 * noise.CALIBRATION_FARAD, 25)
        self.assertGreater(noise.calibration_error_db(self.FREQUENCY, moved, 25), noise.CALIBRATION_TOLERANCE_DB)

    def test_garbled_calibration_fails(self):
        exact = noise.resistor_noise(self.FREQUENCY, noise.CALIBRATION_OHM, noise.CALIBRATION_FARAD, 25)
        for density in (exact[:-1], np.where(np.arange(61) == 7, np.nan, exact), np.where(np.arange(61) == 7, 0, exact), []):
            with self.assertRaises(noise.NoiseError):
                noise.calibration_error_db(self.FREQUENCY, density, 25)


if __name__ == "__main__":
    unittest.main()

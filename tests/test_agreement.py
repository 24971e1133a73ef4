import copy
import json
import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402
import blocks  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"
STEP_AT = 300.25 * agreement.PERIOD + 40e-12
# the band that the logic's search picks at N = 25 in the tt case
BAND = 11


def one_band(params, band):
    """A copy of a whole parameter file cut down to what the step task needs, with one band."""
    cut = copy.deepcopy(params)
    for key in ("worst_seed", "low_seed", "high_seed", "enable_t_s", "enable_share"):
        del cut["pump"][key]
    del cut["oscillator"]["start_s"]
    del cut["noise"]
    cut["oscillator"]["bands"] = [band]
    cut["oscillator"]["bands_hz"] = [params["oscillator"]["bands_hz"][band]]
    return cut


def settling_record(path, errors, edge_delay=13e-12):
    """A record as the loop bench writes it: reference edge crossings from the first moved edge on."""
    times = STEP_AT + edge_delay + np.arange(len(errors)) * agreement.PERIOD
    np.savetxt(path, np.column_stack([times, errors]), delimiter=",", header="reference edge s,phase error s", comments="")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def model_step(self, params, band=BAND, name="model"):
        path = self.root / f"{name}.json"
        path.write_text(json.dumps(params))
        return agreement.run_model(path, band, self.root / f"{name}_step.csv")


class Comparison(Folder):
    def setUp(self):
        super().setUp()
        self.params = json.loads(CASE.read_text())
        self.model = self.model_step(self.params)

    def test_identical_records_agree(self):
        found = agreement.compare(self.model, copy.deepcopy(self.model))
        self.assertEqual(found["model_error_pct"], 0.0)
        self.assertAlmostEqual(found["model_peak_ps"], 20.0, places=3)

    def test_residuals_are_taken_out(self):
        moved = agreement.Response(self.model.errors + 7e-12, self.model.residual + 7e-12)
        self.assertLess(agreement.compare(self.model, moved)["model_error_pct"], 1e-9)

    def test_known_difference_in_both_orders(self):
        bumped = self.model.errors.copy()
        bumped[37] += 3e-12
        other = agreement.Response(bumped, self.model.residual)
        for first, second in ((self.model, other), (other, self.model)):
            found = agreement.compare(first, second)
            self.assertAlmostEqual(found["model_error_pct"], 15.0, places=6)
            self.assertEqual(found["model_error_cycle"], 37)

    def test_one_cycle_late_is_large(self):
        late = agreement.Response(np.r_[self.model.residual, self.model.errors[:-1]], self.model.residual)
        self.assertGreater(agreement.compare(self.model, late)["model_error_pct"], 90)

    def test_halved_pump_is_far_off(self):
        halved = copy.deepcopy(self.params)
        for key in ("up_a", "down_a"):
            halved["pump"][key] = [value / 2 for value in halved["pump"][key]]
        slow = self.model_step(halved, name="halved")
        found = agreement.compare(self.model, slow)
        self.assertGreater(found["model_error_pct"], 25)
        self.assertGreater(found["transistor_overshoot_pct"], found["model_overshoot_pct"])

    def test_response_starts_with_the_whole_step_and_settles(self):
        relative = self.model.relative
        self.assertAlmostEqual(relative[0], -agreement.STEP, delta=0.05e-12)
        self.assertLess(abs(relative[-1]), 0.1 * agreement.STEP)


class Records(Folder):
    def setUp(self):
        super().setUp()
        self.errors = -8e-12 - 20e-12 * np.exp(-np.arange(101) / 12.0)

    def test_settling_record_reads_its_cycles(self):
        path = self.root / "step_response.csv"
        settling_record(path, self.errors)
        np.testing.assert_array_equal(agreement.read_transistor_record(path, STEP_AT), self.errors[:100])

    def test_record_one_cycle_off_the_step_fails(self):
        path = self.root / "step_response.csv"
        for delay in (-agreement.PERIOD, agreement.PERIOD):
            settling_record(path, self.errors, 13e-12 + delay)
            with self.assertRaises(agreement.AgreementError):
                agreement.read_transistor_record(path, STEP_AT)

    def test_missing_short_or_garbled_settling_record_fails(self):
        path = self.root / "step_response.csv"
        with self.assertRaises(agreement.AgreementError):
            agreement.read_transistor_record(path, STEP_AT)
        path.write_text("")
        with self.assertRaises(agreement.AgreementError):
            agreement.read_transistor_record(path, STEP_AT)
        settling_record(path, self.errors[:99])
        with self.assertRaises(agreement.AgreementError):
            agreement.read_transistor_record(path, STEP_AT)
        settling_record(path, self.errors)
        text = path.read_text().splitlines()
        text[40] = "1.2e-6,fast"
        path.write_text("\n".join(text) + "\n")
        with self.assertRaises(agreement.AgreementError):
            agreement.read_transistor_record(path, STEP_AT)
        settling_record(path, self.errors)
        path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
        with self.assertRaises(agreement.AgreementError):
            agreement.read_transistor_record(path, STEP_AT)
        skipped = np.delete(self.errors, 50)
        times = np.delete(STEP_AT + 13e-12 + np.arange(101) * agreement.PERIOD, 50)
        np.savetxt(path, np.column_stack([times, skipped]), delimiter=",", header="t,e", comments="")
        with self.assertRaises(agreement.AgreementError):
            agreement.read_transistor_record(path, STEP_AT)

    def test_missing_short_or_garbled_model_record_fails(self):
        path = self.root / "model_step.csv"
        with self.assertRaises(agreement.AgreementError):
            agreement.read_model_record(path)
        lines = ["cycle,phase_error_s"] + [f"{cycle},{error:.6e}" for cycle, error in enumerate(self.errors[:100])]
        path.write_text("\n".join(lines) + "\n")
        np.testing.assert_allclose(agreement.read_model_record(path), self.errors[:100], rtol=1e-6)
        for broken in (lines[:100], lines[:1] + lines[2:] + ["100,0"], lines[:20] + ["19,-1e-11,3"] + lines[21:],
                       ["cycle,error"] + lines[1:], lines[:30] + ["29,nan"] + lines[31:]):
            path.write_text("\n".join(broken) + "\n")
            with self.assertRaises(agreement.AgreementError):
                agreement.read_model_record(path)


class Oscillator(unittest.TestCase):
    def test_quadratic_through_the_points_on_the_settling_grid(self):
        points = [(0.25, 6.0e9), (0.35, 6.2e9), (0.45, 6.8e9)]
        grid, row = agreement.oscillator_table(points, 0.7)
        self.assertEqual(len(grid), 15)
        self.assertAlmostEqual(grid[-1], 0.7)
        for vctrl, hz in points:
            self.assertAlmostEqual(np.interp(vctrl, grid, row) / hz, 1, delta=1e-9)
        # 0.6 V lies between grid points, where the table is the chord of the quadratic
        fit = np.polyfit([p[0] for p in points], [p[1] for p in points], 2)
        self.assertAlmostEqual(np.interp(0.6, grid, row) / np.polyval(fit, 0.6), 1, delta=1e-12)

    def test_floor_and_bad_points(self):
        _, row = agreement.oscillator_table([(0.25, 1.0e9), (0.35, 0.5e9), (0.45, 1.0e9)], 0.7)
        self.assertGreaterEqual(row.min(), agreement.TABLE_FLOOR_HZ)
        for points in ([(0.25, 6e9), (0.35, 6.2e9)], [(0.25, 6e9), (0.25, 6.2e9), (0.45, 6.8e9)],
                       [(0.25, 6e9), (0.35, float("nan")), (0.45, 6.8e9)]):
            with self.assertRaises(agreement.AgreementError):
                agreement.oscillator_table(points, 0.7)


class PartialFile(Folder):
    """The model's contract on a file with only what the step task needs."""

    def setUp(self):
        super().setUp()
        self.whole = json.loads(SYNTHETIC.read_text())
        self.path = self.root / "partial.json"
        self.path.write_text(json.dumps(one_band(self.whole, 8)))

    def task(self, path, *words):
        return subprocess.run([str(agreement.MODEL), str(path), "--task", *words, "--out", str(self.root / "out.csv")],
                              capture_output=True, text=True, timeout=60)

    def test_tasks_that_need_the_whole_file_refuse(self):
        self.assertTrue(agreement.MODEL.is_file(), "build/model/ilona_model is not built")
        for task, part in (("margin", "all 16 bands"), ("lock", "all 16 bands"), ("spur", "all 16 bands"),
                           ("jitter", "all 16 bands"), ("spread", "all 16 bands")):
            done = self.task(self.path, task)
            self.assertEqual(done.returncode, 1, task)
            self.assertIn(part, done.stderr, task)
        whole = copy.deepcopy(self.whole)
        del whole["noise"]
        self.path.write_text(json.dumps(whole))
        self.assertIn("the noise section", self.task(self.path, "jitter").stderr)
        whole = copy.deepcopy(self.whole)
        for key in ("worst_seed", "low_seed", "high_seed"):
            del whole["pump"][key]
        self.path.write_text(json.dumps(whole))
        for task in ("spur", "margin"):
            self.assertIn("seed tables", self.task(self.path, task).stderr, task)
        whole = copy.deepcopy(self.whole)
        del whole["pump"]["enable_t_s"], whole["pump"]["enable_share"], whole["oscillator"]["start_s"]
        self.path.write_text(json.dumps(whole))
        self.assertIn("start-up", self.task(self.path, "lock").stderr)

    def test_step_in_its_band_matches_the_whole_file(self):
        alone = self.model_step(one_band(self.whole, 8), band=8, name="alone")
        within = self.model_step(self.whole, band=8, name="within")
        np.testing.assert_array_equal(alone.errors, within.errors)
        self.assertEqual(alone.residual, within.residual)
        done = self.task(self.path, "step")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("band 8", done.stdout)

    def test_step_in_a_band_that_is_not_there_fails(self):
        done = self.task(self.path, "step", "--band", "9")
        self.assertEqual(done.returncode, 1)
        self.assertIn("not in the parameter file", done.stderr)
        self.assertEqual(self.task(self.path, "lock", "--band", "8").returncode, 1)
        with self.assertRaises(agreement.AgreementError):
            agreement.run_model(self.path, 9, self.root / "out.csv")


class ModelError(Folder):
    """The whole comparison with the block runs replaced by the tt case."""

    def corner(self):
        return blocks.Corner("tt", 0.7, 25.0, {}, self.root / "header.spice", self.root / "cells.spice", self.root, ROOT)

    def parameters(self, halve=1.0):
        params = one_band(json.loads(CASE.read_text()), BAND)
        for key in ("up_a", "down_a"):
            params["pump"][key] = [value * halve for value in params["pump"][key]]
        return lambda *args: params

    def test_own_response_agrees_and_a_halved_pump_does_not(self):
        reference = self.model_step(one_band(json.loads(CASE.read_text()), BAND))
        record = self.root / "step_response.csv"
        settling_record(record, np.r_[reference.errors, reference.errors[-1]])
        with mock.patch.object(agreement, "parameter_file", self.parameters()):
            found = agreement.model_error(self.corner(), BAND, None, record, reference.residual, STEP_AT)
        self.assertLess(found["model_error_pct"], 1e-6)
        self.assertTrue((self.root / "agreement" / "model_params.json").is_file())
        with mock.patch.object(agreement, "parameter_file", self.parameters(0.5)):
            found = agreement.model_error(self.corner(), BAND, None, record, reference.residual, STEP_AT)
        self.assertGreater(found["model_error_pct"], 25)

    def test_missing_record_or_failing_model_raises(self):
        with mock.patch.object(agreement, "parameter_file", self.parameters()):
            with self.assertRaises(agreement.AgreementError):
                agreement.model_error(self.corner(), BAND, None, self.root / "none.csv", -8e-12, STEP_AT)
        record = self.root / "step_response.csv"
        settling_record(record, np.full(100, -8e-12))
        broken = self.parameters()()
        broken["oscillator"]["bands_hz"] = [[1e9] * len(broken["oscillator"]["vctrl_v"])]
        with mock.patch.object(agreement, "parameter_file", lambda *args: broken):
            with self.assertRaises(agreement.AgreementError):
                agreement.model_error(self.corner(), BAND, None, record, -8e-12, STEP_AT)
        with mock.patch.object(agreement, "parameter_file", self.parameters()):
            with self.assertRaises(agreement.AgreementError):
                agreement.model_error(self.corner(), BAND, None, record, float("nan"), STEP_AT)


if __name__ == "__main__":
    unittest.main()

import copy
import json
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import model  # noqa: E402

GRID = [0.0, 0.35, 0.7]
SEED = {"seed": 3, "up_a": [0.0, 40e-6, 1e-6], "down_a": [1e-6, 40e-6, 0.0]}
WHOLE = {
    "generator": "bench model at corner tt",
    "corner": "tt",
    "vdd": 0.7,
    "temp": 25,
    "reference_hz": 250e6,
    "detector": {"reset_s": 41e-12},
    "pump": {"vctrl_v": GRID, "up_a": SEED["up_a"], "down_a": SEED["down_a"], "worst_seed": SEED, "low_seed": SEED,
             "high_seed": SEED, "leak_a": 1.5e-9, "share_c": 0.3e-15, "enable_t_s": [0, 1e-7], "enable_share": [0, 1]},
    "filter": {"r1_ohm": 5500, "c1_f": 30e-12, "c2_f": 1e-12, "r3_ohm": 4000, "c3_f": 0.2e-12, "vpre_v": 0.35,
               "preset_ohm": 2900},
    "oscillator": {"vctrl_v": [0.2, 0.5], "bands_hz": [[5e9 + band, 6e9 + band] for band in range(16)], "start_s": 2e-10},
    "divider": {"delay_s": 66e-12},
    "noise": {"offset_hz": [1e4, 1e8], "ring_dbc_hz": [-40, -140], "converter_dbc_hz": [-40, -140],
              "pump_a2_hz": [1e-22, 1e-24], "reference_dbc_hz": [-140, -150]},
}


class Check(unittest.TestCase):
    def test_whole_file(self):
        self.assertEqual(model.check(WHOLE), [])

    def test_missing_key(self):
        for path in ("noise", "pump.share_c", "pump.low_seed", "oscillator.start_s", "generator"):
            broken = copy.deepcopy(WHOLE)
            keys = path.split(".")
            here = broken
            for key in keys[:-1]:
                here = here[key]
            del here[keys[-1]]
            self.assertTrue(model.check(broken), path)

    def test_table_against_grid(self):
        broken = copy.deepcopy(WHOLE)
        broken["pump"]["worst_seed"] = dict(SEED, down_a=[1e-6, 40e-6])
        self.assertIn("pump.worst_seed.down_a does not match pump.vctrl_v", model.check(broken))
        broken = copy.deepcopy(WHOLE)
        broken["oscillator"]["bands_hz"] = broken["oscillator"]["bands_hz"][:15]
        self.assertTrue(model.check(broken))
        broken = copy.deepcopy(WHOLE)
        broken["pump"]["vctrl_v"] = [0.0, 0.7, 0.35]
        self.assertTrue(model.check(broken))
        broken = copy.deepcopy(WHOLE)
        broken["filter"]["c1_f"] = float("nan")
        self.assertTrue(model.check(broken))

    def test_copy_case(self):
        with tempfile.TemporaryDirectory() as folder:
            source, target = pathlib.Path(folder, "in.json"), pathlib.Path(folder, "out.json")
            source.write_text(json.dumps(WHOLE))
            model.copy_case(source, target)
            self.assertEqual(json.loads(target.read_text()), WHOLE)
            partial = copy.deepcopy(WHOLE)
            del partial["noise"]
            source.write_text(json.dumps(partial))
            with self.assertRaises(blocks.BenchError):
                model.copy_case(source, target)
            source.write_text(json.dumps(dict(WHOLE, corner="ss")))
            with self.assertRaises(blocks.BenchError):
                model.copy_case(source, target)
            with self.assertRaises(blocks.BenchError):
                model.copy_case(pathlib.Path(folder, "missing.json"), target)


FIGURES = """# notes are not figures
phase_margin_deg = 57.5
crossover_mhz = 5.1
lock_time_us = 4.6
frac_spur_dbc = -38
jitter_int_ps = 2.5
jitter_frac_ps = 3.1
spread_error_pct = 1.8
model_cycles_per_cpu_s = 4e5
"""


class ModelRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        (self.root / "build" / "model").mkdir(parents=True)
        self.corner = type("Corner", (), {"run": self.root})()

    def tearDown(self):
        self.folder.cleanup()

    def program(self, text):
        path = self.root / model.MODEL
        path.write_text("#!/bin/sh\n" + text)
        path.chmod(0o755)

    def test_figures_of_every_task(self):
        self.program(f"cat <<'END'\n{FIGURES}END\n")
        results, speeds, _ = model.run_model(self.root, self.corner, self.root / "params.json")
        self.assertEqual(results["phase_margin_deg"], 57.5)
        self.assertEqual(results["frac_spur_dbc"], -38)
        self.assertEqual(set(speeds), set(model.TASKS))

    def test_missing_program_fails(self):
        with self.assertRaises(blocks.BenchError):
            model.run_model(self.root, self.corner, self.root / "params.json")

    def test_failed_task_or_missing_figure_fails(self):
        self.program("echo 'refused' >&2\nexit 1\n")
        with self.assertRaises(blocks.BenchError):
            model.run_model(self.root, self.corner, self.root / "params.json")
        self.program(f"cat <<'END'\n{FIGURES.replace('lock_time_us = 4.6', '')}END\n")
        with self.assertRaises(model.measure.MeasureError):
            model.run_model(self.root, self.corner, self.root / "params.json")


class Noise(unittest.TestCase):
    def test_missing_module_fails(self):
        saved = sys.modules.get("noise")
        sys.modules["noise"] = None
        try:
            with self.assertRaises(blocks.BenchError):
                model.noise_section(None, None, 0.35)
        finally:
            if saved is None:
                del sys.modules["noise"]
            else:
                sys.modules["noise"] = saved


class Currents(unittest.TestCase):
    def test_negative_rail_values_become_zero(self):
        self.assertEqual(model.positive([-3e-8, 4e-5, 0.0]), [0.0, 4e-5, 0.0])


if __name__ == "__main__":
    unittest.main()

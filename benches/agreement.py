"""The loop model against the transistor settling run on the reference step, for model_error_pct."""

import dataclasses
import json
import pathlib
import subprocess

import numpy as np

import blocks
import measure_blocks as measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "ilona_model"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
STEP = 20e-12
CYCLES = 100
MODEL_TIMEOUT = 120

# the settling run's oscillator: a quadratic through the fit points, tabled at 15 points from 0 V to vdd with a
# floor of 100 MHz, which d_osc interpolates linearly as the model does
TABLE_POINTS = 15
TABLE_FLOOR_HZ = 1e8

# stated rather than measured: the behavioural divider's 20 ps bridge edge reaches mid-swing after 10 ps and its two
# inverters add a few ps. A constant delay only moves the oscillator's settled phase against tc, and the loop sees
# it as 20 ps of a 4 ns period (0.05 degrees at the crossover), so neither response from its own residual changes.
DIVIDER_DELAY = 20e-12


class AgreementError(blocks.BenchError):
    pass


@dataclasses.dataclass
class Response:
    errors: np.ndarray
    residual: float
    cpu: float = 0.0

    @property
    def relative(self):
        return self.errors - self.residual


def oscillator_table(fit_points, vdd):
    """(grid, output frequencies) of the band as the settling run's oscillator sees it."""
    points = np.asarray(fit_points, float)
    if points.shape != (3, 2) or not np.all(np.isfinite(points)) or len(set(points[:, 0])) != 3:
        raise AgreementError("the band's fit needs three (vctrl, frequency) points at distinct control voltages")
    fit = np.polyfit(points[:, 0], points[:, 1], 2)
    grid = np.linspace(0.0, vdd, TABLE_POINTS)
    return grid, np.maximum(np.polyval(fit, grid), TABLE_FLOOR_HZ)


def parameter_file(corner, spice, band, fit_points):
    """The step task's parameter file from short block runs at the corner: the nominal pump, detector and filter,
    and the one band of the settling run."""
    pump = blocks.pump_sweep(spice, "pump")
    vpre = pump["vpre"]
    reset = blocks.detector_run(spice, vpre)
    share, _, _ = blocks.share_run(spice, vpre, reset, pump)
    passives, middle = measure.filter_values(corner.netlist.read_text(), corner.params)
    preset, preset_level, _, _ = blocks.preset_run(spice, middle)
    grid, row = oscillator_table(fit_points, corner.vdd)
    return {
        "generator": f"benches/agreement.py at corner {corner.name}, band {band} from the loop bench's ring fit; "
                     f"no seeds, start-up or noise",
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "reference_hz": REFERENCE,
        "detector": {"reset_s": reset},
        "pump": {
            "vctrl_v": [float(value) for value in pump["grid"]],
            "up_a": [max(float(value), 0.0) for value in pump["up"]],
            "down_a": [max(float(value), 0.0) for value in pump["down"]],
            "leak_a": measure.at(pump["grid"], pump["off"], vpre),
            "share_c": share,
        },
        "filter": {
            "r1_ohm": passives["r1"],
            "c1_f": passives["c1"],
            "c2_f": passives["c2"],
            "r3_ohm": passives["r3"],
            "c3_f": passives["c3"],
            "vpre_v": preset_level,
            "preset_ohm": preset,
        },
        "oscillator": {"vctrl_v": [float(value) for value in grid], "bands": [int(band)],
                       "bands_hz": [[float(value) for value in row]]},
        "divider": {"delay_s": DIVIDER_DELAY},
    }


# records

def read_model_record(path):
    """The step task's phase errors, one a cycle from 0 to 99 in order."""
    try:
        lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise AgreementError(f"can't read the model's record: {error}") from None
    if not lines or lines[0] != "cycle,phase_error_s":
        raise AgreementError(f"{path} does not begin with the header cycle,phase_error_s")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            rows.append((int(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise AgreementError(f"{path} holds a line that is not a cycle and a number: {line}") from None
        if len(words) != 2:
            raise AgreementError(f"{path} holds a line of {len(words)} fields: {line}")
    if len(rows) < CYCLES:
        raise AgreementError(f"the model's record holds {len(rows)} cycles, not {CYCLES}")
    cycles, errors = np.array([row[0] for row in rows[:CYCLES]]), np.array([row[1] for row in rows[:CYCLES]])
    if not np.array_equal(cycles, np.arange(CYCLES)) or not np.all(np.isfinite(errors)):
        raise AgreementError(f"the model's record does not hold cycles 0 to {CYCLES - 1} in order with finite errors")
    return errors


def read_transistor_record(path, step_at):
    """Phase errors of the first 100 reference cycles from step_at, the scheduled start of the first moved edge,
    from the settling run's record of reference edge time and phase error."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise AgreementError(f"can't read the settling run's record: {error}") from None
    if len(lines) < 2 or numeric(lines[0].split(",")[0]):
        raise AgreementError(f"{path} does not begin with a header line and rows")
    try:
        table = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise AgreementError(f"{path} holds a row that is not two numbers: {error}") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise AgreementError(f"{path} does not hold two columns of finite numbers")
    if len(table) < CYCLES:
        raise AgreementError(f"the settling run's record holds {len(table)} cycles after the step, not {CYCLES}")
    cycles = (table[:, 0] - step_at) / PERIOD
    nearest = np.round(cycles)
    if np.any(np.abs(cycles - nearest) > 0.1):
        raise AgreementError("a reference edge of the settling run's record lies off the reference's period")
    if not np.array_equal(nearest[:CYCLES], np.arange(CYCLES)):
        raise AgreementError(f"the settling run's record begins at cycle {int(nearest[0])} of the step and must hold "
                             f"cycles 0 to {CYCLES - 1} in order")
    errors = table[:CYCLES, 1]
    if np.any(np.abs(errors) >= PERIOD / 4):
        raise AgreementError("a phase error of the settling run's record exceeds a quarter period")
    return errors


def numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# comparison

def compare(model, transistor, step=STEP):
    """Largest difference of the two responses, each from its own residual, as a share of the step."""
    if len(model.errors) != CYCLES or len(transistor.errors) != CYCLES:
        raise AgreementError(f"both responses need {CYCLES} cycles")
    difference = np.abs(model.relative - transistor.relative)
    worst = int(np.argmax(difference))
    figures = {"model_error_pct": 100 * float(difference[worst]) / step, "model_error_cycle": worst}
    for name, response in (("model", model), ("transistor", transistor)):
        relative = response.relative
        # overshoot is the excursion past the residual against the sign of the first cycle
        against = -np.sign(relative[0]) * relative
        figures[f"{name}_residual_ps"] = 1e12 * response.residual
        figures[f"{name}_peak_ps"] = 1e12 * float(np.max(np.abs(relative)))
        figures[f"{name}_overshoot_pct"] = 100 * max(float(np.max(against)), 0.0) / step
        figures[f"{name}_last_ps"] = 1e12 * float(relative[-1])
    return figures


def run_model(path, band, out):
    """The response of the model's step task in one band, with the task's CPU seconds."""
    if not MODEL.is_file():
        raise AgreementError("build/model/ilona_model is missing, so the model can't run; build it with make model")
    try:
        done = blocks.run_child([str(MODEL), str(path), "--task", "step", "--band", str(band), "--out", str(out)],
                                timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AgreementError(f"the model's step task ran over {MODEL_TIMEOUT} s") from None
    pathlib.Path(out).with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode:
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit code {done.returncode}"
        raise AgreementError(f"the model's step task failed: {reason}")
    try:
        residual = measure.figures(done.stdout, ["step_residual_ps"])["step_residual_ps"] * 1e-12
    except measure.MeasureError as error:
        raise AgreementError(f"the model's step task: {error}") from None
    return Response(read_model_record(out), residual, done.cpu)


def model_error(corner, band, fit_points, record, residual, step_at):
    """model_error_pct and its figures for the settling run at corner (a blocks.Corner) in band.

    fit_points are the (vctrl, Hz) points of the band's ring runs, record is the settling run's record after the
    step, residual its mean phase error before the step in s, and step_at the scheduled start of its first moved
    reference edge in s. The block runs and the model work in corner.run / "agreement"."""
    transistor = Response(read_transistor_record(record, step_at), float(residual))
    if not np.isfinite(transistor.residual) or abs(transistor.residual) >= PERIOD / 4:
        raise AgreementError(f"the settling run's residual of {residual!r} s is not a phase error")

    folder = corner.run / "agreement"
    folder.mkdir(parents=True, exist_ok=True)
    local = dataclasses.replace(corner, run=folder)
    spice = blocks.Spice(local)
    try:
        params = parameter_file(local, spice, band, fit_points)
    except measure.MeasureError as error:
        raise AgreementError(f"a block run for the model failed: {error}") from None
    path = folder / "model_params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    model = run_model(path, band, folder / "model_step.csv")

    found = compare(model, transistor)
    found["cpu_agreement_s"] = sum(spice.cpu.values()) + model.cpu
    return found

#!/usr/bin/env python3
"""Datasheet plots from signoff run folders: band tuning, lock, phase noise and the spread spectrum."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure_loop  # noqa: E402
import measure_model  # noqa: E402

SOURCES = ("ring", "converter", "pump", "reference", "filter")
# the printed jitter has six digits, the record's levels four decimals of a dB
JITTER_AGREEMENT = 1e-3

plt.rcParams.update({"font.size": 7, "axes.titlesize": 7.5, "legend.fontsize": 6.5, "lines.linewidth": 0.9})


class PlotError(Exception):
    pass


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path} is missing: no {bench} run at {corner} in {run}")
    return path


def printed(paths):
    """name = value lines of the given logs, each log required."""
    values = {}
    for path in paths:
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        text = path.read_text(errors="replace")
        values.update({name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)})
    return values


def figure_of(values, name, where):
    if name not in values:
        raise PlotError(f"{where} printed no {name}")
    return values[name]


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Description": "made by tools/plots.py (make plots) from signoff run folders"})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def tuning(run, out, corner):
    logs = folder(run, "ring", corner)
    values = printed(sorted(logs.glob("*.log")))
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for band in range(16):
        points = [values.get(f"f_b{band:02d}_{name}_ghz") for name in ("lo", "mid", "hi")]
        if None in points:
            raise PlotError(f"the ring run at {corner} printed no frequencies for band {band}")
        axis.plot([0.25, 0.35, 0.45], points, marker="o", markersize=2)
    axis.axhspan(4.975, 6.4, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ring bands 0 to 15, schematic, {corner}")
    figure.tight_layout()
    save(figure, out / f"tuning_{corner}.png")


def lock(model_run, loop_run, out, corner):
    path = folder(model_run, "model", corner) / "model_lock.csv"
    notes, start = measure_model.read_record(path, ["time_s", "vctrl_v", "frequency_hz", "band", "preset", "lock"])
    locked_us = measure_model.note(notes, "lock_us", path)
    target = measure_model.note(notes, "target_hz", path)
    time_us = start["time_s"] * 1e6

    settle = measure_loop.read_columns(folder(loop_run, "loop", corner) / "settle.data", 6)
    times, reference, divided, control = settle[:, 0], settle[:, 1], settle[:, 3], settle[:, 5]
    level = (reference.max() + reference.min()) / 2
    pairs = measure_loop.phase_errors(measure_loop.crossings(times, reference, level),
                                      measure_loop.crossings(times, divided, level))

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.2), sharex="col")
    (frequency, phase), (model_vctrl, loop_vctrl) = axes
    running = start["frequency_hz"] > 0
    frequency.plot(time_us[running], start["frequency_hz"][running] / 1e9, color="C0")
    frequency.axhline(target / 1e9, color="0.5", linewidth=0.6, linestyle=":")
    frequency.set_ylabel("output (GHz)")
    frequency.set_title(f"model cold start, slowest target {target / 1e9:.3f} GHz, {corner}")
    bands = frequency.twinx()
    bands.step(time_us, start["band"], where="post", color="C2", linewidth=0.7)
    bands.set_ylabel("band", color="C2")
    bands.set_ylim(-0.5, 15.5)
    bands.tick_params(axis="y", colors="C2")

    model_vctrl.plot(time_us, start["vctrl_v"], color="C0")
    preset = start["preset"] > 0
    if preset.any():
        model_vctrl.fill_between(time_us, 0, 1, where=preset, step="post", color="0.9", zorder=0,
                                 transform=model_vctrl.get_xaxis_transform(), label="preset")
    for axis in (frequency, model_vctrl):
        axis.axvline(locked_us, color="C3", linewidth=0.7, linestyle="--")
    model_vctrl.text(locked_us, 0.04, f" lock {locked_us:.2f} µs", color="C3", transform=model_vctrl.get_xaxis_transform())
    model_vctrl.set_ylabel("vctrl (V)")
    model_vctrl.set_xlabel("time from enable (µs)")
    model_vctrl.legend(loc="upper right")

    phase.plot(pairs[:, 0] * 1e9, pairs[:, 1] * 1e12, color="C1")
    phase.set_ylabel("phase error (ps)")
    phase.set_title(f"settling run and 20 ps step, schematic, {corner}")
    loop_vctrl.plot(times * 1e9, control * 1e3, color="C1", linewidth=0.5)
    loop_vctrl.set_ylabel("vctrl (mV)")
    loop_vctrl.set_xlabel("time (ns)")
    figure.tight_layout()
    save(figure, out / f"lock_{corner}.png")


def phase_noise(model_run, out, corner):
    logs = folder(model_run, "model", corner)
    path = logs / "model_phase_noise.csv"
    names = ("total",) + SOURCES
    notes, table = measure_model.read_record(path, ["offset_hz", "width_hz"] + [f"{name}_dbc_hz" for name in names])
    carrier = measure_model.note(notes, "carrier_hz", path)
    values = printed([logs / "model_jitter.log"])

    figure, axis = plt.subplots(figsize=(5, 3.5))
    for name, color in zip(names, ("k", "C0", "C1", "C2", "C3", "C4")):
        key = "jitter_int_ps" if name == "total" else f"jitter_int_{name}_ps"
        stated = figure_of(values, key, "the jitter task")
        found = measure_model.jitter_ps(table["width_hz"], table[f"{name}_dbc_hz"], carrier)
        if abs(found - stated) > JITTER_AGREEMENT * stated:
            raise PlotError(f"{path}: the {name} curve integrates to {found:.4g} ps, and the task printed {stated:.4g} ps")
        axis.semilogx(table["offset_hz"], table[f"{name}_dbc_hz"], color=color,
                      linewidth=1.3 if name == "total" else 0.8, label=f"{name}, {stated:.2f} ps")
    axis.set_xlim(1e4, 1e8)
    low = min(float(np.min(table[f"{name}_dbc_hz"][table["offset_hz"] < 1e5])) for name in names)
    axis.set_ylim(low - 25, None)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="major", color="0.85", linewidth=0.5)
    axis.legend(loc="lower left", ncol=2, title="rms jitter, 10 kHz to 100 MHz", title_fontsize=6.5)
    axis.set_title(f"phase noise at {carrier / 1e9:.2f} GHz, integer mode, model, {corner}\n"
                   "estimate from the ring's impulse sensitivity and .noise, BSIM-CMG default flicker")
    figure.tight_layout()
    save(figure, out / f"phase_noise_{corner}.png")


def spectrum(model_run, out, corner):
    path = folder(model_run, "model", corner) / "model_spectrum.csv"
    notes, table = measure_model.read_record(path, ["offset_hz", "unspread_dbc", "spread_dbc"])
    carrier = measure_model.note(notes, "carrier_hz", path)
    resolution = measure_model.note(notes, "resolution_hz", path)
    part = measure_model.note(notes, "part_hz", path)
    offset = table["offset_hz"] / 1e6

    figure, axis = plt.subplots(figsize=(5, 3.5))
    axis.plot(offset, table["unspread_dbc"], color="0.5", label="without spread")
    axis.plot(offset, table["spread_dbc"], color="C0", label="5000 ppm down-spread")
    axis.set_ylim(max(-100.0, float(np.min(table["spread_dbc"])) - 5), 5)
    axis.set_xlim(offset[0], offset[-1])
    axis.set_xlabel(f"offset from {carrier / 1e9:.3g} GHz (MHz)")
    axis.set_ylabel(f"highest {resolution / 1e3:.1f} kHz bin a {part / 1e3:.0f} kHz (dBc)")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(loc="upper left")
    axis.set_title(f"output spectrum at N = {carrier / 250e6:.6g}, model without device noise, {corner}")
    figure.tight_layout()
    save(figure, out / f"spectrum_{corner}.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from signoff run folders (spec/BENCH/CORNER)")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--ring", type=pathlib.Path, required=True, help="run folder with the ring bench")
    parser.add_argument("--loop", type=pathlib.Path, required=True, help="run folder with the loop bench")
    parser.add_argument("--model", type=pathlib.Path, required=True, help="run folder with the model bench")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        tuning(arguments.ring, arguments.out, arguments.corner)
        lock(arguments.model, arguments.loop, arguments.out, arguments.corner)
        phase_noise(arguments.model, arguments.out, arguments.corner)
        spectrum(arguments.model, arguments.out, arguments.corner)
    except (PlotError, measure_model.RecordError, measure_loop.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

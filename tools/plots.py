#!/usr/bin/env python3
"""Datasheet plots from a signoff run folder: band tuning curves and the settling run of the loop bench."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure_loop  # noqa: E402


def printed(folder):
    text = "".join(path.read_text(errors="replace") for path in folder.glob("*.log"))
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def tuning(run, out, corner):
    values = printed(run / "spec" / "ring" / corner)
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(16):
        points = [values.get(f"f_b{band:02d}_{name}_ghz") for name in ("lo", "mid", "hi")]
        if None in points:
            raise SystemExit(f"the ring run at {corner} printed no frequencies for band {band}")
        axis.plot([0.25, 0.35, 0.45], points, marker="o", markersize=2, linewidth=1)
    axis.axhspan(4.975, 6.4, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ring bands, schematic, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / f"tuning_{corner}.png")


def settling(run, out, corner):
    folder = run / "spec" / "loop" / corner
    table = measure_loop.read_columns(folder / "settle.data", 6)
    times, reference, divided, control = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    level = (reference.max() + reference.min()) / 2
    pairs = measure_loop.phase_errors(measure_loop.crossings(times, reference, level), measure_loop.crossings(times, divided, level))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot(pairs[:, 0] * 1e9, pairs[:, 1] * 1e12, linewidth=1)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"settling run and 20 ps step, transistor pump and filter, {corner}", fontsize=9)
    lower.plot(times * 1e9, control * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out / f"lock_{corner}.png")


if __name__ == "__main__":
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilona")
    out = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out, "tt")
    settling(run, out, "tt")

#!/usr/bin/env python3
"""Figures of the ring bench from the wrdata files that benches/ring.sp leaves in the run folder."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure_bands as measure  # noqa: E402

BANDS = range(16)
POINTS = {"lo": "0.25", "mid": "0.35", "hi": "0.45"}
SPAN = 0.2
SETTLE = 1.2e-9
VECTORS = ("v(clk_out)", "v(vdd)", "i(vring)", "i(vbuf)")
COUNT_VECTORS = ("v(clk_pre)", "v(pre_out)", "v(mc)", "v(vdd)")


def run(folder, point, code):
    times, columns = measure.load_wrdata(folder / f"ring_b{code}_v{point}.txt", VECTORS)
    level = float(columns["v(vdd)"].mean()) / 2
    hertz, start, end = measure.frequency(times, columns["v(clk_out)"], level, SETTLE)
    ring = -measure.mean_over(times, columns["i(vring)"], start, end)
    buffer = -measure.mean_over(times, columns["i(vbuf)"], start, end)
    return hertz, ring, buffer


def prescaler_counts(folder):
    times, columns = measure.load_wrdata(folder / "prescaler_count.txt", COUNT_VECTORS)
    level = float(columns["v(vdd)"].mean()) / 2
    ring = measure.rising_edges(times, columns["v(clk_pre)"], level)
    divider = measure.rising_edges(times, columns["v(pre_out)"], level)
    divider = divider[divider >= SETTLE]
    return measure.miscounts(ring, divider, times, columns["v(mc)"], level)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = {(name, code): run(folder, point, code) for name, point in POINTS.items() for code in BANDS}
    low = [table["lo", code][0] for code in BANDS]
    high = [table["hi", code][0] for code in BANDS]
    overlap, worst = measure.overlap_pct(low, high)
    steps = measure.band_steps(low)
    top = run(folder, "0.6", 15)[0]
    wrong, judged = prescaler_counts(folder)

    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_worst_band = {worst}")
    print(f"step_max_pct = {steps.max():.3f}")
    print(f"step_min_pct = {steps.min():.3f}")
    print(f"tuning_min_pct = {min(h / l - 1 for l, h in zip(low, high)) * 100:.2f}")
    print(f"tuning_max_pct = {max(h / l - 1 for l, h in zip(low, high)) * 100:.2f}")
    for code in BANDS:
        for name in POINTS:
            print(f"f_b{code:02d}_{name}_ghz = {table[name, code][0] / 1e9:.4f}")
        kvco = measure.gain(table["lo", code][0], table["hi", code][0], SPAN)
        print(f"kvco_b{code:02d}_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"f_b15_top_ghz = {top / 1e9:.4f}")
    print(f"i_ring_ua = {table['hi', 15][1] * 1e6:.2f}")
    print(f"i_outbuf_ua = {table['hi', 15][2] * 1e6:.2f}")
    print(f"prescaler_miscounts = {wrong}")
    print(f"prescaler_cycles_judged = {judged}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"ring_post: {error}")

#!/usr/bin/env python3
"""Pump and bias over the fixed delvtrand seeds: up/down mismatch over the window, the spread of the current, the
offsets of the replica amplifier and the idle buffer, and the charge shared at switch-on by the seed with the
largest idle offset."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure_blocks as measure  # noqa: E402


def main():
    corner = blocks.Corner.from_environment()
    spice = blocks.Spice(corner)
    nominal, seeds, count = blocks.mismatch_runs(spice)
    found = blocks.mismatch_figures(nominal, seeds)
    print(f"{count} FinFETs of {' and '.join(blocks.MISMATCH_CELLS)}, delvtrand normal with sigma "
          f"{1e3 * blocks.SIGMA:g} mV, seeds {blocks.SEEDS[0]} to {blocks.SEEDS[-1]}, "
          f"each FinFET drawn from numpy's default_rng (PCG64) on the seed and its instance name")
    blocks.print_mismatch(nominal, seeds, found)

    # shared charge of the seed whose idle node sits farthest from vcp, beside the nominal pump's
    idle_seed = found["idle"][1]
    shares = {"nominal": blocks.share_pulses(spice, "share_nominal", corner.run / "nominal.spice", nominal),
              "idle_seed": blocks.share_pulses(spice, f"share_seed{idle_seed:03d}", corner.run / f"seed{idle_seed:03d}.spice",
                                               seeds[idle_seed])}
    for name, share in shares.items():
        print(f"{name}: charge shared at switch-on, up {1e15 * share['up']:.3f} fC, down {1e15 * share['down']:.3f} fC")

    low, high = found["currents"][found["low"]], found["currents"][found["high"]]
    print(f"seeds = {len(seeds)}")
    print(f"mismatch_pct = {found['errors'][found['worst']][0]:.4f}")
    print(f"current_spread_pct = {found['spread']:.4f}")
    print(f"mismatch_rms_pct = {found['mismatch_spread'][0]:.4f}")
    print(f"mismatch_3sigma_pct = {found['mismatch_spread'][1]:.4f}")
    print(f"current_rms_pct = {found['current_spread'][0]:.4f}")
    print(f"current_3sigma_pct = {found['current_spread'][1]:.4f}")
    print(f"systematic_pct = {found['systematic'][0]:.4f}")
    print(f"worst_seed = {found['worst']}")
    print(f"low_seed = {found['low']}")
    print(f"high_seed = {found['high']}")
    print(f"nominal_ua = {1e6 * sum(blocks.at_vpre(nominal)) / 2:.4f}")
    print(f"low_ua = {1e6 * min(low):.4f}")
    print(f"high_ua = {1e6 * max(high):.4f}")
    print(f"replica_offset_sigma_mv = {1e3 * found['replica'][0]:.3f}")
    print(f"replica_offset_worst_mv = {1e3 * found['replica'][2]:.3f}")
    print(f"replica_offset_worst_seed = {found['replica'][1]}")
    print(f"idle_offset_sigma_mv = {1e3 * found['idle'][0]:.3f}")
    print(f"idle_offset_worst_mv = {1e3 * found['idle'][2]:.3f}")
    print(f"idle_offset_worst_seed = {idle_seed}")
    print(f"idle_seed_share_up_fc = {1e15 * shares['idle_seed']['up']:.4f}")
    print(f"idle_seed_share_down_fc = {1e15 * shares['idle_seed']['down']:.4f}")
    print(f"nominal_share_up_fc = {1e15 * shares['nominal']['up']:.4f}")
    print(f"nominal_share_down_fc = {1e15 * shares['nominal']['down']:.4f}")
    print(f"cpu_s = {sum(spice.cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, measure.MeasureError) as error:
        print(f"pump_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)

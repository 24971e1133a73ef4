import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure_counts as mc  # noqa: E402

NAMES = ["clk", "out", "tc", "mc", "a0", "a1", "a2", "b0", "b1"]
SKIP = 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = mc.read_wrdata(os.path.join(folder, "divider.txt"), NAMES)
    half = vdd / 2

    clock = mc.crossings(time, wave["clk"], half)
    out = mc.crossings(time, wave["out"], half)
    tc = mc.crossings(time, wave["tc"], half)
    tc = tc[tc < time[-1] - 1e-9]
    words = mc.sample_words(time, [wave["a0"], wave["a1"], wave["a2"]], [wave["b0"], wave["b1"]], tc, half)
    result = mc.count_cycles(tc, clock, words, skip=SKIP)

    changes = sorted(list(mc.crossings(time, wave["mc"], half)) + list(mc.crossings(time, wave["mc"], half, rising=False)))
    margin = mc.mc_margin(clock, out, changes, start=tc[SKIP], stop=tc[-1])
    delay = mc.launch_delay(clock, out, tc[SKIP:])
    ratios, pairs = mc.coverage(words[SKIP:-1])

    for cycle in result.bad_cycles:
        a, b = words[cycle]
        print("cycle %d: A %d B %d counted %d" % (cycle, a, b, result.counts[cycle - SKIP]), file=sys.stderr)
    print("cycles = %d" % len(result.counts))
    print("miscounts = %d" % result.miscounts)
    print("mc_margin_ps = %.1f" % (margin * 1e12))
    print("tc_delay_ps = %.1f" % (delay.mean() * 1e12))
    print("ratios_covered = %d" % len(ratios))
    print("b_pairs_covered = %d" % len(pairs))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print("divider_post: %s" % error, file=sys.stderr)
        sys.exit(1)

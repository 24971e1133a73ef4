"""Setup and hold of the divider word at the counters, against the load edge, by bisection.

Usage: python3 benches/dev/counter_timing.py CORNER FOLDER
"""
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure_counts as mc  # noqa: E402

DECK = os.path.join(HERE, "counter_timing.sp")
CELLS = ["acounter", "bcounter", "mcretime"]
NAMES = ["out", "load", "tc", "a0", "c0", "c1", "c2", "b0_state", "b1_state", "mc"]
OPTIONS = "method=trap chgtol=1e-16 rshunt=1e10 abstol=1e-11"

# process, supply, temperature
CORNERS = {
    "tt": ("TT", 0.70, 25),
    "ss": ("SS", 0.665, 100),
    "ff": ("FF", 0.735, -40),
}

# (A, B) before and after the change: every bit rises in one, falls in the other
PATTERNS = {
    "rise": ((0, 0), (7, 3)),
    "fall": ((7, 3), (0, 0)),
}

PERIOD = 571e-12
FIRST_JUDGED = 3e-9
NEVER = 1e-6
BRACKET = 150e-12
TOLERANCE = 0.5e-12


def load_edges(time, out, load, half):
    """Rises of the counters' clock taken while load is asserted."""
    edges = []
    for moment in mc.crossings(time, out, half):
        before = np.interp(moment - 5e-12, time, load)
        if before > half:
            edges.append(moment)
    return np.array(edges)


def state_at(time, wave, moment, vdd):
    """A, B and mc held by the counters at a moment, or None while any of them is undecided."""
    bits = []
    for name in ["c0", "c1", "c2", "b0_state", "b1_state", "mc"]:
        value = np.interp(moment, time, wave[name])
        if 0.2 * vdd < value < 0.8 * vdd:
            return None
        bits.append(1 if value > vdd / 2 else 0)
    return bits[0] + 2 * bits[1] + 4 * bits[2], bits[3] + 2 * bits[4], bits[5]


def expected_state(word):
    a, b = word
    return a, b, 1 if b else 0


def boundary(passes, passing, failing, tolerance):
    """The point nearest the failing side at which passes() still holds, by bisection."""
    if not passes(passing):
        raise ValueError("no pass at %g s, the bracket's passing end" % passing)
    if passes(failing):
        raise ValueError("a pass at %g s, the bracket's failing end" % failing)
    while abs(passing - failing) > tolerance:
        middle = 0.5 * (passing + failing)
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def header(corner):
    process, vdd, temp = CORNERS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", "7nm_%s.pm" % process)
    lines = ["* counters at %s, %.3f V, %d C" % (corner, vdd, temp),
             ".include %s" % models,
             ".option %s" % OPTIONS,
             ".temp %d" % temp]
    lines += [".include %s" % os.path.join(ROOT, "cells", "%s.spice" % cell) for cell in CELLS]
    return lines


class Runner:
    def __init__(self, corner, folder):
        self.corner = corner
        self.vdd = CORNERS[corner][1]
        self.folder = folder
        self.count = 0
        os.makedirs(folder, exist_ok=True)
        osdi = os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "osdi", "bsimcmg.osdi")
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\nosdi %s\n" % osdi)
        with open(DECK) as deck:
            self.deck = deck.read().splitlines()

    def run(self, change, pattern):
        old, new = PATTERNS[pattern]
        levels = {}
        for stage, word in (("old", old), ("new", new)):
            a, b = word
            for bit in range(3):
                levels["a%d_%s" % (bit, stage)] = (a >> bit) & 1
            for bit in range(2):
                levels["b%d_%s" % (bit, stage)] = (b >> bit) & 1
        parameters = ".param change=%.4gp " % (change * 1e12) + " ".join(
            "%s=%d" % item for item in sorted(levels.items()))

        self.count += 1
        name = "run%03d" % self.count
        lines = [self.deck[0]] + header(self.corner)
        for line in self.deck[1:]:
            if line.startswith(".param vdd="):
                line = ".param vdd=%g wire_div=1" % self.vdd
            elif line.startswith(".param change="):
                line = parameters
            lines.append(line)
        deck_path = os.path.join(self.folder, name + ".sp")
        with open(deck_path, "w") as deck:
            deck.write("\n".join(lines) + "\n")
        data = os.path.join(self.folder, "counter_timing.txt")
        if os.path.exists(data):
            os.remove(data)
        log_path = os.path.join(self.folder, name + ".log")
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", deck_path], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        with open(log_path) as log:
            text = log.read()
        if status != 0 or "error" in text.lower() or "aborted" in text.lower():
            raise RuntimeError("ngspice failed in %s" % log_path)
        time, wave = mc.read_wrdata(data, NAMES)
        os.replace(data, os.path.join(self.folder, name + ".txt"))
        return time, wave


def measure(corner, folder):
    runner = Runner(corner, folder)
    half = runner.vdd / 2
    results = {}
    for pattern, (old, new) in PATTERNS.items():
        time, wave = runner.run(NEVER, pattern)
        edges = load_edges(time, wave["out"], wave["load"], half)
        edges = edges[(edges > FIRST_JUDGED) & (edges < time[-1] - PERIOD)]
        if edges.size == 0:
            raise ValueError("no load edge after %g s in the %s pattern" % (FIRST_JUDGED, pattern))
        edge = edges[0]
        sample = edge + PERIOD / 2
        if state_at(time, wave, sample, runner.vdd) != expected_state(old):
            raise ValueError("the %s pattern does not hold its old word at the judged edge" % pattern)

        delay = None
        rises = mc.crossings(time, wave["tc"], half)
        rises = rises[(rises > edge) & (rises < edge + PERIOD / 2)]
        if rises.size:
            delay = rises[0] - edge

        def takes_new(lead):
            time, wave = runner.run(edge - lead, pattern)
            return state_at(time, wave, sample, runner.vdd) == expected_state(new)

        def keeps_old(lag):
            time, wave = runner.run(edge + lag, pattern)
            return state_at(time, wave, sample, runner.vdd) == expected_state(old)

        setup = boundary(takes_new, BRACKET, -BRACKET, TOLERANCE)
        hold = boundary(keeps_old, BRACKET, -BRACKET, TOLERANCE)
        results[pattern] = (edge, delay, setup, hold)
    return results, runner.count


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CORNERS:
        print("usage: counter_timing.py {tt,ss,ff} FOLDER", file=sys.stderr)
        return 2
    corner, folder = sys.argv[1], os.path.abspath(sys.argv[2])
    results, runs = measure(corner, folder)
    delays = [delay for _, delay, _, _ in results.values() if delay is not None]
    if not delays:
        raise ValueError("tc did not rise after any judged load edge")
    for pattern, (edge, delay, setup, hold) in results.items():
        print("%s %s: load edge %.1f ps, setup %.1f ps, hold %.1f ps%s" % (
            corner, pattern, edge * 1e12, setup * 1e12, hold * 1e12,
            "" if delay is None else ", tc delay %.1f ps" % (delay * 1e12)))
    print("corner = %s" % corner)
    print("runs = %d" % runs)
    print("tc_delay_ps = %.1f" % (max(delays) * 1e12))
    print("setup_ps = %.1f" % (max(setup for _, _, setup, _ in results.values()) * 1e12))
    print("hold_ps = %.1f" % (max(hold for _, _, _, hold in results.values()) * 1e12))
    return 0


if __name__ == "__main__":
    sys.exit(main())

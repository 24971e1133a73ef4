#!/usr/bin/env python3
"""Closed-loop bench: ring runs for band and gain, the settling run, and the fractional run on transistors."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure_loop as measure  # noqa: E402

ROOT = pathlib.Path.cwd()
RUN = pathlib.Path(os.environ["SIGNOFF_DIR"])
HEADER = pathlib.Path(os.environ["SIGNOFF_HEADER"])
NETLIST = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
PARAMS = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("rscale", "cscale", "wire_ring", "wire_div")}

FREF = 250e6
PERIOD = 1 / FREF
SETTLE_RATIO = 25
FRACTIONAL_RATIO = 25.6
LATE = 20e-12
SETTLE_CYCLES = 500
STEP_CYCLES = 100
WINDOW = 50
TOLERANCE = 1e-12
FRACTIONAL_CYCLES = 12
JUDGED_FROM = 2
SIGN_THRESHOLD = 5e-12
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|too (few|many) parameters", re.I | re.M)


class BenchError(RuntimeError):
    pass


def spice(name, body, stop_ns):
    """Run one deck in the run folder and return (log text, CPU seconds, simulated ns)."""
    deck = RUN / f"{name}.sp"
    params = " ".join(f"{key}={value:g}" for key, value in PARAMS.items())
    deck.write_text(f"* {name} at {CORNER}\n.include {HEADER}\n.include {NETLIST}\n"
                    f".include {ROOT / 'cells' / 'ilona_top.spice'}\n.param vdd={VDD:g} {params}\n{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        found = ERRORS.search(log)
        raise BenchError(f"ngspice failed in {name}: {found[0] if found else f'exit code {done.returncode}'}; see {name}.log")
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), stop_ns


def values(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"the run printed no {name}")
        found[name] = float(match[1])
    return found

#!/usr/bin/env python3
"""Replica amplifier and preset runs of pump, bias and filter at one corner, outside CI."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": ("TT", 0.70, 25, 1.0, 1.0), "ss": ("SS", 0.665, 100, 1.2, 1.2), "ff": ("FF", 0.735, -40, 0.8, 0.8)}
OPTIONS = "method=trap chgtol=1e-16 rshunt=1e10 abstol=1e-11"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def open_pump(text, name, prefix, node):
    """The pump with one feedback loop cut: the inputs of the devices named prefix* that sit on node move to the
    port vamp, and the port vrep returns node."""
    start = text.index(".subckt cp ")
    end = text.index(".ends cp", start)
    body = text[start:end].splitlines()
    body[0] = body[0].replace(".subckt cp ", f".subckt {name} ", 1).replace(" rscale=", " vamp vrep vbp rscale=", 1)
    cut = 0
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower().startswith(prefix) and words[2] == node:
            words[2] = "vamp"
            body[index] = " ".join(words)
            cut += 1
    if not cut:
        raise RuntimeError(f"no input of {prefix} on {node} to cut")
    if node != "vrep":
        # the port vrep carries the loop's return, so the replica's own node keeps a name of its own
        body = [" ".join("vrep_own" if word == "vrep" else word for word in line.split()) if not line.startswith(".subckt") else line
                for line in body]
        body.insert(1, f"vret vrep {node} 0")
    return "\n".join(body) + f"\n.ends {name}\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder")
    parser.add_argument("--at", action="append", default=[], help="temp=, vdd=, rscale= or cscale=")
    arguments = parser.parse_args()

    process, vdd, temp, rscale, cscale = CORNERS[arguments.corner]
    settings = {"vdd": vdd, "temp": temp, "rscale": rscale, "cscale": cscale}
    for item in arguments.at:
        name, value = item.split("=")
        if name not in settings:
            parser.error(f"unknown setting {name}")
        settings[name] = float(value)

    folder = os.path.abspath(arguments.folder)
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {os.path.join(pdk, 'asap7', 'models', 'osdi', 'bsimcmg.osdi')}\n")
    with open(os.path.join(ROOT, "cells", "cp.spice")) as cells:
        pump = cells.read()
    with open(os.path.join(folder, "cp_open.spice"), "w") as opened:
        opened.write(open_pump(pump, "cp_open", "nap", "vrep"))
        opened.write(open_pump(pump, "cp_idle_open", "nbm", "vidle"))
    header = [f".include {os.path.join(pdk, 'asap7', 'models', 'ngspice', f'7nm_{process}.pm')}",
              f".option {OPTIONS}", f".temp {settings['temp']:g}",
              f".param vdd={settings['vdd']:g} rscale={settings['rscale']:g} cscale={settings['cscale']:g}"]
    header += [f".include {os.path.join(ROOT, 'cells', f'{cell}.spice')}" for cell in ("cp", "bias", "lpf")]
    header.append(f".include {os.path.join(folder, 'cp_open.spice')}")

    print(f"corner = {arguments.corner}, " + ", ".join(f"{key} {value:g}" for key, value in settings.items()))
    for deck in ("replica_amp", "idle_buffer", "replica_start", "preset_settle"):
        with open(os.path.join(HERE, f"{deck}.sp")) as source:
            lines = source.read().splitlines()
        path = os.path.join(folder, f"{deck}.sp")
        with open(path, "w") as target:
            target.write("\n".join(lines[:1] + header + lines[1:]) + "\n")
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        with open(os.path.join(folder, f"{deck}.log"), "w") as target:
            target.write(log)
        if done.returncode or re.search(r"^\s*error|aborted|timestep too small|no such vector", log, re.I | re.M):
            print(f"ngspice failed in {deck}, see {deck}.log", file=sys.stderr)
            return 1
        for name, value in FIGURE.findall(log):
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

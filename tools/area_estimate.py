#!/usr/bin/env python3
"""Area estimate of the analog cells, which are not drawn: FinFETs from their fins and length, capacitors from an
assumed density. Prints the table of the datasheet's Size section."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure_loop  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "v2i", "ring", "outbuf", "bias", "prescaler", "acounter", "bcounter", "mcretime", "phasewin"]

# asap7 fin pitch and contacted gate pitch
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054

# wells, contacts, routing and spacing around the bare fins of each device
DEVICE_OVERHEAD = 4.0

# the 50 pF integrating capacitor as a thin-oxide mos capacitor, the others as stacked metal fingers
MOS_CAP_FF_PER_UM2 = 30.0
METAL_CAP_FF_PER_UM2 = 4.0
MOS_CAP_ABOVE_F = 10e-12

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(word, local):
    text = word.strip("{}'").lower()
    for name, number in local.items():
        text = re.sub(rf"\b{name}\b", repr(number), text)
    text = re.sub(r"\b(cscale|rscale|wire_ring|wire_div)\b", "1", text)
    text = re.sub(r"(\d+\.?\d*(?:e[-+]?\d+)?)([fpnumk])\b", lambda match: f"({match[1]}*{UNITS[match[2]]!r})", text)
    if not re.fullmatch(r"[\d.e()*+\-/ ]+", text):
        raise ValueError(f"can't read the value {word}")
    return float(eval(text))  # only digits and arithmetic remain


def cell_figures(name, text):
    """FinFET instances, fins, bare fin area in um2 and designed capacitance in F of one cell, its own devices only."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text.replace("\n+", " "))
    if not body:
        raise ValueError(f"no subcircuit {name}")
    fins = devices = 0
    area = capacitance_mos = capacitance_metal = 0.0
    local = {}
    for line in body[1].split("\n"):
        words = re.split(r"\s\$|;", line)[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".param":
            for key, word in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[1:])):
                local[key.lower()] = value(word, local)
        elif first.startswith("n"):
            settings = dict(re.findall(r"(\w+)=(\S+)", " ".join(words).lower()))
            count = int(settings.get("nfin", "1"))
            length = value(settings.get("l", "21n"), local) * 1e6
            devices += 1
            fins += count
            area += count * FIN_PITCH_UM * (length + GATE_PITCH_UM)
        elif first.startswith("c") and not first.startswith("cw"):
            farads = value(words[3], local)
            if farads >= MOS_CAP_ABOVE_F:
                capacitance_mos += farads
            else:
                capacitance_metal += farads
    return devices, fins, area, capacitance_mos, capacitance_metal


def main():
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    print("| Cell | FinFET instances | Fins | Designed capacitance | Estimated area (um2) |")
    print("|---|---|---|---|---|")
    total_devices = total_area = 0.0
    for cell in CELLS:
        devices = measure_loop.finfet_count(text, cell)
        own, fins, bare, mos, metal = cell_figures(cell, text)
        if own != devices:
            raise SystemExit(f"{cell}: {own} own FinFETs against {devices} in its hierarchy")
        area = DEVICE_OVERHEAD * bare + mos * 1e15 / MOS_CAP_FF_PER_UM2 + metal * 1e15 / METAL_CAP_FF_PER_UM2
        capacitance = mos + metal
        label = f"{capacitance * 1e12:.2f} pF" if capacitance else "none"
        print(f"| {cell} | {devices} | {fins} | {label} | {area:.1f} |")
        total_devices += devices
        total_area += area
    print(f"| total | {int(total_devices)} | | | {total_area:.0f} |")


if __name__ == "__main__":
    main()

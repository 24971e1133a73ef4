"""Block runs for the pump_mismatch and model benches, each an ngspice deck on the corner's header and netlist."""

import dataclasses
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

import measure_blocks as measure

WINDOW = (0.25, 0.45)
SIGMA = 0.015
SEEDS = range(1, 21)
MISMATCH_CELLS = ("cp", "bias")
SWEEP_STEP = 0.01
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|too (few|many) parameters|unknown (subckt|model)|could not find|"
                    r"iteration limit reached", re.I | re.M)


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict
    header: pathlib.Path
    netlist: pathlib.Path
    run: pathlib.Path
    root: pathlib.Path

    @classmethod
    def from_environment(cls):
        try:
            params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("rscale", "cscale", "wire_ring", "wire_div")}
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       params, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                       pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path.cwd())
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run the bench through signoff") from None


class Spice:
    """Runs decks in the run folder and keeps the CPU seconds of each group of runs."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def run(self, name, body, group, netlist=None):
        corner = self.corner
        params = " ".join(f"{key}={value:g}" for key, value in corner.params.items())
        deck = corner.run / f"{name}.sp"
        deck.write_text(f"* {name} at {corner.name}\n.include {corner.header}\n.include {netlist or corner.netlist}\n"
                        f".param vdd={corner.vdd:g} {params}\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.run, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = done.stdout + done.stderr
        (corner.run / f"{name}.log").write_text(log)
        self.cpu[group] = self.cpu.get(group, 0.0) + (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        found = ERRORS.search(log)
        if done.returncode or found:
            raise BenchError(f"ngspice failed in {name}: {found[0].strip() if found else f'exit code {done.returncode}'}; see {name}.log")
        return log

    def table(self, name, names):
        return measure.read_table(self.corner.run / name, names)


def ports(corner, cell):
    found, _ = measure.subcircuit(corner.netlist.read_text(), cell)
    return found


def instance(name, cell, nets, corner):
    """An instance wired by port name, so that the bench follows a change of the port order."""
    wanted = ports(corner, cell)
    missing = [port for port in wanted if port not in nets]
    if missing:
        raise BenchError(f"the bench does not know what to connect to port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nets[port] for port in wanted)} {cell}"


def inverter(name, source, target, n=2, p=3):
    return (f"N{name}n {target} {source} 0 0 nmos_lvt l=21n nfin={n}\n"
            f"N{name}p {target} {source} vdd vdd pmos_lvt l=21n nfin={p}\n"
            f"cl_{target} {target} 0 0.15f")


def buffer(name, source, target):
    """Two inverters of own transistors, about a kit BUFx2 in strength."""
    return f"{inverter(name + '1', source, target + '_m')}\n{inverter(name + '2', target + '_m', target, 3, 4)}"


def switch_driver(name, source, true, complement):
    """The detector's output stage: true after three inversions of the active-low source, complement after two."""
    return "\n".join([inverter(f"{name}a", source, f"{name}_a"), inverter(f"{name}b", f"{name}_a", f"{name}_b", 3, 4),
                      inverter(f"{name}c", f"{name}_b", true, 4, 6), inverter(f"{name}d", f"{name}_a", complement, 4, 6)])


def wires(nets, value="1f"):
    return "\n".join(f"cw_{net} {net} 0 {value}" for net in nets)


def sweep_grid(vdd):
    return np.round(np.arange(0.0, vdd + 1e-9, SWEEP_STEP), 6)


# pump and bias

def pump_sweep(spice, label, netlist=None, group="pump"):
    """Up, down and both-off currents into vcp over the sweep grid, and vpre, for one netlist."""
    corner = spice.corner
    grid = sweep_grid(corner.vdd)
    body = f"""
vdd vdd 0 {{vdd}}
ven en_s 0 {{vdd}}
{buffer("en", "en_s", "en")}
vup up_n 0 0
vdn dn_n 0 {{vdd}}
{switch_driver("u", "up_n", "up", "up_b")}
{switch_driver("d", "dn_n", "dn", "dn_b")}
{instance("xbias", "bias", dict(en="en", ibias="ibias", vpre="vpre", vdd="vdd", vss="0"), corner)}
{instance("xcp", "cp", dict(up="up", up_b="up_b", dn="dn", dn_b="dn_b", en="en", ibias="ibias", vcp="vcp", vdd="vdd", vss="0"), corner)}
vhold vcp 0 0.35
{wires(["ibias", "vpre", "vcp", "up", "up_b", "dn", "dn_b"])}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vhold 0 {grid[-1]:.4f} {SWEEP_STEP}
let current = i(vhold)
wrdata {label}_up.txt current v(vpre)
alter vup dc = {corner.vdd:g}
alter vdn dc = 0
dc vhold 0 {grid[-1]:.4f} {SWEEP_STEP}
let current = -i(vhold)
wrdata {label}_down.txt current v(vpre)
alter vdn dc = {corner.vdd:g}
dc vhold 0 {grid[-1]:.4f} {SWEEP_STEP}
let current = i(vhold)
wrdata {label}_off.txt current v(vpre)
.endc
"""
    spice.run(label, body, group, netlist)
    tables = [spice.table(f"{label}_{state}.txt", ["current", "v(vpre)"]) for state in ("up", "down", "off")]
    for table in tables:
        if len(table["scale"]) != len(grid) or not np.allclose(table["scale"], grid, atol=1e-6):
            raise BenchError(f"the sweep of {label} stopped short of its grid")
    vpre = float(np.mean(tables[0]["v(vpre)"]))
    return {"grid": grid, "up": tables[0]["current"], "down": tables[1]["current"], "off": tables[2]["current"], "vpre": vpre}


def at_vpre(curves):
    return (measure.at(curves["grid"], curves["up"], curves["vpre"]), measure.at(curves["grid"], curves["down"], curves["vpre"]))


def mismatch_netlist(corner, name, offsets):
    text, count = measure.with_offsets(corner.netlist.read_text(), MISMATCH_CELLS, offsets)
    path = corner.run / f"{name}.spice"
    path.write_text(text)
    return path, count


def mismatch_runs(spice, log=print):
    """The pump and bias over the fixed seeds, with the nominal run and a probe that delvtrand reaches the devices."""
    corner = spice.corner
    names = measure.finfet_names(corner.netlist.read_text(), MISMATCH_CELLS)
    nominal = pump_sweep(spice, "nominal", mismatch_netlist(corner, "nominal", [0.0] * len(names))[0], "mismatch")

    # a large offset on the pump's reference device must move its current, or delvtrand is not reaching the FinFETs
    probe_device = reference_device(corner)
    probe_path, _ = mismatch_netlist(corner, "probe", [0.1 if name == probe_device else 0.0 for name in names])
    probe = pump_sweep(spice, "probe", probe_path, "mismatch")
    moved = abs(at_vpre(probe)[0] / at_vpre(nominal)[0] - 1)
    log(f"probe: 100 mV on {probe_device} moves the up current at vpre by {100 * moved:.1f} %")
    if moved < 0.05:
        raise BenchError(f"100 mV of delvtrand on {probe_device} moved the pump current by {100 * moved:.2f} %, so it does not reach the devices")

    seeds = {}
    for seed in SEEDS:
        path, _ = mismatch_netlist(corner, f"seed{seed:02d}", measure.seed_offsets(seed, len(names), SIGMA))
        seeds[seed] = pump_sweep(spice, f"seed{seed:02d}", path, "mismatch")
    return nominal, seeds, len(names)


def reference_device(corner):
    """The pump's first FinFET with a terminal on its ibias port, whose threshold sets the whole pump current."""
    _, body = measure.subcircuit(corner.netlist.read_text(), "cp")
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("n") and "ibias" in [word.lower() for word in words[1:5]]:
            return f"cp.{words[0].lower()}"
    raise BenchError("the pump has no FinFET on its ibias port")


def mismatch_figures(nominal, seeds):
    errors = {seed: measure.mismatch(curves["grid"], curves["up"], curves["down"], *WINDOW) for seed, curves in seeds.items()}
    currents = {seed: at_vpre(curves) for seed, curves in seeds.items()}
    spread, low, high = measure.current_spread(at_vpre(nominal), currents)
    worst = measure.worst_seed({seed: error[0] for seed, error in errors.items()})
    return {"errors": errors, "currents": currents, "spread": spread, "worst": worst, "low": low, "high": high,
            "systematic": measure.mismatch(nominal["grid"], nominal["up"], nominal["down"], *WINDOW)}


def print_mismatch(nominal, seeds, found, log=print):
    up, down = at_vpre(nominal)
    log(f"nominal: up {1e6 * up:.3f} uA, down {1e6 * down:.3f} uA at vpre {nominal['vpre']:.4f} V, "
        f"systematic mismatch {found['systematic'][0]:.3f} % at {found['systematic'][1]:.3f} V")
    log("seed  mismatch %  at V   up uA at vpre  down uA at vpre  vpre V")
    for seed in seeds:
        error, where = found["errors"][seed]
        up, down = found["currents"][seed]
        log(f"{seed:4d}  {error:10.3f}  {where:5.3f}  {1e6 * up:13.3f}  {1e6 * down:15.3f}  {seeds[seed]['vpre']:6.4f}")

"""Noise tables of the oscillator, the pump and the reference path, from ngspice runs at one corner.

ngspice devices are silent in transient, so every table here is an estimate from small-signal .noise and
simulated sensitivities. The ASAP7 cards set no noise parameters, so the flicker noise is BSIM-CMG's default."""

import math
import pathlib
import re
import resource
import subprocess

import numpy as np

REFERENCE_HZ = 250e6
OFFSETS = "dec 10 1k 1g"
OFFSET_COUNT = 61
PHASES = 16
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
KICK_CYCLES = 6
SETTLE_CYCLES = 2
GAIN_STEP = 4e-3
GAIN_CYCLES = 14
START = 1.5e-9
STEP = 1e-12
RAIL_MARGIN = 0.1
BOLTZMANN = 1.380649e-23
# 10 kohm on 1 pF, a corner at 15.9 MHz inside the offset grid
CALIBRATION_OHM = 10e3
CALIBRATION_FARAD = 1e-12
CALIBRATION_TOLERANCE_DB = 0.2

# gate transitions whose delay noise reaches the detector: reference receiver, flop and up buffers (6), the
# divider's input stage, flop and down buffers (6), outbuf's prescaler stage, the prescaler's output stage
# and the acounter's tc flop (6)
REFERENCE_GATES = 18

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|too (few|many) parameters|unable to find definition|interrupted due to error|"
                    r"operating point failed|no convergence",
                    re.I | re.M)


class NoiseError(RuntimeError):
    pass


# ngspice can accept a DC solution with nodes at 1e16 V without any error, and .noise then linearises around it, so
# the operating point of every noise analysis is printed just before it (the same solution) and held to the rails
OPERATING_POINT = "op\necho op_begin\nprint all\necho op_end"

# option sets tried in turn on a deck whose operating point left the rails, because which one converges at a given
# bias point can't be told in advance
CONVERGENCE = ("", "itl1=1000", "gminsteps=0", "noopiter")


# decks


class Runner:
    """Writes decks into the run folder, runs ngspice on each and adds up its CPU time."""

    def __init__(self, run, header, netlist, params):
        self.run = pathlib.Path(run)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.vdd = float(params["vdd"])
        self.params = {name: float(params[name]) for name in ("rscale", "cscale", "wire_ring", "wire_div")}
        self.cpu = 0.0
        self.retries = 0

    def spice(self, name, body, outputs=(), timeout=1200, options=""):
        for output in outputs:
            (self.run / output).unlink(missing_ok=True)
        deck = self.run / f"{name}.sp"
        scales = " ".join(f"{key}={value:g}" for key, value in self.params.items())
        deck.write_text(f"* {name}\n.include {self.header}\n.include {self.netlist}\n"
                        f".param vdd={self.vdd:g} {scales}\n.option sparse {options}\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.run, capture_output=True, text=True,
                                  timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise NoiseError(f"{name} ran past {timeout} s") from error
        except OSError as error:
            raise NoiseError(f"ngspice can't start: {error}") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        log = done.stdout + done.stderr
        (self.run / f"{name}.log").write_text(log)
        found = ERRORS.search(log)
        if done.returncode or found:
            raise NoiseError(f"ngspice failed in {name}: {found[0] if found else f'exit code {done.returncode}'}")
        return log


def ports(netlist, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", pathlib.Path(netlist).read_text())
    if not match:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    return [word for word in match[1].split() if "=" not in word]


def instance(name, cell, netlist, nodes):
    """An instance line that connects the cell's ports by name, so that added ports need no change here."""
    missing = [port for port in ports(netlist, cell) if port not in nodes]
    if missing:
        raise NoiseError(f"no connection for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nodes[port] for port in ports(netlist, cell))} {cell}"


def printed(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise NoiseError(f"the run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError as error:
            raise NoiseError(f"{name} reads {match[1]}") from error
        if not math.isfinite(found[name]):
            raise NoiseError(f"{name} is not a finite number")
    return found


def operating_points(log, vdd, count, skip=()):
    """For each operating point printed by OPERATING_POINT, None when every node lies within RAIL_MARGIN of the
    rails, or else the node furthest outside them.

    Branch currents and the nodes named in skip, which carry other units, are left out."""
    found = re.findall(r"(?ms)^op_begin\s*$(.*?)^op_end\s*$", log)
    if len(found) != count:
        raise NoiseError(f"the run printed {len(found)} operating points, {count} expected")
    faults = []
    for index, block in enumerate(found):
        voltages = {}
        for line in block.splitlines():
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise NoiseError(f"operating point {index}: can't read {line.strip()!r}")
            try:
                value = float(match[2])
            except ValueError:
                raise NoiseError(f"operating point {index}: {match[1]} reads {match[2]}") from None
            if "#branch" not in match[1] and match[1] not in skip:
                voltages[match[1]] = value
        if not voltages:
            raise NoiseError(f"operating point {index} holds no node voltage")
        outside = {name: max(-value, value - vdd) if math.isfinite(value) else math.inf
                   for name, value in voltages.items()}
        worst = max(outside, key=outside.get)
        faults.append(f"{worst} at {voltages[worst]:.4g} V, outside the rails of 0 and {vdd:g} V"
                      if outside[worst] > RAIL_MARGIN else None)
    return faults


def settled(runner, name, units, body, outputs, per_unit, skip=()):
    """Runs the deck body(units) with each option set of CONVERGENCE in turn, again on every unit whose operating
    points left the rails, until none is left.

    A unit is a group of analyses that must run again together, such as one bias point. The deck prints
    OPERATING_POINT per_unit times for each unit, and outputs(units) lists the files that it writes. Returns the
    last log, and counts every unit run again in runner.retries."""
    pending = list(units)
    for attempt, options in enumerate(CONVERGENCE):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        log = runner.spice(label, body(pending), outputs(pending), options=options)
        faults = operating_points(log, runner.vdd, per_unit * len(pending), skip)
        failed = [(unit, next(fault for fault in faults[per_unit * index:per_unit * (index + 1)] if fault))
                  for index, unit in enumerate(pending) if any(faults[per_unit * index:per_unit * (index + 1)])]
        if not failed:
            return log
        pending = [unit for unit, _ in failed]
        runner.retries += len(pending)
    raise NoiseError(f"{name}: the operating point of unit {failed[0][0]} puts {failed[0][1]} with every option set")


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, all finite."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise NoiseError(f"{path}: holds no data")
    header = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if table.shape[1] != len(header):
        raise NoiseError(f"{path}: {len(header)} names over {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: holds a value that is not a finite number")
    missing = [name for name in columns if name not in header]
    if missing:
        raise NoiseError(f"{path}: no column for {', '.join(missing)}")
    return [table[:, header.index(name)] for name in columns]


def spectrum(path, name):
    """(frequency, one-sided power density) of a noise run written as an amplitude density."""
    frequency, density = read_table(path, ["frequency", name])
    if len(frequency) != OFFSET_COUNT or np.any(density < 0):
        raise NoiseError(f"{path}: {len(frequency)} points, {OFFSET_COUNT} expected, or a negative density")
    return frequency, density ** 2


# oscillator fixture


def oscillator(runner, band, vctrl, kicks=None, steps=None):
    """Converter, ring and outbuf with the bias lines held at held_n and held_p.

    The bias lines are held so that the ring's own devices are seen alone and the gain from each line can be
    stepped by itself. The converter stays in the deck for its operating point."""
    code = "\n".join(f"vs{index} sl{index} 0 {runner.vdd if band <= index else 0:g}\nrs{index} sl{index} seg{index} 1k"
                     for index in range(15))
    segments = " ".join(f"seg{index}" for index in range(15))
    lines = [f"""
vdd vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
ven en 0 {{vdd}}
{code}
xv2i vctrl en vbn_c vbp_c vdd 0 v2i
xring vbn vbp {segments} en ring_out vdd 0 ring
xbuf ring_out clk_out clk_pre vdd 0 outbuf
vnh vbn_h 0 dc {{held_n}}
vph vbp_h 0 dc {{held_p}}
cw_vbn_c vbn_c 0 1f
cw_vbp_c vbp_c 0 1f
cw_vbn vbn 0 {{1f*wire_ring}}
cw_vbp vbp 0 {{1f*wire_ring}}
cw_ring ring_out 0 {{1f*wire_ring}}
cw_out clk_out 0 {{4f*wire_ring}}
cw_pre clk_pre 0 {{2f*wire_ring}}"""]
    lines.append(f"vns vbn vbn_h {pwl(steps[0]) if steps else 'dc 0'}")
    lines.append(f"vps vbp vbp_h {pwl(steps[1]) if steps else 'dc 0'}")
    for node, times in (kicks or {}).items():
        lines.append(f"ik_{node.replace('.', '_')} 0 {node} {pwl(kick_wave(times))}")
    return "\n".join(lines)


def pwl(points):
    # full precision, because a breakpoint that lands within rounding of a whole number of steps after the
    # previous one stalls the time step
    words = [f"{time:.15e} {value:.6e}" for time, value in points]
    rows, row = [], "pwl("
    for word in words:
        if len(row) > 200:
            rows.append(row)
            row = "+"
        row += " " + word
    return "\n".join(rows + [row + ")"])


def kick_wave(times):
    """Triangles of KICK_CHARGE each, KICK_WIDTH wide, starting at the given times."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for start in sorted(times):
        points += [(start, 0.0), (start + KICK_WIDTH / 2, peak), (start + KICK_WIDTH, 0.0)]
    return points


NODES = ("ring_out", "xring.ph1", "xring.ph2")


def free_run(runner, band, vctrl):
    """Operating point of the converter and a short free run: line voltages, period and the edge to plan from."""
    body = oscillator(runner, band, vctrl) + f"""
.param held_n=0.3 held_p=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
let held_n = v(vbn_c)
let held_p = v(vbp_c)
print held_n held_p
alter vnh dc = held_n
alter vph dc = held_p
save {' '.join(f'v({node})' for node in NODES)}
tran {STEP:g} {START + 3e-9:g} 0 {STEP:g} uic
wrdata free_run.txt {' '.join(f'v({node})' for node in NODES)}
.endc"""
    log = settled(runner, "noise_free_run", [0], lambda _: body, lambda _: ["free_run.txt"], 1)
    lines = printed(log, ["held_n", "held_p"])
    columns = read_table(runner.run / "free_run.txt", ["time"] + [f"v({node})" for node in NODES])
    times, waves = columns[0], columns[1:]
    edges = crossings(times, waves[0], runner.vdd / 2, rising=True)
    edges = edges[edges > START]
    if len(edges) < 4:
        raise NoiseError(f"the ring gave {len(edges)} rising edges after {START:g} s, 4 or more needed")
    period = float(np.mean(np.diff(edges[-4:])))
    last = edges[-2]
    bias = np.array([[np.interp(last + phase * period, times, wave) for wave in waves]
                     for phase in np.arange(PHASES) / PHASES])
    return lines["held_n"], lines["held_p"], period, last, bias


def crossings(times, values, level, rising):
    times, values = np.asarray(times, float), np.asarray(values, float)
    keep = np.r_[np.diff(times) > 0, True]
    times, values = times[keep], values[keep]
    above = values > level
    hits = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    low, high = values[hits], values[hits + 1]
    return times[hits] + (level - low) / (high - low) * (times[hits + 1] - times[hits])


def kicked_run(runner, band, vctrl, held_n, held_p, period, last):
    """One transient: charge kicks at PHASES phases on every stage output, then steps of each bias line."""
    plan = []
    cycle = 3
    for phase in np.arange(PHASES) / PHASES:
        for node in NODES:
            centre = last + (cycle + phase) * period
            plan.append((centre - KICK_WIDTH / 2, node))
            cycle += KICK_CYCLES
    gains_from = last + (cycle + 1) * period
    segment = GAIN_CYCLES * period
    levels = [(0, 0), (GAIN_STEP, 0), (-GAIN_STEP, 0), (0, GAIN_STEP), (0, -GAIN_STEP)]
    steps = ([(0.0, 0.0)], [(0.0, 0.0)])
    for index, level in enumerate(levels):
        at = gains_from + index * segment
        for line in (0, 1):
            steps[line].extend([(at, steps[line][-1][1]), (at + 20e-12, level[line])])
    stop = gains_from + len(levels) * segment
    kicks = {node: [time for time, where in plan if where == node] for node in NODES}
    body = oscillator(runner, band, vctrl, kicks, steps) + f"""
.param held_n={held_n:.10g} held_p={held_p:.10g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({node})' for node in NODES)}
tran {STEP:g} {stop:.6e} 0 {STEP:g} uic
wrdata kicked_run.txt {' '.join(f'v({node})' for node in NODES)}
.endc"""
    runner.spice("noise_kicked_run", body, ["kicked_run.txt"])
    columns = read_table(runner.run / "kicked_run.txt", ["time"] + [f"v({node})" for node in NODES])
    times, waves = columns[0], columns[1:]
    sets = [crossings(times, wave, runner.vdd / 2, rising) for wave in waves for rising in (True, False)]
    kick_times = np.array([time for time, _ in plan])
    fit_from = last + 0.5 * period
    isf = isf_from_edges([edges[(edges > fit_from) & (edges < gains_from)] for edges in sets],
                         kick_times + KICK_WIDTH / 2, KICK_CHARGE, period, SETTLE_CYCLES * period)
    rising = sets[0]
    frequencies = []
    for index in range(len(levels)):
        start = gains_from + index * segment + 4 * period
        inside = rising[(rising > start) & (rising < gains_from + (index + 1) * segment)]
        if len(inside) < 6:
            raise NoiseError(f"gain segment {index} holds {len(inside)} edges, 6 or more needed")
        frequencies.append(1 / np.polyfit(np.arange(len(inside)), inside, 1)[0])
    gain_n = (frequencies[1] - frequencies[2]) / (2 * GAIN_STEP)
    gain_p = (frequencies[3] - frequencies[4]) / (2 * GAIN_STEP)
    nodes = [node for _, node in plan]
    return isf, nodes, frequencies[0], gain_n, gain_p


# impulse sensitivity


def isf_from_edges(sets, kick_times, charge, period, settle):
    """Phase sensitivity of each kick, in rad/C, and its phase in the cycle.

    sets holds crossing times, one crossing a cycle in each set, the first set being the reference edge. Every
    stretch between kicks is fitted with one period shared by the whole record, one offset for each set, and
    one offset for the stretch. A kick that moves the edges later has a negative sensitivity. Returns
    (sensitivity, phase) with one entry for each kick."""
    kick_times = np.asarray(kick_times, float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kicks must be given in rising time order")
    bounds = np.r_[-np.inf, kick_times, np.inf]
    rows, values, stretch_of = [], [], []
    for index, edges in enumerate(sets):
        edges = np.asarray(edges, float)
        if len(edges) < 2:
            raise NoiseError(f"crossing set {index} holds {len(edges)} edges")
        spacing = np.diff(edges)
        if np.any(spacing < 0.7 * period) or np.any(spacing > 1.3 * period):
            raise NoiseError(f"crossing set {index} misses or adds an edge: spacing {spacing.min():.4g} to "
                             f"{spacing.max():.4g} s against a period of {period:.4g} s")
        stretch = np.searchsorted(bounds, edges, side="right") - 1
        settled = edges >= bounds[stretch] + settle
        for count, (edge, part) in enumerate(zip(edges, stretch)):
            if settled[count]:
                rows.append((count, index, part))
                values.append(edge)
                stretch_of.append(part)
    stretches = len(kick_times) + 1
    missing = sorted(set(range(stretches)) - set(stretch_of))
    if missing:
        raise NoiseError(f"no settled edge between kicks {missing[0] - 1} and {missing[0]}")
    matrix = np.zeros((len(rows), 1 + len(sets) - 1 + stretches))
    for row, (count, index, part) in enumerate(rows):
        matrix[row, 0] = count
        if index:
            matrix[row, index] = 1
        matrix[row, len(sets) + part] = 1
    solution, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    fitted_period = solution[0]
    offsets = solution[len(sets):]
    sensitivity = -2 * math.pi * np.diff(offsets) / fitted_period / charge
    phase = ((kick_times - offsets[:-1]) / fitted_period) % 1
    return sensitivity, phase


def on_grid(sensitivity, phase, points=PHASES):
    """Sensitivity interpolated onto points equal phases of the cycle, periodically."""
    order = np.argsort(phase)
    phase, sensitivity = np.asarray(phase)[order], np.asarray(sensitivity)[order]
    return np.interp(np.arange(points) / points, phase, sensitivity, period=1.0)


# phase noise


def ring_phase_noise(offsets, sensitivity, white, flicker):
    """Single-sideband phase noise in dBc/Hz of cyclostationary current sources at the ring's nodes.

    sensitivity[k, i] is node k's ISF in rad/C at phase i of PHASES equal phases, white[k, i] the node's
    one-sided white current density in A^2/Hz at that phase, and flicker[k, i, f] its flicker density at each
    offset. White noise is weighted by the ISF's mean square and flicker by its mean, which leaves
    L = S / (2 (2 pi offset)^2) with S the phase's rate density in rad^2/s^2/Hz."""
    offsets = np.asarray(offsets, float)
    sensitivity, white, flicker = (np.asarray(value, float) for value in (sensitivity, white, flicker))
    if sensitivity.shape != white.shape or flicker.shape != sensitivity.shape + offsets.shape:
        raise NoiseError("sensitivity, white and flicker tables do not match")
    rate = np.sum(np.mean(sensitivity ** 2 * white, axis=1))
    rate = rate + np.sum(np.mean(sensitivity[:, :, None] * np.sqrt(np.clip(flicker, 0, None)), axis=1) ** 2, axis=0)
    return 10 * np.log10(rate / (2 * (2 * math.pi * offsets) ** 2))


def frequency_phase_noise(offsets, frequency_density):
    """Single-sideband phase noise in dBc/Hz from a one-sided frequency noise density in Hz^2/Hz."""
    offsets = np.asarray(offsets, float)
    return 10 * np.log10(np.asarray(frequency_density, float) / (2 * offsets ** 2))


def timing_phase_noise(timing_density, reference_hz=REFERENCE_HZ):
    """Single-sideband phase noise in dBc/Hz of the reference from a one-sided timing density in s^2/Hz."""
    return 10 * np.log10((2 * math.pi * reference_hz) ** 2 * np.asarray(timing_density, float) / 2)


# noise runs


def ring_noise(runner, band, held_n, held_p, bias):
    """.noise of the ring's own devices at each bias point: the current into each held stage output.

    The outbuf is left out, because a held node's current does not depend on its load."""
    code = "\n".join(f"vs{index} seg{index} 0 {runner.vdd if band <= index else 0:g}" for index in range(15))
    segments = " ".join(f"seg{index}" for index in range(15))
    head = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{code}
vbn vbn 0 {held_n:.10g}
vbp vbp 0 {held_p:.10g}
xring vbn vbp {segments} en ring_out vdd 0 ring
vh0 ring_out 0 dc 0 ac 1
vh1 xring.ph1 0 dc 0 ac 1
vh2 xring.ph2 0 dc 0 ac 1
hs0 sense0 0 vh0 1
hs1 sense1 0 vh1 1
hs2 sense2 0 vh2 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""

    def body(points):
        lines = [head]
        for point in points:
            lines += [f"alter vh{node} dc = {level:.6f}" for node, level in enumerate(bias[point])]
            for node in range(3):
                lines += [OPERATING_POINT, f"noise v(sense{node}) vh{node} {OFFSETS}", "setplot previous",
                          f"wrdata ring_noise_{point}_{node}.txt onoise_spectrum"]
        return "\n".join(lines + [".endc"])

    settled(runner, "noise_ring", range(len(bias)), body,
            lambda points: [f"ring_noise_{point}_{node}.txt" for point in points for node in range(3)], 3)
    white = np.zeros((3, len(bias)))
    flicker = np.zeros((3, len(bias), OFFSET_COUNT))
    for point in range(len(bias)):
        for node in range(3):
            frequency, density = spectrum(runner.run / f"ring_noise_{point}_{node}.txt",
                                          "onoise_spectrum")
            white[node, point] = density[-1]
            flicker[node, point] = density - density[-1]
    return frequency, plausible(white), flicker


def plausible(white):
    """The white table, unless one entry lies far from the rest.

    The noise of a stage moves by a few times over its cycle. Far more marks an operating point that did not
    converge, and far less one that shorts the node."""
    white = np.asarray(white, float)
    middle = np.median(white)
    if not middle > 0 or white.max() > 100 * middle or white.min() < middle / 100:
        worst = np.unravel_index(np.argmax(abs(np.log((white + 1e-300) / middle))), white.shape)
        raise NoiseError(f"node {NODES[worst[0]]} at bias point {worst[1]} gives {white[worst]:.3g} A^2/Hz against a "
                         f"median of {middle:.3g}")
    return white


def converter_noise(runner, band, vctrl, gain_n, gain_p, bias):
    """.noise of the converter at vbn, at vbp, and of the ring frequency that both lines set together."""
    code = "\n".join(f"vs{index} seg{index} 0 {runner.vdd if band <= index else 0:g}" for index in range(15))
    segments = " ".join(f"seg{index}" for index in range(15))
    levels = bias[0]
    body = f"""
vdd vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f} ac 1
ven en 0 {{vdd}}
{code}
xv2i vctrl en vbn vbp vdd 0 v2i
xring vbn vbp {segments} en ring_out vdd 0 ring
vh0 ring_out 0 dc {levels[0]:.6f}
vh1 xring.ph1 0 dc {levels[1]:.6f}
vh2 xring.ph2 0 dc {levels[2]:.6f}
cw_vbn vbn 0 {{1f*wire_ring}}
cw_vbp vbp 0 {{1f*wire_ring}}
* the ring's frequency in GHz, both lines' noise summed with their signs
en fn 0 vbn 0 {gain_n / 1e9:.8g}
ep fsum fn vbp 0 {gain_p / 1e9:.8g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
noise v(vbn) vctl {OFFSETS}
setplot previous
wrdata converter_vbn.txt onoise_spectrum
{OPERATING_POINT}
noise v(vbp) vctl {OFFSETS}
setplot previous
wrdata converter_vbp.txt onoise_spectrum
{OPERATING_POINT}
noise v(fsum) vctl {OFFSETS}
setplot previous
wrdata converter_frequency.txt onoise_spectrum
.endc"""
    settled(runner, "noise_converter", [0], lambda _: body,
            lambda _: ["converter_vbn.txt", "converter_vbp.txt", "converter_frequency.txt"], 3, skip=("fn", "fsum"))
    frequency, vbn = spectrum(runner.run / "converter_vbn.txt", "onoise_spectrum")
    _, vbp = spectrum(runner.run / "converter_vbp.txt", "onoise_spectrum")
    _, hertz = spectrum(runner.run / "converter_frequency.txt", "onoise_spectrum")
    return frequency, vbn, vbp, hertz * 1e18


def pump_noise(runner):
    """.noise of pump and bias with both switches on and vcp held at vpre: the current into vcp.

    The bias's own noise reaches both sources alike and mostly cancels here, as it does in the detector's
    reset pulse."""
    netlist = runner.netlist
    bias = instance("xbias", "bias", netlist, {"en": "high", "ibias": "ibias", "vpre": "vpre", "vdd": "vdd", "vss": "0"})
    pump = instance("xcp", "cp", netlist, {"up": "high", "up_b": "0", "dn": "high", "dn_b": "0", "en": "high",
                                           "ibias": "ibias", "vcp": "vcp", "vdd": "vdd", "vss": "0"})
    body = f"""
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
{bias}
{pump}
vhold vcp 0 dc {{vdd/2}} ac 1
hs sense 0 vhold 1
cw_ibias ibias 0 1f
cw_vpre vpre 0 1f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vpre_op = v(vpre)
print vpre_op
alter vhold dc = vpre_op
{OPERATING_POINT}
let pump_a = -i(vhold)
print pump_a
noise v(sense) vhold {OFFSETS}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc"""
    log = settled(runner, "noise_pump", [0], lambda _: body, lambda _: ["pump_noise.txt"], 1)
    figures = printed(log, ["vpre_op", "pump_a"])
    frequency, density = spectrum(runner.run / "pump_noise.txt", "onoise_spectrum")
    return frequency, density, figures


def receiver(netlist):
    """The detector's reference receiver, its first stage and the stage that it drives, as top-level devices."""
    match = re.search(r"(?ims)^\.subckt\s+pfd\s.*?^\.ends", pathlib.Path(netlist).read_text())
    if not match:
        raise NoiseError("the netlist holds no subcircuit pfd")
    devices = []
    for line in match[0].splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0][0] in "nN" and words[2] in ("ref_in", "ref_a"):
            devices.append(" ".join(["Nrx" + words[0][1:]] + ["0" if node == "vss" else node for node in words[1:5]]
                                    + words[5:]))
    if {line.split()[2] for line in devices} != {"ref_in", "ref_a"}:
        raise NoiseError("the detector has no receiver stages on ref_in and ref_a")
    return "\n".join(devices)


def reference_noise(runner):
    """Timing noise of one gate transition, from the reference receiver's first stage at its trip point.

    The receiver is copied out of the detector, whose keepers leave no DC solution at the trip point. The
    output noise at the trip point over its slew gives the edge's jitter. Its white part is sampled once a
    reference period, its flicker part passes as it is. Every gate in REFERENCE_GATES is taken as noisy as
    this one, whose 50 ohm source and 25 ps input edge make it the slowest."""
    body = f"""
vdd vdd 0 {{vdd}}
vref ref_s 0 dc 0 ac 1 pwl(0 0 100p 0 125p {{vdd}})
rref ref_s ref_in 50
{receiver(runner.netlist)}
cw_ref_in ref_in 0 1f
cw_ref_a ref_a 0 0.15f
cw_ref_c ref_c 0 2f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vref 0 {runner.vdd:g} 1m
meas dc trip when v(ref_a)={runner.vdd / 2:g} fall=1
alter vref dc = trip
{OPERATING_POINT}
noise v(ref_a) vref {OFFSETS}
setplot previous
wrdata reference_noise.txt onoise_spectrum
{OPERATING_POINT}
noise v(ref_a) vref dec 10 1k 100g
let total_v = onoise_total
print total_v
tran 0.1p 300p 0 0.1p
let slope = deriv(v(ref_a))
meas tran cross when v(ref_a)={runner.vdd / 2:g} fall=1
meas tran slew find slope at=cross
.endc"""
    log = settled(runner, "noise_reference", [0], lambda _: body, lambda _: ["reference_noise.txt"], 2)
    figures = printed(log, ["trip", "total_v", "slew"])
    frequency, density = spectrum(runner.run / "reference_noise.txt", "onoise_spectrum")
    slew = abs(figures["slew"])
    if not slew > 0:
        raise NoiseError("the receiver's output never slews")
    edge = (figures["total_v"] / slew) ** 2
    flicker = np.clip(density - density[-1], 0, None) / slew ** 2
    timing = REFERENCE_GATES * (2 * edge / REFERENCE_HZ + flicker)
    return frequency, timing, {"gate_jitter_s": math.sqrt(edge), "trip_v": figures["trip"], "slew_v_per_s": slew}


def filter_noise(runner, vpre):
    """.noise of the loop filter at vctrl with the pump open and the preset off, with a resistor of CALIBRATION_OHM
    on CALIBRATION_FARAD beside it, whose output noise is known in closed form.

    Returns the frequency, the filter's density and the calibration's density, both in V^2/Hz."""
    lpf = instance("xlpf", "lpf", runner.netlist, {"vcp": "vcp", "vctrl": "vctrl", "preset": "0", "preset_b": "vdd",
                                                    "vpre": "vpre", "vdd": "vdd", "vss": "0"})
    body = f"""
vdd vdd 0 {{vdd}}
vpre vpre 0 dc {vpre:.5f}
{lpf}
* the pump is open at vcp, so only a noiseless path from the noise input sets its level
vin in 0 dc {vpre:.5f} ac 1
rin in vcp 1e12 noisy=0
rcal in cal {CALIBRATION_OHM:g}
ccal cal 0 {CALIBRATION_FARAD:g}
cw_vctrl vctrl 0 0.15f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
noise v(vctrl) vin {OFFSETS}
setplot previous
wrdata filter_noise.txt onoise_spectrum
{OPERATING_POINT}
noise v(cal) vin {OFFSETS}
setplot previous
wrdata filter_calibration.txt onoise_spectrum
.endc"""
    settled(runner, "noise_filter", [0], lambda _: body, lambda _: ["filter_noise.txt", "filter_calibration.txt"], 2)
    frequency, density = spectrum(runner.run / "filter_noise.txt", "onoise_spectrum")
    _, calibration = spectrum(runner.run / "filter_calibration.txt", "onoise_spectrum")
    return frequency, density, calibration


def resistor_noise(frequency, ohm, farad, temp):
    """Thermal noise in V^2/Hz across a capacitor fed by a resistor at temp in degrees Celsius."""
    frequency = np.asarray(frequency, float)
    return 4 * BOLTZMANN * (temp + 273.15) * ohm / (1 + (2 * math.pi * frequency * ohm * farad) ** 2)


def calibration_error_db(frequency, density, temp):
    """Largest departure in dB of the calibration resistor's simulated noise from its closed form."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or len(frequency) < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("the calibration noise is not one positive density at each frequency")
    expected = resistor_noise(frequency, CALIBRATION_OHM, CALIBRATION_FARAD, temp)
    return float(np.max(np.abs(10 * np.log10(density / expected))))


# tables


def noise_tables(run, header, netlist, params, band, vctrl):
    """The noise section of the model's parameter file at one corner, band and control voltage.

    params holds vdd, temp, rscale, cscale, wire_ring and wire_div. Returns offset_hz, ring_dbc_hz,
    converter_dbc_hz, pump_a2_hz, reference_dbc_hz and filter_v2_hz (at vctrl with the pump open) as lists
    over one offset grid (1 kHz to 1 GHz, ten points a decade), and figures, a dict of the scalars behind them. pump_a2_hz is the noise while both
    sources conduct, so a model scales it by the share of the reference period in which the pump is on."""
    run = pathlib.Path(run)
    run.mkdir(parents=True, exist_ok=True)
    runner = Runner(run, header, netlist, params)

    held_n, held_p, period, last, bias = free_run(runner, band, vctrl)
    try:
        kicked = kicked_run(runner, band, vctrl, held_n, held_p, period, last)
        retries = 0
    except NoiseError as error:
        # a kick that meets a sharp edge can still stall the time step; the phases are measured, so a plan
        # moved by a small share of the period serves as well
        if "timestep too small" not in str(error).lower():
            raise
        kicked = kicked_run(runner, band, vctrl, held_n, held_p, period, last + 0.013 * period)
        retries = 1
    (sensitivity, phase), nodes, hertz, gain_n, gain_p = kicked
    grid = np.array([on_grid(sensitivity[[where == node for where in nodes]],
                             phase[[where == node for where in nodes]]) for node in NODES])

    offsets, white, flicker = ring_noise(runner, band, held_n, held_p, bias)
    ring = ring_phase_noise(offsets, grid, white, flicker)
    _, vbn, vbp, frequency_density = converter_noise(runner, band, vctrl, gain_n, gain_p, bias)
    converter = frequency_phase_noise(offsets, frequency_density)
    _, pump, pump_figures = pump_noise(runner)
    _, timing, reference_figures = reference_noise(runner)
    reference = timing_phase_noise(timing)
    _, filter_density, calibration = filter_noise(runner, pump_figures["vpre_op"])
    calibration_db = calibration_error_db(offsets, calibration, params["temp"])
    if calibration_db > CALIBRATION_TOLERANCE_DB:
        raise NoiseError(f"the calibration resistor's noise departs from 4kTR by {calibration_db:.2f} dB, "
                         f"more than {CALIBRATION_TOLERANCE_DB} dB")

    at = int(np.argmin(abs(offsets - 1e6)))
    figures = {
        "ring_hz": hertz, "period_s": period, "vbn_v": held_n, "vbp_v": held_p,
        "gain_vbn_hz_per_v": gain_n, "gain_vbp_hz_per_v": gain_p,
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(grid ** 2))), "isf_mean_rad_per_c": float(np.mean(grid)),
        "ring_1mhz_dbc_hz": float(ring[at]), "converter_1mhz_dbc_hz": float(converter[at]),
        "vbn_1mhz_v_rthz": float(np.sqrt(vbn[at])), "vbp_1mhz_v_rthz": float(np.sqrt(vbp[at])),
        "pump_1mhz_a_rthz": float(np.sqrt(pump[at])), "pump_a": pump_figures["pump_a"],
        "vpre_v": pump_figures["vpre_op"], "reference_1mhz_dbc_hz": float(reference[at]),
        "gate_jitter_s": reference_figures["gate_jitter_s"], "kick_retries": retries,
        "filter_1mhz_v_rthz": float(np.sqrt(filter_density[at])), "filter_calibration_db": calibration_db,
        "operating_point_retries": runner.retries, "cpu_s": runner.cpu,
    }
    return {"offset_hz": offsets.tolist(), "ring_dbc_hz": ring.tolist(), "converter_dbc_hz": converter.tolist(),
            "pump_a2_hz": pump.tolist(), "reference_dbc_hz": reference.tolist(),
            "filter_v2_hz": filter_density.tolist(), "figures": figures}

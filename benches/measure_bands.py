"""Oscillator figures from ngspice wrdata files: frequency, band overlap, gain and prescaler counts."""

import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path, names, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale values, {name: values}) for the vectors named, which must all be in the file.
    A dc sweep names its scale after the swept quantity (v-sweep)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    header = lines[0].split() if lines else []
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: holds no data")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or header[0] != scale or table.shape[1] != len(header):
        raise MeasureError(f"{path}: a header of {scale} and {len(header) - 1} vectors does not match the data")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    times, values = checked(table[:, 0], table[:, 1:])
    return times, {name: values[:, header.index(name) - 1] for name in names}


def checked(times, values):
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or len(times) < 2 or values.shape[0] != len(times):
        raise MeasureError("a waveform needs matching time and value rows, two or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(times) < 0):
        raise MeasureError("waveform times must never fall")
    # ngspice writes a breakpoint twice; keep the later point
    keep = np.r_[np.diff(times) > 0, True]
    return times[keep], values[keep]


def rising_edges(times, values, level):
    """Times at which the waveform rises through level, by linear interpolation."""
    times, values = checked(times, values)
    above = values > level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = values[hits], values[hits + 1]
    return times[hits] + (level - low) / (high - low) * (times[hits + 1] - times[hits])


def frequency(times, values, level, settle, skip=10, count=10):
    """Mean frequency over count periods, after the settle time and then skip more periods.

    Returns (frequency in Hz, start, end) so that currents can be averaged over the same window."""
    edges = rising_edges(times, values, level)
    edges = edges[edges >= settle]
    if len(edges) < skip + count + 1:
        raise MeasureError(f"{len(edges)} rising edges after {settle:g} s, {skip + count + 1} needed")
    start, end = edges[skip], edges[skip + count]
    return count / (end - start), start, end


def mean_over(times, values, start, end):
    """Time average of a waveform between start and end, by the trapezoid rule."""
    times, values = checked(times, values)
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"averaging window {start:g} to {end:g} s lies outside the record")
    inside = (times > start) & (times < end)
    grid = np.r_[start, times[inside], end]
    samples = np.interp(grid, times, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (end - start))


def _band_columns(low, high):
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.ndim != 1 or low.shape != high.shape or len(low) < 2:
        raise MeasureError("a band table needs a low and a high frequency for two bands or more")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0):
        raise MeasureError("a band table holds a missing, zero or negative frequency")
    if np.any(np.diff(low) <= 0):
        raise MeasureError("band frequencies at the low end of the window must rise with the band")
    if np.any(high <= low):
        raise MeasureError("every band must be faster at the top of the window than at the bottom")
    return low, high


def band_overlaps(low, high):
    """Overlap of each band b with band b + 1 as a share of the step between them, in percent.

    low[b] and high[b] are band b's frequencies at the bottom and top of the control window."""
    low, high = _band_columns(low, high)
    return (high[:-1] - low[1:]) / (low[1:] - low[:-1]) * 100


def overlap_pct(low, high):
    """(least overlap in percent, the band b whose pair with b + 1 gives it)."""
    overlaps = band_overlaps(low, high)
    worst = int(np.argmin(overlaps))
    return float(overlaps[worst]), worst


def band_steps(low):
    """Frequency step from each band to the next at the bottom of the window, in percent."""
    low = np.asarray(low, float)
    if low.ndim != 1 or len(low) < 2 or not np.all(np.isfinite(low)) or np.any(low <= 0):
        raise MeasureError("band steps need two positive frequencies or more")
    return (low[1:] / low[:-1] - 1) * 100


def gain(f_below, f_above, span):
    """Central-difference gain in Hz/V from frequencies span volts apart."""
    if not span > 0 or not (np.isfinite(f_below) and np.isfinite(f_above)) or f_below <= 0:
        raise MeasureError("gain needs two positive frequencies and a positive span")
    return (f_above - f_below) / span


def miscounts(ring_edges, divider_edges, mc_times, mc_values, level, skip_after_change=2):
    """Count prescaler cycles whose number of ring edges differs from 4 (mc low) or 5 (mc high).

    A cycle holds the ring edges after one divider edge up to and including the next, and its modulus
    is mc's level at its first divider edge. The first two cycles of the record are not judged, and
    after each change of mc the skip_after_change cycles from the one in which it changes are not
    judged either. Returns (miscounted cycles, judged cycles)."""
    ring_edges = np.asarray(ring_edges, float)
    divider_edges = np.asarray(divider_edges, float)
    mc_times, mc_values = checked(mc_times, mc_values)
    if ring_edges.ndim != 1 or divider_edges.ndim != 1 or len(divider_edges) < 4:
        raise MeasureError("counting needs ring edges and four divider edges or more")
    if np.any(np.diff(ring_edges) <= 0) or np.any(np.diff(divider_edges) <= 0):
        raise MeasureError("edge times must rise")
    if divider_edges[0] < ring_edges[0] or divider_edges[-1] > ring_edges[-1]:
        raise MeasureError("the divider record runs outside the ring record")
    high = np.interp(divider_edges, mc_times, mc_values) > level
    changes = np.nonzero(np.diff(mc_values > level))[0]
    change_times = mc_times[changes + 1]
    if len(change_times) == 0:
        raise MeasureError("mc never changes, so only one modulus would be judged")
    starts, ends = divider_edges[:-1], divider_edges[1:]
    counts = np.searchsorted(ring_edges, ends, side="right") - np.searchsorted(ring_edges, starts, side="right")
    judged = np.ones(len(starts), bool)
    judged[:2] = False
    for moment in change_times:
        first = int(np.searchsorted(ends, moment, side="left"))
        judged[first:first + skip_after_change] = False
    expected = np.where(high[:-1], 5, 4)
    wrong = judged & (counts != expected)
    if judged.sum() == 0 or len(set(expected[judged])) < 2:
        raise MeasureError("both moduli must have judged cycles")
    return int(wrong.sum()), int(judged.sum())


def pump_upper_limit(vcp, current, vpre, share=0.01):
    """Highest vcp of a rising sweep at which the up current is still share of its value at vpre."""
    vcp, current = checked(vcp, current)
    if not vcp[0] <= vpre <= vcp[-1]:
        raise MeasureError(f"vpre of {vpre:g} V lies outside the sweep")
    reference = float(np.interp(vpre, vcp, current))
    if not reference > 0:
        raise MeasureError(f"the pump sources {reference:g} A at vpre, so up is not on")
    floor = share * reference
    above = np.nonzero(current >= floor)[0]
    last = int(above[-1]) if len(above) else -1
    if last < 0 or last == len(vcp) - 1:
        raise MeasureError("the up current never falls below its floor within the sweep")
    low, high = current[last], current[last + 1]
    return float(vcp[last] + (low - floor) / (low - high) * (vcp[last + 1] - vcp[last]))

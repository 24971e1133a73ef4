import warnings
from typing import NamedTuple, Sequence

import numpy as np


RATIOS = frozenset(range(16, 30))
B_CHANGES = frozenset((first, second) for first in range(4) for second in range(4))


class CycleCounts(NamedTuple):
    counts: list
    expected: list
    miscounts: int
    bad_cycles: list


class DividerRecord(NamedTuple):
    result: CycleCounts
    words: list
    ratios: set
    b_changes: set
    clock_hz: float


def read_wrdata(path, names):
    """Read an ngspice wrdata file into one time axis and a dict of named columns."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise ValueError("%s holds %d columns, expected %d" % (path, data.shape[1], 2 * len(names)))
    if not np.all(np.isfinite(data)):
        raise ValueError("%s holds values that are not numbers" % path)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError("%s has columns on different time axes" % path)
    if np.any(np.diff(time) <= 0):
        raise ValueError("%s has a time axis that does not increase" % path)
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, threshold, rising=True):
    """Interpolated times at which values cross threshold upwards (or downwards)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal arrays of two samples or more")
    sign = 1.0 if rising else -1.0
    shifted = sign * (values - threshold)
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, bits_a, bits_b, at_times, threshold, before=1e-12):
    """(A, B) read from bit waveforms (least significant first) just before each time."""
    words = []
    for moment in np.asarray(at_times, dtype=float) - before:
        if moment < time[0] or moment > time[-1]:
            raise ValueError("sample time %g s lies outside the waveform" % moment)
        values = []
        for bits in (bits_a, bits_b):
            value = 0
            for weight, wave in enumerate(bits):
                level = np.interp(moment, time, wave)
                if abs(level - threshold) < 0.4 * threshold:
                    raise ValueError("bit %d is at %.3f V at %g s, neither 0 nor 1" % (weight, level, moment))
                value += (level > threshold) << weight
            values.append(value)
        words.append(tuple(values))
    return words


def count_cycles(tc_rises, clock_rises, words, skip=2, prescaler=4):
    """Input edges in each divider cycle, judged against prescaler * A + B of its word.

    Cycle k runs from tc rise k (exclusive) to tc rise k + 1 (inclusive) and counts the
    word (A, B) sampled just before tc rise k. The first skip cycles are not judged.
    """
    tc_rises = np.asarray(tc_rises, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    if len(words) != len(tc_rises):
        raise ValueError("%d words for %d tc edges" % (len(words), len(tc_rises)))
    if len(tc_rises) < skip + 2:
        raise ValueError("only %d tc edges, too few to judge a cycle" % len(tc_rises))
    for edges in (tc_rises, clock_rises):
        if np.any(np.diff(edges) <= 0):
            raise ValueError("edge times must increase")
    counts, expected, bad = [], [], []
    for cycle in range(skip, len(tc_rises) - 1):
        a, b = words[cycle]
        if not (4 <= a <= 7 and 0 <= b <= 3):
            raise ValueError("cycle %d has an illegal word A=%d B=%d" % (cycle, a, b))
        start, stop = tc_rises[cycle], tc_rises[cycle + 1]
        count = int(np.count_nonzero((clock_rises > start) & (clock_rises <= stop)))
        counts.append(count)
        expected.append(prescaler * a + b)
        if count != prescaler * a + b:
            bad.append(cycle)
    return CycleCounts(counts, expected, len(bad), bad)


def mc_margin(clock_rises, out_rises, mc_changes, edges_to_sample=2, start=0.0, stop=np.inf):
    """Least time from an mc crossing to the clock edge on which the prescaler samples it.

    An mc change is launched by the last prescaler output rise before it. The prescaler
    samples mc edges_to_sample clock edges after the edge that raised that output.
    Changes outside start to stop are ignored.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    margins = []
    for moment in np.asarray(mc_changes, dtype=float):
        if moment < start or moment > stop:
            continue
        launch = np.searchsorted(out_rises, moment, side="right") - 1
        if launch < 0:
            raise ValueError("mc changes at %g s before any prescaler output edge" % moment)
        edge = np.searchsorted(clock_rises, out_rises[launch], side="right") - 1
        if edge < 0 or edge + edges_to_sample >= len(clock_rises):
            raise ValueError("no sampling edge for the mc change at %g s" % moment)
        margins.append(clock_rises[edge + edges_to_sample] - moment)
    if not margins:
        raise ValueError("mc never changes between %g s and %g s" % (start, stop))
    return min(margins)


def launch_delay(clock_rises, out_rises, tc_rises):
    """Delay from the clock edge that raises the prescaler output to each tc rise after it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    delays = []
    for moment in np.asarray(tc_rises, dtype=float):
        launch = np.searchsorted(out_rises, moment, side="right") - 1
        if launch < 0:
            raise ValueError("tc rises at %g s before any prescaler output edge" % moment)
        edge = np.searchsorted(clock_rises, out_rises[launch], side="right") - 1
        if edge < 0:
            raise ValueError("prescaler output rises at %g s before any clock edge" % out_rises[launch])
        delays.append(moment - clock_rises[edge])
    return np.array(delays)


def coverage(words: Sequence):
    """Ratios and ordered pairs of B that the judged words exercise."""
    ratios = {4 * a + b for a, b in words}
    pairs = {(first[1], second[1]) for first, second in zip(words[:-1], words[1:])}
    return ratios, pairs


def judge_record(time, wave, threshold, skip=2, end_margin=1e-9):
    """Counts of a divider record (clk, tc and the word bits a0 to b1), judged as on the divider bench.

    Every ratio from 16 to 29 and every change of B into a judged cycle must be judged, or the record
    is refused. The clock frequency is the mean over the judged cycles."""
    clock = crossings(time, wave["clk"], threshold)
    tc = crossings(time, wave["tc"], threshold)
    tc = tc[tc < time[-1] - end_margin]
    if len(tc) < skip + 2:
        raise ValueError("only %d tc edges, too few to judge a cycle" % len(tc))
    words = sample_words(time, [wave["a0"], wave["a1"], wave["a2"]], [wave["b0"], wave["b1"]], tc, threshold)
    result = count_cycles(tc, clock, words, skip=skip)
    judged = range(skip, len(tc) - 1)
    ratios = {4 * words[cycle][0] + words[cycle][1] for cycle in judged}
    changes = {(words[cycle - 1][1], words[cycle][1]) for cycle in judged if cycle > 0}
    if RATIOS - ratios:
        raise ValueError("ratios %s were never judged in %d cycles" % (sorted(RATIOS - ratios), len(judged)))
    if B_CHANGES - changes:
        raise ValueError("changes of B %s were never judged in %d cycles" % (sorted(B_CHANGES - changes), len(judged)))
    clock_hz = sum(result.counts) / (tc[-1] - tc[skip])
    return DividerRecord(result, words, ratios, changes, clock_hz)

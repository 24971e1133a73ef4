"""Power figures from OpenSTA's reports: the total of report_power and the annotated share of report_activity_annotation."""

import math
import re


class MeasureError(ValueError):
    pass


UNITS = {"Watts": 1e3}
SIMULATED = ("vcd", "saif")


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {word}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {word}")
    return value


def total_power_mw(text):
    """The design's total power in mW from the text table of report_power.

    The Total row holds internal, switching, leakage and total power in the unit of the header, then a share. The
    three parts must add up to the total within 1 %, which the report's rounding leaves."""
    unit = re.search(r"^\s*Power\s+Power\s+Power\s+Power\s+\((\w+)\)\s*$", text, re.M)
    if not unit:
        raise MeasureError("the power report has no header line with its unit")
    if unit[1] not in UNITS:
        raise MeasureError(f"the power report gives power in {unit[1]}, which is not a known unit")
    rows = re.findall(r"^Total\b(.*)$", text, re.M)
    if len(rows) != 1:
        raise MeasureError(f"the power report holds {len(rows)} Total rows, not one")
    words = rows[0].split()
    if len(words) != 5 or not words[4].endswith("%"):
        raise MeasureError(f"the Total row is not four powers and a share: {rows[0].strip()}")
    internal, switching, leakage, total = (number(word, "a power of the Total row") for word in words[:4])
    if min(internal, switching, leakage, total) < 0:
        raise MeasureError("the Total row holds a negative power")
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-15:
        raise MeasureError("the Total row's parts do not add up to its total")
    return total * UNITS[unit[1]]


def annotation(text):
    """(pins annotated from a simulation, all pins) from report_activity_annotation.

    Every line is an origin and its pin count, one of them 'unannotated'. Only the vcd and saif origins count as
    annotated; user, propagated, clock and the like are not from the simulation."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z_]+)\s+(\d+)\s*", line)
        if not match:
            raise MeasureError(f"the annotation report holds a line that is not an origin and a count: {line.strip()}")
        if match[1] in counts:
            raise MeasureError(f"the annotation report names {match[1]} twice")
        counts[match[1]] = int(match[2])
    if "unannotated" not in counts:
        raise MeasureError("the annotation report has no unannotated count")
    pins = sum(counts.values())
    if pins == 0:
        raise MeasureError("the annotation report counts no pins")
    return sum(counts.get(origin, 0) for origin in SIMULATED), pins


def power_sum_mw(transistors_mw, logic_mw):
    """The supply power of the whole IP: the transistors' share and the logic's share, both in mW."""
    for name, value in (("transistor", transistors_mw), ("logic", logic_mw)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"the {name} share of the power is not a power: {value!r}")
    return transistors_mw + logic_mw

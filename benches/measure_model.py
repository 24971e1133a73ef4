"""Records that the model's tasks write with --out: readers and the jitter of a phase-noise record."""

import math
import pathlib
import re

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path, columns):
    """(notes, table) of a model record: notes from its '# name = number' lines, and the named columns as arrays.

    Fails on a missing or unreadable file, a missing column, a field that is not a finite number or a table of
    fewer than two rows."""
    try:
        lines = pathlib.Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"can't read {path}: {error}") from None
    notes = {}
    for line in lines:
        found = re.fullmatch(r"#\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                notes[found[1]] = float(found[2])
            except ValueError:
                raise RecordError(f"{path}: the note {found[1]} is not a number") from None
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        raise RecordError(f"{path} holds no table")
    header = rows[0].split(",")
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split(",")
        try:
            parsed = [float(field) for field in fields]
        except ValueError:
            parsed = []
        if len(parsed) != len(header) or not all(math.isfinite(value) for value in parsed):
            raise RecordError(f"{path}: row {number} of the table is not {len(header)} finite numbers")
        values.append(parsed)
    if len(values) < 2:
        raise RecordError(f"{path} holds fewer than two rows")
    table = np.array(values)
    return notes, {name: table[:, header.index(name)] for name in columns}


def note(notes, name, path):
    if name not in notes:
        raise RecordError(f"{path} has no note {name}")
    return notes[name]


def jitter_ps(widths_hz, dbc_hz, carrier_hz):
    """rms time error of single-sideband phase noise L(f) in dBc/Hz, each value the mean over its band's width."""
    widths, levels = np.asarray(widths_hz, float), np.asarray(dbc_hz, float)
    if widths.ndim != 1 or widths.shape != levels.shape or len(widths) == 0:
        raise RecordError("phase noise needs one level for each band width")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(levels))) or np.any(widths <= 0) or not carrier_hz > 0:
        raise RecordError("phase noise needs finite levels, positive band widths and a positive carrier")
    # both sidebands, in radians^2
    radians = float(np.sum(2 * 10 ** (levels / 10) * widths))
    return 1e12 * math.sqrt(radians) / (2 * math.pi * carrier_hz)

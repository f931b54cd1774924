"""Reading of the waveform records that the benches write with ngspice's wrdata."""

import math
from pathlib import Path


class RecordError(Exception):
    """A record that is missing, truncated or garbled, so no figure can be taken from it."""


def read(path, names):
    """Columns of a wrdata record (wr_singlescale and wr_vecnames set), as lists keyed by the given names.

    The first column is time. Every row must have one value a column, every value must be a finite number,
    and time must rise.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    header, rows = lines[0], lines[1:]
    if len(header) != len(names) + 1:
        raise RecordError(f"{path}: header {' '.join(header)!r} has {len(header)} columns, expected time and {', '.join(names)}")
    if len(rows) < 10:
        raise RecordError(f"{path}: only {len(rows)} rows")
    columns = [[] for _ in header]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} values in a row of {len(header)} columns")
        for column, word in zip(columns, row):
            try:
                value = float(word)
            except ValueError:
                raise RecordError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {word!r} is not a finite number")
            column.append(value)
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path}: time does not rise from row to row")
    return {"time": time, **dict(zip(names, columns[1:]))}


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (direction +1) or falling (-1), interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (direction > 0 and before < 0 <= after) or (direction < 0 and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at the time when, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"time {when:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]

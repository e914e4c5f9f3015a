# ------------------------------------------------------------------------------
# waves.py    ngspice wrdata tables and logic edges
# ------------------------------------------------------------------------------
"""Waveform tables written by ngspice's wrdata, and the edges in them."""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def numeric_rows(path, lines, width, first=1, header=False):
    """The numbers of a text table, as a 2-D array of the given width.

    Blank lines are skipped, and with header a first non-numeric line too.
    A ragged, non-numeric or non-finite table, or one under two rows, fails.
    """
    rows = []
    for number, line in enumerate(lines, first):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if header and number == first and not rows:
                continue
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def read_table(path, names):
    """Columns of a wrdata file as arrays keyed by the given names.

    wrdata writes a time column before every vector, so a file of N vectors
    has 2N columns. A missing, empty, ragged or non-numeric file fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    table = numeric_rows(path, path.read_text().splitlines(), 2 * len(names), header=True)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, wave, level):
    """(rise, middle) of each high pulse; one still high at the end closes there."""
    rises = crossings(time, wave, level, +1)
    falls = crossings(time, wave, level, -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        found.append((rise, 0.5 * (rise + end)))
    return found


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"sample time {when:.4g} s is outside the run")
    return float(np.interp(when, time, values))


def environment_number(name):
    """A number that signoff gives every run and post script in the environment."""
    text = os.environ.get(name)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not set to a number") from None


def supply_level():
    """The corner's supply."""
    level = environment_number("SIGNOFF_VDD")
    if not math.isfinite(level) or level <= 0:
        raise MeasureError(f"SIGNOFF_VDD={level} is not a supply")
    return level


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)

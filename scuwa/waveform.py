"""ngspice wrdata files and the checks that every trace goes through."""

import math
from pathlib import Path

import numpy as np

from scuwa import MeasureError

SHORTEST = 3


def read_text(path):
    """The text of a file, or MeasureError when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names, data, lines = _table(path)

    # time order
    step = np.diff(data[:, 0])
    back = np.flatnonzero(step < 0)
    if back.size:
        raise MeasureError(f"{path}:{lines[2 + back[0]][0]}: time goes backwards")

    # ngspice can repeat a time point at a breakpoint, keep the last row of each
    data = data[np.append(step > 0, True)]
    if len(data) < SHORTEST:
        raise MeasureError(f"{path}: {len(data)} distinct time points, need {SHORTEST}")

    columns = {name: data[:, column] for column, name in enumerate(names)}
    columns["time"] = data[:, 0]
    return columns


def read_sweep(path):
    """Columns of a wrdata file of a nested dc sweep, whose scale restarts at every outer step."""
    names, data, _ = _table(Path(path))
    return {name: data[:, column] for column, name in enumerate(names)}


def _table(path):
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # header
    names = lines[0][1]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in {names} (set wr_singlescale)")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{lines[1 + bad[0]][0]}: value is not finite")
    return names, data, lines


def write(path, columns):
    """Write columns (scale first) in the same layout as ngspice's wrdata."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def trace(t, v):
    """Float copies of a scale and its values after the shape and order checks."""
    try:
        t = np.array(t, dtype=float)
        v = np.array(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"trace is not numeric ({error})") from error
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("trace must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"scale has {t.size} points, values have {v.size}")
    if t.size < SHORTEST:
        raise MeasureError(f"trace has {t.size} points, need {SHORTEST}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("scale does not strictly increase")
    return t, v


def window(t, v, start=None, stop=None):
    """The trace cut to [start, stop], with the ends interpolated onto the bounds."""
    t, v = trace(t, v)
    start = t[0] if start is None else finite(start, "start")
    stop = t[-1] if stop is None else finite(stop, "stop")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} leaves the record {t[0]:.6g} to {t[-1]:.6g}")
    if stop <= start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} is empty")

    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, v)
    return (np.concatenate(([start], t[inside], [stop])),
            np.concatenate(([ends[0]], v[inside], [ends[1]])))


def numbers(values, name):
    """values as a float array of any shape, refusing an empty, non-numeric or non-finite one."""
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} are not numeric ({error})") from error
    if values.size == 0:
        raise MeasureError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} hold a value that is not finite")
    return values


def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number ({value!r})") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    return value


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True

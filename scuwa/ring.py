"""Threshold crossings and the test-mode ring frequency."""

import numpy as np

from scuwa import MeasureError
from scuwa.waveform import finite, trace


def crossings(t, v, threshold, rising=True, start=None):
    """Interpolated times after start where v crosses threshold in one direction; may be empty."""
    t, v = trace(t, v)
    threshold = finite(threshold, "threshold")
    if rising:
        hits = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    else:
        hits = np.flatnonzero((v[:-1] > threshold) & (v[1:] <= threshold))
    times = t[hits] + (threshold - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])
    if start is None:
        return times
    return times[times > _inside(t, start, "start")]


def first_edge_ns(t, v, threshold, after):
    """Delay in ns from after to the first crossing of threshold in either direction."""
    t, v = trace(t, v)
    after = _inside(t, after, "after")
    edges = np.concatenate((crossings(t, v, threshold, True, after),
                            crossings(t, v, threshold, False, after)))
    if edges.size == 0:
        raise MeasureError(f"no crossing of {threshold:g} after {after:.6g} s")
    return float((np.min(edges) - after) * 1e9)


def ring_frequency(t, v, threshold, periods=4, divide=16, start=None):
    """Ring frequency in Hz from the first whole periods of the divided output after start."""
    periods = _count(periods, "periods")
    divide = _count(divide, "divide")
    edges = crossings(t, v, threshold, True, start)
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising crossings of {threshold:g}, need {periods + 1} for {periods} periods")
    return float(divide * periods / (edges[periods] - edges[0]))


def _inside(t, value, name):
    value = finite(value, name)
    if value < t[0] or value > t[-1]:
        raise MeasureError(f"{name} {value:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def search_rings(text, periods=4, divide=16):
    """Ring frequency by code from the lines 'ring_code CODE FIRST LAST' that a ring search echoes.

    FIRST and LAST are crossings of the divided output, 2 periods apart in crossings; a
    search clears them to -1 before each measure, so a failed measure shows as -1.
    """
    periods = _count(periods, "periods")
    divide = _count(divide, "divide")
    rings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "ring_code":
            continue
        if len(fields) != 4:
            raise MeasureError(f"line {number}: expected 'ring_code code first last', got {line.strip()!r}")
        try:
            code = int(fields[1])
            first, last = float(fields[2]), float(fields[3])
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from error
        if not (np.isfinite(first) and np.isfinite(last)) or first <= 0 or last <= first:
            raise MeasureError(f"line {number}: code {code} has no divided edges ({first:g}, {last:g}), "
                               "the ring or the divider did not run")
        if code in rings:
            raise MeasureError(f"line {number}: code {code} measured twice")
        rings[code] = divide * periods / (last - first)
    if not rings:
        raise MeasureError("no ring_code lines")
    return rings

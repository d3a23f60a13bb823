"""Pulse energy, spectrum, band and drive counts from transient traces."""

import math
from typing import NamedTuple

import numpy as np
import scipy.fft

from scuwa import MeasureError
from scuwa.waveform import finite, numbers, trace, window

# refuse transforms longer than this, which only a wrong window or df would ask for
LONGEST_FFT = 1 << 24

# a window with less energy than 1% of the 1 pJ row holds no pulse, only the tail of the
# match's ringing and numerical noise, whose spectrum would still give a band
LEAST_PJ = 0.01


class Band(NamedTuple):
    low_ghz: float
    high_ghz: float
    centre_ghz: float
    width_mhz: float
    peak_ghz: float


def energy_pj(t, v, r=50.0, start=None, stop=None):
    """Energy of v into r over the window, in pJ."""
    r = _load(r)
    t, v = window(t, v, start, stop)
    return float(np.trapezoid(v * v, t) / r * 1e12)


def esd(t, v, r=50.0, f_max=10e9, df=2e6, start=None, stop=None):
    """One-sided energy spectral density of v into r in J/Hz, from 0 to f_max."""
    r = _load(r)
    f_max = finite(f_max, "f_max")
    df = finite(df, "df")
    if f_max <= 0 or df <= 0:
        raise MeasureError(f"f_max ({f_max:g}) and df ({df:g}) must be positive")
    t, v = window(t, v, start, stop)

    # resample at 1 ps or at the median data step if finer, not the smallest one,
    # because ngspice takes femtosecond steps at breakpoints
    step = min(1e-12, float(np.median(np.diff(t))))
    count = int(math.floor((t[-1] - t[0]) / step)) + 1
    if count < 2:
        raise MeasureError("window is shorter than one resampling step")
    if f_max > 0.5 / step:
        raise MeasureError(f"f_max {f_max:g} Hz is above the Nyquist frequency {0.5 / step:g} Hz")
    length = scipy.fft.next_fast_len(max(count, math.ceil(1.0 / (df * step))), real=True)
    if length > LONGEST_FFT:
        raise MeasureError(f"{length} points to transform, narrow the window or raise df")
    samples = np.interp(t[0] + step * np.arange(count), t, v)

    # spectrum
    spectrum = scipy.fft.rfft(samples, n=length) * step
    f = scipy.fft.rfftfreq(length, step)
    keep = f <= f_max
    return f[keep], 2.0 * np.abs(spectrum[keep]) ** 2 / r


def pulse_band(t, v, start, stop, r=50.0, level_db=-10.0):
    """Band and energy of the pulse in the window, refusing a window that holds no pulse."""
    energy = energy_pj(t, v, r, start, stop)
    if energy < LEAST_PJ:
        raise MeasureError(f"{energy:.3g} pJ from {start:.6g} to {stop:.6g} s, under {LEAST_PJ} pJ: no pulse")
    f, s = esd(t, v, r, start=start, stop=stop)
    return band(f, s, level_db), energy


def band(f, s, level_db=-10.0):
    """Band around the ESD peak that stays above peak + level_db, edges interpolated in dB."""
    f, s = trace(f, s)
    level_db = finite(level_db, "level_db")
    if level_db >= 0:
        raise MeasureError(f"level_db must be negative, got {level_db:g}")
    if np.any(s < 0):
        raise MeasureError("spectral density is negative")
    top = int(np.argmax(s))
    if s[top] <= 0:
        raise MeasureError("spectral density is zero everywhere")

    level = s[top] * 10.0 ** (level_db / 10.0)
    below = s < level
    left = np.flatnonzero(below[:top])
    right = np.flatnonzero(below[top + 1:])
    if left.size == 0:
        raise MeasureError(f"band reaches the low end of the data ({f[0]:g} Hz)")
    if right.size == 0:
        raise MeasureError(f"band reaches the high end of the data ({f[-1]:g} Hz)")

    decibels = 10.0 * np.log10(np.maximum(s, s[top] * 1e-30))
    target = decibels[top] + level_db
    low = _edge(f, decibels, left[-1], target)
    high = _edge(f, decibels, top + right[0], target)
    return Band(low_ghz=low / 1e9, high_ghz=high / 1e9, centre_ghz=(low + high) / 2e9,
                width_mhz=(high - low) / 1e6, peak_ghz=float(f[top]) / 1e9)


def half_cycles(t, v, threshold, start=None, stop=None):
    """Number of whole pulses above threshold inside the window."""
    threshold = finite(threshold, "threshold")
    t, v = window(t, v, start, stop)
    above = v > threshold
    if above[0]:
        raise MeasureError(f"trace is above {threshold:g} at the window start {t[0]:.6g}, a pulse is cut")
    if above[-1]:
        raise MeasureError(f"trace is above {threshold:g} at the window stop {t[-1]:.6g}, a pulse is cut")
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def finger_pulses(t, gates, threshold, start, stop):
    """Rise and fall time of the one pulse above threshold on each gate trace in the window."""
    threshold = finite(threshold, "threshold")
    pulses = []
    for k, v in enumerate(gates):
        tw, vw = window(t, v, start, stop)
        above = vw > threshold
        if above[0] or above[-1]:
            raise MeasureError(f"gate {k} is above {threshold:g} at an end of the window, a pulse is cut")
        rises = np.flatnonzero(~above[:-1] & above[1:])
        falls = np.flatnonzero(above[:-1] & ~above[1:])
        if rises.size != 1 or falls.size != 1:
            raise MeasureError(f"gate {k} has {rises.size} pulses in the window, expected one")
        pulses.append((_cross(tw, vw, rises[0], threshold), _cross(tw, vw, falls[0], threshold)))
    return pulses


def slot_widths(t, gates, threshold, start, stop):
    """Width of each finger gate's pulse and the slot pitch tau, the mean spacing of their openings over two."""
    pulses = finger_pulses(t, gates, threshold, start, stop)
    if len(pulses) < 2:
        raise MeasureError(f"{len(pulses)} gates, need two or more for the slot pitch")
    opens = [rise for rise, _ in pulses]
    tau = (opens[-1] - opens[0]) / (2 * (len(opens) - 1))
    if tau <= 0:
        raise MeasureError("gates open out of order")
    return [fall - rise for rise, fall in pulses], tau


def peak(t, v, start=None, stop=None):
    t, v = window(t, v, start, stop)
    return float(np.max(v))


def droop(t, v, reference, start=None, stop=None):
    """How far v falls below reference inside the window."""
    reference = finite(reference, "reference")
    t, v = window(t, v, start, stop)
    return float(reference - np.min(v))


def pair_db(pair_energies, isolated_energies):
    """Largest dB distance of any pulse of the pair from any isolated pulse."""
    pair = _positive(pair_energies, "pair energies")
    isolated = _positive(isolated_energies, "isolated energies")
    return float(np.max(np.abs(10.0 * np.log10(pair[:, None] / isolated[None, :]))))


def pair_same_edge_db(pair, isolated):
    """Largest dB distance of a pair's pulse from the isolated pulse of its own trigger edge.

    pair is a list of (edge, energy); isolated maps each edge to its isolated energy.
    """
    if not pair:
        raise MeasureError("no pair energies")
    distances = []
    for edge, energy in pair:
        if edge not in isolated:
            raise MeasureError(f"no isolated pulse for the {edge} edge")
        ratio = _positive([energy, isolated[edge]], "energies")
        distances.append(abs(10.0 * math.log10(ratio[0] / ratio[1])))
    return float(max(distances))


def ratio_db(first, second):
    """10 log10 of first over second, both positive energies."""
    values = _positive([first, second], "energies")
    return float(10.0 * math.log10(values[0] / values[1]))


def worst(values, sense):
    """Smallest of figures with a lower bound ("min"), largest of those with an upper bound ("max")."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    values = _values(values, "values")
    return float(np.min(values) if sense == "min" else np.max(values))


def _cross(t, v, index, threshold):
    return float(t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index]))


def _edge(f, decibels, index, target):
    fraction = (target - decibels[index]) / (decibels[index + 1] - decibels[index])
    return float(f[index] + fraction * (f[index + 1] - f[index]))


def _load(r):
    r = finite(r, "r")
    if r <= 0:
        raise MeasureError(f"load must be positive, got {r:g} ohm")
    return r


def _values(values, name):
    return numbers(values, name).ravel()


def _positive(values, name):
    values = _values(values, name)
    if np.any(values <= 0):
        raise MeasureError(f"{name} must be positive, got {values.tolist()}")
    return values

"""Power spectral density of a pulse train as a spectrum analyser reads it, and the side lobes."""

import math

import numpy as np
import scipy.fft

from scuwa import MeasureError
from scuwa.waveform import finite

# resolution bandwidth of the mask's measurement
RBW = 1e6

# a record must hold this many pulses, and no more, so that the lines are resolved and the
# transform stays small
FEWEST_PULSES = 4
MOST_PULSES = 256

# pulses shorter than this apart overlap in the match's ring-down (trigger edges at least 10 ns apart)
SHORTEST_PERIOD = 10e-9

# a windowed line spreads over 4/T, which must stay within half the resolution bandwidth,
# so the record lasts at least 8/RBW
LONGEST_LINE = 8.0

# finest grid over the record's line width
OVERSAMPLE = 4
LONGEST_GRID = 1 << 23

# indoor UWB emission mask in dBm/MHz (US 47 CFR 15.517(c)), as (from Hz, to Hz, limit)
INDOOR_MASK = ((0.0, 0.96e9, -41.3), (0.96e9, 1.61e9, -75.3), (1.61e9, 1.99e9, -53.3),
               (1.99e9, 3.1e9, -51.3), (3.1e9, 10.6e9, -41.3), (10.6e9, math.inf, -51.3))


def mask_dbm_mhz(f):
    """The indoor mask at each frequency."""
    f = np.asarray(f, dtype=float)
    limit = np.full(f.shape, np.nan)
    for low, high, level in INDOOR_MASK:
        limit[(f >= low) & (f < high)] = level
    return limit


def check_train(prr, count):
    """Refuses a pulse rate or a record that the spectrum cannot honour."""
    prr = finite(prr, "prr")
    if prr <= 0:
        raise MeasureError(f"pulse rate must be positive, got {prr:g} Hz")
    if 1.0 / prr < SHORTEST_PERIOD:
        raise MeasureError(f"pulse rate {prr:g} Hz puts edges {1e9 / prr:.3g} ns apart, under {SHORTEST_PERIOD * 1e9:g} ns")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise MeasureError(f"pulse count must be an integer, got {count!r}")
    if not FEWEST_PULSES <= count <= MOST_PULSES:
        raise MeasureError(f"{count} pulses, the record needs {FEWEST_PULSES} to {MOST_PULSES}")
    if count / prr < LONGEST_LINE / RBW:
        raise MeasureError(f"{count} pulses at {prr:g} Hz last {1e6 * count / prr:.3g} us, under the "
                           f"{1e6 * LONGEST_LINE / RBW:g} us that a {RBW / 1e6:g} MHz resolution needs")
    return prr, int(count)


def train_records(data, count):
    """(start, step, samples) of each pulse of a model train run, by the pulse number that its bench writes.

    A run must give exactly count pulses, each on a uniform step.
    """
    t, v, number = data["time"], data["v(antenna)"], data["pulse"]
    found = []
    for index in np.unique(number):
        keep = number == index
        steps = np.diff(t[keep])
        if steps.size < 2 or np.ptp(steps) > 1e-3 * np.mean(steps):
            raise MeasureError(f"pulse {int(index)} of the train is not on a uniform step")
        found.append((float(t[keep][0]), float(np.mean(steps)), v[keep]))
    if len(found) != count:
        raise MeasureError(f"the train holds {len(found)} pulses, {count} were sent")
    return found


def pulse_spectra(pulses, f_max, step_hz):
    """Each pulse's spectrum on one grid of step_hz or finer, referred to the pulse's own start.

    pulses are (start, step, samples), all on one uniform sample step; every transform is
    zero-padded to the same length.
    """
    if not pulses:
        raise MeasureError("no pulses")
    steps = np.array([finite(step, "sample step") for _, step, _ in pulses])
    if np.ptp(steps) > 1e-6 * steps[0] or steps[0] <= 0:
        raise MeasureError("pulses are sampled on different or non-positive steps")
    step = float(steps[0])
    if f_max > 0.5 / step:
        raise MeasureError(f"f_max {f_max:g} Hz is above the Nyquist frequency {0.5 / step:g} Hz")
    longest = max(np.size(samples) for _, _, samples in pulses)
    length = scipy.fft.next_fast_len(max(longest, math.ceil(1.0 / (step * step_hz))), real=True)
    if length > LONGEST_GRID:
        raise MeasureError(f"{length} points to transform a pulse")

    spectra = []
    for start, _, samples in pulses:
        samples = np.asarray(samples, dtype=float)
        if samples.size < 2 or not np.all(np.isfinite(samples)):
            raise MeasureError("a pulse has fewer than two samples or a value that is not finite")
        transform = scipy.fft.rfft(samples, n=length) * step
        f = scipy.fft.rfftfreq(length, step)
        spectra.append((finite(start, "pulse start"), f, transform))
    return spectra


def train_psd(pulses, prr, r=50.0, f_max=10e9):
    """Frequency and the power in a 1 MHz resolution bandwidth (dBm/MHz) of a pulse train.

    The periodogram of the whole record, 2 |X(f)|^2 / (r T) with the pulses weighted by a
    Hann window, is read through a Gaussian filter of 1 MHz at -3 dB whose peak passes a
    line at its own power.
    """
    prr, count = check_train(prr, len(pulses))
    r = finite(r, "r")
    record = count / prr
    df = 1.0 / (record * OVERSAMPLE)
    points = int(f_max / df) + 1
    if points > LONGEST_GRID:
        raise MeasureError(f"{points} frequencies, shorten the record")
    grid = np.arange(points) * df

    # each pulse on the fine grid, interpolated from its own transform and weighted by a hann
    # window over the record, so that a line's leakage stays inside the resolution bandwidth
    weights = np.sin(np.pi * (np.arange(count) + 0.5) / count) ** 2
    weights /= math.sqrt(np.mean(weights ** 2))
    total = np.zeros(points, dtype=complex)
    for weight, (start, f, transform) in zip(weights, pulse_spectra(pulses, f_max, 5e6)):
        spectrum = np.interp(grid, f, transform.real) + 1j * np.interp(grid, f, transform.imag)
        total += weight * spectrum * np.exp(-2j * np.pi * grid * start)
    density = 2.0 * np.abs(total) ** 2 / (r * record)

    # analyser filter
    half = int(math.ceil(2.0 * RBW / df))
    offsets = np.arange(-half, half + 1) * df
    response = np.exp(-math.log(2.0) * (2.0 * offsets / RBW) ** 2)
    power = np.convolve(density, response, mode="same") * df
    return grid, 10.0 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def mean_esd(pulses, r=50.0, f_max=10e9, df=2e6):
    """Mean energy spectral density of the pulses in J/Hz, the envelope of the train's lines."""
    total = None
    for _, f, transform in pulse_spectra(pulses, f_max, df):
        keep = f <= f_max
        esd = 2.0 * np.abs(transform[keep]) ** 2 / r
        if total is None:
            grid, total = f[keep], esd
        else:
            total = total + esd
    return grid, total / len(pulses)


def side_lobe_db(f, esd):
    """Main lobe peak over the highest side lobe, in dB.

    The main lobe runs from the peak down to the first minimum on each side; every value
    beyond those minima belongs to a side lobe.
    """
    f = np.asarray(f, dtype=float)
    esd = np.asarray(esd, dtype=float)
    if f.size != esd.size or f.size < 5:
        raise MeasureError("spectrum needs five or more points, with one value each")
    if not np.all(np.isfinite(esd)) or np.any(esd < 0):
        raise MeasureError("spectral density is negative or not finite")
    top = int(np.argmax(esd))
    if esd[top] <= 0:
        raise MeasureError("spectral density is zero everywhere")

    left = top
    while left > 0 and esd[left - 1] <= esd[left]:
        left -= 1
    right = top
    while right < esd.size - 1 and esd[right + 1] <= esd[right]:
        right += 1
    outside = np.concatenate((esd[:left], esd[right + 1:]))
    if outside.size == 0 or np.max(outside) <= 0:
        raise MeasureError("no side lobe between 0 and the top of the spectrum")
    return float(10.0 * math.log10(esd[top] / np.max(outside)))

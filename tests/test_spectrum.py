import math

import numpy as np
import pytest

from scuwa import MeasureError, spectrum

STEP = 0.5e-12


def burst(f0=4e9, sigma=0.3e-9, length=4e-9, amplitude=0.2):
    t = np.arange(0, length, STEP)
    return amplitude * np.sin(2 * np.pi * f0 * t) * np.exp(-0.5 * ((t - length / 2) / sigma) ** 2)


def train(prr, count, samples):
    return [(1e-9 + k / prr, STEP, samples) for k in range(count)]


def line_dbm(samples, f, prr, r=50.0):
    """Power of the train's line at f, one-sided, from the pulse's own transform."""
    t = np.arange(samples.size) * STEP
    transform = np.sum(samples * np.exp(-2j * np.pi * f * t)) * STEP
    return 10 * math.log10(2 * abs(transform * prr) ** 2 / r / 1e-3)


# refusals

@pytest.mark.parametrize("prr, count", [(0.0, 16), (-2e6, 16), (200e6, 16), (2e6, 3), (2e6, 1000), (10e6, 8), (4e6, 16),
                                        (2e6, 4.5), (float("nan"), 16)])
def test_check_train_refuses(prr, count):
    with pytest.raises(MeasureError):
        spectrum.check_train(prr, count)


def test_check_train_accepts():
    assert spectrum.check_train(2e6, 16) == (2e6, 16)


# train spectrum

def test_train_psd_reads_line_power():
    samples = burst()
    f, psd = spectrum.train_psd(train(2e6, 16, samples), 2e6)
    top = int(np.argmax(psd))
    line = round(f[top] / 2e6) * 2e6
    assert f[top] == pytest.approx(4e9, rel=0.01)
    assert psd[top] == pytest.approx(line_dbm(samples, line, 2e6), abs=0.1)


def test_train_psd_scales_with_amplitude_and_rate():
    quiet = spectrum.train_psd(train(2e6, 16, burst(amplitude=0.1)), 2e6)[1].max()
    loud = spectrum.train_psd(train(2e6, 16, burst(amplitude=0.2)), 2e6)[1].max()
    assert loud - quiet == pytest.approx(20 * math.log10(2), abs=0.05)

    # lines 4 MHz apart carry four times the power of those 2 MHz apart, both in one bandwidth each
    slow = spectrum.train_psd(train(2e6, 16, burst()), 2e6)[1].max()
    fast = spectrum.train_psd(train(4e6, 32, burst()), 4e6)[1].max()
    assert fast - slow == pytest.approx(20 * math.log10(2), abs=0.1)


def test_train_psd_refuses_garbled_pulse():
    samples = burst()
    samples[10] = np.nan
    with pytest.raises(MeasureError):
        spectrum.train_psd(train(2e6, 16, samples), 2e6)


# side lobes

def test_side_lobe_known_both_orders():
    esd = np.array([1.0, 4.0, 2.0, 9.0, 3.0, 1.0])
    f = np.arange(esd.size, dtype=float)
    assert spectrum.side_lobe_db(f, esd) == pytest.approx(10 * math.log10(9 / 4))
    assert spectrum.side_lobe_db(f, esd[::-1]) == pytest.approx(10 * math.log10(9 / 4))


def test_side_lobe_of_rectangular_burst():
    # 160 cycles, so that the image at -4 GHz moves the side lobe by under 0.05 dB
    t = np.arange(0, 40e-9, STEP)
    samples = np.sin(2 * np.pi * 4e9 * t)
    f, esd = spectrum.mean_esd([(0.0, STEP, samples)], df=1e6)
    assert spectrum.side_lobe_db(f, esd) == pytest.approx(13.26, abs=0.1)


def test_side_lobe_refuses():
    with pytest.raises(MeasureError):
        spectrum.side_lobe_db(np.arange(6.0), np.array([1.0, 2.0, 3.0, 4.0, 3.0, 2.0]))
    with pytest.raises(MeasureError):
        spectrum.side_lobe_db(np.arange(6.0), np.array([1.0, 2.0, -3.0, 4.0, 3.0, 2.0]))
    with pytest.raises(MeasureError):
        spectrum.side_lobe_db(np.arange(3.0), np.array([1.0, 2.0, 1.0]))


# mask

def test_mask():
    limits = spectrum.mask_dbm_mhz([0.5e9, 1.2e9, 1.8e9, 2.5e9, 4.1e9, 11e9])
    assert limits.tolist() == [-41.3, -75.3, -53.3, -51.3, -41.3, -51.3]


# train records

def train_data(count=4, step=STEP, jitter=False):
    times, values, numbers = [], [], []
    for k in range(count):
        t = 1e-9 + k * 500e-9 + step * np.arange(1, 101)
        if jitter and k == 2:
            t[50:] += 0.3 * step
        times.append(t)
        values.append(np.sin(2 * np.pi * 4e9 * t))
        numbers.append(np.full(t.size, k))
    return {"time": np.concatenate(times), "v(antenna)": np.concatenate(values), "pulse": np.concatenate(numbers)}


def test_train_records_known():
    records = spectrum.train_records(train_data(), 4)
    assert len(records) == 4
    assert records[3][0] == pytest.approx(1e-9 + 1500e-9 + STEP)
    assert records[0][1] == pytest.approx(STEP)
    assert records[1][2].size == 100


def test_train_records_refuses():
    with pytest.raises(MeasureError):
        spectrum.train_records(train_data(count=3), 4)
    with pytest.raises(MeasureError):
        spectrum.train_records(train_data(count=5), 4)
    with pytest.raises(MeasureError):
        spectrum.train_records(train_data(jitter=True), 4)

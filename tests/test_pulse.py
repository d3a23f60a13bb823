import math

import numpy as np
import pytest
from scipy.optimize import brentq

from scuwa import MeasureError
from scuwa.pulse import (LEAST_PJ, Band, band, droop, energy_pj, esd, finger_pulses, half_cycles, pair_db,
                         pair_same_edge_db, peak, pulse_band, ratio_db, slot_widths, worst)

F0 = 4.1e9
AMPLITUDE = 0.5
BURST = 5 / F0
ONSET = 2e-9


def uneven_time(stop, seed=7):
    # ngspice-like steps between 0.2 and 0.8 ps
    steps = np.random.default_rng(seed).uniform(0.2e-12, 0.8e-12, int(stop / 0.2e-12) + 1)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def sine_burst(cycles=5, amplitude=AMPLITUDE, stop=8e-9):
    t = uneven_time(stop)
    length = cycles / F0
    on = (t >= ONSET) & (t <= ONSET + length)
    return t, np.where(on, amplitude * np.sin(2 * np.pi * F0 * (t - ONSET)), 0.0)


def gaussian_burst(sigma=0.3e-9, centre=4e-9, stop=8e-9):
    t = uneven_time(stop)
    return t, AMPLITUDE * np.exp(-((t - centre) ** 2) / (2 * sigma**2)) * np.cos(2 * np.pi * F0 * (t - centre))


# energy

def test_energy_of_sine_burst():
    t, v = sine_burst()
    assert energy_pj(t, v) == pytest.approx(AMPLITUDE**2 * BURST / (2 * 50.0) * 1e12, rel=0.01)


def test_energy_scales_with_load():
    t, v = sine_burst()
    assert energy_pj(t, v, r=25.0) == pytest.approx(2 * energy_pj(t, v, r=50.0), rel=1e-9)


def test_energy_window_takes_part_of_burst():
    t, v = sine_burst(cycles=10)
    half = 5 / F0
    whole = AMPLITUDE**2 * half / (2 * 50.0) * 1e12
    assert energy_pj(t, v, start=ONSET - 0.1e-9, stop=ONSET + half) == pytest.approx(whole, rel=0.01)
    assert energy_pj(t, v, start=ONSET + half, stop=ONSET + 2 * half + 0.1e-9) == pytest.approx(whole, rel=0.01)


def test_energy_of_constant_level():
    t = np.array([0.0, 0.3e-9, 1e-9])
    assert energy_pj(t, [1.0, 1.0, 1.0]) == pytest.approx(1.0 / 50.0 * 1e-9 * 1e12)


@pytest.mark.parametrize("r", [0.0, -50.0, float("nan")])
def test_energy_rejects_load(r):
    t, v = sine_burst()
    with pytest.raises(MeasureError):
        energy_pj(t, v, r=r)


def test_energy_rejects_window_outside_record():
    t, v = sine_burst()
    with pytest.raises(MeasureError):
        energy_pj(t, v, start=1e-9, stop=9e-9)


# spectral density

def test_esd_parseval():
    t, v = sine_burst()
    f, s = esd(t, v)
    assert np.trapezoid(s, f) * 1e12 == pytest.approx(energy_pj(t, v), rel=0.01)


def test_esd_parseval_in_window():
    t, v = sine_burst()
    f, s = esd(t, v, start=1.5e-9, stop=4e-9)
    assert np.trapezoid(s, f) * 1e12 == pytest.approx(energy_pj(t, v, start=1.5e-9, stop=4e-9), rel=0.01)


def test_esd_window_drops_second_pulse():
    t, v = sine_burst()
    later = np.interp(t - 3e-9, t, v, left=0.0)
    f, s = esd(t, v + later, start=1.5e-9, stop=4.5e-9)
    assert np.trapezoid(s, f) * 1e12 == pytest.approx(energy_pj(t, v), rel=0.01)


def test_esd_grid():
    t, v = sine_burst()
    f, s = esd(t, v, f_max=8e9, df=2e6)
    assert f[0] == 0.0
    assert f[-1] <= 8e9
    assert f[-1] > 8e9 - 2e6
    assert np.all(np.diff(f) <= 2e6)
    assert f.shape == s.shape


def test_esd_peak_of_long_burst():
    t, v = sine_burst(cycles=20)
    f, s = esd(t, v)
    assert f[np.argmax(s)] == pytest.approx(F0, rel=0.005)


def test_esd_units():
    # a rectangle of 1 V for 1 ns into 50 ohm has |X(0)|^2 = 1e-18 V^2 s^2
    t = np.linspace(0.0, 3e-9, 3001)
    v = np.where((t >= 1e-9) & (t < 2e-9), 1.0, 0.0)
    f, s = esd(t, v)
    assert s[0] == pytest.approx(2 * 1e-18 / 50.0, rel=0.01)


@pytest.mark.parametrize("keywords", [{"f_max": 0.0}, {"df": 0.0}, {"df": -1e6}, {"f_max": 1e15}])
def test_esd_rejects_settings(keywords):
    t, v = sine_burst()
    with pytest.raises(MeasureError):
        esd(t, v, **keywords)


# band

def sinc_squared_width_hz(length):
    half = brentq(lambda x: np.sinc(x) ** 2 - 0.1, 0.1, 0.99)
    return 2 * half / length


def test_band_of_rectangular_burst():
    t, v = sine_burst()
    result = band(*esd(t, v))
    assert result.width_mhz == pytest.approx(sinc_squared_width_hz(BURST) / 1e6, rel=0.03)
    assert result.centre_ghz == pytest.approx(F0 / 1e9, rel=0.01)
    assert result.low_ghz < result.peak_ghz < result.high_ghz


def test_band_of_gaussian_burst():
    sigma = 0.3e-9
    t, v = gaussian_burst(sigma)
    result = band(*esd(t, v))

    # power falls as exp(-(2 pi sigma df)^2), 10 dB down at df = sqrt(ln 10) / (2 pi sigma)
    half = math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert result.centre_ghz == pytest.approx(F0 / 1e9, rel=0.01)
    assert result.low_ghz == pytest.approx((F0 - half) / 1e9, rel=0.01)
    assert result.high_ghz == pytest.approx((F0 + half) / 1e9, rel=0.01)
    assert result.width_mhz == pytest.approx(2 * half / 1e6, rel=0.01)


def test_band_centre_is_middle_of_edges():
    # 10 dB per GHz below the peak, 10 dB per 0.5 GHz above
    f = np.linspace(0.0, 10e9, 1001)
    decibels = np.where(f < 4e9, -(4e9 - f) / 1e9 * 10.0, -(f - 4e9) / 0.5e9 * 10.0)
    result = band(f, 10 ** (decibels / 10) * 1e-20)
    assert isinstance(result, Band)
    assert result.low_ghz == pytest.approx(3.0, abs=1e-9)
    assert result.high_ghz == pytest.approx(4.5, abs=1e-9)
    assert result.centre_ghz == pytest.approx(3.75, abs=1e-9)
    assert result.width_mhz == pytest.approx(1500.0, abs=1e-6)
    assert result.peak_ghz == pytest.approx(4.0, abs=1e-9)


def test_band_edges_interpolated_in_decibels():
    f = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e9
    decibels = np.array([-30.0, -4.0, 0.0, -6.0, -16.0])
    result = band(f, 10 ** (decibels / 10))
    assert result.low_ghz == pytest.approx(1.0 - 6.0 / 26.0)
    assert result.high_ghz == pytest.approx(3.4)


def test_band_level():
    f = np.linspace(0.0, 10e9, 1001)
    decibels = -np.abs(f - 5e9) / 1e9 * 10.0
    result = band(f, 10 ** (decibels / 10), level_db=-3.0)
    assert result.width_mhz == pytest.approx(600.0, abs=1e-6)


def test_band_touching_zero():
    f = np.linspace(0.0, 10e9, 101)
    with pytest.raises(MeasureError):
        band(f, np.exp(-f / 5e9))


def test_band_touching_top():
    f = np.linspace(0.0, 10e9, 101)
    with pytest.raises(MeasureError):
        band(f, np.exp(f / 5e9))


def test_band_rejects_bad_spectrum():
    f = np.linspace(0.0, 10e9, 101)
    with pytest.raises(MeasureError):
        band(f, np.zeros_like(f))
    with pytest.raises(MeasureError):
        band(f, -np.ones_like(f))
    with pytest.raises(MeasureError):
        band(f[::-1], np.ones_like(f))
    with pytest.raises(MeasureError):
        band(f, np.ones_like(f), level_db=3.0)


# band of a whole pulse

def test_pulse_band_of_burst():
    # 5 V into 50 ohm for five cycles is 0.30 pJ
    t, v = sine_burst(amplitude=5.0)
    found, energy = pulse_band(t, v, 1e-9, 7.9e-9)
    f, s = esd(t, v, start=1e-9, stop=7.9e-9)
    assert found == band(f, s)
    assert energy == pytest.approx(25.0 * BURST / 100.0 * 1e12, rel=0.01)
    assert found.centre_ghz == pytest.approx(F0 / 1e9, rel=0.02)


def test_pulse_band_refuses_lost_pulse():
    # a thousandth of the amplitude carries 3e-7 pJ, yet its spectrum alone still gives a band
    t, v = sine_burst(amplitude=5e-3)
    f, s = esd(t, v, start=1e-9, stop=7.9e-9)
    assert band(f, s).width_mhz > 0
    with pytest.raises(MeasureError, match="no pulse"):
        pulse_band(t, v, 1e-9, 7.9e-9)


def test_pulse_band_limit_is_one_percent_of_a_picojoule():
    t, v = sine_burst(amplitude=5.0)
    energy = energy_pj(t, v, start=1e-9, stop=7.9e-9)
    assert LEAST_PJ == 0.01
    pulse_band(t, v * math.sqrt(1.05 * LEAST_PJ / energy), 1e-9, 7.9e-9)
    with pytest.raises(MeasureError):
        pulse_band(t, v * math.sqrt(0.95 * LEAST_PJ / energy), 1e-9, 7.9e-9)


def test_pulse_band_rejects_window_outside_record():
    t, v = sine_burst(amplitude=5.0)
    with pytest.raises(MeasureError):
        pulse_band(t, v, 9e-9, 10e-9)


# drive half-cycles

def gate_pulses(count, width=122e-12, gap=122e-12, stop=4e-9, vdd=1.8):
    t = np.linspace(0.0, stop, 8001)
    v = np.zeros_like(t)
    for index in range(count):
        begin = 0.5e-9 + index * (width + gap)
        v += vdd * np.clip(np.minimum(t - begin, begin + width - t) / 20e-12, 0.0, 1.0)
    return t, v


@pytest.mark.parametrize("count", [5, 10, 3])
def test_half_cycle_count(count):
    t, v = gate_pulses(count)
    assert half_cycles(t, v, 0.9) == count


def test_half_cycles_in_window():
    t, v = gate_pulses(10)
    middle = 0.5e-9 + 5 * 244e-12 - 61e-12
    assert half_cycles(t, v, 0.9, stop=middle) == 5
    assert half_cycles(t, v, 0.9, start=middle) == 5


def test_half_cycles_below_threshold():
    t, v = gate_pulses(5, vdd=0.8)
    assert half_cycles(t, v, 0.9) == 0


def test_half_cycles_window_cuts_pulse():
    t, v = gate_pulses(5)
    inside_third = 0.5e-9 + 2 * 244e-12 + 61e-12
    with pytest.raises(MeasureError):
        half_cycles(t, v, 0.9, stop=inside_third)
    with pytest.raises(MeasureError):
        half_cycles(t, v, 0.9, start=inside_third)


# finger gate pulses

def finger_gates(widths, pitch=122e-12, first=1e-9, stop=4e-9, vdd=1.8, ramp=20e-12):
    # gate k opens at first + 2 k pitch and stays open for widths[k], with linear ramps
    t = np.linspace(0.0, stop, 16001)
    gates = []
    for k, width in enumerate(widths):
        begin = first + 2 * k * pitch
        gates.append(vdd * np.clip(np.minimum(t - begin, begin + width - t) / ramp + 0.5, 0.0, 1.0))
    return t, gates


def test_slot_widths_known_answer():
    widths = [120e-12, 110e-12, 100e-12, 90e-12, 80e-12]
    t, gates = finger_gates(widths)
    found, tau = slot_widths(t, gates, 0.9, 0.5e-9, 3.5e-9)
    assert found == pytest.approx(widths, abs=0.5e-12)
    assert tau == pytest.approx(122e-12, abs=0.5e-12)


def test_slot_widths_other_pitch():
    t, gates = finger_gates([61e-12] * 5, pitch=61e-12)
    found, tau = slot_widths(t, gates, 0.9, 0.5e-9, 3.5e-9)
    assert tau == pytest.approx(61e-12, abs=0.5e-12)
    assert min(found) / tau == pytest.approx(1.0, abs=0.02)


def test_finger_pulses_edges():
    t, gates = finger_gates([100e-12, 100e-12])
    pulses = finger_pulses(t, gates, 0.9, 0.5e-9, 3.5e-9)
    assert pulses[0] == pytest.approx((1e-9, 1.1e-9), abs=0.5e-12)
    assert pulses[1] == pytest.approx((1.244e-9, 1.344e-9), abs=0.5e-12)


def test_slot_widths_rejects_swapped_gates():
    t, gates = finger_gates([100e-12] * 5)
    with pytest.raises(MeasureError):
        slot_widths(t, gates[::-1], 0.9, 0.5e-9, 3.5e-9)


def test_slot_widths_rejects_lost_and_cut_pulses():
    t, gates = finger_gates([100e-12] * 5)
    lost = [g.copy() for g in gates]
    lost[2] = 0.4 * lost[2]
    with pytest.raises(MeasureError, match="0 pulses"):
        slot_widths(t, lost, 0.9, 0.5e-9, 3.5e-9)
    with pytest.raises(MeasureError, match="cut"):
        slot_widths(t, gates, 0.9, 1.05e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        slot_widths(t, gates[:1], 0.9, 0.5e-9, 3.5e-9)


def test_finger_pulses_rejects_two_pulses():
    t, gates = finger_gates([100e-12] * 2)
    with pytest.raises(MeasureError, match="2 pulses"):
        finger_pulses(t, [gates[0] + gates[1]], 0.9, 0.5e-9, 3.5e-9)


# peak and droop

def test_peak_and_droop():
    t = np.linspace(0.0, 10e-9, 1001)
    dip = 1.8 - 0.02 * np.exp(-((t - 5e-9) / 1e-9) ** 2)
    assert droop(t, dip, 1.8) == pytest.approx(0.02, rel=1e-3)
    assert droop(t, dip, 1.8, start=0.0, stop=2e-9) < 0.001
    assert peak(t, dip) == pytest.approx(1.8, abs=1e-6)
    assert peak(t, -dip, start=4e-9, stop=6e-9) == pytest.approx(-1.78, rel=1e-3)


def test_peak_of_burst():
    t, v = sine_burst()
    assert peak(t, v) == pytest.approx(AMPLITUDE, rel=1e-3)
    assert peak(t, -v) == pytest.approx(AMPLITUDE, rel=1e-3)


# pulse pair

def test_pair_db_low_pulse():
    assert pair_db([1.0, 0.8], [1.0, 1.1]) == pytest.approx(10 * math.log10(1.1 / 0.8))
    assert pair_db([0.8, 1.0], [1.1, 1.0]) == pytest.approx(10 * math.log10(1.1 / 0.8))


def test_pair_db_high_pulse():
    assert pair_db([1.3, 1.0], [1.0, 0.95]) == pytest.approx(10 * math.log10(1.3 / 0.95))
    assert pair_db([1.0, 1.3], [0.95, 1.0]) == pytest.approx(10 * math.log10(1.3 / 0.95))


def test_pair_db_equal():
    assert pair_db([2.0, 2.0], [2.0]) == 0.0


@pytest.mark.parametrize("pair, isolated", [([1.0, 0.0], [1.0]), ([1.0, 1.0], [-1.0]), ([], [1.0]),
                                            ([1.0], []), ([1.0, float("nan")], [1.0])])
def test_pair_db_rejects(pair, isolated):
    with pytest.raises(MeasureError):
        pair_db(pair, isolated)


def test_pair_same_edge_db():
    isolated = {"rise": 3.3, "fall": 3.6}
    assert pair_same_edge_db([("rise", 3.3), ("fall", 3.6)], isolated) == 0.0
    assert pair_same_edge_db([("rise", 3.0), ("fall", 3.6)], isolated) == pytest.approx(10 * math.log10(3.3 / 3.0))
    assert pair_same_edge_db([("fall", 3.6), ("rise", 3.0)], isolated) == pytest.approx(10 * math.log10(3.3 / 3.0))
    assert pair_same_edge_db([("rise", 3.3), ("fall", 4.0)], isolated) == pytest.approx(10 * math.log10(4.0 / 3.6))


@pytest.mark.parametrize("pair", [[], [("rise", 0.0)], [("middle", 1.0)], [("rise", float("nan"))]])
def test_pair_same_edge_db_rejects(pair):
    with pytest.raises(MeasureError):
        pair_same_edge_db(pair, {"rise": 1.0, "fall": 1.0})


def test_ratio_db_sign():
    assert ratio_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert ratio_db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        ratio_db(1.0, 0.0)


# worst of several

def test_worst_both_orders():
    assert worst([3.0, 1.0, 2.0], "min") == 1.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([3.0, 1.0, 2.0], "max") == 3.0
    assert worst([1.0, 2.0, 3.0], "max") == 3.0
    assert worst([-0.5, -2.0], "min") == -2.0


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, float("nan")], "max"),
                                           ([1.0, float("inf")], "min"), ([1.0], "low")])
def test_worst_rejects(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)

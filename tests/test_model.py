import math

import numpy as np
import pytest

from scuwa import MeasureError, model


def ramp_trace(times, rising, stop=10e-9, step=1e-12, edge=20e-12):
    """A 1 V trace that moves through 0.5 V at each of the given times, alternately up and down."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t) if rising else np.ones_like(t)
    level = 0.0 if rising else 1.0
    for when in times:
        level = 1.0 - level
        move = np.clip((t - when) / edge + 0.5, 0, 1)
        v = v + (move if level == 1.0 else -move)
    return t, v


# crossings

def test_edge_times_either_way():
    t, v = ramp_trace([1e-9], rising=True)
    assert model.edge_times(t, v, 0.5, 0.5e-9, 2e-9) == pytest.approx(1e-9, abs=1e-13)
    t, v = ramp_trace([1e-9], rising=False)
    assert model.edge_times(t, v, 0.5, 0.5e-9, 2e-9) == pytest.approx(1e-9, abs=1e-13)


def test_edge_times_refuses_none_or_two():
    t, v = ramp_trace([1e-9, 1.5e-9], rising=True)
    with pytest.raises(MeasureError):
        model.edge_times(t, v, 0.5, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        model.edge_times(t, v, 0.5, 2e-9, 3e-9)


def test_transition():
    t, v = ramp_trace([1e-9], rising=True, edge=100e-12)
    assert model.transition_ps(t, v, 0.1, 0.9, 0.5e-9, 2e-9) == pytest.approx(80.0, abs=0.5)


# chain timing

def chain(tau=122e-12, first=0.6e-9, trigger=0.2e-9, opened=150e-12, closed=170e-12):
    taps = first + tau * np.arange(10)
    fingers = np.arange(5)
    return trigger, taps, first + 2 * fingers * tau + opened, first + (2 * fingers + 1) * tau + closed


def test_chain_timing_known():
    timing = model.chain_timing(*chain())
    assert timing["tau_ps"] == pytest.approx(122.0)
    assert timing["lead_ps"] == pytest.approx(400.0)
    assert timing["open_ps"] == pytest.approx(150.0)
    assert timing["close_ps"] == pytest.approx(170.0)


def test_chain_timing_unequal_offsets_both_ways():
    late_close = model.chain_timing(*chain(opened=100e-12, closed=200e-12))
    late_open = model.chain_timing(*chain(opened=200e-12, closed=100e-12))
    assert late_close["close_ps"] - late_close["open_ps"] == pytest.approx(100.0)
    assert late_open["close_ps"] - late_open["open_ps"] == pytest.approx(-100.0)


def test_chain_timing_refuses():
    trigger, taps, opens, closes = chain()
    with pytest.raises(MeasureError):
        model.chain_timing(trigger, taps[::-1], opens, closes)
    with pytest.raises(MeasureError):
        model.chain_timing(trigger, taps, opens[:3], closes)
    with pytest.raises(MeasureError):
        model.chain_timing(trigger, taps[:2], opens[:1], closes[:1])
    with pytest.raises(MeasureError):
        model.chain_timing(trigger, [0.1, float("nan"), 0.3], opens[:1], closes[:1])


# stage fit

def test_tau_fit_known():
    runs = [(code, vdd, 80 + 5 * code - 60 * (vdd - 1.8)) for code in (6, 7, 8) for vdd in (1.7, 1.8, 1.9)]
    tau0, tau1, kv = model.tau_fit(runs)
    assert (tau0, tau1, kv) == pytest.approx((80.0, 5.0, -60.0))
    assert model.tau_fit(runs[::-1]) == pytest.approx((80.0, 5.0, -60.0))


def test_tau_fit_refuses():
    with pytest.raises(MeasureError):
        model.tau_fit([(7, 1.8, 120.0), (8, 1.8, 125.0)])
    with pytest.raises(MeasureError):
        model.tau_fit([(7, 1.8, 120.0), (8, 1.8, 125.0), (9, 1.8, 130.0)])
    with pytest.raises(MeasureError):
        model.tau_fit([(7, 1.8, 120.0), (7, 1.9, 115.0), (7, 1.7, "x")])


def test_closure_ratio():
    tau = 122e-12
    assert model.closure_ratio(2 * 11.8 * tau, tau) == pytest.approx(1.8)
    assert model.closure_ratio(2 * 10.5 * tau, tau) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        model.closure_ratio(-1e-9, tau)


# finger law

def test_finger_fit_recovers_law():
    vg, vd = np.meshgrid(np.arange(0, 1.85, 0.05), np.arange(0.2, 3.01, 0.2))
    law = (0.03, 0.65, 1.4, 0.45)
    current = model.finger_current(vg.ravel(), vd.ravel(), *law)
    fitted, worst = model.finger_fit(vg.ravel(), vd.ravel(), current)
    assert fitted == pytest.approx(law, rel=1e-3)
    assert worst < 1e-4


def test_finger_current_shape():
    assert model.finger_current(0.5, 1.8, 0.03, 0.65, 1.4, 0.45) == 0.0
    high = model.finger_current(1.8, 1.8, 0.03, 0.65, 1.4, 0.45)
    low = model.finger_current(1.8, 0.2, 0.03, 0.65, 1.4, 0.45)
    assert high == pytest.approx(0.03 * 1.15 ** 1.4 * math.tanh(4.0))
    assert low < high


def test_finger_fit_refuses():
    with pytest.raises(MeasureError):
        model.finger_fit([0, 1, 2], [1, 1, 1], [0, 0, 0])
    with pytest.raises(MeasureError):
        model.finger_fit([0, 1], [1, 1, 1], [0, 1, 2])


# capacitance and parameter file

def test_capacitance():
    current = 2 * math.pi * 4.1e9 * 0.3e-12
    assert model.capacitance(current, 4.1e9) == pytest.approx(0.3e-12)
    assert model.capacitance(-current, 4.1e9) == pytest.approx(0.3e-12)
    with pytest.raises(MeasureError):
        model.capacitance(current, 0.0)
    with pytest.raises(MeasureError):
        model.capacitance(0.0, 4.1e9)


def values():
    return {name: float(index + 1) for index, name in enumerate(model.NAMES)}


def test_parameter_file_round_trip():
    text = model.parameter_file(values(), "tt", "benches/model.py", 1.8, 7)
    assert text.startswith("// generated by benches/model.py at corner tt")
    assert model.read_parameter_file(text) == (values(), 1.8, 7)


def test_parameter_file_refuses():
    partial = values()
    del partial["KC"]
    with pytest.raises(MeasureError):
        model.parameter_file(partial, "tt", "x", 1.8, 7)
    text = model.parameter_file(values(), "tt", "x", 1.7, 2)
    with pytest.raises(MeasureError):
        model.read_parameter_file(text.replace("localparam real KC", "localparam KC"))
    with pytest.raises(MeasureError):
        model.read_parameter_file(text.replace("= 4.000000e+00;", "= four;"))
    with pytest.raises(MeasureError):
        model.read_parameter_file("\n".join(line for line in text.splitlines() if "KC" not in line))
    with pytest.raises(MeasureError):
        model.read_parameter_file("\n".join(line for line in text.splitlines() if "supply" not in line))
    with pytest.raises(MeasureError):
        model.read_parameter_file(text.replace("trimmed code 2", "trimmed code two"))


# the model in icarus

def test_simulate_two_pulses(tmp_path):
    (tmp_path / "fit.svh").write_text((model.SOURCES[0].parent / "fit_tt.svh").read_text())
    data = model.simulate(tmp_path, "pair", 1.8, 8, 2, 2e-9, 10e-9)
    assert set(np.unique(data["pulse"])) == {0, 1}
    assert np.max(np.abs(data["v(antenna)"])) > 0.1
    first = data["time"][data["pulse"] == 0]
    assert 2e-9 < first[0] < 3e-9 and first[-1] < 12e-9


def test_simulate_refuses_missing_fit(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        model.simulate(tmp_path, "pair", 1.8, 8, 2, 2e-9, 10e-9)

import math
from pathlib import Path

import numpy as np
import pytest

from scuwa import MeasureError
from scuwa.waveform import read, read_sweep, trace, window, write

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(rfout)        v(xdut.gate0)  \n"


def write_text(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


# rc step from ngspice

def test_rc_step_columns():
    columns = read(CASES / "rc_step.txt")
    assert set(columns) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert len(columns["time"]) == 33
    assert columns["time"][0] == 0.0
    assert columns["time"][-1] == pytest.approx(2e-9)


def test_rc_step_values():
    columns = read(CASES / "rc_step.txt")
    t = columns["time"]
    ramp = t < 1e-9
    assert np.allclose(columns["v(in)"][ramp], t[ramp] / 1e-9, atol=1e-6)

    # 1 ns ramp into 1 ns rc ends at exp(-1)
    assert np.interp(1e-9, t, columns["v(out)"]) == pytest.approx(math.exp(-1), rel=5e-3)
    assert np.allclose(columns["i(v1)"], -(columns["v(in)"] - columns["v(out)"]) / 1e3, atol=1e-9)


def test_repeated_time_keeps_last_row():
    columns = read(CASES / "breakpoint_repeat.txt")
    assert columns["time"].tolist() == pytest.approx([0.0, 1e-10, 2e-10, 3e-10])
    assert columns["v(tap1)"][2] == 1.0
    assert columns["v(tap2)"][2] == 0.8


def test_time_key_follows_first_column(tmp_path):
    path = write_text(tmp_path, " t  v(a)\n 0 1\n 1 2\n 2 3\n")
    columns = read(path)
    assert columns["time"].tolist() == [0.0, 1.0, 2.0]
    assert columns["t"].tolist() == [0.0, 1.0, 2.0]
    assert columns["v(a)"].tolist() == [1.0, 2.0, 3.0]


def test_writer_round_trip(tmp_path):
    t = np.linspace(0.0, 1e-9, 11)
    path = tmp_path / "round.txt"
    write(path, {"time": t, "v(rfout)": np.sin(t * 1e9)})
    columns = read(path)
    assert np.allclose(columns["time"], t, rtol=1e-8, atol=0)
    assert np.allclose(columns["v(rfout)"], np.sin(t * 1e9), rtol=1e-7, atol=1e-12)


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, ""))


def test_blank_file(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, "\n  \n"))


def test_header_only(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER))


def test_missing_header(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, " 0 1 2\n 1 1 2\n 2 1 2\n 3 1 2\n"))


def test_repeated_name(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, " time v(a) time v(b)\n 0 1 0 1\n 1 1 1 1\n 2 1 2 1\n"))


def test_garbled_value(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + " 0 0 0\n 1e-12 0.1 0.2\n 2e-12 0.1x 0.2\n 3e-12 0 0\n"))


def test_truncated_row(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + " 0 0 0\n 1e-12 0.1 0.2\n 2e-12 0.1 0.2\n 3e-12 0.3\n"))


def test_long_row(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + " 0 0 0\n 1e-12 0.1 0.2 0.3\n 2e-12 0.1 0.2\n"))


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_not_finite(tmp_path, value):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + f" 0 0 0\n 1e-12 {value} 0.2\n 2e-12 0.1 0.2\n"))


def test_time_backwards(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + " 0 0 0\n 2e-12 0.1 0.2\n 1e-12 0.1 0.2\n 3e-12 0 0\n"))


def test_too_short(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + " 0 0 0\n 1e-12 0.1 0.2\n"))


def test_too_short_after_repeats(tmp_path):
    with pytest.raises(MeasureError):
        read(write_text(tmp_path, HEADER + " 0 0 0\n 1e-12 0.1 0.2\n 1e-12 0.1 0.3\n"))


def test_binary_file(tmp_path):
    path = tmp_path / "trace.raw"
    path.write_bytes(b"\xff\xfe\x00binary\x80\x81")
    with pytest.raises(MeasureError):
        read(path)


# shared trace checks

def test_window_interpolates_bounds():
    t, v = window([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 30.0], 0.5, 2.25)
    assert t.tolist() == [0.5, 1.0, 2.0, 2.25]
    assert v.tolist() == [5.0, 10.0, 20.0, 22.5]


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (0.0, 3.1), (2.0, 1.0), (1.0, 1.0), (float("nan"), 2.0)])
def test_window_bounds_rejected(start, stop):
    with pytest.raises(MeasureError):
        window([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], start, stop)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([], []),
])
def test_trace_rejected(t, v):
    with pytest.raises(MeasureError):
        trace(t, v)


# nested dc sweeps

SWEEP = (" v-sweep  v(gate0)  v(drain)  i(vdrain)\n"
         " 0.0 0.0 0.2 -1e-9\n 0.9 0.9 0.2 -2e-3\n 1.8 1.8 0.2 -5e-3\n"
         " 0.0 0.0 1.8 -1e-9\n 0.9 0.9 1.8 -4e-3\n 1.8 1.8 1.8 -9e-3\n")


def test_sweep_keeps_every_row(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    data = read_sweep(path)
    assert data["v(drain)"].tolist() == [0.2, 0.2, 0.2, 1.8, 1.8, 1.8]
    assert data["i(vdrain)"][5] == pytest.approx(-9e-3)
    with pytest.raises(MeasureError):
        read(path)


def test_sweep_refuses_garbled(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP.replace("-4e-3", "-4e-3 7"))
    with pytest.raises(MeasureError):
        read_sweep(path)
    path.write_text(SWEEP.replace("-4e-3", "nan"))
    with pytest.raises(MeasureError):
        read_sweep(path)

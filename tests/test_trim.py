import subprocess
import sys
from pathlib import Path

import pytest

from scuwa import MeasureError, trim
from scuwa.trim import TARGET_GHZ, choose_code, error_pct, next_code, predict_ghz, read_counts, ring_from_count

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

SETTINGS = "window_cycles = 4096\nf_clk_hz = 10e6\n"


def counts_file(tmp_path, text):
    path = tmp_path / "counts.txt"
    path.write_text(text)
    return path


# ring from a count

def test_ring_from_count():
    assert ring_from_count(10240, 4096, 10e6) == pytest.approx(400e6)
    assert ring_from_count(10240, 4096, 10e6, divide=8) == pytest.approx(200e6)
    assert ring_from_count(5120, 8192, 20e6) == pytest.approx(200e6)


@pytest.mark.parametrize("count, window_cycles, f_clk", [(0, 4096, 10e6), (-3, 4096, 10e6), (100, 0, 10e6),
                                                         (100, -4096, 10e6), (100, 4096, 0.0), (100.5, 4096, 10e6)])
def test_ring_from_count_rejects(count, window_cycles, f_clk):
    with pytest.raises(MeasureError):
        ring_from_count(count, window_cycles, f_clk)


def test_ring_from_count_takes_300():
    assert ring_from_count(300, 4096, 10e6) == pytest.approx(300 * 16 * 10e6 / 4096)


@pytest.mark.parametrize("count", [1, 40, 299])
def test_ring_from_count_refuses_fewer_than_300(count):
    with pytest.raises(MeasureError, match=rf"count {count} at code 8 over a window of 16 cycles .*longer window"):
        ring_from_count(count, 16, 10e6, code=8)


def test_ring_from_count_dead_ring_names_the_code():
    with pytest.raises(MeasureError, match="code 8: count is 0, the ring is dead"):
        ring_from_count(0, 4096, 10e6, code=8)


# prediction

def test_predict_ghz():
    assert predict_ghz(400e6, 10.1) == pytest.approx(4.04)
    assert predict_ghz(700e6, 5.8) == pytest.approx(4.06)


def test_error_pct_sign():
    assert error_pct(4.0, 4.1) == pytest.approx(-100 * 0.1 / 4.1)
    assert error_pct(4.1, 4.0) == pytest.approx(2.5)
    assert error_pct(4.04, 4.04) == 0.0


def test_error_pct_rejects_zero():
    with pytest.raises(MeasureError):
        error_pct(4.0, 0.0)


# choosing a code

def test_target():
    assert TARGET_GHZ == 4.04


def test_choose_code_nearest_both_orders():
    assert choose_code({7: 4.25, 8: 4.06, 9: 3.87}) == 8
    assert choose_code({9: 3.87, 8: 4.06, 7: 4.25}) == 8
    assert choose_code({7: 4.25, 8: 4.12, 9: 4.03}) == 9
    assert choose_code({9: 4.03, 8: 4.12, 7: 4.25}) == 9


def test_choose_code_tie_goes_low():
    assert choose_code({8: 4.14, 9: 3.94}) == 8
    assert choose_code({9: 3.94, 8: 4.14}) == 8
    assert choose_code({5: 4.1, 4: 4.2}, target=4.15) == 4


def test_choose_code_target():
    assert choose_code({7: 4.25, 8: 4.06, 9: 3.87}, target=4.2) == 7


@pytest.mark.parametrize("predictions", [{}, {8: float("nan")}, {8: 4.0, 9: float("inf")}])
def test_choose_code_rejects(predictions):
    with pytest.raises(MeasureError):
        choose_code(predictions)


# ring search steps

def test_next_code_moves_by_error():
    # +10 % is two codes up, -10 % two codes down at 5 % a code
    assert next_code(8, TARGET_GHZ * 1.10) == 10
    assert next_code(8, TARGET_GHZ * 0.90) == 6
    assert next_code(8, TARGET_GHZ * 1.16) == 11
    assert next_code(8, TARGET_GHZ * 1.16, step_pct=8.0) == 10


def test_next_code_at_least_one():
    assert next_code(8, TARGET_GHZ * 1.01) == 9
    assert next_code(8, TARGET_GHZ * 0.99) == 7


def test_next_code_clamped():
    assert next_code(14, TARGET_GHZ * 1.3) == 15
    assert next_code(15, TARGET_GHZ * 1.3) == 15
    assert next_code(1, TARGET_GHZ * 0.7) == 0
    assert next_code(6, TARGET_GHZ * 0.7, lo=4) == 4


def test_next_code_on_target():
    assert next_code(8, TARGET_GHZ) == 8


@pytest.mark.parametrize("code, predicted", [(16, 4.0), (-1, 4.0), (8, 0.0), (8, float("nan"))])
def test_next_code_rejects(code, predicted):
    with pytest.raises(MeasureError):
        next_code(code, predicted)


# tester count files

def test_read_counts():
    counts, window_cycles, f_clk_hz = read_counts(CASES / "counts.txt")
    assert counts == {6: 11210, 7: 10705, 8: 10240, 9: 9811, 10: 9418}
    assert window_cycles == 4096
    assert f_clk_hz == 10e6


def test_counts_to_code():
    counts, window_cycles, f_clk_hz = read_counts(CASES / "counts.txt")
    predictions = {code: predict_ghz(ring_from_count(count, window_cycles, f_clk_hz), 10.1)
                   for code, count in counts.items()}
    assert predictions[8] == pytest.approx(4.04)
    assert choose_code(predictions) == 8


def test_read_counts_zero_count(tmp_path):
    counts, _, _ = read_counts(counts_file(tmp_path, SETTINGS + "15 0\n"))
    assert counts == {15: 0}


def test_read_counts_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_counts(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n\n",
    SETTINGS,
    SETTINGS + "8 10240\n8 10250\n",
    SETTINGS + "16 9000\n",
    SETTINGS + "-1 9000\n",
    SETTINGS + "8 -5\n",
    SETTINGS + "8 10240 7\n",
    SETTINGS + "8\n",
    SETTINGS + "8 1.5e4\n",
    SETTINGS + "eight 10240\n",
    SETTINGS + "8, 10240\n",
    "f_clk_hz = 10e6\n8 10240\n",
    "window_cycles = 4096\n8 10240\n",
    SETTINGS + "window_cycles = 2048\n8 10240\n",
    "window_cycles = 4096.5\nf_clk_hz = 10e6\n8 10240\n",
    "window_cycles = 0\nf_clk_hz = 10e6\n8 10240\n",
    "window_cycles = 4096\nf_clk_hz = nan\n8 10240\n",
    "window_cycles = 4096\nf_clk_hz = -1e6\n8 10240\n",
    "window_cycles = 4096\nf_clk_hz =\n8 10240\n",
    SETTINGS + "gate_cycles = 12\n8 10240\n",
])
def test_read_counts_rejects(tmp_path, text):
    with pytest.raises(MeasureError):
        read_counts(counts_file(tmp_path, text))


# too few counts to trim on (design review, case 23)

def test_read_counts_refuses_40_counts():
    with pytest.raises(MeasureError) as caught:
        read_counts(CASES / "counts_short.txt")
    message = str(caught.value)
    assert "count 40 at code 8" in message
    assert "window of 16 cycles" in message
    assert "fewer than 300" in message
    assert "longer window (at least 128 cycles)" in message


def test_read_counts_threshold(tmp_path):
    counts, _, _ = read_counts(counts_file(tmp_path, "window_cycles = 256\nf_clk_hz = 10e6\n8 300\n"))
    assert counts == {8: 300}
    with pytest.raises(MeasureError, match="count 299 at code 8"):
        read_counts(counts_file(tmp_path, "window_cycles = 256\nf_clk_hz = 10e6\n8 299\n"))


def test_read_counts_names_the_lowest_short_count(tmp_path):
    text = "window_cycles = 64\nf_clk_hz = 10e6\n7 170\n8 160\n9 150\n"
    with pytest.raises(MeasureError, match=r"count 150 at code 9 over a window of 64 cycles.*at least 128 cycles.*codes 7, 8, 9"):
        read_counts(counts_file(tmp_path, text))


def test_read_counts_one_short_code_among_good_ones(tmp_path):
    with pytest.raises(MeasureError, match="count 299 at code 10"):
        read_counts(counts_file(tmp_path, "window_cycles = 128\nf_clk_hz = 10e6\n8 320\n9 305\n10 299\n"))


def test_make_trim_refuses_40_counts():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_counts.py"), str(CASES / "counts_short.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "count 40 at code 8" in done.stderr
    assert "longer window" in done.stderr
    assert "code =" not in done.stdout


def test_make_trim_from_counts():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_counts.py"), str(CASES / "counts.txt")],
                          capture_output=True, text=True, check=True)
    counts, window_cycles, f_clk_hz = read_counts(CASES / "counts.txt")
    code = choose_code({code: predict_ghz(ring_from_count(count, window_cycles, f_clk_hz), trim.K_RATIO)
                        for code, count in counts.items()})
    assert f"code = {code}\n" in done.stdout


def test_read_k_reads_the_committed_form(tmp_path):
    path = tmp_path / "k_ratio.txt"
    path.write_text("# generated\nk = 11.25\n")
    assert trim.read_k(path) == 11.25


@pytest.mark.parametrize("text", ["", "k = \n", "k = 11\nk = 12\n", "ratio = 11\n", "k = nan\n"])
def test_read_k_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "k_ratio.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trim.read_k(path)


def test_read_k_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        trim.read_k(tmp_path / "absent.txt")

from pathlib import Path

import numpy as np
import pytest

from scuwa import MeasureError
from scuwa.ring import crossings, first_edge_ns, ring_frequency, search_rings

CASES = Path(__file__).parent / "cases"

PERIOD = 1e-9


def sine(stop=5e-9, points=5001, phase=0.0):
    t = np.linspace(0.0, stop, points)
    return t, np.sin(2 * np.pi * t / PERIOD + phase)


def divided_output(edges, stop, vdd=1.8, ramp=50e-12):
    # rises at every edge but the last and falls halfway to the next
    t = np.linspace(0.0, stop, int(stop / 5e-12) + 1)
    v = np.zeros_like(t)
    for begin, end in zip(edges[:-1], edges[1:]):
        fall = begin + (end - begin) / 2
        v += vdd * np.clip(np.minimum(t - begin, fall - t) / ramp + 0.5, 0.0, 1.0)
    return t, v


# crossings

def test_rising_and_falling_crossings():
    t, v = sine()
    rising = crossings(t, v, 0.5)
    falling = crossings(t, v, 0.5, rising=False)

    # sin crosses 0.5 rising at 1/12 of a period and falling at 5/12
    assert rising == pytest.approx(PERIOD * (np.arange(5) + 1 / 12), abs=1e-13)
    assert falling == pytest.approx(PERIOD * (np.arange(5) + 5 / 12), abs=1e-13)


def test_crossings_after_start():
    t, v = sine()
    assert crossings(t, v, 0.5, start=2.2e-9) == pytest.approx(PERIOD * (np.arange(3, 5) + 1 / 12), abs=1e-13)
    assert crossings(t, v, 0.5, False, 2.2e-9) == pytest.approx(PERIOD * (np.arange(2, 5) + 5 / 12), abs=1e-13)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossings(t, v, 0.25).tolist() == [1.25]
    assert crossings(t, v, 0.25, rising=False).size == 0


def test_crossings_none_is_empty():
    t, v = sine()
    assert crossings(t, v, 2.0).size == 0


def test_crossings_reject_start_outside():
    t, v = sine()
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, start=6e-9)


# first edge

def test_first_edge_rising():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.clip((t - 5e-9) / 0.1e-9, 0.0, 1.0) * 1.8
    assert first_edge_ns(t, v, 0.9, after=2e-9) == pytest.approx(3.05, abs=1e-6)


def test_first_edge_either_direction():
    t, v = sine()
    assert first_edge_ns(t, v, 0.5, after=0.2e-9) == pytest.approx(5 / 12 - 0.2, abs=1e-4)
    assert first_edge_ns(t, -v, 0.5, after=0.2e-9) == pytest.approx(7 / 12 - 0.2, abs=1e-4)


def test_first_edge_none():
    t = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        first_edge_ns(t, np.zeros_like(t), 0.9, after=1e-9)


def test_first_edge_only_before():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.clip((t - 1e-9) / 0.1e-9, 0.0, 1.0)
    with pytest.raises(MeasureError):
        first_edge_ns(t, v, 0.5, after=2e-9)


# ring frequency

def test_ring_frequency_even_periods():
    ring = 600e6
    divided = 16 / ring
    edges = 10e-9 + divided * np.arange(7)
    t, v = divided_output(edges, 10e-9 + 6.5 * divided)
    assert ring_frequency(t, v, 0.9) == pytest.approx(ring, rel=1e-4)


def test_ring_frequency_takes_first_periods_after_start():
    # uneven periods of 20, 22, 24, 26, 28 and 30 ns
    edges = 5e-9 + np.concatenate(([0.0], np.cumsum([20e-9, 22e-9, 24e-9, 26e-9, 28e-9, 30e-9])))
    t, v = divided_output(edges, edges[-1] + 10e-9)
    assert ring_frequency(t, v, 0.9) == pytest.approx(16 * 4 / 92e-9, rel=1e-4)
    assert ring_frequency(t, v, 0.9, start=10e-9) == pytest.approx(16 * 4 / 100e-9, rel=1e-4)
    assert ring_frequency(t, v, 0.9, periods=2, divide=8) == pytest.approx(8 * 2 / 42e-9, rel=1e-4)


def test_ring_frequency_too_few_edges():
    edges = 5e-9 + np.arange(4) * 25e-9
    t, v = divided_output(edges, edges[-1] + 10e-9)
    with pytest.raises(MeasureError):
        ring_frequency(t, v, 0.9)


@pytest.mark.parametrize("keywords", [{"periods": 0}, {"divide": 0}, {"periods": 2.5}])
def test_ring_frequency_rejects_settings(keywords):
    edges = 5e-9 + np.arange(8) * 25e-9
    t, v = divided_output(edges, edges[-1] + 10e-9)
    with pytest.raises(MeasureError):
        ring_frequency(t, v, 0.9, **keywords)


# ring search output

def test_search_rings_known_answer():
    # four divided periods of 64 ns at code 8 are a 250 MHz ring; 80 ns at code 11, 200 MHz
    text = "noise\nring_code 8 1.2e-08 2.68e-07\nring_code 11 1.0e-08 3.3e-07\n"
    rings = search_rings(text)
    assert rings == {8: pytest.approx(250e6), 11: pytest.approx(200e6)}


def test_search_rings_failed_measure():
    # a ring that does not run leaves both crossings at the cleared value
    with pytest.raises(MeasureError, match="did not run"):
        search_rings("ring_code 8 -1 -1\n")
    with pytest.raises(MeasureError, match="did not run"):
        search_rings("ring_code 8 1.2e-08 -1\n")
    with pytest.raises(MeasureError, match="did not run"):
        search_rings("ring_code 8 2e-08 1e-08\n")


@pytest.mark.parametrize("text", ["", "ring_code 8 1e-8\n", "ring_code x 1e-8 2e-8\n",
                                  "ring_code 8 1e-8 nan\n", "ring_code 8 1e-8 2e-7\nring_code 8 1e-8 2e-7\n"])
def test_search_rings_rejects(text):
    with pytest.raises(MeasureError):
        search_rings(text)


def test_search_rings_from_dead_ring_run():
    # output of a ring search at tt with TEST_EN held low (design notes, ring search)
    text = (CASES / "ring_dead.txt").read_text()
    with pytest.raises(MeasureError, match="did not run"):
        search_rings(text)

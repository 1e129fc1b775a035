# ----------------------------------------------------------------------------
# test_measure.py  waveform measurements against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hogback import measure

FCLK = 60e3
VDD = 1.8


def clocked(duration, points_per_period=2000):
    """Time axis and a clock pin that is high in the first half period."""
    time = np.arange(int(duration * FCLK * points_per_period)) / (FCLK * points_per_period)
    clock = np.where((time * FCLK) % 1.0 < 0.5, VDD, 0.0)
    return time, clock


def ph1_only(time, value):
    """A resampler output: valid in ph1, back at zero 50 ns into ph2."""
    return np.where((time * FCLK) % 1.0 < 0.5 + 50e-9 * FCLK, value, 0.0)


# ============================================================================
# Tone fits
# ============================================================================
def test_fit_known_tones():
    times = np.arange(600) / FCLK
    values = 0.3 + 0.1 * np.sin(2 * math.pi * 1e3 * times + 0.4) + 0.002 * np.cos(2 * math.pi * 4e3 * times)
    (one, four), offset = measure.fit_tones(times, values, [1e3, 4e3])
    assert one == pytest.approx(0.1, rel=1e-9)
    assert four == pytest.approx(0.002, rel=1e-6)
    assert offset == pytest.approx(0.3, abs=1e-9)


def test_fit_tells_half_from_whole():
    times = np.arange(600) / FCLK
    (whole,), _ = measure.fit_tones(times, np.sin(2 * math.pi * 1e3 * times), [1e3])
    (half,), _ = measure.fit_tones(times, 0.5 * np.sin(2 * math.pi * 1e3 * times), [1e3])
    assert measure.db(whole) - measure.db(half) == pytest.approx(6.0206, abs=1e-3)


def test_fit_removes_extra_columns():
    times = np.arange(90) / FCLK
    decay = np.exp(-times / 2e-4)
    values = 0.3 + 0.1 * np.sin(2 * math.pi * 1e3 * times) + 0.5 * decay
    (plain,), _ = measure.fit_tones(times, values, [1e3])
    (one,), offset = measure.fit_tones(times, values, [1e3], [decay])
    assert one == pytest.approx(0.1, rel=1e-9)
    assert offset == pytest.approx(0.3, abs=1e-9)
    assert abs(plain - 0.1) > 1e-3


def test_fit_refuses_a_short_extra_column():
    times = np.arange(90) / FCLK
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(times, np.sin(2 * math.pi * 1e3 * times), [1e3], [np.ones(89)])


def test_fit_needs_a_period():
    times = np.arange(30) / FCLK
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(times, np.sin(2 * math.pi * 1e3 * times), [1e3])


def test_fit_refuses_nan():
    times = np.arange(600) / FCLK
    values = np.sin(2 * math.pi * 1e3 * times)
    values[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(times, values, [1e3])


# ============================================================================
# Reading at the end of ph1
# ============================================================================
def test_read_ph1_gives_the_held_value():
    time, clock = clocked(2e-3)
    signal = ph1_only(time, 0.25 * np.sin(2 * math.pi * 1e3 * np.floor(time * FCLK) / FCLK))
    instants, samples = measure.read_ph1(time, signal, clock, VDD)
    (amplitude,), _ = measure.fit_tones(instants, samples, [1e3])
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_swapped_edge_reads_the_reset_phase():
    time, clock = clocked(2e-3)
    signal = ph1_only(time, 0.25 * np.sin(2 * math.pi * 1e3 * np.floor(time * FCLK) / FCLK))
    rising = measure.edges(time, clock, VDD / 2, "rise")[1:] - 20e-9
    (amplitude,), _ = measure.fit_tones(rising, np.interp(rising, time, signal), [1e3])
    assert amplitude < 0.01


def test_inverted_clock_reads_wrong():
    time, clock = clocked(2e-3)
    signal = ph1_only(time, 0.25 * np.sin(2 * math.pi * 1e3 * np.floor(time * FCLK) / FCLK))
    instants, samples = measure.read_ph1(time, signal, VDD - clock, VDD)
    (amplitude,), _ = measure.fit_tones(instants, samples, [1e3])
    assert amplitude < 0.01


def test_edges_direction():
    time, clock = clocked(1e-3)
    falls = measure.edges(time, clock, VDD / 2, "fall")
    rises = measure.edges(time, clock, VDD / 2, "rise")
    assert falls[0] == pytest.approx(0.5 / FCLK, abs=1e-7)
    assert rises[0] == pytest.approx(1.0 / FCLK, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, clock, VDD / 2, "both")


def test_no_clock_fails():
    time = np.linspace(0, 1e-3, 1000)
    with pytest.raises(measure.MeasureError):
        measure.read_ph1(time, time, np.zeros_like(time), VDD)


# ============================================================================
# Settling and levels
# ============================================================================
def test_settle_index_finds_last_excursion():
    values = [0.5, 0.1, 0.003, -0.02, 0.001, 0.0, -0.002]
    assert measure.settle_index(values, 0.0, 0.005) == 4


def test_settle_index_fails_when_never_settled():
    with pytest.raises(measure.MeasureError):
        measure.settle_index([0.0, 0.0, 0.1], 0.0, 0.005)


def test_db_of_sign_and_zero():
    assert measure.db(2.0) == pytest.approx(6.0206, abs=1e-4)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.db(bad)


# ============================================================================
# Files
# ============================================================================
def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    time, (first, second) = measure.read_columns(path, 2)
    assert list(time) == [0.0, 1e-6]
    assert list(second) == [2.0, 2.5]


@pytest.mark.parametrize("text", ["", "0.0 1.0 0.0\n1e-6 1 1e-6 2\n", "0.0 1.0 0.0 x\n1e-6 1 1e-6 2\n",
                                  "0.0 nan 0.0 1\n1e-6 1 1e-6 2\n"])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_columns_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)

# ----------------------------------------------------------------------------
# test_post.py  bench figures from synthetic waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hogback import measure, post

FCLK = 60e3
VDD = 1.8
POINTS = 400


def waveform(duration, ph1_value):
    """Clock pin and an output that holds ph1_value(period start) in ph1 and is zero in ph2."""
    time = np.arange(int(duration * FCLK * POINTS)) / (FCLK * POINTS)
    phase = (time * FCLK) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    held = ph1_value(np.floor(time * FCLK) / FCLK + 0.5 / FCLK)
    return time, clock, np.where(phase < 0.5 + 50e-9 * FCLK, held, 0.0)


# ============================================================================
# Response
# ============================================================================
def tones(dc, one, four):
    return lambda t: dc * post.RESPONSE_STEP + one * post.TONES[1000.0] * np.sin(2 * math.pi * 1e3 * t) \
        + four * post.TONES[4000.0] * np.cos(2 * math.pi * 4e3 * t)


def test_response_known_answer():
    time, clock, vout = waveform(2.8e-3, tones(0.98, 0.49, 0.0037))
    figures = post.response(time, clock, vout, VDD)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(0.49 / 0.98), abs=1e-3)
    assert figures["reject_4k_db"] == pytest.approx(20 * math.log10(0.98 / 0.0037), abs=0.02)


def test_response_catches_half_tone():
    time, clock, vout = waveform(2.8e-3, tones(1.0, 0.25, 0.0037))
    assert post.response(time, clock, vout, VDD)["gain_1k_db"] == pytest.approx(-12.04, abs=0.01)


def test_response_inverted_dc_fails():
    time, clock, vout = waveform(2.8e-3, tones(-1.0, 0.5, 0.0037))
    with pytest.raises(measure.MeasureError):
        post.response(time, clock, vout, VDD)


def test_response_short_record_fails():
    time, clock, vout = waveform(1.5e-3, tones(1.0, 0.5, 0.0037))
    with pytest.raises(measure.MeasureError):
        post.response(time, clock, vout, VDD)


# ============================================================================
# DC gain
# ============================================================================
RELEASE = 0.1e-3


def dc_record(gain, offset):
    def value(t):
        instants = np.unique(t)
        ideal = post.ideal_output(instants, RELEASE, lambda s: np.where(s < post.DCGAIN_SWITCH, post.STEP, -post.STEP))
        return np.interp(t, instants, gain * ideal + offset * (instants > RELEASE))
    time, clock, vout = waveform(2.0e-3, value)
    reset = np.where(time < RELEASE - 0.25 / FCLK, VDD, 0.0)
    return time, clock, vout, reset


@pytest.mark.parametrize("gain", [0.97, 1.03])
def test_dcgain_known_answer(gain):
    figures = post.dcgain(*dc_record(gain, 0.004), VDD)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.005)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.05)


def test_dcgain_tolerates_shifted_poles():
    sections = [dict(caps) for caps in (post.design.capacitors(1), post.design.capacitors(2))]
    for caps in sections:
        caps["c1"] *= 1.01
        caps["c2"] *= 0.99
    def value(t):
        instants = np.unique(t)
        after = instants > RELEASE
        out = np.zeros(len(instants))
        drive = np.where(instants[after] < post.DCGAIN_SWITCH, post.STEP, -post.STEP)
        out[after] = 0.98 * post.section.cascade(sections, drive)
        return np.interp(t, instants, out)
    time, clock, vout = waveform(2.0e-3, value)
    reset = np.where(time < RELEASE - 0.25 / FCLK, VDD, 0.0)
    assert post.dcgain(time, clock, vout, reset, VDD)["dc_gain_db"] == pytest.approx(20 * math.log10(0.98), abs=0.01)


def test_dcgain_absorbs_charge_left_by_reset():
    def value(t):
        instants = np.unique(t)
        ideal = post.ideal_output(instants, RELEASE, lambda s: np.where(s < post.DCGAIN_SWITCH, post.STEP, -post.STEP))
        kick = post.free_responses(instants, RELEASE)[0] * -0.2
        return np.interp(t, instants, 1.02 * ideal + kick)
    time, clock, vout = waveform(2.0e-3, value)
    reset = np.where(time < RELEASE - 0.25 / FCLK, VDD, 0.0)
    assert post.dcgain(time, clock, vout, reset, VDD)["dc_gain_db"] == pytest.approx(20 * math.log10(1.02), abs=0.005)


def test_dcgain_half_gain():
    assert post.dcgain(*dc_record(0.5, 0.0), VDD)["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_dcgain_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        post.dcgain(*dc_record(-1.0, 0.0), VDD)


def test_dcgain_without_release_fails():
    time, clock, vout, reset = dc_record(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        post.dcgain(time, clock, vout, np.full_like(reset, VDD), VDD)


# ============================================================================
# Wake
# ============================================================================
def settling(instants, start, common_at, differential_at):
    """Outputs that step to final at the given cycle counts after start.

    The first settled ph1 sample comes 0.3 cycle after that count, and the
    figure counts the cycle it falls in.
    """
    cycles = (instants - start) * FCLK
    common = np.where(cycles < common_at, 0.5, 0.9)
    differential = np.where(cycles < differential_at, 0.05, 0.002)
    return common + differential / 2, common - differential / 2


@pytest.mark.parametrize("common_at, differential_at", [(6, 11), (11, 6)])
def test_wake_takes_the_later_of_both(common_at, differential_at):
    instants = (np.arange(200) + 0.5) / FCLK
    start = 10.2 / FCLK
    outp, outn = settling(instants, start, common_at, differential_at)
    assert post.wake_cycles(instants, outp, outn, start, instants[-1] + 1e-9) == 12


def test_wake_tolerances():
    instants = (np.arange(200) + 0.5) / FCLK
    start = 0.2 / FCLK
    cycles = (instants - start) * FCLK
    outp = 0.9 + np.where(cycles < 8, 0.0099, 0.0) + np.where(cycles < 5, 0.02, 0.0)
    outn = 0.9 + np.where(cycles < 8, 0.0099, 0.0)
    assert post.wake_cycles(instants, outp, outn, start, instants[-1] + 1e-9) == 6


def test_wake_unsettled_record_fails():
    instants = (np.arange(50) + 0.5) / FCLK
    outp = 0.9 + 0.01 * np.arange(50)
    with pytest.raises(measure.MeasureError):
        post.wake_cycles(instants, outp, np.full(50, 0.9), 0.0, 1.0)


def wake_record(enable_edges):
    """Columns of one wake run: clock, enable, supply, outputs and ready."""
    time = np.arange(0, 200 / FCLK, 0.01 / FCLK)
    clock = np.where((time * FCLK) % 1 < 0.5, VDD, 0.0)
    enable = np.zeros_like(time)
    for rise, fall in enable_edges:
        enable[(time >= rise) & (time < fall)] = VDD
    start = enable_edges[0][0]
    outp, outn = settling(time, start, 7, 9)
    ready = np.where(time > start + 5 / FCLK, VDD, 0.0)
    return time, (clock, enable, np.full_like(time, VDD), outp, outn, ready)


def test_wake_single_enable_run():
    time, columns = wake_record([(3.2 / FCLK, 1.0)])
    figures = dict(post.wake(time, columns, VDD, "4"))
    assert figures["cycles"] == 10
    assert figures["ready_cycles"] == pytest.approx(5, abs=0.02)


def test_wake_single_enable_run_refuses_a_power_down():
    time, columns = wake_record([(3.2 / FCLK, 100 / FCLK)])
    with pytest.raises(measure.MeasureError):
        post.wake(time, columns, VDD, "4")


def test_main_needs_a_known_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.main(["noise"])
    with pytest.raises(measure.MeasureError):
        post.main(["response"])


def test_main_refuses_unknown_wake_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.main(["wake", "--case", "three"])
    (tmp_path / "wake.txt").write_text("".join(f"{k}e-6 0 {k}e-6 0 {k}e-6 0 {k}e-6 0 {k}e-6 0 {k}e-6 0\n" for k in range(10)))
    with pytest.raises(measure.MeasureError):
        post.main(["wake", "--case", "5"])

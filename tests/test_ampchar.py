# ----------------------------------------------------------------------------
# test_ampchar.py  amplifier figures for the behavioural model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from hogback import ampchar
from hogback.ampchar import CharacteriseError

A1 = 1e-4
A2 = 2e-7
A3 = 4e-6


def inverse(vout, a1=A1, a2=A2, a3=A3, offset=0.0):
    return offset + a1 * vout + a2 * vout ** 2 + a3 * vout ** 3


def sweep_output():
    return np.linspace(-1.2, 1.2, 961)


# ============================================================================
# Cubic fit
# ============================================================================
def test_fit_recovers_known_cubic():
    vout = sweep_output()
    _, a1, a2, a3, residual = ampchar.fit_inverse(vout, inverse(vout))
    assert a1 == pytest.approx(A1, rel=0.01)
    assert a2 == pytest.approx(A2, rel=0.01)
    assert a3 == pytest.approx(A3, rel=0.01)
    assert residual < 1e-9


def test_doubled_cubic_is_told_apart():
    vout = sweep_output()
    a3 = ampchar.fit_inverse(vout, inverse(vout, a3=2 * A3))[3]
    assert a3 == pytest.approx(2 * A3, rel=0.01)
    assert a3 != pytest.approx(A3, rel=0.5)


def test_swapped_sign_fails():
    vout = sweep_output()
    with pytest.raises(CharacteriseError, match="swapped"):
        ampchar.fit_inverse(vout, -inverse(vout))


def test_offset_stays_out_of_a2():
    vout = sweep_output()
    offset, a1, a2, a3, _ = ampchar.fit_inverse(vout, inverse(vout, offset=5e-3))
    assert offset == pytest.approx(5e-3, rel=1e-6)
    assert a2 == pytest.approx(A2, rel=0.01)
    assert (a1, a3) == (pytest.approx(A1, rel=0.01), pytest.approx(A3, rel=0.01))


def test_fit_needs_the_whole_span():
    vout = np.linspace(-0.5, 0.5, 401)
    with pytest.raises(CharacteriseError, match="not \\+-0.8"):
        ampchar.fit_inverse(vout, inverse(vout))


def test_fit_rejects_a_transfer_that_is_not_a_cubic():
    vout = sweep_output()
    with pytest.raises(CharacteriseError, match="residual"):
        ampchar.fit_inverse(vout, A1 * vout + 1e-4 * np.abs(vout) ** 7)


# ============================================================================
# Swing
# ============================================================================
def tanh_transfer(limit=1.6, gain=1e4, reach=0.9999):
    """Output and input of vout = limit tanh(gain vin / limit)."""
    vout = np.linspace(-reach * limit, reach * limit, 2001)
    return vout, limit / gain * np.arctanh(vout / limit)


def test_swing_of_a_tanh_transfer():
    # the incremental gain of a tanh is gain (1 - (vout/limit)^2)
    vout, vin = tanh_transfer()
    edge, gain0 = ampchar.swing(vout, vin)
    assert edge == pytest.approx(1.6 * math.sqrt(0.9), rel=0.01)
    assert gain0 == pytest.approx(1e4, rel=0.01)


def test_swing_takes_the_nearer_side():
    high, high_in = tanh_transfer(limit=1.6)
    low, low_in = tanh_transfer(limit=1.2)
    vout = np.concatenate([low[low < 0], high[high >= 0]])
    vin = np.concatenate([low_in[low < 0], high_in[high >= 0]])
    edge, _ = ampchar.swing(vout, vin)
    assert edge == pytest.approx(1.2 * math.sqrt(0.9), rel=0.01)


def test_swing_needs_a_sweep_beyond_it():
    vout, vin = tanh_transfer(reach=0.9)
    with pytest.raises(CharacteriseError, match="beyond its swing"):
        ampchar.swing(vout, vin)


def test_swing_with_swapped_sign_fails():
    vout, vin = tanh_transfer()
    with pytest.raises(CharacteriseError, match="swapped"):
        ampchar.swing(-vout, vin)


# ============================================================================
# Gain-bandwidth
# ============================================================================
FREQ = np.logspace(0, 9, 181)


def test_gbw_of_a_single_pole_with_feedthrough():
    gain = np.abs(1e4 / (1 + 1j * FREQ / 140.0) + 0.85)
    assert ampchar.gain_bandwidth(FREQ, gain) == pytest.approx(1.4e6, rel=0.01)


def test_gbw_on_a_second_pole_fails():
    gain = np.abs(1e4 / ((1 + 1j * FREQ / 140.0) * (1 + 1j * FREQ / 2e4)))
    with pytest.raises(CharacteriseError, match="a decade"):
        ampchar.gain_bandwidth(FREQ, gain)


def test_gbw_of_a_flat_gain_fails():
    with pytest.raises(CharacteriseError, match="never falls"):
        ampchar.gain_bandwidth(FREQ, np.full(len(FREQ), 1e4))


def test_unity_crossing():
    gain = np.abs(1e4 / (1 + 1j * FREQ / 140.0))
    assert ampchar.unity_crossing(FREQ, gain) == pytest.approx(1.4e6, rel=0.01)


# ============================================================================
# Slew
# ============================================================================
def slewing_step(slope=1.8e6, before=0.35, after=-0.35, peak=1.4, input_share=0.83, drift=0.0):
    """Feedthrough to peak in 2 ns at 2 us, then a ramp to after and a hold.

    drift (V) is added in proportion to the time since the step.
    """
    time = np.linspace(ampchar.FALL, ampchar.RISE, 4001)
    ramp = peak - slope * (time - ampchar.FALL - 2e-9)
    vout = np.where(time < ampchar.FALL + 2e-9, before + (peak - before) * (time - ampchar.FALL) / 2e-9, ramp)
    vout = np.maximum(vout, after)
    vin = -input_share * (vout - after)
    return time, vout + drift * (time - ampchar.FALL) / (ampchar.RISE - ampchar.FALL), vin


def test_slew_of_a_ramp():
    time, vout, vin = slewing_step()
    assert ampchar.slew_rate(time, vout, vin, ampchar.FALL, ampchar.RISE) == pytest.approx(1.8e6, rel=0.01)


def test_slew_of_a_rising_ramp():
    time, vout, vin = slewing_step(slope=0.9e6, peak=0.8)
    slew = ampchar.slew_rate(time, -vout, -vin, ampchar.FALL, ampchar.RISE)
    assert slew == pytest.approx(0.9e6, rel=0.01)


def test_slew_of_a_small_step_fails():
    time, vout, vin = slewing_step(before=0.1, after=-0.1, peak=0.3)
    with pytest.raises(CharacteriseError, match="only"):
        ampchar.slew_rate(time, vout, vin, ampchar.FALL, ampchar.RISE)


def test_slew_without_overdrive_fails():
    time, vout, vin = slewing_step(input_share=0.1)
    with pytest.raises(CharacteriseError, match="not slewing"):
        ampchar.slew_rate(time, vout, vin, ampchar.FALL, ampchar.RISE)


def test_slew_of_an_unsettled_step_fails():
    time, vout, vin = slewing_step(drift=0.1)
    with pytest.raises(CharacteriseError, match="settled"):
        ampchar.slew_rate(time, vout, vin, ampchar.FALL, ampchar.RISE)


# ============================================================================
# Simulator outputs
# ============================================================================
def write_columns(path, x, *columns):
    rows = [" ".join(f"{value:.8e}" for pair in zip([v] * len(columns), row) for value in pair)
            for v, row in zip(x, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def dc_file(path, points=ampchar.SWEEP_POINTS + 1):
    sweep = np.linspace(-ampchar.SWEEP_SPAN, ampchar.SWEEP_SPAN, ampchar.SWEEP_POINTS + 1)[:points]
    vout = 1.8 * sweep
    write_columns(path, sweep, vout, inverse(vout))
    return path


def test_dc_output_is_read(tmp_path):
    vout, vin = ampchar.read_dc(dc_file(tmp_path / "amp_dc.txt"))
    assert len(vout) == ampchar.SWEEP_POINTS + 1
    assert vin[-1] == pytest.approx(inverse(1.8 * ampchar.SWEEP_SPAN), rel=1e-6)


def test_missing_dc_output_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        ampchar.read_dc(tmp_path / "amp_dc.txt")


def test_garbled_dc_output_fails(tmp_path):
    path = dc_file(tmp_path / "amp_dc.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match="not a number"):
        ampchar.read_dc(path)


def test_short_line_in_dc_output_fails(tmp_path):
    path = dc_file(tmp_path / "amp_dc.txt")
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match="columns"):
        ampchar.read_dc(path)


def test_stopped_dc_sweep_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="expected -1.2 to 1.2"):
        ampchar.read_dc(dc_file(tmp_path / "amp_dc.txt", points=500))


def test_stopped_ac_run_fails(tmp_path):
    path = tmp_path / "amp_ac.txt"
    write_columns(path, FREQ[:150], np.full(150, 10.0))
    with pytest.raises(CharacteriseError, match="expected 1 to 1e\\+09"):
        ampchar.read_ac(path)


def test_stopped_step_run_fails(tmp_path):
    path = tmp_path / "amp_step.txt"
    time = np.linspace(0, 0.5 * ampchar.STOP, 100)
    write_columns(path, time, np.zeros(100), np.zeros(100))
    with pytest.raises(CharacteriseError, match="expected 0 to 6e-06"):
        ampchar.read_step(path)


@pytest.mark.parametrize("line", [
    "Error: measure  ugf  when(WHEN) : no such vector",
    "doAnalyses: TRAN:  Timestep too small; time = 1.25e-12",
    "tran simulation(s) aborted",
])
def test_simulator_failure_lines_fail(line):
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        ampchar.check_log(f"Circuit: amp\n{line}\nNo. of Data Rows : 3\n", "amp_step")


def test_clean_log_passes():
    ampchar.check_log("Circuit: amp\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 961\n", "amp_dc")


# ============================================================================
# Decks
# ============================================================================
def test_capacitors_of_the_position():
    caps = ampchar.position_capacitors(ampchar.LOOP_DECK.read_text())
    assert caps == {"cf": (45.19, 45.19), "cin": (19.77, 19.77), "cl": (16.95, 16.95)}


def test_missing_capacitor_fails():
    text = ampchar.LOOP_DECK.read_text().replace("xclp_s2int2ph2", "* xclp_s2int2ph2")
    with pytest.raises(CharacteriseError, match="xclp_s2int2ph2"):
        ampchar.position_capacitors(text)


@pytest.mark.parametrize("value, text", [(1e-7, "100n"), (2.5e-3, "2.5m"), (5e3, "5k"), (1e9, "1g"), (0, "0")])
def test_scale_suffix(value, text):
    assert ampchar.si(value) == text


def test_decks_include_the_blocks_and_define_none():
    caps = ampchar.position_capacitors(ampchar.LOOP_DECK.read_text())
    for deck in (ampchar.dc_deck("/h.spice", "/n.spice", caps), ampchar.step_deck("/h.spice", "/n.spice", caps)):
        lines = deck.splitlines()
        assert lines[0].startswith("amp characterisation")
        assert ".include /h.spice" in lines and ".include /n.spice" in lines
        assert not any(line.lower().startswith(".subckt") for line in lines)
        assert "set num_threads=1" in lines


def test_characterise_without_header_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no file"):
        ampchar.characterise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")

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
RESPONSE_RELEASE = 0.1e-3


def tones(dc, one, four):
    return lambda t: dc * post.RESPONSE_STEP + one * post.TONES[1000.0] * np.sin(2 * math.pi * 1e3 * t) \
        + four * post.TONES[4000.0] * np.cos(2 * math.pi * 4e3 * t)


def response_record(duration, ph1_value):
    time, clock, vout = waveform(duration, ph1_value)
    reset = np.where(time < RESPONSE_RELEASE - 0.25 / FCLK, VDD, 0.0)
    return time, clock, vout, reset


def test_response_known_answer():
    figures = post.response(*response_record(2.2e-3, tones(0.98, 0.49, 0.0037)), VDD)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(0.49 / 0.98), abs=1e-3)
    assert figures["reject_4k_db"] == pytest.approx(20 * math.log10(0.98 / 0.0037), abs=0.02)


def test_response_catches_half_tone():
    record = response_record(2.2e-3, tones(1.0, 0.25, 0.0037))
    assert post.response(*record, VDD)["gain_1k_db"] == pytest.approx(-12.04, abs=0.01)


def deck_input(t):
    return tones(1.0, 1.0, 0.0)(t) + post.TONES[4000.0] * np.sin(2 * math.pi * 4e3 * t)


def steady_state(sections):
    """Gains of a channel read from its ph1 ends long after the release."""
    instants = (np.arange(1, 1300) + 0.5) / FCLK
    samples = post.ideal_output(instants, RESPONSE_RELEASE, deck_input, sections=sections)
    keep = instants > 18e-3
    (one, four), constant = measure.fit_tones(instants[keep], samples[keep], list(post.TONES))
    dc_db = measure.db(constant / post.RESPONSE_STEP)
    return measure.db(one / post.TONES[1000.0]) - dc_db, dc_db - measure.db(four / post.TONES[4000.0])


def test_response_reads_the_ideal_channel_through_its_transient():
    """The ideal channel from rest at release reads its own steady-state
    gains from a 2.2 ms record, where a window fit reads 0.017 dB high."""
    instants = (np.arange(1, 132) + 0.5) / FCLK
    samples = post.ideal_output(instants, RESPONSE_RELEASE, deck_input)
    figures = post.response_fit(instants, samples, RESPONSE_RELEASE)
    one, four = post.design.cascade_response_db([1e3, 4e3])
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_1k_db"] == pytest.approx(one, abs=1e-4)
    assert figures["reject_4k_db"] == pytest.approx(-four, abs=1e-3)


@pytest.mark.parametrize("branch, scale", [("s22", 1.03), ("c1", 0.97), ("c2", 0.95)])
def test_response_follows_shifted_poles(branch, scale):
    """A channel with a capacitor ratio off reads its own gains, not the
    ideal channel's, although the free responses carry the ideal poles."""
    sections = [dict(caps, **{branch: caps[branch] * scale}) for caps in post._sections()]
    instants = (np.arange(1, 132) + 0.5) / FCLK
    samples = post.ideal_output(instants, RESPONSE_RELEASE, deck_input, sections=sections)
    figures = post.response_fit(instants, samples, RESPONSE_RELEASE)
    one, reject = steady_state(sections)
    assert figures["gain_1k_db"] == pytest.approx(one, abs=0.003)
    assert figures["reject_4k_db"] == pytest.approx(reject, abs=0.01)


def test_response_absorbs_charge_left_by_reset():
    def value(t):
        instants = np.unique(t)
        kick = 0.2 * post.free_responses(instants, RESPONSE_RELEASE)[3]
        return tones(1.0, 0.5, 0.0037)(t) + np.interp(t, instants, kick)
    figures = post.response(*response_record(2.2e-3, value), VDD)
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["reject_4k_db"] == pytest.approx(20 * math.log10(1.0 / 0.0037), abs=0.02)


def test_response_inverted_dc_fails():
    with pytest.raises(measure.MeasureError):
        post.response(*response_record(2.2e-3, tones(-1.0, 0.5, 0.0037)), VDD)


@pytest.mark.parametrize("duration", [1.0e-3, 2.0e-3])
def test_response_short_record_fails(duration):
    with pytest.raises(measure.MeasureError):
        post.response(*response_record(duration, tones(1.0, 0.5, 0.0037)), VDD)


def test_response_release_near_the_end_fails():
    time, clock, vout, reset = response_record(2.2e-3, tones(1.0, 0.5, 0.0037))
    reset = np.where((time < RESPONSE_RELEASE) | ((time > 2.1e-3) & (time < 2.11e-3)), VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        post.response(time, clock, vout, reset, VDD)


def test_response_without_release_fails():
    time, clock, vout, reset = response_record(2.2e-3, tones(1.0, 0.5, 0.0037))
    with pytest.raises(measure.MeasureError):
        post.response(time, clock, vout, np.full_like(reset, VDD), VDD)


# ============================================================================
# DC gain
# ============================================================================
RELEASE = 0.1e-3
ENABLE = RELEASE - 5.3 / FCLK
READY_AFTER = 9.0 / FCLK


def dc_record(gain, offset, error=lambda t: 0.0, channel=None):
    """Columns of one dcgain run: the ideal channel's output scaled by gain,
    plus offset after release and an error term, at a common mode of 0.9 V."""
    def value(t):
        instants = np.unique(t)
        if channel is None:
            out = post.ideal_output(instants, RELEASE, post.dcgain_stimulus)
        else:
            out = channel(instants)
        return np.interp(t, instants, gain * out + offset * (instants > RELEASE) + error(instants))
    time, clock, vout = waveform(2.45e-3, value)
    reset = np.where(time < RELEASE - 0.25 / FCLK, VDD, 0.0)
    enable = np.where(time > ENABLE, VDD, 0.0)
    ready = np.where(time > ENABLE + READY_AFTER, VDD, 0.0)
    return time, clock, vout, reset, np.full_like(time, 0.9), enable, ready


def dc_figures(*record):
    return dict(post.dcgain(*record, VDD))


@pytest.mark.parametrize("gain", [0.97, 1.03])
def test_dcgain_known_answer(gain):
    figures = dc_figures(*dc_record(gain, 0.004))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.005)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.05)


def test_dcgain_tolerates_shifted_poles():
    sections = [dict(caps) for caps in (post.design.capacitors(1), post.design.capacitors(2))]
    for caps in sections:
        caps["c1"] *= 1.01
        caps["c2"] *= 0.99
    def channel(instants):
        after = instants > RELEASE
        out = np.zeros(len(instants))
        out[after] = post.section.cascade(sections, post.dcgain_stimulus(instants[after]))
        return out
    figures = dc_figures(*dc_record(0.98, 0.0, channel=channel))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.98), abs=0.01)


def test_dcgain_absorbs_charge_left_by_reset():
    kick = lambda instants: post.free_responses(instants, RELEASE)[0] * -0.2
    figures = dc_figures(*dc_record(1.02, 0.0, error=kick))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(1.02), abs=0.005)


def test_dcgain_half_gain():
    assert dc_figures(*dc_record(0.5, 0.0))["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_dcgain_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        post.dcgain(*dc_record(-1.0, 0.0), VDD)


def test_dcgain_without_release_fails():
    time, clock, vout, reset, *rest = dc_record(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        post.dcgain(time, clock, vout, np.full_like(reset, VDD), *rest, VDD)


@pytest.mark.parametrize("settles_at, cycles", [(12.0, 13), (4.0, 5)])
def test_dcgain_wake_count_against_the_fitted_offset(settles_at, cycles):
    # 8 mV of error on top of a 3 mV offset until settles_at cycles after enable
    error = lambda instants: np.where(instants < ENABLE + settles_at / FCLK, 0.008, 0.0)
    figures = dc_figures(*dc_record(1.0, 0.003, error=error))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["cycles"] == cycles
    assert figures["settled_in_window"] == 1
    assert figures["ready_cycles"] == pytest.approx(9.0, abs=0.02)
    # ready is read first at 10.5 periods, the output settles at settles_at + 1.5
    assert figures["ready_margin_cycles"] == pytest.approx(9.0 - settles_at, abs=0.01)


def test_dcgain_ready_before_settling_gives_a_negative_margin():
    error = lambda instants: np.where(instants < ENABLE + 20 / FCLK, 0.008, 0.0)
    figures = dc_figures(*dc_record(1.0, 0.0, error=error))
    assert figures["cycles"] == 21
    assert figures["ready_margin_cycles"] == pytest.approx(-11.0, abs=0.01)


def test_dcgain_unsettled_window_is_a_lower_bound():
    error = lambda instants: np.where(instants < post.DCGAIN_POSITIVE, 0.008, 0.0)
    figures = dc_figures(*dc_record(1.0, 0.0, error=error))
    assert figures["settled_in_window"] == 0
    assert figures["cycles"] > (post.DCGAIN_POSITIVE - ENABLE) * FCLK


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
    """Columns of one wake run: clock, enable, supply, outputs and ready.

    After each enable the outputs settle at 7 (common mode) and 9 cycles
    (differential), and ready rises 5 cycles after the enable.
    """
    time = np.arange(0, 200 / FCLK, 0.01 / FCLK)
    clock = np.where((time * FCLK) % 1 < 0.5, VDD, 0.0)
    enable, ready = np.zeros_like(time), np.zeros_like(time)
    outp, outn = np.full_like(time, 0.9), np.full_like(time, 0.9)
    for rise, fall in enable_edges:
        on = (time >= rise) & (time < fall)
        enable[on] = VDD
        ready[on & (time > rise + 5 / FCLK)] = VDD
        settling_p, settling_n = settling(time, rise, 7, 9)
        outp[on], outn[on] = settling_p[on], settling_n[on]
    return time, (clock, enable, np.full_like(time, VDD), outp, outn, ready)


def test_wake_both_enables():
    time, columns = wake_record([(3.2 / FCLK, 60 / FCLK), (100.2 / FCLK, 1.0)])
    figures = post.wake(time, columns, VDD, "12")
    assert [value for name, value in figures if name == "cycles"] == [10, 10]
    assert [value for name, value in figures if name == "ready_cycles"] == pytest.approx([5, 5], abs=0.02)
    # ready is first read at 8.5 periods, the output settles at 12.5
    assert [value for name, value in figures if name == "ready_margin_cycles"] == pytest.approx([-4, -4], abs=0.02)


def test_wake_refuses_a_missing_power_down():
    time, columns = wake_record([(3.2 / FCLK, 1.0)])
    with pytest.raises(measure.MeasureError):
        post.wake(time, columns, VDD, "12")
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
    (tmp_path / "wake.txt").write_text("".join(f"{k}e-6 0 " * 8 + "\n" for k in range(10)))
    with pytest.raises(measure.MeasureError):
        post.main(["wake", "--case", "5"])


# ============================================================================
# Restarts
# ============================================================================
def reset_record(pulses):
    """Integrator reset high until 5 us and over each (start, stop, en) pulse."""
    time = np.arange(0, 100e-6, 0.1e-6)
    reset = np.where(time < 5e-6, VDD, 0.0)
    enable = np.full_like(time, VDD)
    for start, stop, en in pulses:
        inside = (time >= start) & (time < stop)
        reset[inside] = VDD
        if not en:
            # en still reads high when the reset rises, and crosses half the
            # supply 0.4 us later, as in the power bench
            enable[(time >= start + 0.4e-6) & (time < stop)] = 0.0
    return time, reset, enable


def test_restarts_counted_while_enabled():
    time, reset, enable = reset_record([(20e-6, 30e-6, True), (50e-6, 52e-6, True)])
    assert measure.restarts(time, reset, enable, VDD) == 2


def test_power_down_is_no_restart():
    time, reset, enable = reset_record([(20e-6, 30e-6, False)])
    assert measure.restarts(time, reset, enable, VDD) == 0
    time, reset, enable = reset_record([(20e-6, 30e-6, False), (60e-6, 61e-6, True)])
    assert measure.restarts(time, reset, enable, VDD) == 1


def test_restarts_need_a_release():
    time = np.arange(0, 10e-6, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.restarts(time, np.full_like(time, VDD), np.full_like(time, VDD), VDD)


# ============================================================================
# Falls of ready and missing gclk periods
# ============================================================================
GATE_DELAY = 100e-9


def sequence_record(enables=((0, 99),), missing=(), stuck=0.0, drops=(), periods=40):
    """clk, gclk, ready and en of a channel run, with times in clock periods.

    clk is high in the first half of each period. For each (on, off) of
    enables, en is high from on until 0.4 us after off, as in the power
    bench, gclk follows clk GATE_DELAY late from the third rise of clk after
    on, and ready rises seven periods after gclk starts; both stop at off.
    gclk is held at stuck through its periods listed in missing, and ready
    is low over each (start, stop) of drops.
    """
    time = np.arange(0, periods / FCLK, 0.002 / FCLK)
    cycles = time * FCLK
    clock = np.where(cycles % 1.0 < 0.5, VDD, 0.0)
    delayed = cycles - GATE_DELAY * FCLK
    gclk, ready, enable = (np.zeros_like(time) for _ in range(3))
    for on, off in enables:
        enable[(cycles >= on) & (cycles < off + 0.4e-6 * FCLK)] = VDD
        first = np.ceil(on) + 2
        gclk[(delayed >= first) & (cycles < off) & (delayed % 1.0 < 0.5)] = VDD
        ready[(delayed >= first + 7) & (cycles < off)] = VDD
    for period in missing:
        gclk[np.floor(delayed) == period] = stuck
    for start, stop in drops:
        ready[(cycles >= start) & (cycles < stop)] = 0.0
    return time, clock, gclk, ready, enable


def sequence_faults(time, clock, gclk, ready, enable):
    return (measure.ready_falls(time, ready, enable, VDD),
            measure.missing_gclk_periods(time, clock, gclk, ready, enable, VDD))


def test_clean_sequence_counts_nothing():
    assert sequence_faults(*sequence_record()) == (0, 0)


@pytest.mark.parametrize("drops, count", [([(20.3, 40)], 1), ([(20.3, 24.1)], 1),
                                          ([(15.3, 17.1), (30.3, 31.1)], 2)])
def test_ready_falls_with_en_high(drops, count):
    assert sequence_faults(*sequence_record(drops=drops)) == (count, 0)


@pytest.mark.parametrize("missing, stuck", [((20,), 0.0), ((20, 21, 22), 0.0), ((20, 21, 22), VDD),
                                            ((12, 13, 14, 15, 16), 0.0)])
def test_missing_gclk_periods_counted_exactly(missing, stuck):
    assert sequence_faults(*sequence_record(missing=missing, stuck=stuck)) == (0, len(missing))


def test_power_down_is_no_sequence_fault():
    assert sequence_faults(*sequence_record(enables=[(0, 30.3)])) == (0, 0)


def test_sequence_after_a_second_enable():
    # gclk is missing from 20.3 to 27.1 and ready is low until 34.1, all
    # after en fell, then gclk misses two periods with en high
    enables = [(0, 20.3), (24.6, 99)]
    assert sequence_faults(*sequence_record(enables=enables, periods=60)) == (0, 0)
    assert sequence_faults(*sequence_record(enables=enables, missing=(45, 46), periods=60)) == (0, 2)


def test_sequence_faults_refuse_bad_records():
    time, clock, gclk, ready, enable = sequence_record()
    with pytest.raises(measure.MeasureError):
        sequence_faults(time, clock, gclk, np.zeros_like(ready), enable)
    for column in range(1, 5):
        record = [time, clock, gclk, ready, enable]
        record[column] = record[column][:-1]
        with pytest.raises(measure.MeasureError):
            sequence_faults(*record)
    with pytest.raises(measure.MeasureError):
        measure.missing_gclk_periods(time, np.full_like(clock, VDD), gclk, ready, enable, VDD)
    with pytest.raises(measure.MeasureError):
        measure.missing_gclk_periods(time, clock, gclk, ready, np.where(ready > 0, 0.0, VDD), VDD)


def write_record(path, time, columns):
    path.write_text("".join(" ".join(f"{t:.9e} {value:.9e}" for value in row) + "\n"
                            for t, row in zip(time, np.column_stack(columns))))


def test_main_adds_the_sequence_faults_to_the_restarts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clock, gclk, ready, enable = sequence_record(missing=(21, 22, 23), drops=[(20.3, 27.1)])
    reset = np.where(time < 3 / FCLK, VDD, 0.0)
    write_record(tmp_path / "power.txt", time, [enable, reset, clock, ready, gclk])
    post.main(["power"])
    assert capsys.readouterr().out.splitlines() == ["restarts = 4", "ready_falls = 1", "missing_gclk_periods = 3"]


def test_main_refuses_a_record_without_the_sequence_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, _, _, _, enable = sequence_record()
    write_record(tmp_path / "power.txt", time, [enable, np.where(time < 3 / FCLK, VDD, 0.0)])
    with pytest.raises(measure.MeasureError):
        post.main(["power"])


# ============================================================================
# Tone
# ============================================================================
def tone_record(third, fifth=0.0, duration=8.2e-3, restart_at=None):
    """Full-scale 200 Hz output with given third and fifth harmonics, in volts."""
    def value(t):
        phase = 2 * math.pi * post.TONE * t
        return 0.5 * np.sin(phase) + third * np.sin(3 * phase + 0.3) + fifth * np.cos(5 * phase) + 0.002
    time, clock, vout = waveform(duration, value)
    reset = np.where(time < 0.1e-3, VDD, 0.0)
    if restart_at is not None:
        reset[(time > restart_at) & (time < restart_at + 20e-6)] = VDD
    return time, clock, vout, reset


@pytest.mark.parametrize("third, level", [(0.5e-3, -60.0), (1e-3, -53.98)])
def test_tone_known_distortion(third, level):
    figures = dict(post.tone(*tone_record(third), VDD))
    assert figures["thd_last_db"] == pytest.approx(level, abs=0.05)
    assert figures["thd_fit_db"] == pytest.approx(level, abs=0.05)
    assert figures["third_last_uv"] == pytest.approx(third * 1e6, rel=0.01)
    assert figures["fundamental_last_mv"] == pytest.approx(500.0, rel=1e-3)
    assert [name for name in figures if name.startswith("thd_") and name.endswith("ms_db")] == \
        ["thd_8ms_db"]


def test_tone_sums_every_harmonic():
    figures = dict(post.tone(*tone_record(0.3e-3, fifth=0.4e-3), VDD))
    assert figures["thd_last_db"] == pytest.approx(-60.0, abs=0.05)


def test_tone_windows_start_after_the_last_release():
    figures = dict(post.tone(*tone_record(0.5e-3, duration=10.6e-3, restart_at=0.5e-3), VDD))
    assert [name for name in figures if name.endswith("ms_db")] == ["thd_9ms_db", "thd_10ms_db"]


def test_tone_short_record_gives_the_fit_alone():
    figures = dict(post.tone(*tone_record(0.5e-3, duration=6.2e-3), VDD))
    assert figures["windows"] == 0
    assert figures["thd_fit_db"] == pytest.approx(-60.0, abs=0.05)
    assert "thd_last_db" not in figures


def test_tone_record_too_short_for_the_fit_fails():
    with pytest.raises(measure.MeasureError):
        post.tone(*tone_record(0.5e-3, duration=5e-3), VDD)


def test_section_tone_reads_both_outputs_and_both_phases():
    """Section 1 with distortion, a clean channel output, and a virtual
    ground that sits higher in ph1 than in ph2."""
    time, clock, s1, reset = tone_record(1e-3)
    _, _, s2, _ = tone_record(0.0)
    # the nodes follow the phase 100 ns after the clock edge, as a switch does
    phase = (time * FCLK - 100e-9 * FCLK) % 1.0
    high = phase < 0.5
    columns = [np.zeros_like(time) for _ in range(25)]
    columns[0], columns[1], columns[2], columns[3] = clock, s1, s2, reset
    columns[4] = np.full_like(time, VDD)
    columns[5] = np.where(high, 0.978, 0.624)
    columns[6] = np.full_like(time, 0.551)
    columns[17] = np.where(high, 0.30, 0.65)
    columns[23] = np.where(high, 0.05, 0.20)
    columns[24] = np.full_like(time, 0.40)
    figures = dict(post.section_tone(time, columns, VDD))
    assert figures["s1_thd_8ms_db"] == pytest.approx(-53.98, abs=0.05)
    assert figures["s1_thd_fit_db"] == pytest.approx(-53.98, abs=0.05)
    assert figures["s2_thd_8ms_db"] < -100
    assert figures["s2_thd_fit_db"] < -100
    assert figures["s1_windows"] == 1
    assert figures["g2cm_ph1_mv"] == pytest.approx(978.0)
    assert figures["g2cm_ph2_mv"] == pytest.approx(624.0)
    assert figures["g1cm_ph1_mv"] == pytest.approx(551.0)
    assert figures["headroom_ph1_min_mv"] == pytest.approx(300.0)
    assert figures["headroom_ph2_min_mv"] == pytest.approx(650.0)
    assert figures["tail_margin_ph1_min_mv"] == pytest.approx(50.0)
    assert figures["tail_margin_ph2_min_mv"] == pytest.approx(200.0)
    assert figures["pair_margin_ph1_min_mv"] == pytest.approx(400.0)


def fitted_record(third, duration=6.2e-3, release=83.3e-6):
    """Reads at the ph1 ends: the ideal channel's response to the tone from
    release, a start-up charge left at the release, an offset and a third
    harmonic of third volts."""
    instants = (np.arange(int(duration * FCLK)) + 0.5) / FCLK - 20e-9
    ideal = post.ideal_output(instants, release, lambda t: 0.5 * np.sin(2 * math.pi * post.TONE * t))
    transient = 0.05 * post.free_responses(instants, release)[2]
    harmonic = np.where(instants > release, third * np.sin(3 * 2 * math.pi * post.TONE * instants + 0.3), 0.0)
    return instants, 0.998 * ideal + transient + harmonic + 0.002, release


@pytest.mark.parametrize("third", [0.5e-3, 0.1e-3])
def test_fitted_distortion_known_answer(third):
    instants, samples, release = fitted_record(third)
    level, amplitudes = post.fitted_distortion(instants, samples, release)
    assert amplitudes[2] == pytest.approx(third, rel=0.01)
    assert level == pytest.approx(20 * math.log10(third / amplitudes[0]), abs=0.05)
    assert amplitudes[0] == pytest.approx(0.5, rel=0.02)


def test_fitted_distortion_of_a_clean_tone_is_low():
    instants, samples, release = fitted_record(0.0)
    level, _ = post.fitted_distortion(instants, samples, release)
    assert level < -100


def test_fitted_distortion_needs_a_period():
    instants, samples, release = fitted_record(0.5e-3, duration=5.4e-3)
    with pytest.raises(measure.MeasureError):
        post.fitted_distortion(instants, samples, release)


def test_section_tone_short_record_gives_the_fit_alone():
    time, clock, s1, reset = tone_record(1e-3, duration=6.2e-3)
    columns = [np.zeros_like(time) for _ in range(25)]
    columns[0], columns[1], columns[2], columns[3] = clock, s1, s1, reset
    columns[4] = np.full_like(time, VDD)
    figures = dict(post.section_tone(time, columns, VDD))
    assert figures["s1_windows"] == 0 and figures["s2_windows"] == 0
    assert figures["s2_thd_fit_db"] == pytest.approx(-53.98, abs=0.05)
    assert "s2_thd_8ms_db" not in figures

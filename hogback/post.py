# ----------------------------------------------------------------------------
# post.py  figures from the channel benches' waveforms
# ----------------------------------------------------------------------------
"""python3 -m hogback.post BENCH [--case RUN], run in the bench's run folder
or with SIGNOFF_DIR set. Prints figures as 'name = value' lines, the count of
sequence faults (restarts) first."""

import os
import sys
from pathlib import Path

import numpy as np

from hogback import design, measure, section

FCLK = 60e3

# stimulus of response.sp and dcgain.sp, differential volts and seconds
STEP = 0.2
RESPONSE_STEP = 0.1
TONES = {1000.0: 0.2, 4000.0: 0.4}
RESPONSE_FIT_FROM = 0.7e-3
RESPONSE_FIT_SPAN = 1.3e-3
# dcgain.sp holds the input at common mode until DCGAIN_POSITIVE, so the
# same run gives the wake-up count on each mismatch sample
DCGAIN_POSITIVE = 0.45e-3
DCGAIN_NEGATIVE = 1.55e-3
DCGAIN_FIT_FROM = 0.95e-3
# relative change of C1 and S22 for the two dynamic columns of the fit
DCGAIN_NUDGE = 1e-3


def response(time, clock, vout, reset, vdd):
    """Gain at 1 kHz and rejection at 4 kHz, both against the DC gain.

    The input is a step of RESPONSE_STEP with both tones, so the constant term of the
    fit is the DC output. The channel is symmetric in a run without mismatch,
    so its offset is not removed here.
    """
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    return response_fit(instants, samples, measure.releases(time, reset, vdd)[-1])


def response_fit(instants, samples, release):
    """Figures of response from the reads at the ends of ph1.

    The reads from RESPONSE_FIT_FROM after release on are fitted as a
    constant, both tones and the ideal channel's free responses from any
    state at release, so the start-up transient need not have died out.
    A one-millisecond window 1.7 ms after the release, without them, reads
    the ideal channel's gain at 1 kHz 0.017 dB high and its rejection at
    4 kHz 0.18 dB low. The free responses carry the ideal poles, so the fit
    starts late enough that a channel with shifted poles is not pulled
    towards the ideal: with C1, C2, S21 or S22 2 to 5 % off, the fit over
    0.7 to 2.1 ms after the release reads within 0.002 dB of the steady
    state at 1 kHz and 0.004 dB at 4 kHz.
    """
    keep = instants > release + RESPONSE_FIT_FROM
    times = instants[keep]
    if len(times) < 2 or times[-1] - times[0] < RESPONSE_FIT_SPAN:
        raise measure.MeasureError(f"the response fit needs {RESPONSE_FIT_SPAN * 1e3:g} ms of reads from "
                                   f"{RESPONSE_FIT_FROM * 1e3:g} ms after the release")
    free = [column[keep] for column in free_responses(instants, release)]
    freqs = list(TONES)
    amplitudes, constant = measure.fit_tones(times, samples[keep], freqs, free)
    dc_db = measure.db(constant / RESPONSE_STEP)
    gains = [amplitude / TONES[freq] for amplitude, freq in zip(amplitudes, freqs)]
    return {
        "dc_gain_db": dc_db,
        "gain_1k_db": measure.db(gains[0]) - dc_db,
        "reject_4k_db": dc_db - measure.db(gains[1]),
    }


def _sections():
    return [design.capacitors(1), design.capacitors(2)]


def ideal_output(instants, release, stimulus, nudge=None, sections=None):
    """The ideal channel's output at the given ph1 ends, from rest at release.

    nudge names a branch whose capacitors are scaled by 1 + DCGAIN_NUDGE;
    sections, a list of capacitor sets, replaces the channel's two.
    """
    after = instants > release
    ideal = np.zeros(len(instants))
    sections = sections or _sections()
    if nudge:
        sections = [dict(caps, **{nudge: caps[nudge] * (1 + DCGAIN_NUDGE)}) for caps in sections]
    ideal[after] = section.cascade(sections, stimulus(instants[after]))
    return ideal


def free_responses(instants, release, count=8, sections=None):
    """The ideal channel's response to a unit impulse at each of the first
    ph1 ends after release. Together they span every initial state of the
    two sections, so a fit can absorb whatever charge the reset left."""
    after = np.nonzero(instants > release)[0]
    if len(after) < count:
        raise measure.MeasureError(f"fewer than {count} ph1 reads after the release at {release} s")
    sections = sections or _sections()
    columns = []
    for index in range(count):
        impulse = np.zeros(len(after))
        impulse[index] = 1.0
        response = np.zeros(len(instants))
        response[after] = section.cascade(sections, impulse)
        columns.append(response)
    return columns


def dcgain_stimulus(instants):
    return np.where(instants < DCGAIN_POSITIVE, 0.0, np.where(instants < DCGAIN_NEGATIVE, STEP, -STEP))


def dcgain_fit(instants, samples, release):
    """Gain and offset of the channel, fitted to the ideal response.

    Samples from DCGAIN_FIT_FROM on are fitted as gain times the ideal
    output, plus two columns for a small shift of the poles (C1 and S22
    nudged), the free responses from any state left at release, and an
    offset. The pole and free-response columns settle to zero, so the gain
    is the DC gain and the offset is the output for an input at common mode,
    and no transient needs to have died out.
    """
    ideal = ideal_output(instants, release, dcgain_stimulus)
    shifts = [ideal_output(instants, release, dcgain_stimulus, name) - ideal for name in ("c1", "s22")]
    free = free_responses(instants, release)
    keep = instants > DCGAIN_FIT_FROM
    if keep.sum() < 40:
        raise measure.MeasureError("too few samples for the DC gain fit")
    columns = np.column_stack([ideal[keep], *(column[keep] for column in shifts + free), np.ones(keep.sum())])
    solution, *_ = np.linalg.lstsq(columns, samples[keep], rcond=None)
    residual = samples[keep] - columns @ solution
    return solution[0], solution[-1], float(np.sqrt(np.mean(residual ** 2)))


def dcgain(time, clock, vout, reset, common, enable, ready, vdd):
    """DC gain from a +STEP and a -STEP input, and the wake-up count before them.

    The input sits at common mode from the enable until DCGAIN_POSITIVE. The
    differential output's final value for that input is the fitted offset,
    and the common mode's is its mean over the last samples before the step.
    """
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    # After a restart the fit starts from the last release, and the restart
    # row fails the run.
    gain, offset, residual = dcgain_fit(instants, samples, measure.releases(time, reset, vdd)[-1])
    figures = [("dc_gain_db", measure.db(gain)), ("offset_mv", 1e3 * offset), ("fit_residual_mv", 1e3 * residual)]

    rises = measure.edges(time, enable, vdd / 2, "rise")
    if len(rises) != 1:
        raise measure.MeasureError(f"expected one enable, saw {len(rises)}")
    cm = np.interp(instants, time, common)
    return figures + wake_figures(instants, cm + samples / 2, cm - samples / 2, rises[0], DCGAIN_POSITIVE,
                                  time, ready, vdd, final_differential=offset)


WAKE_CM_MV = 10.0
WAKE_DIFF_MV = 5.0
WAKE_FINAL_SAMPLES = 4


def settled_from(instants, outp, outn, start, stop, final_differential=None):
    """First ph1 sample after start from which the output stays settled up to stop.

    The final values are the means of the last ph1 samples before stop, or
    final_differential where the caller knows it. Common mode must stay
    within WAKE_CM_MV and the differential output within WAKE_DIFF_MV of
    them. Returns None when the record ends outside either tolerance.
    """
    keep = (instants > start) & (instants < stop)
    if keep.sum() < 2 * WAKE_FINAL_SAMPLES:
        raise measure.MeasureError(f"too few ph1 samples between {start} and {stop} s")
    times = instants[keep]
    common = (outp[keep] + outn[keep]) / 2
    differential = outp[keep] - outn[keep]
    if final_differential is None:
        final_differential = np.mean(differential[-WAKE_FINAL_SAMPLES:])
    try:
        first = max(measure.settle_index(common, np.mean(common[-WAKE_FINAL_SAMPLES:]), WAKE_CM_MV / 1e3),
                    measure.settle_index(differential, final_differential, WAKE_DIFF_MV / 1e3))
    except measure.MeasureError:
        return None
    return times[first]


def wake_cycles(instants, outp, outn, start, stop):
    """Clock cycles from start until the output stays settled up to stop."""
    settled = settled_from(instants, outp, outn, start, stop)
    if settled is None:
        raise measure.MeasureError("the record ends outside the wake tolerance")
    return cycles_after(start, settled)


def cycles_after(start, instant):
    return int(np.ceil((instant - start) * FCLK - 1e-6))


def wake_figures(instants, outp, outn, start, stop, time, ready, vdd, final_differential=None):
    """Wake-up count, the ready count, and the margin of ready.

    ready_margin_cycles is the time from the first settled ph1 sample to the
    first ph1 sample read after ready rises, so it is negative where ready
    rises before the output has settled. An output still outside the
    tolerance at stop counts the whole window plus one cycle, a lower bound,
    and settled_in_window is 0.
    """
    settled = settled_from(instants, outp, outn, start, stop, final_differential)
    rises = measure.edges(time, ready, vdd / 2, "rise")
    rises = rises[(rises > start - 2 / FCLK) & (rises < stop)]
    if len(rises) == 0:
        raise measure.MeasureError(f"ready does not rise between {start} and {stop} s")
    first_read = instants[instants > rises[0]]
    if len(first_read) == 0:
        raise measure.MeasureError("no ph1 sample after ready rises")
    figures = [("ready_cycles", (rises[0] - start) * FCLK)]
    if settled is None:
        return figures + [("cycles", cycles_after(start, stop) + 1), ("settled_in_window", 0),
                          ("ready_margin_cycles", (first_read[0] - stop) * FCLK)]
    return figures + [("cycles", cycles_after(start, settled)), ("settled_in_window", 1),
                      ("ready_margin_cycles", (first_read[0] - settled) * FCLK)]


def wake(time, columns, vdd, case="12"):
    """Figures of the wake cases of one run of wake.sp.

    Run "12" holds case 1 (enable after a supply ramp with en low) and case 2
    (enable after a power-down that followed operation), each with its ready
    count and margin. Run "3" holds case 3 (a slow supply ramp with en
    already high), counted from the end of the ramp. ready rises during that
    ramp, while the output common mode still follows the supply, so that run
    gives the count alone.
    """
    clock, enable, supply, outp, outn, ready = columns[:6]
    instants, _ = measure.read_ph1(time, clock, clock, vdd)
    outp, outn = np.interp(instants, time, outp), np.interp(instants, time, outn)
    if case == "3":
        start = time[np.nonzero(supply >= 0.995 * supply.max())[0][0]]
        return [("cycles", wake_cycles(instants, outp, outn, start, time[-1]))]
    if case != "12":
        raise measure.MeasureError(f"unknown wake run {case}")
    rises = measure.edges(time, enable, vdd / 2, "rise")
    falls = measure.edges(time, enable, vdd / 2, "fall")
    if len(rises) != 2 or len(falls) != 1:
        raise measure.MeasureError(f"expected two enables and one power-down, saw {len(rises)} and {len(falls)}")
    figures = []
    for start, stop in zip(rises, [falls[0], time[-1]]):
        figures += wake_figures(instants, outp, outn, start, stop, time, ready, vdd)
    return figures


TONE = 200.0
TONE_WINDOW = 1 / TONE
# The filter's response to the tone's start, from the release, falls to
# -85 dB of full scale 2.5 ms after it and -106 dB after 3 ms (charge model,
# hogback.section); a one-period window that starts 1 ms after the release
# reads -49.5 dB from it alone. The windows start 150 cycles (2.5 ms) after
# the last release, where the transient reads -102 dB over a window.
TONE_SETTLE_CYCLES = 150


def tone_start(time, reset, vdd):
    """Start of the first distortion window: TONE_SETTLE_CYCLES after the last release."""
    return measure.releases(time, reset, vdd)[-1] + TONE_SETTLE_CYCLES / FCLK


def window_distortion(instants, samples, start):
    """Distortion of the tone in every one-period window after start.

    The windows end on each whole millisecond from the first that starts at
    start, and the last ends at the last read. Nine harmonics are fitted to
    the reads in each. Returns [(end, distortion_db)] and the amplitudes of
    the last window.
    """
    last = instants[-1]
    if last - TONE_WINDOW < start:
        raise measure.MeasureError("the record holds no whole period after the wake-up")
    ends = [m * 1e-3 for m in range(int(np.ceil((start + TONE_WINDOW) * 1e3)), int(last * 1e3) + 1)]
    figures = []
    for end in ends:
        keep = (instants > end - TONE_WINDOW - 1e-9) & (instants <= end)
        figures.append((end, measure.distortion_db(measure.harmonics(instants[keep], samples[keep], TONE))))
    keep = instants > last - TONE_WINDOW + 0.5 / FCLK
    return figures, measure.harmonics(instants[keep], samples[keep], TONE)


# The fitted distortion reads the whole record from TONE_FIT_FROM after the
# last release: the reads are fitted as the ideal response to the tone's sine
# and cosine (a gain and a phase), the free responses from any state left at
# the release, an offset and the harmonics, so the filter's start-up
# transient needs no time to die out. On the reference record of the section
# before the beta reset (ff_hot, 12.2 ms, Design Notes section 16) it reads
# -54.98 dB over 0.5 to 5.6 ms against -55.04 dB in every window of 8 to
# 12 ms, so a record of 6.2 ms gives the figure of one of 12.2 ms.
TONE_FIT_FROM = 0.5e-3
TONE_HARMONICS = 9


def fitted_distortion(instants, samples, release, sections=None):
    """Distortion of the tone fitted over the record from TONE_FIT_FROM after release.

    Returns the distortion in dB and the amplitudes of the fundamental (from
    the fitted response over the last period) and of each harmonic.
    """
    keep = instants > release + TONE_FIT_FROM
    if instants[-1] - release - TONE_FIT_FROM < TONE_WINDOW:
        raise measure.MeasureError("the record holds no whole period for the fitted distortion")
    omega = 2 * np.pi * TONE
    responses = [ideal_output(instants, release, lambda t, f=f: 0.5 * f(omega * t), sections=sections)
                 for f in (np.sin, np.cos)]
    free = free_responses(instants, release, sections=sections)
    times = instants[keep]
    harmonic_columns = [f(k * omega * times) for k in range(2, TONE_HARMONICS + 1) for f in (np.sin, np.cos)]
    columns = np.column_stack([column[keep] for column in responses + free] + [np.ones(keep.sum())]
                              + harmonic_columns)
    solution, *_ = np.linalg.lstsq(columns, samples[keep], rcond=None)
    fundamental = solution[0] * responses[0][keep] + solution[1] * responses[1][keep]
    last = times > times[-1] - TONE_WINDOW + 0.5 / FCLK
    amplitude = measure.harmonics(times[last], fundamental[last], TONE, count=1)[0]
    pairs = solution[len(solution) - len(harmonic_columns):].reshape(-1, 2)
    amplitudes = [amplitude] + [float(np.hypot(*pair)) for pair in pairs]
    return measure.distortion_db(amplitudes), amplitudes


def tone(time, clock, vout, reset, vdd):
    """Distortion of the full-scale tone, fitted and in every one-period window.

    The windows start TONE_SETTLE_CYCLES after the last release; a record
    too short for one gives the fitted figure alone, with a count of 0.
    """
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    start = tone_start(time, reset, vdd)
    fitted, fit_amplitudes = fitted_distortion(instants, samples, measure.releases(time, reset, vdd)[-1])
    figures = [("thd_fit_db", fitted), ("fundamental_fit_mv", 1e3 * fit_amplitudes[0])]
    if instants[-1] - TONE_WINDOW < start:
        return figures + [("windows", 0)]
    windows, amplitudes = window_distortion(instants, samples, start)
    figures += [("windows", len(windows))]
    figures += [(f"thd_{round(end * 1e3)}ms_db", value) for end, value in windows]
    return figures + [("thd_last_db", measure.distortion_db(amplitudes)),
                      ("fundamental_last_mv", 1e3 * amplitudes[0]),
                      ("third_last_uv", 1e6 * amplitudes[2])]


def section_tone(time, columns, vdd):
    """Section 1 alone with the full-scale tone.

    Section 1's output is read at the end of ph1, where section 2 samples it,
    and the channel output of section 2 likewise. The virtual grounds' common
    mode and the second integrator's tail headroom (supply less tail node),
    and the drain-source voltage less the saturation voltage of its tail
    source and of one input device, are read at the end of both phases,
    over the last window. The fitted distortion of both outputs reads the
    whole record; a record shorter than TONE_SETTLE_CYCLES and a period
    holds no window, and says so with a count of 0.
    """
    clock, s1, s2, reset = columns[:4]
    g2cm, g1cm = columns[5], columns[6]
    headroom, tail_margin, pair_margin = columns[17], columns[23], columns[24]
    start = tone_start(time, reset, vdd)
    release = measure.releases(time, reset, vdd)[-1]
    figures = []
    for name, value, sections in (("s1", s1, _sections()[:1]), ("s2", s2, None)):
        instants, samples = measure.read_ph1(time, value, clock, vdd)
        fitted, _ = fitted_distortion(instants, samples, release, sections)
        figures.append((f"{name}_thd_fit_db", fitted))
        if instants[-1] - TONE_WINDOW < start:
            figures.append((f"{name}_windows", 0))
            continue
        windows, amplitudes = window_distortion(instants, samples, start)
        figures.append((f"{name}_windows", len(windows)))
        figures += [(f"{name}_thd_{round(end * 1e3)}ms_db", thd) for end, thd in windows]
        figures += [(f"{name}_third_last_uv", 1e6 * amplitudes[2])]
    last = time[-1] - TONE_WINDOW
    for phase in ("ph1", "ph2"):
        instants = measure.phase_ends(time, clock, vdd, phase)
        instants = instants[instants > last]
        for name, value in (("g2cm", g2cm), ("g1cm", g1cm)):
            figures.append((f"{name}_{phase}_mv", 1e3 * float(np.mean(np.interp(instants, time, value)))))
        for name, value in (("headroom", headroom), ("tail_margin", tail_margin), ("pair_margin", pair_margin)):
            figures.append((f"{name}_{phase}_min_mv", 1e3 * float(np.min(np.interp(instants, time, value)))))
    return figures


# columns written by each bench, which of them are the integrator reset and
# en, and which are clk, ready and gclk, for the count of sequence faults.
# section_tone has no sequencer, so it counts the restarts alone.
COLUMNS = {"response": 6, "dcgain": 7, "wake": 8, "power": 5, "tone": 6, "section_tone": 25}
RESET_ENABLE = {"response": (2, 3), "dcgain": (2, 4), "wake": (6, 1), "power": (1, 0), "tone": (2, 3),
                "section_tone": (3, 4)}
CLOCK_READY_GCLK = {"response": (0, 4, 5), "dcgain": (0, 5, 6), "wake": (0, 5, 7), "power": (2, 3, 4),
                    "tone": (0, 4, 5)}


def main(argv):
    case = "12"
    if len(argv) == 3 and argv[1] == "--case":
        argv, case = argv[:1], argv[2]
        try:
            case = f"{float(case):g}"
        except ValueError:
            raise SystemExit(f"the wake run must be a number, not {case}") from None
    if len(argv) != 1 or argv[0] not in COLUMNS:
        raise SystemExit(f"usage: python3 -m hogback.post {{{','.join(COLUMNS)}}} [--case RUN]")
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    time, columns = measure.read_columns(folder / f"{bench}.txt", COLUMNS[bench])
    figures = []
    if bench == "wake":
        figures = wake(time, columns, vdd, case)
    elif bench == "dcgain":
        figures = dcgain(time, *columns[:6], vdd)
    elif bench == "response":
        figures = list(response(time, *columns[:3], vdd).items())
    elif bench == "tone":
        figures = tone(time, *columns[:3], vdd)
    elif bench == "section_tone":
        figures = section_tone(time, columns, vdd)

    # sequence faults
    reset, enable = (columns[k] for k in RESET_ENABLE[bench])
    count = measure.restarts(time, reset, enable, vdd)
    parts = []
    if bench in CLOCK_READY_GCLK:
        clock, ready, gclk = (columns[k] for k in CLOCK_READY_GCLK[bench])
        parts = [("ready_falls", measure.ready_falls(time, ready, enable, vdd)),
                 ("missing_gclk_periods", measure.missing_gclk_periods(time, clock, gclk, ready, enable, vdd))]
    figures[:0] = [("restarts", count + sum(value for _, value in parts))] + parts
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

# ----------------------------------------------------------------------------
# post.py  figures from the channel benches' waveforms
# ----------------------------------------------------------------------------
"""python3 -m hogback.post BENCH [--case RUN], run in the bench's run folder
or with SIGNOFF_DIR set. Prints figures as 'name = value' lines."""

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
RESPONSE_WINDOW = (1.8e-3, 2.8e-3)
DCGAIN_SWITCH = 1.1e-3
DCGAIN_FIT_FROM = 0.6e-3
# relative change of C1 and S22 for the two dynamic columns of the fit
DCGAIN_NUDGE = 1e-3


def _window(instants, values, start, stop):
    keep = (instants >= start) & (instants <= stop)
    if keep.sum() < 4:
        raise measure.MeasureError(f"fewer than four ph1 samples between {start} and {stop} s")
    return instants[keep], values[keep]


def response(time, clock, vout, vdd):
    """Gain at 1 kHz and rejection at 4 kHz, both against the DC gain.

    The input is a step of RESPONSE_STEP with both tones, so the constant term of the
    fit is the DC output. The channel is symmetric in a run without mismatch,
    so its offset is not removed here.
    """
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    freqs = list(TONES)
    amplitudes, constant = measure.fit_tones(*_window(instants, samples, *RESPONSE_WINDOW), freqs)
    dc_db = measure.db(constant / RESPONSE_STEP)
    gains = [amplitude / TONES[freq] for amplitude, freq in zip(amplitudes, freqs)]
    return {
        "dc_gain_db": dc_db,
        "gain_1k_db": measure.db(gains[0]) - dc_db,
        "reject_4k_db": dc_db - measure.db(gains[1]),
    }


def _sections():
    return [design.capacitors(1), design.capacitors(2)]


def ideal_output(instants, release, stimulus, nudge=None):
    """The ideal channel's output at the given ph1 ends, from rest at release.

    nudge names a branch whose capacitors are scaled by 1 + DCGAIN_NUDGE.
    """
    after = instants > release
    ideal = np.zeros(len(instants))
    sections = _sections()
    if nudge:
        sections = [dict(caps, **{nudge: caps[nudge] * (1 + DCGAIN_NUDGE)}) for caps in sections]
    ideal[after] = section.cascade(sections, stimulus(instants[after]))
    return ideal


def free_responses(instants, release, count=8):
    """The ideal channel's response to a unit impulse at each of the first
    ph1 ends after release. Together they span every initial state of the
    two sections, so a fit can absorb whatever charge the reset left."""
    after = np.nonzero(instants > release)[0]
    sections = _sections()
    columns = []
    for index in range(count):
        impulse = np.zeros(len(after))
        impulse[index] = 1.0
        response = np.zeros(len(instants))
        response[after] = section.cascade(sections, impulse)
        columns.append(response)
    return columns


def dcgain(time, clock, vout, reset, vdd):
    """DC gain from a +STEP and a -STEP input, fitted to the ideal response.

    Samples from DCGAIN_FIT_FROM on are fitted as gain times the ideal
    output, plus two columns for a small shift of the poles (C1 and S22
    nudged), the free responses from any state left at release, and an
    offset. The pole and free-response columns settle to zero, so the gain
    is the DC gain, and no transient needs to have died out.
    """
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    releases = measure.edges(time, reset, vdd / 2, "fall")
    if len(releases) != 1:
        raise measure.MeasureError(f"expected one integrator release, saw {len(releases)}")
    stimulus = lambda t: np.where(t < DCGAIN_SWITCH, STEP, -STEP)
    ideal = ideal_output(instants, releases[0], stimulus)
    shifts = [ideal_output(instants, releases[0], stimulus, name) - ideal for name in ("c1", "s22")]
    free = free_responses(instants, releases[0])
    keep = instants > DCGAIN_FIT_FROM
    if keep.sum() < 40:
        raise measure.MeasureError("too few samples for the DC gain fit")
    columns = np.column_stack([ideal[keep], *(column[keep] for column in shifts + free), np.ones(keep.sum())])
    solution, *_ = np.linalg.lstsq(columns, samples[keep], rcond=None)
    residual = samples[keep] - columns @ solution
    return {"dc_gain_db": measure.db(solution[0]), "offset_mv": 1e3 * solution[-1],
            "fit_residual_mv": 1e3 * float(np.sqrt(np.mean(residual ** 2)))}


WAKE_CM_MV = 10.0
WAKE_DIFF_MV = 5.0
WAKE_FINAL_SAMPLES = 4


def wake_cycles(instants, outp, outn, start, stop):
    """Clock cycles from start until the output stays settled up to stop.

    The final value is the mean of the last ph1 samples before stop. Common
    mode must stay within WAKE_CM_MV and the differential output within
    WAKE_DIFF_MV of it.
    """
    keep = (instants > start) & (instants < stop)
    if keep.sum() < 2 * WAKE_FINAL_SAMPLES:
        raise measure.MeasureError(f"too few ph1 samples between {start} and {stop} s")
    times = instants[keep]
    common = (outp[keep] + outn[keep]) / 2
    differential = outp[keep] - outn[keep]
    first = max(measure.settle_index(common, np.mean(common[-WAKE_FINAL_SAMPLES:]), WAKE_CM_MV / 1e3),
                measure.settle_index(differential, np.mean(differential[-WAKE_FINAL_SAMPLES:]), WAKE_DIFF_MV / 1e3))
    return int(np.ceil((times[first] - start) * FCLK - 1e-6))


def wake(time, columns, vdd, case="12"):
    """Cycles for the wake cases of one run of wake.sp.

    Run "12" holds case 1 (enable after a supply ramp with en low) and case 2
    (enable after a power-down that followed operation); run "3" holds case 3
    (a slow supply ramp with en already high), counted from the end of the
    ramp. Run "4" holds case 1 alone, with no power-down before the end.
    """
    clock, enable, supply, outp, outn, ready = columns
    instants, _ = measure.read_ph1(time, clock, clock, vdd)
    sample = lambda value: np.interp(instants, time, value)
    if case == "3":
        starts = [time[np.nonzero(supply >= 0.995 * supply.max())[0][0]]]
        stops = [time[-1]]
    elif case == "12":
        rises = measure.edges(time, enable, vdd / 2, "rise")
        falls = measure.edges(time, enable, vdd / 2, "fall")
        if len(rises) != 2 or len(falls) != 1:
            raise measure.MeasureError(f"expected two enables and one power-down, saw {len(rises)} and {len(falls)}")
        starts, stops = list(rises), [falls[0], time[-1]]
    elif case == "4":
        rises = measure.edges(time, enable, vdd / 2, "rise")
        falls = measure.edges(time, enable, vdd / 2, "fall")
        if len(rises) != 1 or len(falls):
            raise measure.MeasureError(f"expected one enable and no power-down, saw {len(rises)} and {len(falls)}")
        starts, stops = list(rises), [time[-1]]
    else:
        raise measure.MeasureError(f"unknown wake run {case}")
    figures = []
    ready_rises = measure.edges(time, ready, vdd / 2, "rise")
    for start, stop in zip(starts, stops):
        figures.append(("cycles", wake_cycles(instants, sample(outp), sample(outn), start, stop)))
        later = ready_rises[(ready_rises > start - 2 / FCLK) & (ready_rises < stop)]
        if len(later):
            figures.append(("ready_cycles", (later[0] - start) * FCLK))
    return figures


BENCHES = {"response": response, "dcgain": dcgain}
COLUMNS = {"response": 2, "dcgain": 3, "wake": 6}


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
    if bench == "wake":
        figures = wake(time, columns, vdd, case)
    else:
        figures = BENCHES[bench](time, *columns, vdd).items()
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

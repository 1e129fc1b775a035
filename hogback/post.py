# ----------------------------------------------------------------------------
# post.py  figures from the channel benches' waveforms
# ----------------------------------------------------------------------------
"""python3 -m hogback.post BENCH, run in the bench's run folder or with
SIGNOFF_DIR set. Prints figures as 'name = value' lines."""

import os
import sys
from pathlib import Path

import numpy as np

from hogback import measure

FCLK = 60e3

# stimulus of response.sp and dcgain.sp, differential volts
STEP = 0.2
TONES = {1000.0: 0.2, 4000.0: 0.4}
RESPONSE_SWITCH = 3e-3
RESPONSE_WINDOWS = ((2e-3, 3e-3), (5e-3, 6e-3))
DCGAIN_WINDOWS = ((1.2e-3, 1.5e-3), (2.7e-3, 3.0e-3))


def _window(instants, values, start, stop):
    keep = (instants >= start) & (instants <= stop)
    if keep.sum() < 4:
        raise measure.MeasureError(f"fewer than four ph1 samples between {start} and {stop} s")
    return instants[keep], values[keep]


def response(time, clock, vout, vdd):
    """Gain at 1 kHz and rejection at 4 kHz, both against the DC gain."""
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    freqs = list(TONES)
    fits = [measure.fit_tones(*_window(instants, samples, *window), freqs) for window in RESPONSE_WINDOWS]
    dc_gain = (fits[0][1] - fits[1][1]) / (2 * STEP)
    amplitudes = [np.mean([fit[0][k] for fit in fits]) / TONES[freq] for k, freq in enumerate(freqs)]
    dc_db = measure.db(dc_gain)
    return {
        "dc_gain_db": dc_db,
        "gain_1k_db": measure.db(amplitudes[0]) - dc_db,
        "reject_4k_db": dc_db - measure.db(amplitudes[1]),
    }


def dcgain(time, clock, vout, vdd):
    """DC gain from a +STEP and a -STEP input, which cancels the offset."""
    instants, samples = measure.read_ph1(time, vout, clock, vdd)
    levels = [np.mean(_window(instants, samples, *window)[1]) for window in DCGAIN_WINDOWS]
    return {"dc_gain_db": measure.db((levels[0] - levels[1]) / (2 * STEP)),
            "offset_mv": 1e3 * (levels[0] + levels[1]) / 2}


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


def wake(time, columns, vdd):
    """Cycles for the three wake cases of wake.sp."""
    clock1, enable1, outp1, outn1, clock2, supply2, outp2, outn2, ready1, ready2 = columns
    instants1, _ = measure.read_ph1(time, clock1, clock1, vdd)
    instants2, _ = measure.read_ph1(time, clock2, clock2, vdd)
    sample = lambda instants, value: np.interp(instants, time, value)
    rises = measure.edges(time, enable1, vdd / 2, "rise")
    falls = measure.edges(time, enable1, vdd / 2, "fall")
    if len(rises) != 2 or len(falls) != 1:
        raise measure.MeasureError(f"expected two enables and one power-down, saw {len(rises)} and {len(falls)}")
    ramp_end = time[np.nonzero(supply2 >= 0.995 * supply2.max())[0][0]]
    cases = [(instants1, outp1, outn1, rises[0], falls[0]),
             (instants1, outp1, outn1, rises[1], time[-1]),
             (instants2, outp2, outn2, ramp_end, time[-1])]
    figures = []
    for instants, outp, outn, start, stop in cases:
        figures.append(("cycles", wake_cycles(instants, sample(instants, outp), sample(instants, outn), start, stop)))
    for number, (ready, start) in enumerate(((ready1, rises[0]), (ready1, rises[1]), (ready2, ramp_end)), 1):
        later = measure.edges(time, ready, vdd / 2, "rise")
        later = later[later > start - 2 / FCLK]
        figures.append((f"ready_case{number}_cycles", (later[0] - start) * FCLK if len(later) else -1))
    return figures


BENCHES = {"response": response, "dcgain": dcgain}
COLUMNS = {"response": 2, "dcgain": 2, "wake": 10}


def main(argv):
    if len(argv) != 1 or argv[0] not in COLUMNS:
        raise SystemExit(f"usage: python3 -m hogback.post {{{','.join(COLUMNS)}}}")
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    time, columns = measure.read_columns(folder / f"{bench}.txt", COLUMNS[bench])
    if bench == "wake":
        figures = wake(time, columns, vdd)
    else:
        figures = BENCHES[bench](time, *columns, vdd).items()
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

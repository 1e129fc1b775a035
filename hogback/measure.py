# ----------------------------------------------------------------------------
# measure.py  waveform measurements for the channel benches
# ----------------------------------------------------------------------------
"""Readings of sampled outputs. Each reading fails loudly on bad input."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Columns of an ngspice wrdata file: x, y pairs, count vectors.

    Returns (x, [y1, y2, ...]). A missing file, a short line or a word that is
    not a number fails.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def edges(time, clock, level, direction="fall"):
    """Instants where the clock crosses level, falling or rising."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if len(time) != len(clock) or len(time) < 2:
        raise MeasureError("clock and time differ in length or are empty")
    above = clock > level
    if direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {direction}")
    share = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


READ_LEAD = 20e-9


def phase_ends(time, clock, vdd, phase="ph1", lead=READ_LEAD):
    """Instants just before the end of each ph1 (clock falls) or ph2 (clock rises)."""
    direction = {"ph1": "fall", "ph2": "rise"}[phase]
    instants = edges(time, clock, vdd / 2, direction) - lead
    return instants[instants > time[0]]


def read_ph1(time, value, clock, vdd, lead=READ_LEAD):
    """Output at the end of ph1: just before each falling edge of the clock pin.

    ph1 is the clock high, so the output is read at the falling edge, never at
    the rising one, where the resampler is still in reset.
    """
    instants = phase_ends(time, clock, vdd, "ph1", lead)
    if len(instants) == 0:
        raise MeasureError("no falling clock edge in the record")
    return instants, np.interp(instants, time, value)


def fit_tones(times, values, freqs, extra=()):
    """Least-squares amplitudes of the tones, and the constant term.

    extra holds further columns, one value a sample, fitted alongside and
    dropped from the result.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    extra = [np.asarray(column, float) for column in extra]
    if any(len(column) != len(times) for column in extra):
        raise MeasureError("an extra column differs in length from the samples")
    if len(times) != len(values) or len(times) < 2 * len(freqs) + len(extra) + 2:
        raise MeasureError("too few samples for the fit")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    span = times[-1] - times[0]
    for freq in freqs:
        if span * freq < 0.9:
            raise MeasureError(f"the window holds less than one period of {freq} Hz")
    columns = [np.ones_like(times)]
    for freq in freqs:
        columns += [np.sin(2 * math.pi * freq * times), np.cos(2 * math.pi * freq * times)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns + extra), values, rcond=None)
    amplitudes = [math.hypot(solution[1 + 2 * k], solution[2 + 2 * k]) for k in range(len(freqs))]
    return amplitudes, float(solution[0])


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"cannot take the level of {ratio}")
    return 20 * math.log10(ratio)


def settle_index(values, final, tolerance):
    """First index from which every value stays within tolerance of final."""
    values = np.abs(np.asarray(values, float) - final)
    outside = np.nonzero(values > tolerance)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(values) - 1:
        raise MeasureError("the record ends outside the tolerance")
    return int(outside[-1] + 1)


RESTART_EN_DELAY = 5e-6


def _same_length(time, *columns):
    if any(len(column) != len(time) for column in columns):
        raise MeasureError("the columns differ in length from the time axis")


def _edges_or_fail(time, line, vdd, direction, message):
    found = edges(time, line, vdd / 2, direction)
    if len(found) == 0:
        raise MeasureError(message)
    return found


def _with_enable(time, line, enable, vdd, first, direction):
    """Edges of line after first, with en still high RESTART_EN_DELAY later."""
    found = edges(time, line, vdd / 2, direction)
    found = found[found > first]
    return int(np.sum(np.interp(found + RESTART_EN_DELAY, time, enable) > vdd / 2))


def releases(time, reset, vdd):
    """Instants at which the integrator reset falls; at least one."""
    return _edges_or_fail(time, reset, vdd, "fall", "the integrators are never released")


def restarts(time, reset, enable, vdd):
    """Rises of the integrator reset with en high, after the first release.

    A reset that follows en falling is a power-down, not a restart. The
    benches ramp en over 2 us, and the sequencer's gate switches before the
    pin reads half the supply (0.35 us before it in the power bench at tt),
    so en is read RESTART_EN_DELAY after each rise, when a falling en has
    ended its ramp.
    """
    _same_length(time, reset, enable)
    return _with_enable(time, reset, enable, vdd, releases(time, reset, vdd)[0], "rise")


def ready_rises(time, ready, vdd):
    """Instants at which ready rises; at least one."""
    return _edges_or_fail(time, ready, vdd, "rise", "ready never rises")


def ready_falls(time, ready, enable, vdd):
    """Falls of ready with en high, after ready first rises.

    en is read RESTART_EN_DELAY after each fall, as for restarts, so a fall
    that follows en falling is a power-down.
    """
    _same_length(time, ready, enable)
    return _with_enable(time, ready, enable, vdd, ready_rises(time, ready, vdd)[0], "fall")


def missing_gclk_periods(time, clock, gclk, ready, enable, vdd):
    """Periods of clk in which gclk does not rise, with en high after ready rises.

    A period runs from one fall of clk to the next, so the rise of clk and
    the gclk rise that follows it lie in the same period for any gate delay
    under half a period. A period is checked when it starts after a rise of
    ready and en stays high from the latest such rise until
    RESTART_EN_DELAY after the period ends. After a power-down that rise
    precedes it, so the periods before ready rises again are not checked.
    A record with no period to check fails.
    """
    _same_length(time, clock, gclk, ready, enable)
    rises = ready_rises(time, ready, vdd)
    falls = edges(time, clock, vdd / 2, "fall")
    starts, ends = falls[:-1], falls[1:]

    # latest ready rise before each period
    latest = np.searchsorted(rises, starts, side="right") - 1
    armed = rises[np.maximum(latest, 0)]

    # en high from that rise to the delayed end
    enable_falls = edges(time, enable, vdd / 2, "fall")
    dropped = (np.searchsorted(enable_falls, ends + RESTART_EN_DELAY, side="right")
               > np.searchsorted(enable_falls, armed, side="right"))
    checked = (latest >= 0) & ~dropped & (np.interp(armed, time, enable) > vdd / 2)
    if not checked.any():
        raise MeasureError("no whole clock period with en high after ready rises")

    gated = edges(time, gclk, vdd / 2, "rise")
    counts = np.searchsorted(gated, ends) - np.searchsorted(gated, starts)
    return int(np.sum(checked & (counts == 0)))


def harmonics(times, values, fundamental, count=9):
    """Amplitudes of the fundamental and its harmonics up to count, in order."""
    amplitudes, _ = fit_tones(times, values, [fundamental * k for k in range(1, count + 1)])
    return amplitudes


def distortion_db(amplitudes):
    """Total harmonic distortion of amplitudes from harmonics(), in dB."""
    return db(math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0])

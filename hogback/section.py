# ----------------------------------------------------------------------------
# section.py  charge-level model of one lowpass section
# ----------------------------------------------------------------------------
"""Charge conservation at each virtual ground, one clock phase at a time.

ph1 is the input phase: the second amplifier is a charge amplifier with
(alpha + beta) C2 as feedback, N02 C2 takes the change of the input since the
end of the previous ph1, S01 C1 samples the input and I12 C2 samples the first
integrator. In ph2 C2 integrates the charges of alpha C2, I12 C2 and S22 C2,
the first integrator takes S01 C1 and S21 C1, and the resampler samples the
second integrator, which it holds through the next ph1.

All voltages are differential, in volts, and every amplifier is ideal.
"""

import numpy as np


def simulate(caps, vin_ph1, vin_ph2=None, switched_feedin=True):
    """Section output at the end of each ph1 for the input at the end of each ph1.

    With switched_feedin False the N02 C2 input plate stays on the input in
    ph2 as well (the original section), and vin_ph2 gives the input at the end
    of each ph2.
    """
    vin_ph1 = np.asarray(vin_ph1, dtype=float)
    if not switched_feedin and vin_ph2 is None:
        raise ValueError("an unswitched feed-in needs the input at the end of ph2")
    c1, s01, s21 = caps["c1"], caps["s01"], caps["s21"]
    c2, n02, alpha, beta, i12, s22 = (caps[name] for name in ("c2", "n02", "alpha", "beta", "i12", "s22"))

    v1 = v2 = held = plate = 0.0
    out = np.empty(len(vin_ph1))
    for n, ve in enumerate(vin_ph1):
        # ph1: resampler holds the last ph2 value
        out[n] = held
        charge_amp = -n02 / (alpha + beta) * (ve - plate)
        plate = ve
        sampled_v1 = v1

        # ph2: both integrators
        kick = 0.0
        if not switched_feedin:
            kick = -n02 * (vin_ph2[n] - plate)
            plate = vin_ph2[n]
        v2 = (c2 * v2 + alpha * charge_amp + i12 * sampled_v1 + kick) / (c2 + s22)
        v1 = v1 + (-s01 * ve - s21 * v2) / c1
        held = v2
    return out


def cascade(sections, vin_ph1, vin_ph2=None, switched_feedin=True):
    """Channel output at the end of each ph1: sections in cascade.

    A section's output is held by its resampler through ph1 and reset in ph2,
    so the next section sees the same value at the end of both phases only in
    the held case.
    """
    signal, signal_ph2 = np.asarray(vin_ph1, float), vin_ph2
    for caps in sections:
        signal = simulate(caps, signal, signal_ph2, switched_feedin)
        signal_ph2 = signal
    return signal


def clock_times(periods, fs):
    """End of ph1 and end of ph2 of each period, ph1 being the first half."""
    start = np.arange(periods) / fs
    return start + 0.5 / fs, start + 1.0 / fs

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

All voltages are differential, in volts, and every amplifier is ideal but
for an input offset, which holds its virtual ground at that voltage.
"""

import numpy as np


def simulate(caps, vin_ph1, vin_ph2=None, switched_feedin=True, offsets=(0.0, 0.0, 0.0),
             scale=None, compensated=(False, False), residual=0.0, start=None):
    """Section output at the end of each ph1 for the input at the end of each ph1.

    With switched_feedin False the N02 C2 input plate stays on the input in
    ph2 as well (the original section), and vin_ph2 gives the input at the end
    of each ph2. offsets are the input offsets of the first integrator, the
    second integrator and the resampler, each a number or an array of draws.
    The section starts from the reset state, with no charge on the
    integrating capacitors, unless start gives (v1, v2, held, plate).

    scale multiplies every integrator input branch in each period (a boost),
    one column for each integrator or one for both.
    compensated marks the first integrator (offset-compensated by correlated
    double sampling) and the resampler (autozeroed), whose offset is then
    multiplied by residual where it would be stored or passed on.
    """
    vin_ph1 = np.asarray(vin_ph1, dtype=float)
    if not switched_feedin and vin_ph2 is None:
        raise ValueError("an unswitched feed-in needs the input at the end of ph2")
    c1, s01, s21 = caps["c1"], caps["s01"], caps["s21"]
    c2, n02, alpha, beta, i12, s22 = (caps[name] for name in ("c2", "n02", "alpha", "beta", "i12", "s22"))
    scale = np.ones((len(vin_ph1), 2)) if scale is None else np.asarray(scale, dtype=float)
    if scale.ndim == 1:
        scale = np.column_stack((scale, scale))
    cds1, autozero = compensated

    e1, e2, e3 = (np.asarray(value, dtype=float) for value in offsets)
    stored1 = e1 * residual if cds1 else e1
    passed3 = e3 * residual if autozero else e3
    if start is None:
        v1, v2, held, plate = e1, e2, 0.0, 0.0
    else:
        v1, v2, held, plate = start
    out = []
    for n, ve in enumerate(vin_ph1):
        k1, k2 = scale[n]

        # ph1: resampler holds the last ph2 value
        out.append(held + passed3)
        charge_amp = -n02 / (alpha + beta) * (ve - plate) + beta / (alpha + beta) * e2
        plate = ve
        sampled_v1 = v1

        # ph2: both integrators
        kick = 0.0
        if not switched_feedin:
            kick = -n02 * (vin_ph2[n] - plate)
            plate = vin_ph2[n]
        v2 = (c2 * v2 + k2 * (alpha * charge_amp + i12 * sampled_v1 + kick + (i12 + s22) * e2)) / (c2 + k2 * s22)
        v1 = v1 + k1 * (-s01 * ve - s21 * v2 + (s01 + s21) * stored1) / c1
        held = v2
    return np.array(out)


def settled_state(caps, offsets, vin=0.0):
    """Integrator outputs at which the offsets and a constant input balance.

    Returns (v1, v2, held, plate), the start that leaves nothing to settle.
    """
    c1, s01, s21 = caps["c1"], caps["s01"], caps["s21"]
    alpha, beta, i12, s22 = (caps[name] for name in ("alpha", "beta", "i12", "s22"))
    e1, e2, _ = (np.asarray(value, dtype=float) for value in offsets)
    v2 = ((s01 + s21) * e1 - s01 * vin) / s21
    v1 = (s22 * v2 - (alpha * beta / (alpha + beta) + i12 + s22) * e2) / i12
    return v1, v2, v2, vin


def cascade(sections, vin_ph1, vin_ph2=None, switched_feedin=True, offsets=None):
    """Channel output at the end of each ph1: sections in cascade.

    A section's output is held by its resampler through ph1 and reset in ph2,
    so the next section sees the same value at the end of both phases only in
    the held case. offsets holds one triple per section.
    """
    signal, signal_ph2 = np.asarray(vin_ph1, float), vin_ph2
    offsets = offsets or [(0.0, 0.0, 0.0)] * len(sections)
    for caps, section_offsets in zip(sections, offsets):
        signal = simulate(caps, signal, signal_ph2, switched_feedin, section_offsets)
        signal_ph2 = signal
    return signal


def offset_settling(sections, periods=400, after=15):
    """Output error per volt of each amplifier's offset, after the release.

    Returns, for each amplifier in channel order, the final output offset and
    the distance from it of the output 'after' periods after the integrators
    are released, both per volt of input offset.
    """
    count = 3 * len(sections)
    figures = []
    for index in range(count):
        offsets = np.zeros(count)
        offsets[index] = 1.0
        out = cascade(sections, np.zeros(periods), offsets=offsets.reshape(-1, 3).tolist())
        figures.append((out[-1], abs(out[after] - out[-1])))
    return figures


def clock_times(periods, fs):
    """End of ph1 and end of ph2 of each period, ph1 being the first half."""
    start = np.arange(periods) / fs
    return start + 0.5 / fs, start + 1.0 / fs


if __name__ == "__main__":
    from hogback import design

    names = ("s1 int1", "s1 int2", "s1 res", "s2 int1", "s2 int2", "s2 res")
    sections = [design.capacitors(1), design.capacitors(2)]
    print("amplifier  final offset (V/V)  error 15 periods after release (V/V)")
    for name, (final, error) in zip(names, offset_settling(sections)):
        print(f"{name:9s}  {final:+18.3f}  {error:36.3f}")

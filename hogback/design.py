# ----------------------------------------------------------------------------
# design.py  section coefficients and capacitor ratios
# ----------------------------------------------------------------------------
"""Modified Fleischer-Laker type-F lowpass section, from the design equations
of Spectral Separation Filters Applied to Audio Processing Using
Switched-Capacitor Techniques (Chapter 5.2, Table 5.7; scaling as Chapter 5.3).
"""

import math
from dataclasses import dataclass

FS = 60e3
F0 = 1e3
UNIT_PF = 0.1

BRANCHES = ("c1", "s01", "s21", "c2", "n02", "alpha", "beta", "i12", "s22", "cr")

# resampler capacitor in units of the section's smallest branch
RESAMPLER_UNITS = 4


@dataclass(frozen=True)
class Coefficients:
    sigma: float
    g1: float
    eta: float
    epsilon: float
    s01: float
    s21: float
    i12: float
    s22: float
    n02: float
    alpha: float
    beta: float


def coefficients(fs=FS, f0=F0):
    """Butterworth (Q = 0.7071) lowpass, bilinear and prewarped."""
    sigma = math.tan(math.pi * f0 / fs)
    den = sigma * sigma - math.sqrt(2) * sigma + 1
    g1 = sigma * sigma / den
    eta = -2 * (1 - sigma * sigma) / den
    epsilon = (sigma * sigma + math.sqrt(2) * sigma + 1) / den
    s21 = math.sqrt(eta + epsilon + 1)
    n02 = math.sqrt(g1)
    return Coefficients(sigma, g1, eta, epsilon, s01=4 * g1 / s21, s21=s21, i12=s21, s22=epsilon - 1,
                        n02=n02, alpha=n02 / (1 - n02), beta=1.0)


def peak_first_integrator(k, points=20000):
    """Peak gain from the section input to the first integrator output."""
    import numpy as np

    w = np.linspace(1e-4, math.pi, points)
    zi = np.exp(-1j * w)
    den = (k.s22 + 1) + (k.i12 * k.s21 - k.s22 - 2) * zi + zi ** 2
    h2 = -k.g1 * (zi ** 2 + (k.i12 * k.s01 - 2 * k.g1) / k.g1 * zi + 1) / den
    v1 = -(k.s01 + k.s21 * h2) / (1 - zi)
    return float(np.abs(v1).max())


def capacitors(smallest_units=1, fs=FS, f0=F0):
    """Branch capacitors of one side in units, scaled for dynamic range and area.

    Every capacitor on an amplifier output is multiplied by that output's peak
    gain, then each virtual-ground group is divided by its smallest member.
    """
    k = coefficients(fs, f0)
    k1 = peak_first_integrator(k)
    first = {"c1": k1, "s01": k.s01, "s21": k.s21}
    second = {"c2": 1.0, "n02": k.n02, "alpha": k.alpha, "beta": k.beta, "i12": k.i12 * k1, "s22": k.s22}
    units = {}
    for group in (first, second):
        least = min(group.values())
        units.update({name: smallest_units * value / least for name, value in group.items()})
    units["cr"] = float(RESAMPLER_UNITS)
    return {name: units[name] for name in BRANCHES}


def cascade_response_db(freqs, fs=FS, f0=F0):
    """Gain of the ideal two-section channel at the end of ph1, in dB.

    Each section is the bilinear Butterworth lowpass with the resampler's
    delay and a sign inversion, as the charge-level model gives it.
    """
    import numpy as np

    k = coefficients(fs, f0)
    zi = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / fs)
    den = (k.s22 + 1) + (k.i12 * k.s21 - k.s22 - 2) * zi + zi ** 2
    one = -k.g1 * (zi ** 2 + 2 * zi + 1) / den * zi
    return 20 * np.log10(np.abs(one * one))


if __name__ == "__main__":
    k = coefficients()
    print(k)
    for number, smallest in ((1, 1), (2, 2)):
        caps = capacitors(smallest)
        print(f"section {number}: " + " ".join(f"{n}={v:.4f}" for n, v in caps.items()),
              f"total={sum(caps.values()):.2f}")

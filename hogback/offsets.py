# ----------------------------------------------------------------------------
# offsets.py  wake-up with amplifier offsets, candidate fixes
# ----------------------------------------------------------------------------
"""Random amplifier offsets through the charge model, one candidate at a time.

Period n of a run is the end of ph1 of clock cycle 5 + n, since the
integrator reset is released at cycle 5, and the wake limit is read at n = 15.
"""

import math

import numpy as np

from hogback import design, measure, section

FS = design.FS
RELEASE_CYCLE = 5
AFTER = 15
LIMIT = 5e-3
PERIODS = 400
DRAWS = 400
SEED = 20240
OPEN_LOOP_GAIN = 10 ** (80 / 20)

# OTA input offset sigma in volts, benches/ota_offset.sp over 30 fixed seeds
SIGMA = {
    "tt":      5.56e-3,
    "ss_cold": 5.39e-3,
    "ff_hot":  5.53e-3,
}

# upper 95 % bound of a sigma taken from 30 samples
SIGMA_MARGIN = math.sqrt(29 / 17.708)


# ============================================================================
# Candidates
# ============================================================================
def plain():
    return {}


def cds():
    return {"compensated": (True, False)}


def autozero():
    return {"compensated": (False, True)}


def cds_autozero():
    return {"compensated": (True, True)}


def boost(k, periods):
    return {"boost": (k, periods)}


def settled(partial=False):
    return {"start": "c2" if partial else "settled"}


def combine(*candidates):
    merged = {}
    for candidate in candidates:
        merged.update(candidate)
    return merged


# ============================================================================
# Runs
# ============================================================================
def sections():
    return [design.capacitors(1), design.capacitors(2)]


def draw(sigma, count=DRAWS, seed=SEED):
    """Offsets of the six amplifiers in channel order, shape (6, count)."""
    return sigma * np.random.default_rng(seed).standard_normal((6, count))


def section_options(candidate, periods, caps, offsets, vin):
    options = {"residual": 1 / OPEN_LOOP_GAIN}
    if "compensated" in candidate:
        options["compensated"] = candidate["compensated"]
    if "boost" in candidate:
        k, count = candidate["boost"]
        scale = np.ones(periods)
        scale[:count] = k
        options["scale"] = scale
    start = candidate.get("start")
    if start == "settled":
        options["start"] = section.settled_state(caps, offsets, vin)
    elif start == "c2":
        # int1 with S01 to VCMI and S21 as feedback leaves 2 e1 on its output,
        # which C2 takes against the second amplifier's virtual ground
        e1, e2, _ = offsets
        options["start"] = (e1, (caps["s01"] + caps["s21"]) / caps["s21"] * e1, 0.0 * e1, 0.0)
    return options


def run(candidate, offsets, vin=None, periods=PERIODS):
    """Channel output at the end of each ph1 after release, one column a draw."""
    offsets = np.asarray(offsets, dtype=float)
    signal = np.zeros((periods,) + offsets.shape[1:]) if vin is None else np.asarray(vin, dtype=float)
    settled_input = np.zeros(offsets.shape[1:])
    for number, caps in enumerate(sections()):
        triple = tuple(offsets[3 * number:3 * number + 3])
        options = section_options(candidate, periods, caps, triple, settled_input)
        signal = section.simulate(caps, signal, offsets=triple, **options)
        settled_input = (caps["s01"] + caps["s21"]) / caps["s21"] * triple[0] - settled_input + triple[2] * (
            options["residual"] if options.get("compensated", (False, False))[1] else 1.0)
    return signal


def settling(out, limit=LIMIT, after=AFTER):
    """Wake figures of a batch of runs, the last period taken as final."""
    final = out[-1]
    error = np.abs(out - final)
    outside = error > limit
    last = np.where(outside.any(axis=0), len(out) - np.argmax(outside[::-1], axis=0), 0)
    return {
        "within": float(np.mean(error[after] <= limit)),
        "period_99": int(np.sort(last)[math.ceil(0.99 * len(last)) - 1]),
        "period_all": int(last.max()),
        "final_sigma": float(np.std(final)),
    }


def response(candidate, periods=1200):
    """Gain at 1 kHz and rejection at 4 kHz in dB, no offsets."""
    end_ph1, _ = section.clock_times(periods, FS)
    figures = []
    for freq in (1e3, 4e3):
        vin = np.sin(2 * math.pi * freq * end_ph1)
        out = run(candidate, np.zeros(6), vin, periods)
        (amplitude,), _ = measure.fit_tones(end_ph1[periods // 2:], out[periods // 2:], [freq])
        figures.append(measure.db(amplitude))
    return figures[0], -figures[1]


def evaluate(candidate, sigma, seed=SEED):
    figures = settling(run(candidate, draw(sigma, seed=seed)))
    figures["gain_1k"], figures["reject_4k"] = response(candidate)
    return figures


def needed_sigma(candidate=None, fraction=0.99, seed=SEED):
    """Offset sigma at which the given fraction of draws meets the limit."""
    out = run(candidate or plain(), draw(1.0, seed=seed))
    error = np.sort(np.abs(out[AFTER] - out[-1]))
    return LIMIT / error[math.ceil(fraction * len(error)) - 1]


def smallest_boost(base=None, sigma=max(SIGMA.values()), ks=(2, 3, 4, 5, 6, 8), periods=range(1, AFTER + 1)):
    """Least boost (k, M), k first, after which 99 % of draws stay within the limit."""
    for k in ks:
        for count in periods:
            candidate = combine(base or plain(), boost(k, count))
            figures = settling(run(candidate, draw(sigma)))
            if figures["within"] >= 0.99 and figures["period_99"] <= AFTER:
                return k, count
    return None


# ============================================================================
# Report
# ============================================================================
CANDIDATES = {
    "none":                      plain(),
    "a  CDS on both int1":       cds(),
    "b  autozeroed resamplers":  autozero(),
    "a+b":                       cds_autozero(),
    "e  settled reset, exact":   settled(),
    "e  settled reset, C2 only": settled(partial=True),
    "e  C2 only + b":            combine(settled(partial=True), autozero()),
}


def report():
    rows = dict(CANDIDATES)
    for name, base in (("f  boost", plain()), ("f  boost + b", autozero())):
        found = smallest_boost(base, sigma=max(SIGMA.values()) * SIGMA_MARGIN)
        if found:
            rows[f"{name} k={found[0]} M={found[1]}"] = combine(base, boost(*found))
    print(f"{'candidate':34s} {'corner':8s} {'sigma mV':>8s} {'at 15':>7s} {'n99':>4s} {'nall':>4s} "
          f"{'final mV':>8s} {'1k dB':>7s} {'4k dB':>6s}")
    for name, candidate in rows.items():
        gain, reject = response(candidate)
        for corner, sigma in list(SIGMA.items()) + [("margin", max(SIGMA.values()) * SIGMA_MARGIN)]:
            figures = settling(run(candidate, draw(sigma)))
            print(f"{name:34s} {corner:8s} {sigma * 1e3:8.2f} {figures['within'] * 100:6.1f}% "
                  f"{figures['period_99']:4d} {figures['period_all']:4d} {figures['final_sigma'] * 1e3:8.2f} {gain:7.3f} {reject:6.2f}")
    for name, candidate in (("none", plain()), ("b", autozero())):
        print(f"sigma for 99 % within {LIMIT * 1e3:.0f} mV at {AFTER} periods, {name}: "
              f"{needed_sigma(candidate) * 1e3:.2f} mV")


if __name__ == "__main__":
    report()

# ----------------------------------------------------------------------------
# floatchar.py  floating-bottom branch charge characterisation
# ----------------------------------------------------------------------------
"""The floating-bottom branches' part of the model bench (hogback.model).

Simulates C2 and alpha of section 1 as they are built
(benches/model_floating.sp) with their top plates on a held virtual ground,
one DC level after another, and fits the charge that their bottom-plate
gates leave with the integrator each clock period."""

from pathlib import Path

import numpy as np

from hogback import branchchar, design
from hogback.branchchar import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_floating.sp"

FCLK = branchchar.FCLK
LEVELS = branchchar.LEVELS
PERIODS_PER_LEVEL = branchchar.PERIODS_PER_LEVEL

# Window edges in periods from the start of a level period, which lies in
# the middle of ph1. The clock falls (ph1 to ph2) at 0.25 and rises at 0.75.
# C2's window runs from the middle of ph2 to the gap at the end of the next
# ph1, and alpha's from the gap at the end of ph1 to late in ph2.
C2_BEGIN = 0.5
ALPHA_END = 0.7
CLOCK_FALL = 0.25

# The gap between ph1 falling and ph2 rising, both read at half the rail,
# must be at least this long, and both phases below this share of the rail
# in its middle.
MIN_GAP = 5e-9
LOW_PHASE = 0.1

# Two consecutive periods of a level must agree on each side to
# SETTLE_TOLERANCE of a unit times 1 V plus SETTLE_SHARE of the side's
# charge. Where the solver's steps fall differently, C2's windows read up to
# 1e-5 of a unit-volt apart at tt. Alpha's window carries the whole C v
# transfer, up to 0.42 unit-volts a side, and read up to 1e-4 of it apart at
# ff_hot, so branchchar's 1e-5 of a unit-volt alone is too tight here.
SETTLE_TOLERANCE = 3e-5
SETTLE_SHARE = 2e-4

# C2 keeps no charge of its own, so a linear term of this share of C2 or
# more is a wiring or meter fault, not a gate's charge.
KEPT_LIMIT = 0.01

COLUMNS = 7
KEYS = ("c2_q0", "c2_q1", "c2_q2", "c2_q3", "alpha_q0", "alpha_q1", "alpha_q2", "alpha_q3")


# ============================================================================
# Stimulus
# ============================================================================
def period_starts(starts, periods=PERIODS_PER_LEVEL, fclk=FCLK):
    """Start of every period of every level, one row a level."""
    return np.asarray(starts, dtype=float)[:, None] + np.arange(periods)[None, :] / fclk


# ============================================================================
# Phases
# ============================================================================
def crossing(time, wave, level, after, rising):
    """First time after 'after' at which wave crosses level in the given sense."""
    index = np.searchsorted(time, after, side="right")
    above = wave[index:] > level
    change = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    if not len(change):
        sense = "rises" if rising else "falls"
        raise CharacteriseError(f"no phase edge: nothing {sense} through {level:.3g} V after {after:.6g} s")
    k = index + change[0]
    return float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]))


def gap_instants(time, ph1, ph2, clock_falls):
    """Middle of the gap between ph1 falling and ph2 rising after each clock fall.

    Alpha's gate on the level is open there and its gate on vcmo not yet
    closed, so its bottom plate floats and its top plate's charge is still.
    """
    rail = float(np.max(ph1))
    half, low = 0.5 * rail, LOW_PHASE * rail
    instants = []
    for after in np.ravel(clock_falls):
        fall = crossing(time, ph1, half, after, rising=False)
        rise = crossing(time, ph2, half, fall, rising=True)
        if rise - fall < MIN_GAP:
            raise CharacteriseError(f"phase gap of {1e9 * (rise - fall):.1f} ns at {fall:.6g} s, "
                                    f"less than {1e9 * MIN_GAP:.0f} ns")
        middle = 0.5 * (fall + rise)
        if np.interp(middle, time, ph1) > low or np.interp(middle, time, ph2) > low:
            raise CharacteriseError(f"a phase is not low in the gap at {middle:.6g} s")
        instants.append(middle)
    return np.reshape(instants, np.shape(clock_falls))


# ============================================================================
# Windows
# ============================================================================
def window_charges(time, positive, negative, begins, ends, tolerance, share=0.0, name="branch"):
    """Differential charge of each level's last window, and its side charges.

    begins and ends hold one row a level and one column a period. Each side's
    charge in the last window must agree with the one before it to within
    tolerance (C) plus share of the charge, or the level has not settled.
    """
    begins, ends = np.asarray(begins, dtype=float), np.asarray(ends, dtype=float)
    if begins.shape != ends.shape or begins.ndim != 2:
        raise CharacteriseError("window begins and ends differ in shape")
    if begins.shape[1] < 2:
        raise CharacteriseError("a level needs at least two periods to show that it settled")
    table = []
    for index, (begin, end) in enumerate(zip(begins, ends)):
        sides = []
        for meter in (positive, negative):
            last = branchchar.window_charge(time, meter, begin[-1], end[-1])
            before = branchchar.window_charge(time, meter, begin[-2], end[-2])
            limit = tolerance + share * abs(last)
            if abs(last - before) > limit:
                raise CharacteriseError(
                    f"{name}, level {index}: charge not settled, {before:.6e} then {last:.6e} C "
                    f"(tolerance {limit:.1e} C)")
            sides.append((last, last - before))
        (q_p, drift_p), (q_n, drift_n) = sides
        table.append((q_p, q_n, q_p - q_n, max(abs(drift_p), abs(drift_n))))
    return np.array(table)


# ============================================================================
# Checks
# ============================================================================
def check_kept(coefficients, capacitance):
    """C2's kept charge must be far below C2 v, so a held bottom plate fails."""
    if not abs(coefficients[1]) < KEPT_LIMIT * capacitance:
        raise CharacteriseError(
            f"C2 keeps {coefficients[1]:.4e} F of charge per volt against C2 {capacitance:.4e} F: "
            f"wrong plate or wrong capacitor")


def alpha_capacitance(time, meter):
    """Alpha's plate pair alone, from its steps, as branchchar reads the unit."""
    capacitance = branchchar.unit_capacitance(time, meter)
    expected = design.capacitors(1)["alpha"] * design.UNIT_PF * 1e-12
    if not 0.8 * expected < capacitance < 1.2 * expected:
        raise CharacteriseError(f"alpha alone: {capacitance:.4e} F is far from {expected:.4e} F")
    return capacitance


# ============================================================================
# Bench
# ============================================================================
def run(folder, header, netlist):
    """Simulate C2 and alpha; returns the CPU seconds of ngspice."""
    return branchchar.simulate(folder, header, netlist, DECK, "floating_setup.spice", "floating_charges.txt")


def tables(time, meters, tolerance):
    """Window tables of C2 (kept through ph1) and alpha (delivered in ph2).

    The meters read the charge that each top plate gives up, so the charge
    that it draws from the held virtual ground is minus the reading.
    """
    c2p, c2n, alphap, alphan, ph1, ph2 = meters
    starts, _ = branchchar.schedule()
    periods = period_starts(starts)
    gaps = gap_instants(time, ph1, ph2, period_starts(starts, PERIODS_PER_LEVEL + 1) + CLOCK_FALL / FCLK)

    # C2's floating plate takes a steady current all through ph1 (ngspice's
    # gmin on its junctions, as in the channel), so its window runs to the
    # end of ph1. In a level's last period that ph1 holds the next level's
    # step, which reaches the floating plate through the open gate, by about
    # 4e-20 C a side at tt, and the settling check compares the two.
    c2 = window_charges(time, -c2p, -c2n, periods + C2_BEGIN / FCLK, gaps[:, 1:], tolerance, SETTLE_SHARE,
                        "C2")
    alpha = window_charges(time, -alphap, -alphan, gaps[:, :-1], periods + ALPHA_END / FCLK, tolerance,
                           SETTLE_SHARE, "alpha")
    return c2, alpha


def characterise(folder, header, netlist):
    """c2_q0 .. c2_q3 and alpha_q0 .. alpha_q3 at the corner in header."""
    folder = Path(folder)
    seconds = run(folder, header, netlist)
    return analyse(folder, seconds)


def analyse(folder, seconds):
    """Fits from the run's floating_charges.txt, with a report in floating_fit.txt.

    Both gates take o2p on the p side, so the level is the branch's own
    p-minus-n voltage and the fits go into the model as they are.
    """
    folder = Path(folder)
    time, columns = branchchar.read_meters(folder / "floating_charges.txt", COLUMNS)
    c2p, c2n, alphap, alphan, alone, ph1, ph2 = columns

    c_alpha = alpha_capacitance(time, alone)
    unit = c_alpha / design.capacitors(1)["alpha"]
    c2_table, alpha_table = tables(time, (c2p, c2n, alphap, alphan, ph1, ph2),
                                   SETTLE_TOLERANCE * unit)
    levels = np.array(LEVELS)
    fits = {}
    for name, table, ideal in (("c2", c2_table, 0.0), ("alpha", alpha_table, c_alpha)):
        fits[name] = [branchchar.fit(levels, table[:, 2], ideal, order) for order in (3, 5, 7)]
    check_kept(fits["c2"][0][0], design.capacitors(1)["c2"] * unit)
    branchchar.check_sign(fits["alpha"][0][0], c_alpha)

    values = {}
    for name in ("c2", "alpha"):
        values.update({f"{name}_q{k}": float(c) for k, c in enumerate(fits[name][0][0])})
    report = [
        "# floating-bottom branches C2 and alpha of section 1, kept charge per clock period",
        f"# ngspice cpu {seconds:.1f} s",
        f"# alpha alone {c_alpha:.6e} F, unit from it {unit:.6e} F",
    ]
    for name, ((cubic, rms, worst), *checks) in fits.items():
        report += [
            f"# {name}: cubic fit residual rms {rms:.3e} C, largest {worst:.3e} C",
            f"# {name}: cubic term at 0.5 V {cubic[3] * 0.5 ** 3:.3e} C, at 0.8 V {cubic[3] * 0.8 ** 3:.3e} C",
        ]
        for order, (higher, higher_rms, higher_worst) in zip((5, 7), checks):
            report.append(f"# {name}: order {order} check: " + " ".join(f"{c:+.4e}" for c in higher)
                          + f", residual rms {higher_rms:.3e} C, largest {higher_worst:.3e} C")
    report += [f"{name} = {value!r}" for name, value in values.items()]
    for name, table, ideal in (("c2", c2_table, 0.0), ("alpha", alpha_table, c_alpha)):
        report.append(f"# {name}: v (V)  q_p (C)           q_n (C)           q (C)             "
                      "q - C v (C)       settle (C)")
        for v, (q_p, q_n, q, drift) in zip(levels, table):
            report.append(f"{v:+.3f}  {q_p:+.9e}  {q_n:+.9e}  {q:+.9e}  {q - ideal * v:+.9e}  {drift:.2e}")
    (folder / "floating_fit.txt").write_text("\n".join(report) + "\n")
    return values

# ----------------------------------------------------------------------------
# branchchar.py  switched branch charge characterisation
# ----------------------------------------------------------------------------
"""The switched branch's part of the model bench (hogback.model).

Simulates S01 of section 1 as it is built (benches/model_branch.sp) against
a held virtual ground, one DC input level after another, and fits the
charge that its switches add per clock period to the charge C v of its
capacitor."""

import resource
import subprocess
from pathlib import Path

import numpy as np

from hogback import design, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_branch.sp"

FCLK = design.FS
LEVELS = tuple(round(-0.8 + 0.1 * k, 6) for k in range(17))
PERIODS_PER_LEVEL = 2
WARMUP_PERIODS = 2
RAMP = 20e-9
UNIT_STEPS = (0.4, -0.8)

# Two consecutive periods of a level must agree to this share of unit_c * 1 V
# on each side, about the cubic fit's rms residual. A single level can read
# a few tenths of an aC apart in two periods where the solver's steps fall
# differently, with a circuit that holds no memory from period to period.
SETTLE_TOLERANCE = 1e-5
CONDITION_LIMIT = 1e3
# charge meter capacitor of the deck, 1 V a pC
METER = 1e-12
KEYS = ("unit_c", "branch_q0", "branch_q1", "branch_q2", "branch_q3")


class CharacteriseError(Exception):
    pass


# ============================================================================
# Stimulus
# ============================================================================
def schedule(levels=LEVELS, periods=PERIODS_PER_LEVEL, fclk=FCLK, warmup=WARMUP_PERIODS):
    """Start of each level and the stop time.

    Levels change in the middle of ph1, where the input switches are on and
    the virtual-ground switches off, so every window of one period holds one
    whole transfer.
    """
    period = 1.0 / fclk
    first = (warmup + 0.25) * period
    starts = first + period * periods * np.arange(len(levels))
    stop = starts[-1] + periods * period + 0.01 * period
    return starts, stop


def _pwl(points):
    words = " ".join(f"{t:.12g} {v:.9g}" for t, v in points)
    return f"pwl({words})"


def setup_text(header, netlist, levels=LEVELS, periods=PERIODS_PER_LEVEL, fclk=FCLK):
    """The setup include of a model deck: includes, clock frequency, stop time, levels."""
    starts, stop = schedule(levels, periods, fclk)
    period = 1.0 / fclk

    # level steps, and a breakpoint at each window edge
    side = [(0.0, levels[0] / 2)]
    for index, (start, level) in enumerate(zip(starts, levels)):
        if index:
            side += [(start, levels[index - 1] / 2), (start + RAMP, level / 2)]
        else:
            side.append((start, level / 2))
        side += [(start + m * period, level / 2) for m in range(1, periods)]
    side.append((starts[-1] + periods * period, levels[-1] / 2))
    positive = _pwl(side)
    negative = _pwl([(t, -v) for t, v in side])

    return "\n".join([
        f"* corner and stimulus of the switched-branch decks",
        f".include {header}",
        f".include {netlist}",
        f".param fclk={fclk:.12g}",
        f".csparam stop={stop:.12g}",
        f"vsp      sp       cm       {positive}",
        f"vsn      sn       cm       {negative}",
        "",
    ])


# ============================================================================
# Simulator output
# ============================================================================
FAILURES = ("error", "timestep too small", "singular", "aborted", "source stepping failed")


def check_log(returncode, text):
    """Fail on a non-zero exit or on any line that reports a failure.

    When source stepping fails too, ngspice finds the operating point by a
    fallback that leaves a shunt on every node, which drains the meters.
    """
    if returncode != 0:
        raise CharacteriseError(f"ngspice exited with {returncode}")
    for line in text.splitlines():
        low = line.lower()
        if any(failure in low for failure in FAILURES):
            raise CharacteriseError(f"ngspice: {line.strip()}")


def read_meters(path, count=3):
    """Time and meter columns of a wrdata file (x, y pairs)."""
    try:
        time, meters = measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise CharacteriseError(f"{path}: time does not increase")
    return time, meters


def window_charge(time, meter, start, stop):
    """Charge that a meter took from start to stop (C)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise CharacteriseError(f"window {start:.6g} to {stop:.6g} s is outside the run "
                                f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return METER * float(np.interp(stop, time, meter) - np.interp(start, time, meter))


def level_charges(time, positive, negative, starts, periods, period, tolerance):
    """Differential charge of the last period of each level, and its side charges.

    Each side's charge in the last period must agree with the one before it
    to within tolerance (C), or the level has not settled.
    """
    if periods < 2:
        raise CharacteriseError("a level needs at least two periods to show that it settled")
    table = []
    for index, start in enumerate(starts):
        sides = []
        for meter in (positive, negative):
            last = window_charge(time, meter, start + (periods - 1) * period, start + periods * period)
            before = window_charge(time, meter, start + (periods - 2) * period, start + (periods - 1) * period)
            if abs(last - before) > tolerance:
                raise CharacteriseError(
                    f"level {index}: charge not settled, {before:.6e} then {last:.6e} C "
                    f"(tolerance {tolerance:.1e} C)")
            sides.append((last, last - before))
        (q_p, drift_p), (q_n, drift_n) = sides
        table.append((q_p, q_n, q_p - q_n, max(abs(drift_p), abs(drift_n))))
    return np.array(table)


def unit_capacitance(time, meter, steps=UNIT_STEPS, period=1.0 / FCLK):
    """Charge per volt of the unit plate pair, from its bench steps.

    The bottom plate moves by each step in turn, one step a period between
    0.1 and 0.4 of it. Every step must give the same charge per volt to
    1e-4, as a linear capacitor does.
    """
    ratios = []
    for k, step in enumerate(steps):
        charge = window_charge(time, meter, (k + 0.02) * period, (k + 0.48) * period)
        ratios.append(charge / step)
    ratios = np.array(ratios)
    if np.any(ratios <= 0):
        raise CharacteriseError(f"unit capacitor: charge per volt {ratios} is not positive")
    if np.ptp(ratios) > 1e-4 * ratios.mean():
        raise CharacteriseError(f"unit capacitor: the steps disagree, {ratios} F")
    unit = float(ratios.mean())
    design_unit = design.UNIT_PF * 1e-12
    if not 0.7 * design_unit < unit < 1.3 * design_unit:
        raise CharacteriseError(f"unit capacitor: {unit:.4e} F is far from {design_unit:.1e} F")
    return unit


# ============================================================================
# Fit
# ============================================================================
def fit(levels, charges, unit, order=3):
    """Polynomial in v of the charge beyond unit * v, by least squares.

    Returns the coefficients, lowest power first, and the rms and largest
    residual. v is scaled to the largest level for the solve.
    """
    v = np.asarray(levels, dtype=float)
    q = np.asarray(charges, dtype=float)
    if v.shape != q.shape or v.ndim != 1:
        raise CharacteriseError("levels and charges differ in shape")
    if len(v) < 2 * (order + 1):
        raise CharacteriseError(f"{len(v)} levels are too few for a fit of order {order}")
    if not np.all(np.isfinite(q)):
        raise CharacteriseError("a charge is not finite")
    scale = np.max(np.abs(v))
    if scale <= 0:
        raise CharacteriseError("every level is zero")
    basis = np.vander(v / scale, order + 1, increasing=True)
    condition = np.linalg.cond(basis)
    if not condition < CONDITION_LIMIT:
        raise CharacteriseError(f"fit ill-conditioned (condition number {condition:.3g})")
    excess = q - unit * v
    scaled, *_ = np.linalg.lstsq(basis, excess, rcond=None)
    coefficients = scaled / scale ** np.arange(order + 1)
    residual = excess - basis @ scaled
    return coefficients, float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual)))


def check_sign(coefficients, unit):
    """The branch must deliver +C v to within 20 %, so a swapped side fails."""
    linear = unit + coefficients[1]
    if not 0.8 * unit < linear < 1.2 * unit:
        raise CharacteriseError(
            f"branch charge per volt {linear:.4e} F against unit {unit:.4e} F: "
            f"wrong sign or wrong capacitor")


# ============================================================================
# Bench
# ============================================================================
def simulate(folder, header, netlist, deck, setup, data):
    """Write the setup include and the deck, and simulate; returns the CPU seconds of ngspice.

    setup is the name of the include that the deck reads and data that of
    the file it writes, which is removed first.
    """
    folder = Path(folder)
    for path in (header, netlist, deck):
        if not Path(path).is_file():
            raise CharacteriseError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / setup).write_text(setup_text(Path(header).resolve(), Path(netlist).resolve()))
    (folder / deck.name).write_text(deck.read_text())
    (folder / data).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / deck.with_suffix(".log").name).write_text(log)
    check_log(result.returncode, log)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run(folder, header, netlist):
    """Simulate S01; returns the CPU seconds of ngspice."""
    return simulate(folder, header, netlist, DECK, "branch_setup.spice", "branch_charges.txt")


def own_voltage(coefficients):
    """Fit against the input level, turned into the model's convention.

    S01 takes the crossed input, so the voltage that its own p side minus
    its n side samples is minus the level, and the model adds q(v) to the
    C v of that voltage: q(v) = -fit(-v), whose even terms change sign.
    """
    return [c if k % 2 else -c for k, c in enumerate(coefficients)]


def characterise(folder, header, netlist):
    """unit_c and branch_q0 .. branch_q3 of S01 at the corner in header."""
    folder = Path(folder)
    seconds = run(folder, header, netlist)
    time, (positive, negative, unit_meter) = read_meters(folder / "branch_charges.txt")

    period = 1.0 / FCLK
    unit = unit_capacitance(time, unit_meter)
    starts, _ = schedule()
    table = level_charges(time, positive, negative, starts, PERIODS_PER_LEVEL, period,
                          SETTLE_TOLERANCE * unit)
    levels = np.array(LEVELS)
    coefficients, rms, worst = fit(levels, table[:, 2], unit)
    check_sign(coefficients, unit)
    checks = {order: fit(levels, table[:, 2], unit, order) for order in (5, 7)}

    values = {"unit_c": unit}
    values.update({f"branch_q{k}": float(c) for k, c in enumerate(own_voltage(coefficients))})
    report = [
        "# switched branch S01 of section 1, charge per clock period",
        f"# ngspice cpu {seconds:.1f} s",
        f"# cubic fit residual rms {rms:.3e} C, largest {worst:.3e} C",
        f"# cubic term at 0.5 V {coefficients[3] * 0.5 ** 3:.3e} C, at 0.8 V {coefficients[3] * 0.8 ** 3:.3e} C",
        f"# relative nonlinearity q3 * 0.5^2 / unit_c {coefficients[3] * 0.25 / unit:.3e}",
    ]
    for order, (higher, higher_rms, higher_worst) in checks.items():
        report.append(f"# order {order} check: " + " ".join(f"{c:+.4e}" for c in higher)
                      + f", residual rms {higher_rms:.3e} C, largest {higher_worst:.3e} C")
    report += [f"{name} = {value!r}" for name, value in values.items()]
    report.append("# v (V)  q_p (C)           q_n (C)           q (C)             q - unit_c v (C)  settle (C)")
    for v, (q_p, q_n, q, drift) in zip(levels, table):
        report.append(f"{v:+.3f}  {q_p:+.9e}  {q_n:+.9e}  {q:+.9e}  {q - unit * v:+.9e}  {drift:.2e}")
    (folder / "branch_fit.txt").write_text("\n".join(report) + "\n")
    return values

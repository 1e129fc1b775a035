# ----------------------------------------------------------------------------
# ampchar.py  amplifier figures for the behavioural model
# ----------------------------------------------------------------------------
"""The amplifier part of the model bench (hogback.model).

Gives the amp_* figures of the amp in the run's netlist, loaded as in one
integrator position of benches/loop.sp, and leaves the decks, the logs and a
summary in the run folder.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from hogback.loop import LoopError, split
from hogback.measure import MeasureError, read_columns

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches" / "loop.sp"
NAMES = ("amp_a1", "amp_a2", "amp_a3", "amp_swing", "amp_gbw", "amp_slew")


class CharacteriseError(Exception):
    pass


# ============================================================================
# Bench
# ============================================================================
# s2 int2 in ph2 is the most demanding integrator position. It drives 12.9
# units (6 on each output and 42.6 of feedback in series with 8.2 at the
# virtual ground), the largest load of the integrators, at their lowest
# feedback factor of 0.84.
POSITION = "s2int2ph2"
POSITION_TITLE = "s2 int2 in ph2"

IBIAS = 1e-6
SOURCE_OHMS = 5e3
EDGE = 2e-9

# The hold inductors are 1e9 H, not the 1e15 H of benches/loop.sp, because
# with 1e15 H the transient stopped at 1.25 ps on a time step of 1e-21 s.
# Half a volt across 1e9 H for the whole 6 us run passes under 1e-20 C.
HOLD_HENRY = 1e9

# The servo's inductor is smaller still: with 1e9 H and signoff's
# ngbehavior=hsa the step stopped at 10 ps on a time step of 3e-22 s at
# ff_hot. 1e6 H holds cmc through the step (0.1 V across it for 6 us moves
# 6e-13 A) and opens above 1 Hz.
SERVO_HENRY = 1e6

# DC sweep of the target output, in units of vdd
SWEEP_SPAN = 1.2
SWEEP_POINTS = 960

# plate steps: to +vdd, then across to -vdd and back
PRESTEP = 0.1e-6
FALL = 2e-6
RISE = 4e-6
STOP = 6e-6
MAX_STEP = 1e-9

AC_START = 1.0
AC_STOP = 1e9

# ============================================================================
# Figures
# ============================================================================
FIT_SPAN = 0.8
MAX_CONDITION = 1e3
MAX_RESIDUAL = 1e-2
MIN_FIT_POINTS = 50

# amp_swing: the output magnitude, on the nearer side, where the incremental
# gain dvout/dvin has fallen to a tenth (20 dB) of its value at zero output
SWING_DROP = 10.0

# amp_gbw: the unity-gain frequency of the single-pole asymptote, |A| f at
# the 30 dB point. The loaded gain levels off near 0.85 through the feedback
# capacitor, which would lift a reading at |A| = 1 far above the asymptote.
GBW_LEVEL = 10 ** 1.5
GBW_SLOPE = (-1.1, -0.9)

# amp_slew: the slope between 20 % and 60 % of the output's step. The input
# must exceed 0.15 V at both levels, which steers nearly all of the input
# pair's current to one side.
SLEW_LEVELS = (0.2, 0.6)
OVERDRIVE = 0.15
MIN_STEP = 0.3
SETTLED = 0.01


# ============================================================================
# Decks
# ============================================================================
def position_capacitors(text, position=POSITION):
    """Width and length (um) of the p-side feedback, input and load capacitors."""
    sizes = {}
    for role in ("cf", "cin", "cl"):
        pattern = rf"^x{role}p_{position}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)\s*$"
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise CharacteriseError(f"expected one x{role}p_{position} capacitor in the loop deck, found {len(found)}")
        sizes[role] = tuple(float(value) for value in found[0])
    return sizes


SUFFIXES = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"))


def si(value):
    """A number with the SPICE scale suffix that leaves 1 to 999 before it."""
    for scale, suffix in SUFFIXES:
        if abs(value) >= scale * (1 - 1e-9):
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def _body(header, netlist, caps, plate_source):
    cf, cin, cl = (f"w={w:g} l={l:g}" for w, l in (caps["cf"], caps["cin"], caps["cl"]))
    return f"""\
.include {header}
.include {netlist}
.include amp_loop.spice

.param ibias={si(IBIAS)}

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------

vsupply   vdd      0        {{vdd}}
vground   vss      0        0
vcmi      vcmi     0        0.5
vcmo      vcmo     0        {{vdd/2}}
ib        ibias    vss      {{ibias}}

* ----------------------------------------------------------------------------
* Amplifier, {POSITION_TITLE}
* ----------------------------------------------------------------------------

* CMFB switches held in ph2, OTA outputs on the outputs
xamp      vdd vss inp inn outp outn ibias vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss outp outn cmc vbref amp_loop

* common-mode servo
eservo    servo    0        vol='(v(outp)+v(outn))/2-v(vcmo)+v(vbref)'
lservo    servo    cmc      {si(SERVO_HENRY)}

* loads
xcfp      inp      outn     sky130_fd_pr__cap_mim_m3_1 {cf}
xcfn      inn      outp     sky130_fd_pr__cap_mim_m3_1 {cf}
xcinp     inp      platep   sky130_fd_pr__cap_mim_m3_1 {cin}
xcinn     inn      platen   sky130_fd_pr__cap_mim_m3_1 {cin}
xclp      outp     vss      sky130_fd_pr__cap_mim_m3_1 {cl}
xcln      outn     vss      sky130_fd_pr__cap_mim_m3_1 {cl}

* input plates
{plate_source}
rsp       srcp     platep   {si(SOURCE_OHMS)}
rsn       srcn     platen   {si(SOURCE_OHMS)}
"""


def dc_deck(header, netlist, caps):
    plates = (f"vsp       srcp     0        {{vdd/2}}\n"
              f"vsn       srcn     0        {{vdd/2}}")
    step = 2 * SWEEP_SPAN / SWEEP_POINTS
    return f"""\
amp characterisation: differential DC transfer

* ----------------------------------------------------------------------------
* amp_dc.sp  written by hogback/ampchar.py
* ----------------------------------------------------------------------------

{_body(header, netlist, caps, plates)}
* ----------------------------------------------------------------------------
* Differential follower
* ----------------------------------------------------------------------------

* The input is the target less the output, so the output tracks the target
* until the amplifier runs out of gain and the input then takes the rest.
vsweep    sweep    0        0
etarget   target   0        sweep 0 {{vdd}}
bdiff     diff     0        v=v(target)-(v(outp)-v(outn))
eip       inp      vcmi     diff 0 0.5
ein       inn      vcmi     diff 0 -0.5

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
dc vsweep {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {si(step)}
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata amp_dc.txt vout vin
.endc
.end
"""


OPPOSITE = {"{vdd/2}": "{vdd/2}", "{vdd}": "0", "0": "{vdd}"}


def step_deck(header, netlist, caps):
    corners = [(0, "{vdd/2}"), (PRESTEP, "{vdd/2}"), (PRESTEP + EDGE, "{vdd}"), (FALL, "{vdd}"),
               (FALL + EDGE, "0"), (RISE, "0"), (RISE + EDGE, "{vdd}")]
    rising = " ".join(f"{si(time)} {level}" for time, level in corners)
    falling = " ".join(f"{si(time)} {OPPOSITE[level]}" for time, level in corners)
    plates = (f"vsp       srcp     0        dc {{vdd/2}} ac 0.5     pwl({rising})\n"
              f"vsn       srcn     0        dc {{vdd/2}} ac 0.5 180 pwl({falling})")
    return f"""\
amp characterisation: loaded gain and slew in the integrator

* ----------------------------------------------------------------------------
* amp_step.sp  written by hogback/ampchar.py
* ----------------------------------------------------------------------------

{_body(header, netlist, caps, plates)}
* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

* virtual grounds at vcmi for the operating point, floating in the runs
lholdp    inp      vcmi     {si(HOLD_HENRY)}
lholdn    inn      vcmi     {si(HOLD_HENRY)}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 20 {si(AC_START)} {si(AC_STOP)}
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata amp_ac.txt gain
tran {si(MAX_STEP)} {si(STOP)} 0 {si(MAX_STEP)}
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata amp_step.txt vout vin
.endc
.end
"""


# ============================================================================
# Simulator runs and outputs
# ============================================================================
FAILURE = re.compile(r"\berror\b|aborted|too small|singular matrix", re.I)


def check_log(text, name):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise CharacteriseError(f"{name}: ngspice reported: {line.strip()}")


def run(folder, name, deck, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise CharacteriseError(f"{name}: cannot run ngspice: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    check_log(log, name)


def _columns(path, count):
    try:
        return read_columns(path, count)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None


def _reaches(values, first, last, name):
    ends = (values[0], values[-1])
    if not (math.isclose(ends[0], first, rel_tol=1e-6, abs_tol=1e-9)
            and math.isclose(ends[1], last, rel_tol=1e-6, abs_tol=1e-9)):
        raise CharacteriseError(f"{name}: runs from {ends[0]:g} to {ends[1]:g}, expected {first:g} to {last:g}")


def read_dc(path):
    """Differential output and input of the DC sweep."""
    sweep, (vout, vin) = _columns(path, 2)
    _reaches(sweep, -SWEEP_SPAN, SWEEP_SPAN, path)
    if len(sweep) != SWEEP_POINTS + 1:
        raise CharacteriseError(f"{path}: {len(sweep)} points, expected {SWEEP_POINTS + 1}")
    return vout, vin


def read_ac(path):
    """Frequency and loaded gain magnitude."""
    freq, (gain,) = _columns(path, 1)
    _reaches(freq, AC_START, AC_STOP, path)
    return freq, gain


def read_step(path):
    """Time, differential output and differential input of the step run."""
    time, (vout, vin) = _columns(path, 2)
    _reaches(time, 0.0, STOP, path)
    return time, vout, vin


# ============================================================================
# Figures
# ============================================================================
def fit_inverse(vout, vin, span=FIT_SPAN):
    """Offset, a1, a2 and a3 of vin = offset + a1 vout + a2 vout^2 + a3 vout^3.

    The fit runs over |vout| <= span, which the samples must cover.
    Also returns the rms residual relative to the rms input less the offset.
    """
    vout, vin = np.asarray(vout, float), np.asarray(vin, float)
    inside = np.abs(vout) <= span
    if inside.sum() < MIN_FIT_POINTS:
        raise CharacteriseError(f"{inside.sum()} samples within +-{span} V, the fit needs {MIN_FIT_POINTS}")
    x = vout[inside] / span
    if x.min() > -0.95 or x.max() < 0.95:
        raise CharacteriseError(f"samples span {x.min() * span:.3f} to {x.max() * span:.3f} V, not +-{span} V")
    matrix = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3])
    condition = np.linalg.cond(matrix)
    if condition > MAX_CONDITION:
        raise CharacteriseError(f"cubic fit is ill-conditioned (condition number {condition:.3g})")
    coefficients = np.linalg.lstsq(matrix, vin[inside], rcond=None)[0]
    offset, a1, a2, a3 = (c / span ** k for k, c in enumerate(coefficients))
    if a1 <= 0:
        raise CharacteriseError(f"the output falls as the input rises (a1 = {a1:.4g}), outputs or inputs swapped")
    signal = vin[inside] - offset
    residual = np.sqrt(np.mean((vin[inside] - matrix @ coefficients) ** 2) / np.mean(signal ** 2))
    if residual > MAX_RESIDUAL:
        raise CharacteriseError(f"the cubic leaves a residual of {residual:.3g} of the input")
    return float(offset), float(a1), float(a2), float(a3), float(residual)


def swing(vout, vin, drop=SWING_DROP):
    """Output magnitude at which the incremental gain has fallen by drop."""
    vout, vin = np.asarray(vout, float), np.asarray(vin, float)
    step_in = np.diff(vin)
    if np.any(step_in <= 0):
        raise CharacteriseError("the differential input does not rise through the sweep")
    middle = (vout[1:] + vout[:-1]) / 2
    gain = np.diff(vout) / step_in
    through = np.nonzero(np.diff(np.sign(middle)))[0]
    if len(through) == 0:
        raise CharacteriseError("the sweep does not take the output through zero")
    zero = through[0] + 1
    share = -middle[zero - 1] / (middle[zero] - middle[zero - 1])
    gain0 = gain[zero - 1] + share * (gain[zero] - gain[zero - 1])
    if gain0 <= 0:
        raise CharacteriseError(f"incremental gain at zero output is {gain0:.4g}, outputs or inputs swapped")
    limit = gain0 / drop

    # walk out from zero on either side
    edges = []
    for indices in (range(zero, len(gain)), range(zero - 1, -1, -1)):
        previous = None
        for index in indices:
            if gain[index] <= limit:
                if previous is None:
                    raise CharacteriseError("incremental gain at zero output is already below the swing limit")
                share = (gain[previous] - limit) / (gain[previous] - gain[index])
                edges.append(abs(middle[previous] + share * (middle[index] - middle[previous])))
                break
            previous = index
        else:
            raise CharacteriseError("the sweep does not take the output beyond its swing")
    return float(min(edges)), float(gain0)


def _log_crossing(freq, gain, level):
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise CharacteriseError(f"the gain never falls below {level:.4g}")
    index = below[0]
    if index == 0:
        raise CharacteriseError(f"the gain starts below {level:.4g}")
    share = math.log(gain[index - 1] / level) / math.log(gain[index - 1] / gain[index])
    return freq[index - 1] * (freq[index] / freq[index - 1]) ** share


def gain_bandwidth(freq, gain, level=GBW_LEVEL):
    """Unity-gain frequency of the dominant-pole asymptote, level times f(|A| = level)."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, float)
    if np.any(freq <= 0) or np.any(gain <= 0) or np.any(np.diff(freq) <= 0):
        raise CharacteriseError("frequencies and gains must be positive, frequencies rising")
    crossing = _log_crossing(freq, gain, level)
    low, high = crossing / 2, crossing * 2
    if low < freq[0] or high > freq[-1]:
        raise CharacteriseError(f"the {level:.4g} crossing at {crossing:.4g} Hz is too near the end of the run")
    log_gain = np.interp(np.log([low, high]), np.log(freq), np.log(gain))
    slope = (log_gain[1] - log_gain[0]) / math.log(high / low)
    if not GBW_SLOPE[0] <= slope <= GBW_SLOPE[1]:
        raise CharacteriseError(f"the gain falls {-20 * slope:.1f} dB a decade at {crossing:.4g} Hz, not 20")
    return float(crossing * level)


def unity_crossing(freq, gain):
    """Frequency where the loaded gain first falls through 1."""
    return float(_log_crossing(np.asarray(freq, float), np.asarray(gain, float), 1.0))


def slew_rate(time, vout, vin, start, stop):
    """Magnitude of the output's slope across the step between start and stop."""
    time, vout, vin = (np.asarray(values, float) for values in (time, vout, vin))
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise CharacteriseError(f"fewer than 10 samples from {start:g} to {stop:g} s")
    t, v, x = time[inside], vout[inside], vin[inside]
    before, after = v[0], v[-1]
    step = after - before
    if abs(step) < MIN_STEP:
        raise CharacteriseError(f"the step at {start:g} s moves the output by {step:.3f} V only")
    tail = t >= stop - 0.1 * (stop - start)
    if np.ptp(v[tail]) > SETTLED * abs(step):
        raise CharacteriseError(f"the output has not settled by {stop:g} s")

    # search from the edge's feedthrough peak, the sample farthest from the end
    peak = int(np.argmax(np.abs(v - after)))
    direction = math.copysign(1.0, step)
    times = []
    for share in SLEW_LEVELS:
        level = before + share * step
        past = np.nonzero((v[peak:] - level) * direction >= 0)[0]
        if len(past) == 0 or past[0] == 0:
            raise CharacteriseError(f"the output does not cross {level:.3f} V after the step at {start:g} s")
        index = peak + past[0]
        fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
        instant = t[index - 1] + fraction * (t[index] - t[index - 1])
        overdrive = abs(np.interp(instant, t, x))
        if overdrive < OVERDRIVE:
            raise CharacteriseError(f"input of {overdrive:.3f} V at {instant:g} s, the amplifier is not slewing")
        times.append(instant)
    return float((SLEW_LEVELS[1] - SLEW_LEVELS[0]) * abs(step) / (times[1] - times[0]))


# ============================================================================
# Characterisation
# ============================================================================
def characterise(folder, header, netlist):
    """The six amp_* figures, with decks, logs and a summary written to folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist, LOOP_DECK):
        if not path.is_file():
            raise CharacteriseError(f"no file {path}")
    try:
        (folder / "amp_loop.spice").write_text(split(netlist.read_text()))
    except LoopError as error:
        raise CharacteriseError(f"loop-break copy of amp: {error}") from None
    caps = position_capacitors(LOOP_DECK.read_text())

    # DC transfer
    run(folder, "amp_dc", dc_deck(header, netlist, caps), ["amp_dc.txt"])
    vout, vin = read_dc(folder / "amp_dc.txt")
    offset, a1, a2, a3, residual = fit_inverse(vout, vin)
    amp_swing, dc_gain = swing(vout, vin)
    if amp_swing < FIT_SPAN:
        raise CharacteriseError(f"swing {amp_swing:.3f} V is inside the fit range of +-{FIT_SPAN} V")

    # loaded gain and slew
    run(folder, "amp_step", step_deck(header, netlist, caps), ["amp_ac.txt", "amp_step.txt"])
    freq, gain = read_ac(folder / "amp_ac.txt")
    gbw = gain_bandwidth(freq, gain)
    time, vout, vin = read_step(folder / "amp_step.txt")
    slews = [slew_rate(time, vout, vin, FALL, RISE), slew_rate(time, vout, vin, RISE, STOP)]

    figures = dict(zip(NAMES, (a1, a2, a3, amp_swing, gbw, min(slews))))
    notes = {
        "position": POSITION,
        "fit_span_v": FIT_SPAN,
        "fit_offset_v": offset,
        "fit_residual": residual,
        "dc_gain_at_zero": dc_gain,
        "ac_gain_at_start": float(gain[0]),
        "unity_crossing_hz": unity_crossing(freq, gain),
        "slew_falling_v_per_s": slews[0],
        "slew_rising_v_per_s": slews[1],
    }
    lines = [f"{name} = {value!r}" for name, value in figures.items()]
    lines += [f"# {name} = {value!r}" for name, value in notes.items()]
    (folder / "amp_figures.txt").write_text("\n".join(lines) + "\n")
    return figures

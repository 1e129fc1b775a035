# ----------------------------------------------------------------------------
# noise.py  output noise estimate of the lowpass channel
# ----------------------------------------------------------------------------
"""python3 -m hogback.noise, run by signoff as the noise bench's command.

The output noise from 20 Hz to 20 kHz printed here is an estimate. ngspice
has no periodic noise analysis and its devices are silent in transient, so
each noise source is taken as a sample frozen at the end of a phase and
carried to the output by the charge equations of hogback/section.py,
written again here with a charge injected for each sample. A switched
branch freezes kT/C on each side whenever a switch opens on it, with the
unit capacitor simulated on caparray1 at the corner. An amplifier's sample
is the differential noise at its virtual ground from .noise, in the loads
of benches/loop.sp for that phase, times the capacitors on the virtual
ground. Its noise above half the clock folds into samples that are
independent from phase to phase, and the part below, mostly flicker noise,
is one voltage seen in both phases half a period apart.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hogback import design, measure
from hogback.loop import LoopError, split
from hogback.netlist import spice_lines

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FS = design.FS
BAND_HZ = (20.0, 20e3)
BAND_POINTS = 4001

# .noise sweep of each position
SWEEP = "dec 20 1 10g"
SWEEP_START_HZ = 1.0
SWEEP_STOP_HZ = 10e9
# aliases summed one by one up to this order, the rest taken as white, on
# a coarse grid because the folded PSD varies on the scale of the clock
EXACT_ALIASES = 1000
FOLD_POINTS = 201

STATE = ("v1", "v2", "n02", "alpha", "beta", "held")

# virtual-ground voltage of each amplifier at the end of a phase
AMP_SAMPLES = ("int1_ph1", "int1_ph2", "int2_ph1", "int2_ph2", "res_ph1")
AMPLIFIERS = {"int1": ("int1_ph1", "int1_ph2"), "int2": ("int2_ph1", "int2_ph2"), "res": ("res_ph1",)}

# charge frozen on a branch, and the branch capacitance that sets it.
# Alpha and beta close one loop through their switches in ph1, so the charge
# that alpha keeps has the kT/C of the two in series. Cr and N02 keep nothing
# from the ends of ph1 and ph2 respectively, because Cr is sampled again in
# ph2 and N02 floats through ph2.
KTC_SAMPLES = {
    "s01_ph1": ("s01",),
    "s01_ph2": ("s01",),
    "s21_ph1": ("s21",),
    "s21_ph2": ("s21",),
    "n02_ph1": ("n02",),
    "alpha_beta_ph1": ("alpha", "beta"),
    "alpha_ph2": ("alpha",),
    "beta_ph2": ("beta",),
    "i12_ph1": ("i12",),
    "i12_ph2": ("i12",),
    "s22_ph1": ("s22",),
    "s22_ph2": ("s22",),
    "cr_ph2": ("cr",),
}
SOURCES = AMP_SAMPLES + tuple(KTC_SAMPLES)

# the loop.sp positions of each section's amplifiers, by sample
POSITIONS = {f"s{number}{sample.replace('_', '')}": (number - 1, sample)
             for number in (1, 2) for sample in AMP_SAMPLES}

POLY_RESISTOR = re.compile(r"sky130_fd_pr__res_\w*_po")
THICK_NFET = "nfet_g5v0d10v5"


class NoiseError(Exception):
    pass


# ============================================================================
# Charge equations with noise injections
# ============================================================================
def section_step(caps, state, vin, noise):
    """One clock period of a section: its output at the end of ph1 and the next state.

    vin is the input at the end of ph1. noise maps a source of SOURCES to its
    sample in this period: a differential virtual-ground voltage for an
    amplifier, a differential charge in unit-capacitor volts for a branch.
    The state holds the two integrator charges (as volts on C1 and C2), the
    voltages held on N02, alpha and beta, and the resampler's held value.
    """
    c1, s01, s21 = caps["c1"], caps["s01"], caps["s21"]
    c2, n02, alpha, beta, i12, s22, cr = (caps[name] for name in ("c2", "n02", "alpha", "beta", "i12", "s22", "cr"))
    v1, v2, n02_held, alpha_held, beta_held, held = state
    unknown = set(noise) - set(SOURCES)
    if unknown:
        raise NoiseError(f"no noise source {sorted(unknown)[0]}")
    sample = dict.fromkeys(SOURCES, 0.0) | dict(noise)

    out = held + sample["res_ph1"]

    # ph1: charge amplifier on alpha and beta, branches sampled
    n02_new = vin - sample["int2_ph1"] + sample["n02_ph1"] / n02
    charge_amp = (n02 * (n02_held - n02_new) + alpha * alpha_held + beta * beta_held) / (alpha + beta)
    alpha_charge = alpha * charge_amp + sample["alpha_beta_ph1"]
    s01_charge = -s01 * vin + sample["s01_ph1"]
    s21_charge = sample["s21_ph1"]
    i12_charge = i12 * (v1 + sample["int1_ph1"]) + sample["i12_ph1"]
    s22_charge = sample["s22_ph1"]

    # ph2: both integrators, resampler samples the second. A virtual ground
    # that sits at u when its branches open leaves C u more on each of them.
    ground2 = sample["int2_ph2"]
    v2 = (c2 * v2 + alpha_charge + i12_charge + s22_charge + (alpha + i12) * ground2
          - sample["alpha_ph2"] - sample["i12_ph2"] - sample["s22_ph2"]) / (c2 + s22)
    v1 = v1 + (s01_charge + s21_charge - s21 * (v2 + ground2) + (s01 + s21) * sample["int1_ph2"]
               - sample["s01_ph2"] - sample["s21_ph2"]) / c1
    alpha_held = -ground2 + sample["alpha_ph2"] / alpha
    beta_held = sample["beta_ph2"] / beta
    held = v2 + ground2 + sample["cr_ph2"] / cr
    return out, (v1, v2, n02_new, alpha_held, beta_held, held)


def channel_step(sections, state, vin, noise):
    """One period of the cascade; noise holds one dict per section."""
    size = len(STATE)
    signal, following = vin, []
    for index, caps in enumerate(sections):
        signal, section_state = section_step(caps, state[index * size:(index + 1) * size], signal, noise[index])
        following.extend(section_state)
    return signal, following


def state_space(sections):
    """Matrices (A, B, C, D) of the channel per period, and the input names.

    Inputs are the channel input, then (section index, source) for every
    source of every section. The output is the channel's at the end of ph1.
    """
    inputs = [None] + [(index, name) for index in range(len(sections)) for name in SOURCES]
    states = len(STATE) * len(sections)

    def run(state, values):
        noise = [dict() for _ in sections]
        for (index, name), value in zip(inputs[1:], values[1:]):
            noise[index][name] = value
        out, following = channel_step(sections, list(state), values[0], noise)
        return out, np.array(following)

    a, b = np.zeros((states, states)), np.zeros((states, len(inputs)))
    c, d = np.zeros(states), np.zeros(len(inputs))
    for column, unit in enumerate(np.eye(states)):
        c[column], a[:, column] = run(unit, np.zeros(len(inputs)))
    for column, unit in enumerate(np.eye(len(inputs))):
        d[column], b[:, column] = run(np.zeros(states), unit)
    return a, b, c, d, inputs


def transfers(sections, freqs, fs=FS):
    """Complex gain from every input to the output at freqs, keyed by input."""
    a, b, c, d, inputs = state_space(sections)
    z = np.exp(2j * np.pi * np.asarray(freqs, dtype=float) / fs)
    resolvent = z[:, None, None] * np.eye(len(a)) - a
    gains = c @ np.linalg.solve(resolvent, np.broadcast_to(b, (len(z),) + b.shape)) + d
    return {name: gains[:, column] for column, name in enumerate(inputs)}


# ============================================================================
# Spectra
# ============================================================================
def band_grid(band=BAND_HZ, points=BAND_POINTS):
    return np.geomspace(band[0], band[1], points)


def band_power(freqs, psd):
    """Integral of a one-sided PSD (V^2/Hz) over the grid, trapezoidal."""
    freqs, psd = np.asarray(freqs, dtype=float), np.asarray(psd, dtype=float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or len(freqs) < 2:
        raise NoiseError("a band needs matching frequency and PSD vectors")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("a band needs rising frequencies and finite PSD values")
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(freqs)))


def _log_interp(freqs, psd, at):
    """PSD at frequencies inside the sweep, straight between points in log-log."""
    return np.exp(np.interp(np.log(at), np.log(freqs), np.log(psd)))


def power_law_integral(freqs, psd, start=None):
    """Integral of a PSD taken as a power law between its points, from start up."""
    freqs, psd = np.asarray(freqs, dtype=float), np.asarray(psd, dtype=float)
    if start is not None:
        above = freqs > start
        if not above.any():
            return 0.0
        first = _log_interp(freqs, psd, [start])
        freqs, psd = np.concatenate(([start], freqs[above])), np.concatenate((first, psd[above]))
    f0, f1, p0, p1 = freqs[:-1], freqs[1:], psd[:-1], psd[1:]
    exponent = np.log(p1 / p0) / np.log(f1 / f0) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, p0 * f0 * np.log(f1 / f0), p0 * f0 / safe * ((f1 / f0) ** safe - 1))
    return float(np.sum(pieces))


def fold(freqs, psd, at, fs=FS, exact=EXACT_ALIASES):
    """PSD of a sampled noise at frequencies below fs/2, from the aliases alone.

    Sums the continuous PSD at k fs - f and k fs + f for k from 1 up to
    exact; the rest of the sweep above (exact + 1/2) fs is spread evenly.
    """
    at = np.asarray(at, dtype=float)
    top = freqs[-1]
    orders = np.arange(1, exact + 1)
    folded = np.zeros(len(at))
    for sign in (-1.0, 1.0):
        points = orders[:, None] * fs + sign * at[None, :]
        inside = points <= top
        values = np.zeros(points.shape)
        values[inside] = _log_interp(freqs, psd, points[inside])
        folded += values.sum(axis=0)
    rest_from = (exact + 0.5) * fs
    if rest_from < top:
        folded += power_law_integral(freqs, psd, start=rest_from) / (fs / 2)
    return folded


# ============================================================================
# Output noise
# ============================================================================
def ktc_variance(units, unit_farad, kelvin):
    """Differential charge variance, (unit-capacitor volts)^2, of a branch.

    Each side freezes kT C, and the two sides are independent.
    """
    return 2 * BOLTZMANN * kelvin * units / unit_farad


def branch_units(caps, name):
    plates = KTC_SAMPLES[name]
    if len(plates) == 1:
        return caps[plates[0]]
    first, second = (caps[plate] for plate in plates)
    return first * second / (first + second)


def ktc_psd(sections, gains, unit_farad, kelvin, fs=FS):
    """Output PSD of every kT/C sample, keyed by (section index, source)."""
    psd = {}
    for index, caps in enumerate(sections):
        for name in KTC_SAMPLES:
            variance = ktc_variance(branch_units(caps, name), unit_farad, kelvin)
            psd[(index, name)] = variance * 2 / fs * np.abs(gains[(index, name)]) ** 2
    return psd


def amp_psd(sections, gains, freqs, spectra, fs=FS):
    """Output PSD of every amplifier, keyed by (section index, amplifier).

    spectra maps (section index, sample) to the sweep (freqs, PSD) of the
    virtual-ground noise in that phase's loads.
    """
    psd = {}
    freqs = np.asarray(freqs, dtype=float)
    coarse = np.linspace(freqs.min(), freqs.max(), FOLD_POINTS)
    delay = np.exp(1j * np.pi * freqs / fs)
    for index in range(len(sections)):
        for amplifier, samples in AMPLIFIERS.items():
            coherent = np.zeros(len(freqs), dtype=complex)
            total = np.zeros(len(freqs))
            # coherent below fs/2, folded and independent above
            for phase, sample in enumerate(samples):
                if (index, sample) not in spectra:
                    raise NoiseError(f"no virtual-ground spectrum for section {index + 1} {sample}")
                sweep_freqs, sweep_psd = spectra[(index, sample)]
                gain = gains[(index, sample)] * (delay if phase else 1.0)
                coherent += gain * np.sqrt(_log_interp(sweep_freqs, sweep_psd, freqs))
                aliased = np.interp(freqs, coarse, fold(sweep_freqs, sweep_psd, coarse, fs))
                total += np.abs(gain) ** 2 * aliased
            psd[(index, amplifier)] = np.abs(coherent) ** 2 + total
    return psd


def estimate(sections, unit_farad, kelvin, spectra=None, freqs=None):
    """In-band output noise power of each source group, V^2.

    Returns {(section index, source or amplifier): power}. Without spectra
    only the kT/C samples are counted.
    """
    freqs = band_grid() if freqs is None else freqs
    gains = transfers(sections, freqs)
    parts = ktc_psd(sections, gains, unit_farad, kelvin)
    if spectra is not None:
        parts.update(amp_psd(sections, gains, freqs, spectra))
    return {key: band_power(freqs, psd) for key, psd in parts.items()}


def summary(powers):
    """(total, kT/C, amplifiers) in uVrms from the powers of estimate."""
    bad = [key for key, power in powers.items() if not math.isfinite(power) or power < 0]
    if bad:
        raise NoiseError(f"the output noise of {bad[0]} is {powers[bad[0]]}")
    ktc = sum(power for (_, name), power in powers.items() if name in KTC_SAMPLES)
    amps = sum(power for (_, name), power in powers.items() if name in AMPLIFIERS)
    return tuple(1e6 * math.sqrt(value) for value in (ktc + amps, ktc, amps))


# ============================================================================
# ngspice output
# ============================================================================
def read_spectrum(path):
    """Sweep of an onoise_spectrum wrdata file (sqrnoise, V^2/Hz)."""
    try:
        freqs, (psd,) = measure.read_columns(path, 1)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    if len(freqs) < 100 or np.any(np.diff(freqs) <= 0):
        raise NoiseError(f"{path}: {len(freqs)} points, or frequencies that do not rise")
    if np.any(psd <= 0):
        raise NoiseError(f"{path}: a noise density at or below zero")
    if freqs[0] > SWEEP_START_HZ * 1.01 or freqs[-1] < SWEEP_STOP_HZ * 0.99:
        raise NoiseError(f"{path}: the sweep covers {freqs[0]:g} to {freqs[-1]:g} Hz only")
    return freqs, psd


def read_totals(path):
    """Integrated output noise of every generator, V^2, from 'print all' of noise2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith("onoise_total"):
            continue
        if len(words) != 3 or words[1] != "=":
            raise NoiseError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {words[0]} is not finite")
        totals[words[0].lower()] = value
    if "onoise_total" not in totals:
        raise NoiseError(f"{path}: no onoise_total")
    if len(totals) < 2:
        raise NoiseError(f"{path}: no device contributions")
    return totals


def source_totals(totals):
    """Integrated noise of each noise source of ngspice, V^2, by its path.

    A generator's line repeats its device's name with a suffix, so only the
    device lines are summed.
    """
    names = [name for name in totals if name != "onoise_total"]
    known = set(names)
    bases = [name for name in names
             if not any(name[:cut] in known for cut, letter in enumerate(name) if letter in "._")]
    negative = [name for name in names if totals[name] < 0]
    if negative:
        raise NoiseError(f"negative noise from {negative[0]} ({totals[negative[0]]:.3e} V^2)")
    sources = {}
    for name in bases:
        match = re.match(r"onoise_total[._]([a-z])\.(.+)$", name)
        if not match:
            raise NoiseError(f"cannot read the noise source {name}")
        sources[match.group(2)] = sources.get(match.group(2), 0.0) + totals[name]
    whole = totals["onoise_total"]
    if whole <= 0 or abs(sum(sources.values()) - whole) > 0.01 * whole:
        raise NoiseError(f"the sources add up to {sum(sources.values()):.4e} V^2, not the total {whole:.4e} V^2")
    return sources


def leaf_devices(netlist_text, name="amp"):
    """(instance path, model) of every kit device in a subcircuit, lower case."""
    bodies, current = {}, None
    for line in spice_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = []
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [word for word in words if "=" not in word]
            bodies[current].append((keyword, positional[-1].lower()))
    if name not in bodies:
        raise NoiseError(f"no .subckt {name} in the netlist")

    def walk(cell, path, depth=0):
        if depth > 20:
            raise NoiseError(f"subcircuit {cell} nests too deep")
        for instance, model in bodies[cell]:
            if model in bodies:
                yield from walk(model, path + (instance,), depth + 1)
            else:
                yield ".".join(path + (instance,)), model

    return list(walk(name, ()))


def by_device(sources, leaves, amp_instance):
    """Noise of each kit device of the amplifier, V^2, keyed by its instance path.

    A source that lies below no device keeps its own path.
    """
    paths = sorted((path for path, _ in leaves), key=len, reverse=True)
    devices = {}
    for source, power in sources.items():
        inside = source[len(amp_instance) + 1:] if source.startswith(amp_instance + ".") else source
        owner = next((path for path in paths if inside == path or inside.startswith(path + ".")), inside)
        devices[owner] = devices.get(owner, 0.0) + power
    return devices


def check_devices(devices, leaves):
    """Fails on a thick-oxide nfet or a silent poly resistor in the amplifier.

    Returns (path, V^2) of every poly resistor.
    """
    thick = [path for path, model in leaves if THICK_NFET in model]
    if thick:
        raise NoiseError(f"{THICK_NFET} at {thick[0]}: its thermal noise in .noise is negative when fully on")
    resistors = []
    for path, model in leaves:
        if POLY_RESISTOR.search(model):
            power = devices.get(path, 0.0)
            if power <= 0:
                raise NoiseError(f"poly resistor {path} ({model}) makes no noise in .noise")
            resistors.append((path, power))
    return resistors


# ============================================================================
# Decks
# ============================================================================
def amp_deck(loop_text, position, amp_loop):
    """Deck of one loop.sp position with a .noise of its virtual ground.

    Keeps the supplies and that position's amplifier, bias, servos and loads,
    drops the current probes, and drives the voltage probe as the noise input.
    """
    lines = spice_lines(loop_text)
    suffixes = {line.split()[0].rsplit("_", 1)[1].lower() for line in lines
                if line.split() and line.split()[0].lower().startswith("xamp_")}
    if position not in suffixes:
        raise NoiseError(f"loop.sp has no position {position}")
    body, in_control, probe = [], False, False
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".end":
            break
        if keyword.startswith(".include") and "amp_loop" in line:
            body.append(f".include {amp_loop}")
            continue
        suffix = keyword.rsplit("_", 1)[1] if "_" in keyword else None
        if suffix in suffixes and suffix != position:
            continue
        if keyword.startswith("iprobe"):
            continue
        if keyword == f"vprobep_{position}":
            line = re.sub(r"\bac\s+0\b", "ac 1", line)
            probe = "ac 1" in line
        body.append(line)
    if not probe:
        raise NoiseError(f"no voltage probe with an AC value at position {position}")
    control = [
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        f"noise v(inp_{position},inn_{position}) vprobep_{position} {SWEEP} 1",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum",
        "setplot noise2",
        "print all > totals.txt",
        ".endc",
        ".end",
    ]
    return "\n".join([f"noise at the virtual ground of amp, position {position}", ""] + body + [""] + control) + "\n"


def unit_deck(netlist_text, header, netlist):
    """Deck that measures the 1-unit S01 branch of caparray1 at 1 MHz."""
    ports = None
    for line in spice_lines(netlist_text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "caparray1":
            ports = words[2:]
    if ports is None:
        raise NoiseError("no .subckt caparray1 in the netlist")
    if "s01p_t" not in ports or "s01p_b" not in ports:
        raise NoiseError("caparray1 has no s01p_t and s01p_b")
    nets = " ".join("drive" if port == "s01p_t" else "0" for port in ports)
    return "\n".join([
        "unit capacitor of caparray1, the 1-unit S01 branch",
        f".include {header}",
        f".include {netlist}",
        "vdrive drive 0 dc 0 ac 1",
        f"xcaps {nets} caparray1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let unit_farad = -imag(i(vdrive))/(2*pi*1e6)",
        "print unit_farad",
        ".endc",
        ".end",
    ]) + "\n"


def read_unit(text):
    match = re.search(r"^unit_farad\s*=\s*(\S+)", text, re.M)
    if not match:
        raise NoiseError("the unit capacitor run printed no unit_farad")
    try:
        value = float(match.group(1))
    except ValueError:
        raise NoiseError(f"unit_farad is not a number: {match.group(1)}") from None
    expected = design.UNIT_PF * 1e-12
    if not 0.5 * expected < value < 2 * expected:
        raise NoiseError(f"the unit capacitor reads {value:.4g} F, far from {expected:.4g} F")
    return value


def ngspice(folder, deck_name):
    """Runs a deck in its folder; returns the log, fails on any error."""
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|aborted|singular|not found", line, re.I)]
    if run.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {run.returncode}"
        raise NoiseError(f"ngspice in {folder}: {reason}")
    return log


# ============================================================================
# Bench
# ============================================================================
def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"{missing[0]} is not set")
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + KELVIN
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']}") from None
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"no file {path}")
    return folder, header, netlist, kelvin


def position_noise(folder, loop_text, position, amp_loop, leaves):
    """Virtual-ground sweep of one position, and two report lines on its devices."""
    folder.mkdir(exist_ok=True)
    (folder / "noise.sp").write_text(amp_deck(loop_text, position, amp_loop))
    ngspice(folder, "noise.sp")
    freqs, psd = read_spectrum(folder / "spectrum.txt")
    totals = read_totals(folder / "totals.txt")
    whole = totals["onoise_total"]
    swept = power_law_integral(freqs, psd)
    if abs(swept - whole) > 0.05 * whole:
        raise NoiseError(f"{position}: the sweep integrates to {swept:.4e} V^2 and ngspice gives {whole:.4e} V^2")
    devices = by_device(source_totals(totals), leaves, f"xamp_{position}")
    resistors = check_devices(devices, leaves)

    ranked = sorted(devices.items(), key=lambda item: -item[1])
    with open(folder / "devices.txt", "w") as table:
        for device, power in ranked:
            table.write(f"{device:50s} {1e6 * math.sqrt(power):10.2f} uVrms {100 * power / whole:7.2f} %\n")

    def shares(items):
        return ", ".join(f"{device} {100 * power / whole:.1f} %" for device, power in items)

    lines = [f"{position:10s} virtual ground {1e6 * math.sqrt(whole):7.1f} uVrms over the sweep, largest {shares(ranked[:3])}",
             f"{position:10s} poly resistors {shares(resistors)}"]
    return (freqs, psd), lines


def main():
    folder, header, netlist, kelvin = _environment()
    root = Path(__file__).resolve().parent.parent
    netlist_text = netlist.read_text()
    loop_text = (root / "benches" / "loop.sp").read_text()
    sections = [design.capacitors(1), design.capacitors(2)]
    if abs(sections[0]["s01"] - 1) > 1e-9:
        raise NoiseError("S01 of section 1 is no longer one unit, so it cannot give the unit capacitor")
    leaves = leaf_devices(netlist_text)
    started, children = time.process_time(), os.times()

    # unit capacitor
    unit_folder = folder / "unit"
    unit_folder.mkdir(parents=True, exist_ok=True)
    (unit_folder / "unit.sp").write_text(unit_deck(netlist_text, header, netlist))
    unit_farad = read_unit(ngspice(unit_folder, "unit.sp"))

    # virtual-ground noise of every position
    amp_loop = folder / "amp_loop.spice"
    amp_loop.write_text(f".include {header}\n.include {netlist}\n\n" + split(netlist_text))
    spectra, lines = {}, []
    for position, key in POSITIONS.items():
        spectra[key], position_lines = position_noise(folder / position, loop_text, position, amp_loop, leaves)
        lines.extend(position_lines)

    powers = estimate(sections, unit_farad, kelvin, spectra)
    total, ktc, amps = summary(powers)
    after = os.times()
    used = (time.process_time() - started + after.children_user - children.children_user
            + after.children_system - children.children_system)

    print("estimate from .noise and kT/C samples carried through the charge equations, not a periodic noise analysis")
    print(f"unit capacitor {1e15 * unit_farad:.2f} fF, simulated on the S01 branch of caparray1, at {kelvin - KELVIN:g} C")
    for line in lines:
        print(line)
    for index in range(len(sections)):
        for name in list(KTC_SAMPLES) + list(AMPLIFIERS):
            print(f"section {index + 1} {name:15s} {1e6 * math.sqrt(powers[(index, name)]):7.1f} uVrms at the output")
    print(f"cpu {used:.1f} s")
    print(f"out_uvrms = {total:.2f}")
    print(f"ktc_uvrms = {ktc:.2f}")
    print(f"amp_uvrms = {amps:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, LoopError, OSError) as error:
        sys.stderr.write(f"noise: {error}\n")
        sys.exit(1)

# ----------------------------------------------------------------------------
# realmodel.py  runner of the real-number channel model
# ----------------------------------------------------------------------------
"""Builds model/*.sv with Icarus Verilog, runs the tone testbench on a
parameter file and reads the channel output at the end of each ph1."""

import math
import subprocess
from pathlib import Path

import numpy as np

from hogback import design, measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("section.sv", "channel.sv", "channel_tb.sv")]

AMPLIFIER = ["amp_a1", "amp_a2", "amp_a3", "amp_swing", "amp_gbw", "amp_slew"]
BRANCH = ["branch_q0", "branch_q1", "branch_q2", "branch_q3"]
FLOATING = [f"{name}_q{k}" for name in ("c2", "alpha") for k in range(4)]
PARAMETERS = (AMPLIFIER + ["unit_c"]
              + [f"s{number}_{name}" for number in (1, 2) for name in design.BRANCHES]
              + BRANCH + FLOATING)

# swing, gbw, slew, the unit and every capacitor
POSITIVE = set(PARAMETERS[3:PARAMETERS.index("branch_q0")])

HARMONICS = 9


class ModelRunError(RuntimeError):
    pass


# ============================================================================
# Parameter file
# ============================================================================
def _checked(name, value, where):
    if name not in PARAMETERS:
        raise ModelRunError(f"{where}: unknown name {name}")
    if not math.isfinite(value):
        raise ModelRunError(f"{where}: {name} is not finite")
    if name in POSITIVE and not value > 0:
        raise ModelRunError(f"{where}: {name} must be positive")
    return value


def write_params(values, path, comment=None):
    """Write every name of PARAMETERS, in order, with repr precision.

    comment, if given, goes on a first line of its own after a '#'.
    """
    names = set(values)
    if names != set(PARAMETERS):
        missing, unknown = set(PARAMETERS) - names, names - set(PARAMETERS)
        raise ModelRunError(f"parameters missing {sorted(missing)}, unknown {sorted(unknown)}")
    lines = [] if comment is None else [f"# {' '.join(str(comment).split())}\n"]
    for name in PARAMETERS:
        value = _checked(name, float(values[name]), str(path))
        lines.append(f"{name} {value!r}\n")
    Path(path).write_text("".join(lines))


def read_params(path):
    """Parameter file as a dict, with the checks that the testbench makes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelRunError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise ModelRunError(f"{where}: expected a name and a value")
        name, word = words
        if name in values:
            raise ModelRunError(f"{where}: {name} given twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelRunError(f"{where}: {name} is not a number: {word}") from None
        values[name] = _checked(name, value, where)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelRunError(f"{path}: no {', '.join(missing)}")
    return values


# ============================================================================
# Build and run
# ============================================================================
def build(folder):
    """Compile the model and testbench; returns the path of the vvp image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "channel.vvp"
    image.unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                                capture_output=True, text=True)
    except OSError as error:
        raise ModelRunError(f"cannot run iverilog: {error}") from None
    if result.returncode != 0 or not image.is_file():
        raise ModelRunError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def run(image, params_path, freq, amplitude, periods, folder):
    """Tone run of the model; returns (instants, vin, vout) at the end of each ph1."""
    return _run(image, params_path, [f"+freq={float(freq)!r}", f"+amplitude={float(amplitude)!r}"],
                periods, folder)


def run_samples(image, params_path, vin, folder):
    """Run of the model on one input sample a period, taken at the end of ph1."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "channel.in"
    source.write_text("".join(f"{float(value)!r}\n" for value in vin))
    return _run(image, params_path, [f"+input={source.resolve()}"], len(vin), folder)


def _run(image, params_path, stimulus, periods, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "channel.out"
    output.unlink(missing_ok=True)
    command = ["vvp", "-n", str(Path(image).resolve()), f"+params={Path(params_path).resolve()}",
               f"+out={output.resolve()}", *stimulus, f"+periods={int(periods)}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelRunError(f"cannot run vvp: {error}") from None
    log = result.stdout + result.stderr
    (folder / "channel.log").write_text(log)

    # vvp exits with 1 on $fatal, but a fatal message is checked as well
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelRunError(f"vvp failed ({result.returncode}):\n{log}")
    try:
        instants, vin, vout = _read_output(output)
    except measure.MeasureError as error:
        raise ModelRunError(str(error)) from None
    if len(instants) != periods:
        raise ModelRunError(f"{output}: {len(instants)} lines for {periods} periods")
    return instants, vin, vout


def _read_output(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: garbled line: {line.strip()}") from None
    table = np.array(rows, dtype=float).reshape(-1, 3)
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1], table[:, 2]


# ============================================================================
# Readings
# ============================================================================
def _window(instants, freq, settle_periods):
    """Samples after the settle that span the most whole periods of the tone."""
    instants = np.asarray(instants, dtype=float)
    if int(settle_periods) != settle_periods or settle_periods < 0:
        raise measure.MeasureError(f"settle_periods must be a whole number, not {settle_periods}")
    if len(instants) - settle_periods < 2:
        raise measure.MeasureError("nothing left after the settle")
    steps = np.diff(instants)
    step = steps.mean()
    if not step > 0 or np.abs(steps - step).max() > 1e-6 * step:
        raise measure.MeasureError("the instants are not evenly spaced")
    if not 0 < freq * HARMONICS < 0.5 / step:
        raise measure.MeasureError(f"harmonics of {freq} Hz reach the Nyquist frequency")

    per_tone = 1.0 / (freq * step)
    available = len(instants) - int(settle_periods)
    for tones in range(int(available / per_tone + 1e-9), 0, -1):
        count = tones * per_tone
        if abs(count - round(count)) < 1e-6:
            return slice(int(settle_periods), int(settle_periods) + round(count))
    raise measure.MeasureError(f"no whole number of periods of {freq} Hz fits after the settle")


def distortion_db(instants, vout, freq, settle_periods):
    """Harmonics 2 to 9 against the fundamental, in dB, over whole tone periods."""
    window = _window(instants, freq, settle_periods)
    amplitudes = measure.harmonics(np.asarray(instants)[window], np.asarray(vout)[window], freq, HARMONICS)
    return measure.distortion_db(amplitudes)


def gain_db(instants, vin, vout, freq, settle_periods):
    """Fundamental at the output against the input, in dB."""
    window = _window(instants, freq, settle_periods)
    times = np.asarray(instants)[window]
    (output,), _ = measure.fit_tones(times, np.asarray(vout)[window], [freq])
    (source,), _ = measure.fit_tones(times, np.asarray(vin)[window], [freq])
    if not source > 0:
        raise measure.MeasureError("no tone at the input")
    return measure.db(output / source)

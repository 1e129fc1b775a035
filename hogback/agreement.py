# ----------------------------------------------------------------------------
# agreement.py  model against transistors, gain at 1 kHz
# ----------------------------------------------------------------------------
"""python3 -m hogback.agreement, run by signoff as the agreement bench's command.

Runs the response bench's deck on the transistor channel at ACCURACY, then the
real-number model with parameters from the block simulations of the same
corner on the same input samples from the same release, and reads both
through the response bench's fit."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hogback import measure, model, post, realmodel

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "response.sp"

# ngspice's defaults. The response deck at the distortion accuracy ran for
# over 90 minutes of one core at tt, against 12 to 23 at the defaults, and
# the row is judged at every corner (Design Notes section 19.3).
ACCURACY = 0


class AgreementError(Exception):
    pass


def inline(path, root=ROOT):
    """Deck text with every .include inlined and .lib lines dropped.

    The kit's models come from SIGNOFF_HEADER instead, and $ROOT is the
    project's root, as signoff sets it in the decks that it runs.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            lines += inline(Path(path).parent / words[1], root).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def deck(header, netlist, accuracy=ACCURACY):
    """The response deck on the run's netlist at the given accuracy.

    The deck's own supply is dropped, because a later .param wins over the
    header's and would run every corner at 1.8 V.
    """
    body = inline(DECK)
    title, rest = body.split("\n", 1)
    rest, count = re.subn(r"\baccuracy=\d+", f"accuracy={accuracy}", rest, count=1)
    if count != 1:
        raise AgreementError(f"{DECK.name} sets no accuracy parameter")
    lines = rest.splitlines()
    supplies = [k for k, line in enumerate(lines)
                if line.lower().startswith(".param") and re.search(r"\bvdd=\S+", line)]
    if len(supplies) != 1:
        raise AgreementError(f"{DECK.name} sets its supply {len(supplies)} times, not once")
    lines[supplies[0]] = re.sub(r"\s*\bvdd=\S+", "", lines[supplies[0]])
    rest = "\n".join(lines) + "\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def transistor_side(folder, header, netlist):
    """The transistor channel's record of the response deck."""
    (folder / "response.sp").write_text(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "response.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "response.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise AgreementError("the transistor run failed; see response.log")
    time, columns = measure.read_columns(folder / "response.txt", post.COLUMNS["response"])
    return time, columns


def stimulus(instants):
    """The response deck's differential input: a step of RESPONSE_STEP and both tones."""
    value = np.full_like(instants, post.RESPONSE_STEP)
    for freq, amplitude in post.TONES.items():
        value += amplitude * np.sin(2 * np.pi * freq * instants)
    return value


def model_side(folder, params_path, instants, release):
    """Response fit of the model fed with the stimulus at the transistor's
    reads after release."""
    image = realmodel.build(folder)
    vin = stimulus(instants)
    _, _, vout = realmodel.run_samples(image, params_path, vin, folder)
    return post.response_fit(instants, vout, release)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    time, columns = transistor_side(folder, header, netlist)
    clock, vout, reset = columns[:3]
    transistor = post.response(time, clock, vout, reset, vdd)
    instants, _ = measure.read_ph1(time, vout, clock, vdd)
    release = measure.releases(time, reset, vdd)[-1]

    values = model.parameters(folder, header, netlist)
    params_path = folder / "model.params"
    realmodel.write_params(values, params_path)
    fitted = model_side(folder, params_path, instants[instants > release], release)

    delta = fitted["gain_1k_db"] - transistor["gain_1k_db"]
    print(f"transistor_gain_1k_db = {transistor['gain_1k_db']:.4f}")
    print(f"model_gain_1k_db = {fitted['gain_1k_db']:.4f}")
    print(f"transistor_reject_4k_db = {transistor['reject_4k_db']:.3f}")
    print(f"model_reject_4k_db = {fitted['reject_4k_db']:.3f}")
    print(f"delta_1k_db = {abs(delta):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AgreementError, model.ModelError, realmodel.ModelRunError, measure.MeasureError) as error:
        sys.stderr.write(f"agreement: {error}\n")
        sys.exit(1)

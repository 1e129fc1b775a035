# ----------------------------------------------------------------------------
# model.py  model bench: block simulations, parameters, distortion
# ----------------------------------------------------------------------------
"""python3 -m hogback.model, run by signoff as the model bench's command.

Simulates the amplifier loaded as in its integrator, one switched branch
(S01) and the two branches whose top plates stay on the virtual ground (C2,
alpha) at the run's corner, writes the parameter file of the real-number model,
runs the model with the full-scale 200 Hz tone and prints its distortion."""

import os
import sys
from pathlib import Path

from hogback import ampchar, branchchar, design, floatchar, realmodel
from hogback.measure import MeasureError

TONE = 200.0
AMPLITUDE = 0.5
PERIODS = 3000
# clock periods before the distortion window: two periods of the tone,
# where the start-up transient of the filter reads below -200 dB
SETTLE_PERIODS = 600

# A model whose parameters leave it linear reads the rounding of double
# precision, far below any circuit. Such a figure is a broken parameter
# file, not a distortion, so the bench fails there.
FLOOR_DB = -150.0


class ModelError(Exception):
    pass


def capacitors():
    """Branch capacitors of both sections in units, under their parameter names."""
    values = {}
    for number in (1, 2):
        values.update({f"s{number}_{name}": value for name, value in design.capacitors(number).items()})
    return values


def parameters(folder, header, netlist):
    """Parameters of the model from the block simulations at this corner."""
    folder = Path(folder)
    values = {}
    for name, block in (("amp", ampchar), ("branch", branchchar), ("floating", floatchar)):
        (folder / name).mkdir(parents=True, exist_ok=True)
        try:
            values.update(block.characterise(folder / name, header, netlist))
        except block.CharacteriseError as error:
            raise ModelError(f"{name}: {error}") from None
    values.update(capacitors())
    return values


def tone_distortion(folder, params_path, freq=TONE, amplitude=AMPLITUDE):
    """Distortion and gain of the model with a sine at its input."""
    image = realmodel.build(folder)
    instants, vin, vout = realmodel.run(image, params_path, freq, amplitude, PERIODS, folder)
    thd = realmodel.distortion_db(instants, vout, freq, SETTLE_PERIODS)
    if not thd > FLOOR_DB:
        raise ModelError(f"the model reads {thd:.1f} dB, below {FLOOR_DB:.0f} dB: "
                         "its parameters leave it linear")
    return thd, realmodel.gain_db(instants, vin, vout, freq, SETTLE_PERIODS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    params_path = folder / "model.params"
    realmodel.write_params(values, params_path, f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    for name in realmodel.PARAMETERS:
        if not name.startswith(("s1_", "s2_")):
            print(f"{name} = {values[name]:.6g}")
    thd, gain = tone_distortion(folder, params_path)
    print(f"gain_200_db = {gain:.4f}")
    print(f"thd_db = {thd:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, realmodel.ModelRunError, MeasureError) as error:
        sys.stderr.write(f"model: {error}\n")
        sys.exit(1)

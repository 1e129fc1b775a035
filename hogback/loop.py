# ----------------------------------------------------------------------------
# loop.py  loop-break copy of amp for the stability bench
# ----------------------------------------------------------------------------
"""python3 -m hogback.loop, run by signoff as the loop bench's command.

Writes amp_loop, a copy of the amp subcircuit in SIGNOFF_NETLIST whose OTA
outputs leave on their own ports (otap, otan), so that benches/loop.sp can
break both the differential loop and the common-mode feedback loop between
the OTA and everything it drives, the CMFB included. The copy also brings out
cmc and vbref for the DC servo. Works on the schematic (ota and cmfb
instances) and on the flat extracted netlist."""

import os
import subprocess
import sys
from pathlib import Path

from hogback.netlist import spice_lines

OUTPUTS = {"outp": "otap", "outn": "otan"}
EXTRA_PORTS = ["otap", "otan", "cmc", "vbref"]


class LoopError(Exception):
    pass


def _subckt(lines, name):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise LoopError(f"no complete .subckt {name} in the netlist")


def _nets(words):
    """Terminal nets and model of an element line, parameters dropped."""
    positional = [word for word in words[1:] if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return positional[:-1], positional[-1]
    if kind == "m":
        return positional[:4], positional[4]
    if kind in "crd":
        return positional[:2], None
    raise LoopError(f"element of unknown kind: {' '.join(words)}")


def _ota_side(nets, model):
    """True for an element that belongs to the OTA, False for the CMFB."""
    others = [net for net in nets if net not in OUTPUTS]
    cmfb = any(net.startswith("xcmfb") for net in others)
    ota = any(net.startswith("xota") for net in others)
    if cmfb and ota:
        raise LoopError(f"element joins OTA and CMFB nets: {nets}")
    if cmfb:
        return False
    if ota:
        return True

    # second-stage current sources: thick-oxide pfets between vdd and an
    # output, gate on cmc; every CMFB device at an output is lvt
    if model and model.endswith("pfet_01v8") and "cmc" in nets and "vdd" in nets:
        return True
    raise LoopError(f"cannot place element on nets {nets} ({model}) on either side of the break")


def split(netlist_text, name="amp"):
    """Return the text of the loop-break subcircuit NAME_loop."""
    body = _subckt(spice_lines(netlist_text), name)
    header = body[0].split()
    ports = header[2:]
    missing = [port for port in list(OUTPUTS) if port not in ports]
    if missing:
        raise LoopError(f"{name} has no port {missing[0]}")
    out = [" ".join([".subckt", f"{name}_loop"] + ports + EXTRA_PORTS)]
    moved = 0
    hierarchical = False
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        nets, model = _nets(words)

        # schematic: the ota instance drives outp and outn on its ports 5 and 6
        if words[0][0].lower() == "x" and model == "ota":
            hierarchical = True
            words[5], words[6] = OUTPUTS[words[5]], OUTPUTS[words[6]]
            moved += 2
            out.append(" ".join(words))
            continue
        if model == "cmfb":
            hierarchical = True
            out.append(line)
            continue

        # extracted: rename the output terminals of OTA devices
        touched = [i for i, word in enumerate(words[1:len(nets) + 1], 1) if word in OUTPUTS]
        # wiring capacitance stays on the outputs
        if not touched or words[0][0].lower() == "c":
            out.append(line)
            continue
        if _ota_side(nets, model):
            for i in touched:
                words[i] = OUTPUTS[words[i]]
                moved += 1
        out.append(" ".join(words))
    if moved == 0:
        raise LoopError(f"no OTA output terminal found in {name}")
    if not hierarchical and not any(word.startswith("xota") for line in out for word in line.split()):
        raise LoopError(f"{name} holds no net of the OTA (xota_*), so the sides cannot be told apart")
    out.append(".ends")
    return "\n".join(out) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = Path(__file__).resolve().parent.parent
    text = Path(netlist).read_text()
    (folder / "amp_loop.spice").write_text(
        f".include {header}\n.include {netlist}\n\n" + split(text))
    deck = (root / "benches" / "loop.sp").read_text()
    (folder / "loop.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    failed = run.returncode != 0 or "error" in run.stderr.lower() or "dm_gain_db" not in run.stdout
    if failed:
        sys.stderr.write(run.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoopError as error:
        sys.stderr.write(f"loop: {error}\n")
        sys.exit(1)

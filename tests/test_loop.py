# ----------------------------------------------------------------------------
# test_loop.py  loop-break copy of amp
# ----------------------------------------------------------------------------
import pytest

from hogback import loop
from hogback.loop import LoopError

PORTS = "vdd vss inp inn outp outn ibias vcmo en enb ph1 ph1b ph2 ph2b preset presetb hold holdb rst"

SCHEMATIC = f"""\
.subckt amp {PORTS}
xota  vdd vss inp inn outp outn ibias cmc vbref en enb rst ota
xcmfb vdd vss outp outn vcmo vbref cmc ph1 ph1b ph2 ph2b preset presetb hold holdb cmfb
.ends amp
"""

# flat, as extracted: driver, source, Miller capacitor, a CMFB switch of
# each side, and wiring
EXTRACTED = f"""\
* extracted
.subckt amp {PORTS}
X0 outp xota_midp vss vss sky130_fd_pr__nfet_01v8 ad=5.8 as=5.8 pd=40.58 ps=40.58 w=20 l=1
X1 outn xota_midn vss vss sky130_fd_pr__nfet_01v8 ad=5.8 as=5.8 pd=40.58 ps=40.58 w=20 l=1
X2 outp cmc vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=1
X3 xota_nullp outp sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9
X4 outp holdb xcmfb_senseoutp_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.24 as=0.24 pd=2.26 ps=2.26 w=0.84 l=0.15
X5 xcmfb_refreshoutn_n2 presetb outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.24 as=0.24
+ pd=2.26 ps=2.26 w=0.84 l=0.15
C0 outp vss 1.5f
C1 outp outn 0.2f
.ends
"""


def _lines(text):
    return [line.split() for line in text.splitlines()]


def test_schematic_moves_the_ota_outputs_only():
    lines = _lines(loop.split(SCHEMATIC))
    assert lines[0] == [".subckt", "amp_loop"] + PORTS.split() + ["otap", "otan", "cmc", "vbref"]
    assert lines[1][5:7] == ["otap", "otan"]
    assert lines[2][3:5] == ["outp", "outn"]


def test_extracted_moves_the_ota_devices():
    lines = _lines(loop.split(EXTRACTED))
    devices = {line[0]: line for line in lines if line and line[0][0] in "XC"}
    assert devices["X0"][1] == "otap"
    assert devices["X1"][1] == "otan"
    assert devices["X2"][1] == "otap"
    assert devices["X3"][2] == "otap"
    assert devices["X4"][1] == "outp"
    assert devices["X5"][3] == "outn"
    assert devices["C0"][1] == "outp"
    assert devices["C1"][1:3] == ["outp", "outn"]


def test_continuation_lines_are_joined():
    text = loop.split(EXTRACTED)
    assert "+" not in [line[:1] for line in text.splitlines()]
    assert "pd=2.26 ps=2.26 w=0.84 l=0.15" in text


def test_device_on_no_side_fails():
    text = EXTRACTED.replace("X2 outp cmc vdd vdd sky130_fd_pr__pfet_01v8", "X2 outp vbref vdd vdd sky130_fd_pr__pfet_01v8")
    with pytest.raises(LoopError, match="either side"):
        loop.split(text)


def test_device_on_both_sides_fails():
    text = EXTRACTED.replace("X4 outp holdb xcmfb_senseoutp_n", "X4 outp xota_midp xcmfb_senseoutp_n")
    with pytest.raises(LoopError, match="joins"):
        loop.split(text)


def test_missing_or_broken_subcircuit_fails():
    with pytest.raises(LoopError, match="no complete"):
        loop.split(SCHEMATIC.replace(".ends amp\n", ""))
    with pytest.raises(LoopError, match="no complete"):
        loop.split(SCHEMATIC.replace(".subckt amp", ".subckt ampx"))


def test_netlist_without_ota_outputs_fails():
    text = SCHEMATIC.replace("xota  vdd vss inp inn outp outn ibias cmc vbref en enb rst ota\n", "")
    with pytest.raises(LoopError, match="no OTA output"):
        loop.split(text)

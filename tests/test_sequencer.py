# ----------------------------------------------------------------------------
# test_sequencer.py  Icarus runs of the sequencer testbench
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_tb.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def simulate(design, folder, *plusargs):
    """Figures printed by the testbench, as a dict of ints."""
    image = folder / "bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
         str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v"), str(design), str(BENCH)],
        check=True, capture_output=True, text=True,
    )
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, flags=re.M))
    assert {"checks", "failures", "unknown_outputs"} <= set(figures), run.stdout
    return {name: int(value) for name, value in figures.items()}, run.stdout


def assert_clean(figures, log):
    failed = "\n".join(line for line in log.splitlines() if line.startswith("FAIL"))
    assert figures["failures"] == 0, failed
    assert figures["unknown_outputs"] == 0, failed
    assert figures["checks"] > 2000


@pytest.fixture(scope="module")
def gate_netlist(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.skip("Yosys is not installed")
    folder = tmp_path_factory.mktemp("synth")
    netlist = folder / "sequencer.v"
    environment = dict(os.environ, TMPDIR="/tmp", SEQ_SOURCE=str(RTL), SEQ_NETLIST=str(netlist))
    subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "synth.tcl")],
                   cwd=folder, env=environment, check=True, capture_output=True, text=True)
    return netlist


# ============================================================================
# RTL and gate level
# ============================================================================
@needs_icarus
@pytest.mark.parametrize("start", ["en_low", "en_high"])
def test_rtl(tmp_path, start):
    plusargs = ["+en_high_at_start"] if start == "en_high" else []
    assert_clean(*simulate(RTL, tmp_path, *plusargs))


@needs_icarus
@pytest.mark.parametrize("start", ["en_low", "en_high"])
def test_gate_level(tmp_path, gate_netlist, start):
    plusargs = ["+en_high_at_start"] if start == "en_high" else []
    assert_clean(*simulate(gate_netlist, tmp_path, *plusargs))


def test_flop_count(gate_netlist):
    text = gate_netlist.read_text()
    flops = re.findall(r"^\s*(sky130_fd_sc_hd__df\w+)\s", text, flags=re.M)
    gates = re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_1\s", text, flags=re.M)
    assert 0 < len(flops) <= 6
    assert len(gates) == 1
    assert not re.search(r"sky130_fd_sc_hd__(fill|decap|tapvpwrvgnd)", text)


# ============================================================================
# The bench catches a merged release
# ============================================================================
@needs_icarus
def test_merged_release_fails(tmp_path):
    design = tmp_path / "sequencer.sv"
    text = RTL.read_text()
    merged = text.replace("assign int_rst_raw = state[3];", "assign int_rst_raw = state[3] & ~state[2];")
    assert merged != text
    design.write_text(merged)
    figures, log = simulate(design, tmp_path)
    assert figures["failures"] > 0
    assert re.search(r"cycle 4 ph1 .*int_rst = 0, expected 1", log)

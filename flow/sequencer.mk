# ----------------------------------------------------------------------------
# sequencer.mk  sequencer synthesis and SPICE netlist
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys

export PDK_ROOT

SEQ_RTL     := rtl/sequencer.sv
SEQ_VERILOG := build/sequencer.v
SEQ_SPICE   := build/sequencer.spice
SEQ_IMAGE   := build/sequencer.vvp
SEQ_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_SETUP   := $(if $(VENV),$(VENV)/.done)
SEQ_PORTS   := clk en bias_ok gclk int_rst int_rst_b cmfb_preset cmfb_preset_b \
               cmfb_hold cmfb_hold_b bias_en ready

.PHONY: seq
seq: $(SEQ_SPICE) $(SEQ_IMAGE)

# Gate netlist
# Yosys's abc writes its scratch files under TMPDIR.
$(SEQ_VERILOG): $(SEQ_RTL) flow/synth.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp SEQ_SOURCE=$(SEQ_RTL) SEQ_NETLIST=$@ $(YOSYS) -q -l build/sequencer.yosys.log -c flow/synth.tcl

# SPICE subcircuit
$(SEQ_SPICE): $(SEQ_VERILOG) hogback/netlist.py | $(SEQ_SETUP)
	$(PYTHON) -m hogback.netlist $< -o $@ --top sequencer --ports "$(SEQ_PORTS)"

# Icarus image for d_cosim
# The kit's models set the time scale that d_cosim needs.
$(SEQ_IMAGE): $(SEQ_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sequencer -o $@ \
	    $(SEQ_KIT)/primitives.v $(SEQ_KIT)/sky130_fd_sc_hd.v $<

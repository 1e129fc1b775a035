# ----------------------------------------------------------------------------
# synth.tcl  sequencer synthesis to sky130_fd_sc_hd
# ----------------------------------------------------------------------------
yosys -import

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set source  [expr {[info exists ::env(SEQ_SOURCE)]  ? $::env(SEQ_SOURCE)  : "rtl/sequencer.sv"}]
set netlist [expr {[info exists ::env(SEQ_NETLIST)] ? $::env(SEQ_NETLIST) : "build/sequencer.v"}]

# Read
read_liberty -lib $liberty
read_slang $source
hierarchy -check -top sequencer

# Map
synth -top sequencer -flatten
dfflibmap -liberty $liberty
# Power-gating and probe cells stay out, because the sign-off netlist has
# only plain supplies.
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -undriven -zero
opt_clean -purge

# Check and write
check -assert -noinit
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist

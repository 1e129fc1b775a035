* ----------------------------------------------------------------------------
* sequencer_rtl.inc  channel with the sequencer RTL in Icarus
* ----------------------------------------------------------------------------
* For benches whose figures are analog. The sequencer's RTL runs in Icarus
* through d_cosim, and its outputs drive the switch lines through kit
* buffers, so the sections see real drivers. These benches need no time-step
* guide, because no kit flop is solved as transistors.

* ngspice cuts the truncation-error tolerance to 1 for the whole circuit
* once it holds an XSPICE device, which doubles the time points of the
* analog core. The bridges and the RTL set their own breakpoints, so the
* default of 7 is kept.
.options xtrtol=7

.subckt channel_rtl vdd vss inp inn outp outn clk en ready
Xseq   vdd vss clk en bias_ok gclk int_rst int_rstb preset presetb hold holdb
+      bias_en ready sequencer_rtl
Xcore  vdd vss inp inn outp outn bias_ok gclk int_rst int_rstb preset presetb
+      hold holdb bias_en channel_core
.ends channel_rtl

.subckt sequencer_rtl vdd vss clk en bias_ok gclk int_rst int_rst_b cmfb_preset
+      cmfb_preset_b cmfb_hold cmfb_hold_b bias_en ready

* inputs at half the supply
Asense [clk en bias_ok] [clk_d en_d bias_ok_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2}

* RTL, ports in declaration order
Alogic [clk_d en_d bias_ok_d]
+      [gclk_d int_rst_d int_rst_b_d cmfb_preset_d cmfb_preset_b_d cmfb_hold_d
+       cmfb_hold_b_d bias_en_d ready_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=100n

Alevel [gclk_d int_rst_d int_rst_b_d cmfb_preset_d cmfb_preset_b_d cmfb_hold_d
+       cmfb_hold_b_d bias_en_d ready_d]
+      [gclk_a int_rst_a int_rst_b_a cmfb_preset_a cmfb_preset_b_a cmfb_hold_a
+       cmfb_hold_b_a bias_en_a ready_a] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* output drivers as in the netlist
Xgclk  gclk_a          vss vss vdd vdd gclk          sky130_fd_sc_hd__buf_4
Xrst   int_rst_a       vss vss vdd vdd int_rst       sky130_fd_sc_hd__buf_4
Xrstb  int_rst_b_a     vss vss vdd vdd int_rst_b     sky130_fd_sc_hd__buf_4
Xpre   cmfb_preset_a   vss vss vdd vdd cmfb_preset   sky130_fd_sc_hd__buf_4
Xpreb  cmfb_preset_b_a vss vss vdd vdd cmfb_preset_b sky130_fd_sc_hd__buf_4
Xhold  cmfb_hold_a     vss vss vdd vdd cmfb_hold     sky130_fd_sc_hd__buf_4
Xholdb cmfb_hold_b_a   vss vss vdd vdd cmfb_hold_b   sky130_fd_sc_hd__buf_4
Xbias  bias_en_a       vss vss vdd vdd bias_en       sky130_fd_sc_hd__buf_2
Xready ready_a         vss vss vdd vdd ready         sky130_fd_sc_hd__buf_2
.ends sequencer_rtl

* ----------------------------------------------------------------------------
* channel.spice  fourth-order Linkwitz-Riley lowpass channel
* ----------------------------------------------------------------------------

.subckt channel vdd vss inp inn outp outn clk en ready

* ============================================================================
* Sequencing and clocks
* ============================================================================
Xseq   vdd vss clk en bias_ok gclk int_rst int_rstb preset presetb hold holdb
+      bias_en ready sequencer
Xenb   bias_en vss vss vdd vdd bias_enb sky130_fd_sc_hd__inv_2
Xphase vdd vss gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phasegen

* ============================================================================
* Bias and references
* ============================================================================
Xbias  vdd vss bias_en bias_ok ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 bias
Xvref  vdd vss bias_en vcmi vcmo vref

* ============================================================================
* Sections
* ============================================================================
Xs1 vdd vss inp inn mid_p mid_n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+   int_rst int_rstb preset presetb hold holdb bias_en bias_enb vcmi vcmo
+   ibias1 ibias2 ibias3 section1
Xs2 vdd vss mid_p mid_n outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+   int_rst int_rstb preset presetb hold holdb bias_en bias_enb vcmi vcmo
+   ibias4 ibias5 ibias6 section2

* wire estimates
Cw_mid_p mid_p vss 20f
Cw_mid_n mid_n vss 20f

.ends channel

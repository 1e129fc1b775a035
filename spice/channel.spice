* ----------------------------------------------------------------------------
* channel.spice  fourth-order Linkwitz-Riley lowpass channel
* ----------------------------------------------------------------------------

.subckt channel vdd vss inp inn outp outn clk en ready
Xseq   vdd vss clk en bias_ok gclk int_rst int_rstb preset presetb hold holdb
+      bias_en ready sequencer
Xcore  vdd vss inp inn outp outn bias_ok gclk int_rst int_rstb preset presetb
+      hold holdb bias_en channel_core
.ends channel

* ============================================================================
* Analog core, every block but the sequencer
* ============================================================================
.subckt channel_core vdd vss inp inn outp outn bias_ok gclk int_rst int_rstb
+      preset presetb hold holdb bias_en

* Clocks
Xenb   bias_en vss vss vdd vdd bias_enb sky130_fd_sc_hd__inv_2
Xphase vdd vss gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phasegen

* Bias and references
Xbias  vdd vss bias_en bias_ok ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 bias
Xvref  vdd vss bias_en vcmi vcmo vref

* Sections
Xs1 vdd vss inp inn mid_p mid_n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+   int_rst int_rstb preset presetb hold holdb bias_en bias_enb vcmi vcmo
+   ibias1 ibias2 ibias3 section1
Xs2 vdd vss mid_p mid_n outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+   int_rst int_rstb preset presetb hold holdb bias_en bias_enb vcmi vcmo
+   ibias4 ibias5 ibias6 section2

* wire estimates, 0.15 fF/um (met1 and met2 with fringe)
* section 1 to section 2, about 130 um
Cw_mid_p mid_p vss 20f
Cw_mid_n mid_n vss 20f
* bias block to the sequencer, about 200 um. Without it the comparator's
* edge was solved in one 7 ns step, and a flop of the transistor sequencer
* left reset in the wrong state on one mismatch sample (Design Notes
* section 15).
Cw_bias_ok bias_ok vss 30f
* control lines from the sequencer and phases from the phase generator run
* along both sections, about 400 um each
Cw_gclk    gclk     vss 30f
Cw_rst     int_rst  vss 60f
Cw_rstb    int_rstb vss 60f
Cw_pre     preset   vss 60f
Cw_preb    presetb  vss 60f
Cw_hold    hold     vss 60f
Cw_holdb   holdb    vss 60f
Cw_en      bias_en  vss 60f
Cw_enb     bias_enb vss 60f
Cw_ph1     ph1      vss 60f
Cw_ph1b    ph1b     vss 60f
Cw_ph1e    ph1e     vss 60f
Cw_ph1eb   ph1eb    vss 60f
Cw_ph2     ph2      vss 60f
Cw_ph2b    ph2b     vss 60f
Cw_ph2e    ph2e     vss 60f
Cw_ph2eb   ph2eb    vss 60f

.ends channel_core

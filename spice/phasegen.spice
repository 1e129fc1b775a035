* ----------------------------------------------------------------------------
* phasegen.spice  non-overlapping phases with early phases
* ----------------------------------------------------------------------------

.subckt phasegen vdd vss gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb

* ============================================================================
* Clock input
* ============================================================================
xinap  clkb     gclk     vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinan  clkb     gclk     vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinbp  clk      clkb     vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinbn  clk      clkb     vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Phase 1
* ============================================================================
* nor of the clock and the other main phase
xn1pa  nor1m    clkb     vdd      vdd      sky130_fd_pr__pfet_01v8       w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1pb  nor1     ph2      nor1m    vdd      sky130_fd_pr__pfet_01v8       w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1na  nor1     clkb     vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1nb  nor1     ph2      vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap delay, two starved stages into 0.1 pF each, at least 10 ns at ff_hot
xg11p  gapa1    nor1     vdd      vdd      sky130_fd_pr__pfet_01v8       w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg11n  gapa1    nor1     vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg11a gapa1    vss      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xg12p  gapb1    gapa1    vdd      vdd      sky130_fd_pr__pfet_01v8       w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg12n  gapb1    gapa1    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg12a gapb1    vss      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xe1ap  earlyb1  gapb1    vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1an  earlyb1  gapb1    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1bp  early1   earlyb1  vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1bn  early1   earlyb1  vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lead delay, one starved stage into 0.1 pF, at least 5 ns at ff_hot
xl1p   lead1    early1   vdd      vdd      sky130_fd_pr__pfet_01v8       w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n   lead1    early1   vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl1a  lead1    vss      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xm1p   main1    lead1    vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1n   main1    lead1    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ph1e and ph1eb, the pass gate matches the delay of one inverter
xd1eap ph1epre  early1   vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1ean ph1epre  early1   vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1etn ph1ebpre vdd      early1   vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1etp ph1ebpre vss      early1   vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1eop ph1e     ph1epre  vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd1eon ph1e     ph1epre  vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1ebp ph1eb    ph1ebpre vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd1ebn ph1eb    ph1ebpre vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ph1 and ph1b, the pass gate matches the delay of one inverter
xd1map ph1pre   main1    vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1man ph1pre   main1    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1mtn ph1bpre  vdd      main1    vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1mtp ph1bpre  vss      main1    vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1mop ph1      ph1pre   vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd1mon ph1      ph1pre   vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1mbp ph1b     ph1bpre  vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd1mbn ph1b     ph1bpre  vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Phase 2
* ============================================================================
* nor of the clock and the other main phase
xn2pa  nor2m    clk      vdd      vdd      sky130_fd_pr__pfet_01v8       w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2pb  nor2     ph1      nor2m    vdd      sky130_fd_pr__pfet_01v8       w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2na  nor2     clk      vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2nb  nor2     ph1      vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap delay, two starved stages into 0.1 pF each, at least 10 ns at ff_hot
xg21p  gapa2    nor2     vdd      vdd      sky130_fd_pr__pfet_01v8       w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg21n  gapa2    nor2     vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg21a gapa2    vss      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xg22p  gapb2    gapa2    vdd      vdd      sky130_fd_pr__pfet_01v8       w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg22n  gapb2    gapa2    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg22a gapb2    vss      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xe2ap  earlyb2  gapb2    vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2an  earlyb2  gapb2    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2bp  early2   earlyb2  vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2bn  early2   earlyb2  vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lead delay, one starved stage into 0.1 pF, at least 5 ns at ff_hot
xl2p   lead2    early2   vdd      vdd      sky130_fd_pr__pfet_01v8       w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n   lead2    early2   vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl2a  lead2    vss      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xm2p   main2    lead2    vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2n   main2    lead2    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ph2e and ph2eb, the pass gate matches the delay of one inverter
xd2eap ph2epre  early2   vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2ean ph2epre  early2   vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2etn ph2ebpre vdd      early2   vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2etp ph2ebpre vss      early2   vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2eop ph2e     ph2epre  vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd2eon ph2e     ph2epre  vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2ebp ph2eb    ph2ebpre vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd2ebn ph2eb    ph2ebpre vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ph2 and ph2b, the pass gate matches the delay of one inverter
xd2map ph2pre   main2    vdd      vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2man ph2pre   main2    vss      vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2mtn ph2bpre  vdd      main2    vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2mtp ph2bpre  vss      main2    vdd      sky130_fd_pr__pfet_01v8       w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2mop ph2      ph2pre   vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd2mon ph2      ph2pre   vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2mbp ph2b     ph2bpre  vdd      vdd      sky130_fd_pr__pfet_01v8       w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd2mbn ph2b     ph2bpre  vss      vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_clk  clk      vss      5f
cw_clkb clkb     vss      5f

.ends phasegen


* ----------------------------------------------------------------------------
* tgate.spice  transmission gate and virtual-ground switch
* ----------------------------------------------------------------------------

* ============================================================================
* Transmission gate
* ============================================================================
.subckt tgate a b ctl ctlb vdd vss
* equal gate area in both halves so that their channel charges cancel
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8_lvt  w=NW   l=0.15 ad=NAD    as=NAD    pd=NPD   ps=NPD
xp     a        ctlb     b        vdd      sky130_fd_pr__pfet_01v8_lvt  w=PW   l=0.35 ad=PAD    as=PAD    pd=PPD   ps=PPD
.ends tgate

* ============================================================================
* Virtual-ground switch
* ============================================================================
.subckt vgsw a b ctl vss
* smallest width that stays below 20 kohm at 0.7 V and ss_cold
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8      w=VW   l=0.15 ad=VAD    as=VAD    pd=VPD   ps=VPD
.ends vgsw

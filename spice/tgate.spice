* ----------------------------------------------------------------------------
* tgate.spice  transmission gate and virtual-ground switch
* ----------------------------------------------------------------------------

* ============================================================================
* Transmission gate
* ============================================================================
.subckt tgate a b ctl ctlb vdd vss
* equal gate area in both halves so that their channel charges cancel, and
* wide enough for 17 kohm at 0.9 V and ss_cold
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xp     a        ctlb     b        vdd      sky130_fd_pr__pfet_01v8_lvt  w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
.ends tgate

* ============================================================================
* Virtual-ground switch
* ============================================================================
.subckt vgsw a b ctl vss
* 8 kohm at 0.7 V and ss_cold, where body effect leaves little overdrive
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
.ends vgsw

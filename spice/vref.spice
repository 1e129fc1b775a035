* ----------------------------------------------------------------------------
* vref.spice  switched divider for vcmo and vcmi
* ----------------------------------------------------------------------------

.subckt vref vdd vss bias_en vcmi vcmo

* ============================================================================
* Enable inverter
* ============================================================================
xenp   enb      bias_en  vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xenn   enb      bias_en  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ============================================================================
* Supply switch
* ============================================================================
* wide so that its on-resistance moves vcmo by less than 1 mV, and 0.25 um
* long because a minimum-length pfet leaks about 60 nA per um at ff_hot. The divider
* stays tied to vss in power-down, so both outputs discharge to vss
xsw    top      enb      vdd      vdd      sky130_fd_pr__pfet_01v8      w=10   l=0.25 ad=2.9    as=2.9    pd=20.58 ps=20.58

* ============================================================================
* Divider
* ============================================================================
* eighteen equal units: 9 above vcmo, 4 between, 5 below vcmi (5/18 = 0.2778)
xr1    top      t1       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr2    t1       t2       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr3    t2       t3       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr4    t3       t4       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr5    t4       t5       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr6    t5       t6       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr7    t6       t7       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr8    t7       t8       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr9    t8       vcmo     vss      sky130_fd_pr__res_high_po_0p35 l=38

xr10   vcmo     m1       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr11   m1       m2       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr12   m2       m3       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr13   m3       vcmi     vss      sky130_fd_pr__res_high_po_0p35 l=38

xr14   vcmi     b1       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr15   b1       b2       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr16   b2       b3       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr17   b3       b4       vss      sky130_fd_pr__res_high_po_0p35 l=38
xr18   b4       vss      vss      sky130_fd_pr__res_high_po_0p35 l=38

* ============================================================================
* Decoupling
* ============================================================================
xcoa   vcmo     vss      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcob   vcmo     vss      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcia   vcmi     vss      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcib   vcmi     vss      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire estimate
cw_vcmo vcmo    vss      10f
cw_vcmi vcmi    vss      10f

.ends vref

* ----------------------------------------------------------------------------
* bias.spice  beta-multiplier bias with start-up and bias_ok
* ----------------------------------------------------------------------------

.subckt bias vdd vss bias_en bias_ok ibias1 ibias2 ibias3 ibias4 ibias5 ibias6

* ============================================================================
* Enable inverter
* ============================================================================
xenp   enb      bias_en  vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xenn   enb      bias_en  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ============================================================================
* Beta multiplier
* ============================================================================
* moderate inversion at W/L = 2.5 gives the least spread of current over the corners
xn1    nbias    nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58

* wide side, eight units
xn2a   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2b   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2c   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2d   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2e   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2f   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2g   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xn2h   pbias    nbias    rtail    vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58

* degeneration, four segments
xr1    rtail    r1       vss      sky130_fd_pr__res_high_po_0p35 l=18.2
xr2    r1       r2       vss      sky130_fd_pr__res_high_po_0p35 l=18.2
xr3    r2       r3       vss      sky130_fd_pr__res_high_po_0p35 l=18.2
xr4    r3       vss      vss      sky130_fd_pr__res_high_po_0p35 l=18.2

* pmos units of 0.5 uA, lvt for headroom at 1.62 V and -40 C
xp1a   nbias    pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xp1b   nbias    pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xp2a   pbias    pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xp2b   pbias    pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58

* wire estimate
cw_pbias pbias  vss      5f
cw_nbias nbias  vss      10f

* ============================================================================
* Start-up
* ============================================================================
* start is high while nbias sits below threshold. The lvt pull-up rises
* below 0.9 V of supply, ahead of the supply-good branch, and sees only
* vdd - vgs once the core runs, so the sense device wins at every corner.
xsten  stsrc    enb      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstpa  st1      nbias    stsrc    vdd      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstpb  st2      nbias    st1      vdd      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstpc  st3      nbias    st2      vdd      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstpd  start    nbias    st3      vdd      sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xstn   start    nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xstrst start    enb      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkick  pbias    start    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ============================================================================
* Power-down clamps
* ============================================================================
xpdp   pbias    bias_en  vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpdn   nbias    enb      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ============================================================================
* Output mirrors
* ============================================================================
xo1    ibias1   nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xo2    ibias2   nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xo3    ibias3   nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xo4    ibias4   nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xo5    ibias5   nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58
xo6    ibias6   nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=10   l=4    ad=2.9    as=2.9    pd=20.58 ps=20.58

* ============================================================================
* Supply-good reference current
* ============================================================================
* two vgs plus a small ptat drop set the supply-good threshold
xgsw   gtop     enb      vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.25 ad=0.29   as=0.29   pd=2.58  ps=2.58
xg1    gtop     g1       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg2    g1       g2       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg3    g2       g3       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg4    g3       g4       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg5    g4       g5       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg6    g5       g6       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg7    g6       g7       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg8    g7       g8       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg9    g8       g9       vss      sky130_fd_pr__res_high_po_0p35 l=69
xg10   g9       g10      vss      sky130_fd_pr__res_high_po_0p35 l=69
xg11   g10      g11      vss      sky130_fd_pr__res_high_po_0p35 l=69
xg12   g11      senshi   vss      sky130_fd_pr__res_high_po_0p35 l=69
xgdh   senshi   senshi   senslo   vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xgdl   senslo   senslo   vss      vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xgrsth senshi   enb      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgrstl senslo   enb      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ============================================================================
* Current comparators
* ============================================================================
* lowsup falls once 1.5 times the reference current exceeds a quarter of the
* bias, which puts the threshold six sigma of mismatch below 1.62 V at ss_cold
xcapa  cahalf   pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcapb  lowsup   pbias    cahalf   vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcanh  lowsup   senshi   camid    vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcanl  camid    senslo   vss      vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcanh2 lowsup   senshi   camid    vss      sky130_fd_pr__nfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
xcanl2 camid    senslo   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58

* hysteresis: bias_ok adds another half, so the falling threshold sits
* about 60 mV lower and supply noise cannot restart the sequence. The
* reference current itself is left alone, because running shares it.
xcanh3 lowsup   senshi   cahys    vss      sky130_fd_pr__nfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
xcanl3 cahys    senslo   cahsw    vss      sky130_fd_pr__nfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
xcasw  cahsw    bias_ok  vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xcaclp lowsup   bias_en  vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* running rises once the bias exceeds half the reference current
xcbpa  running  pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcbpb  running  pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcbnh1 running  senshi   cbh      vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcbnh2 cbh      senshi   cbmid    vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcbnl1 cbmid    senslo   cbl      vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcbnl2 cbl      senslo   vss      vss      sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xcbclp running  enb      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* a dead core holds running low, because at low supply both mirrors are off
xcbdead running start    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* wire estimate
cw_running running vss   2f

* ============================================================================
* Output logic
* ============================================================================
xrip   stopped  running  vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrin   stopped  running  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* nor of lowsup and stopped
xokp1  okmid    lowsup   vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xokp2  bias_ok  stopped  okmid    vdd      sky130_fd_pr__pfet_01v8      w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xokn1  bias_ok  lowsup   vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xokn2  bias_ok  stopped  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends bias

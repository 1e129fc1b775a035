* ----------------------------------------------------------------------------
* ota.spice  two-stage Miller OTA with lvt PMOS input pair
* ----------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn ibias cmc vbref en enb rst

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* input diode, two lvt units of 0.5 uA, lvt keeps the pin near 0.86 V at ss_cold
xbias1  ibias    ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xbias2  ibias    ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* tail, four units for 2 uA, saturated above 0.12 V
xtail1  tail     ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail2  tail     ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail3  tail     ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail4  tail     ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* cmc replica, one unit of 0.5 uA into a copy of the load source
xrepsrc nbias    ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrepdio nbias    nbias    vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrepsnk vbref    nbias    vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrefdio vbref    vbref    vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* The first-stage loads mirror a branch driven by cmc, so the common-mode
* loop also sets the first-stage output level. vbref is the cmc at which
* this branch carries its 0.5 uA.
xldsrc  loadbias cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xlddio  loadbias loadbias vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input pair, W/L 2 for 11 uS at 1 uA, body on its own source well
xinp    midp     inp      tail     tail     sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinn    midn     inn      tail     tail     sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* loads, two units each for 1 uA, L 4 for output resistance
xloadp1 midp     loadbias vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xloadp2 midp     loadbias vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xloadn1 midn     loadbias vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xloadn2 midn     loadbias vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* drivers, W/L 20 in weak inversion for 57 uS at 2.5 uA
xdrvp   outp     midp     vss      vss      sky130_fd_pr__nfet_01v8     w=20   l=1    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xdrvn   outn     midn     vss      vss      sky130_fd_pr__nfet_01v8     w=20   l=1    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58

* sources, five units each for 2.5 uA, small to keep cmc light
xsrcp1  outp     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcp2  outp     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcp3  outp     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcp4  outp     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcp5  outp     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcn1  outn     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcn2  outn     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcn3  outn     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcn4  outn     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrcn5  outn     cmc      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

* Miller capacitors, 1.15 pF for 1.2 MHz at ss_cold under 2.4 pF
xccp    nullp    outp     sky130_fd_pr__cap_mim_m3_1 w=23.9  l=23.9
xccn    nulln    outn     sky130_fd_pr__cap_mim_m3_1 w=23.9  l=23.9

* 41 kOhm puts the zero near 6 MHz in the left half plane
xrzp    midp     nullp    vss      sky130_fd_pr__res_high_po_0p35 l=40
xrzn    midn     nulln    vss      sky130_fd_pr__res_high_po_0p35 l=40

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* PMOS gates to vdd, long and narrow for low leakage
xoffib  ibias    en       vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffcm  cmc      en       vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffrf  vbref    en       vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* NMOS gates to vss
xoffnb  nbias    enb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffld  loadbias enb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffmp  midp     enb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffmn  midn     enb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Integrator reset
* ----------------------------------------------------------------------------

* Shorting the first-stage outputs in reset keeps the input offset from
* driving second-stage current through the integrator's output short, whose
* drop would otherwise stay on the integrating capacitors.
xrstmid midp     rst      midn     vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends ota

section_tone: full-scale 200 Hz tone through section 1 alone, loaded by section 2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice

* ============================================================================
* Stimulus
* ============================================================================
* The long-run bench of the distortion outside CI (make section-tone). The
* controls come from sources, as in the wake sequence: enable at 1 us, preset
* in cycle 3, hold to the end of cycle 4, the integrators released at 83.3 us.
* The 1 V peak-to-peak differential tone runs from the start, as in the tone
* bench. Section 2 loads section 1 as in the channel, with its own output on
* the channel's 2 pF. The record saves the floating plates and the second
* integrator's amplifier nodes, so a node that drifts can be found.
.param vdd=1.8 fclk=60k tone=200 amplitude=0.5 record=12.2m accuracy=1
.csparam stop={record}
.csparam accuracy={accuracy}
Vdd   vdd  0 {vdd}
* the 1 ns delay keeps the clock's breakpoints off the sources' whole periods
Vclk  gclk 0 pulse(0 {vdd} 1n 2n 2n {0.5/fclk-2n} {1/fclk})
Ven   en   0 pwl(0 0 1u 0 1.002u {vdd})
Venb  enb  0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vpre  pre  0 pwl(0 0 50u 0 50.002u {vdd} 66.667u {vdd} 66.669u 0)
Vpreb preb 0 pwl(0 {vdd} 50u {vdd} 50.002u 0 66.667u 0 66.669u {vdd})
Vhld  hld  0 pwl(0 {vdd} 66.667u {vdd} 66.669u 0)
Vhldb hldb 0 pwl(0 0 66.667u 0 66.669u {vdd})
Vrst  rst  0 pwl(0 {vdd} 83.334u {vdd} 83.336u 0)
Vrstb rstb 0 pwl(0 0 83.334u 0 83.336u {vdd})

Vcm   cm   0 {vdd/2}
Vsp   sp   cm sin(0 {amplitude/2} {tone})
Rsp   sp   inp 1k
Vsn   sn   cm sin(0 {-amplitude/2} {tone})
Rsn   sn   inn 1k

* ============================================================================
* Blocks
* ============================================================================
Xbias  vdd 0 en ok ib1 ib2 ib3 ib4 ib5 ib6 bias
Xvref  vdd 0 en vcmi vcmo vref
Xphase vdd 0 gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phasegen
Xs1 vdd 0 inp inn mp mn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+   rst rstb pre preb hld hldb en enb vcmi vcmo ib1 ib2 ib3 section1
Xs2 vdd 0 mp mn op on ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+   rst rstb pre preb hld hldb en enb vcmi vcmo ib4 ib5 ib6 section2
* wire between the sections, as in the channel
Cwp   mp   0 20f
Cwn   mn   0 20f
Clp   op   0 2p
Cln   on   0 2p

.control
set num_threads=1
* accuracy 1, the default here, is the distortion setting: ngspice's
* defaults leave read errors of the size of the harmonics themselves
* (Design Notes section 16); 2 is the reference, 0 ngspice's defaults
if $&accuracy = 1
  option trtol=1 reltol=3e-4
end
if $&accuracy = 2
  option trtol=1 reltol=1e-4
end
save v(vdd) v(gclk) v(rst) v(en) v(mp) v(mn) v(op) v(on) v(vcmi) v(vcmo)
save v(xs1.o1p) v(xs1.o1n) v(xs1.g1p) v(xs1.g1n)
save v(xs1.xcore.o2p) v(xs1.xcore.o2n) v(xs1.g2p) v(xs1.g2n) v(xs1.g3p) v(xs1.g3n)
save v(xs1.n02p_b) v(xs1.n02n_b) v(xs1.c2p_b) v(xs1.c2n_b)
save v(xs1.betap_b) v(xs1.betan_b) v(xs1.crp_b) v(xs1.crn_b)
save v(xs1.xcore.xint2.xota.tail) v(xs1.xcore.xint2.xota.midp) v(xs1.xcore.xint2.xota.midn)
save v(xs1.xcore.xint2.cmc) v(xs1.xcore.xint2.xota.nullp) v(xs1.xcore.xint2.xota.nulln)
save v(xs1.xcore.xres.cmc) v(xs1.xcore.xint1.cmc)
* the second integrator's tail source and input device: drain-source voltage and saturation voltage
save @m.xs1.xcore.xint2.xota.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xs1.xcore.xint2.xota.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xs1.xcore.xint2.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xs1.xcore.xint2.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 20n $&stop 0 500n
let s1 = v(mp) - v(mn)
let s2 = v(op) - v(on)
let g2cm = (v(xs1.g2p) + v(xs1.g2n)) / 2
let g1cm = (v(xs1.g1p) + v(xs1.g1n)) / 2
let g3cm = (v(xs1.g3p) + v(xs1.g3n)) / 2
let o2cm = (v(xs1.xcore.o2p) + v(xs1.xcore.o2n)) / 2
let int1 = v(xs1.o1p) - v(xs1.o1n)
let int2 = v(xs1.xcore.o2p) - v(xs1.xcore.o2n)
let n02d = v(xs1.n02p_b) - v(xs1.n02n_b)
let c2d = v(xs1.c2p_b) - v(xs1.c2n_b)
let betad = v(xs1.betap_b) - v(xs1.betan_b)
let crd = v(xs1.crp_b) - v(xs1.crn_b)
let midd = v(xs1.xcore.xint2.xota.midp) - v(xs1.xcore.xint2.xota.midn)
let nulld = v(xs1.xcore.xint2.xota.nullp) - v(xs1.xcore.xint2.xota.nulln)
let headroom = v(vdd) - v(xs1.xcore.xint2.xota.tail)
let tailm = abs(@m.xs1.xcore.xint2.xota.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs1.xcore.xint2.xota.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pairm = abs(@m.xs1.xcore.xint2.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs1.xcore.xint2.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata section_tone.txt v(gclk) s1 s2 v(rst) v(en) g2cm g1cm g3cm o2cm int1 int2 n02d c2d betad crd midd nulld headroom v(xs1.xcore.xint2.cmc) v(xs1.xcore.xres.cmc) v(xs1.xcore.xint1.cmc) v(vcmi) v(vcmo) tailm pairm
.endc
.end

section_step: full-scale step through section 1, read at the end of each phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/amp.spice
.include ../spice/tgate.spice
.include ../spice/caparray1.spice
.include ../spice/caparray2.spice
.include ../spice/bias.spice
.include ../spice/vref.spice
.include ../spice/phasegen.spice
.include ../spice/section.spice

* ============================================================================
* Stimulus
* ============================================================================
* Hand run at ss_cold. The controls follow the wake sequence from sources,
* with preset in cycle 3 and the integrators released at 83.3 us, and a
* 1 V differential input step at 150 us. Section 2 loads section 1.
.param vdd=1.62 fclk=60k d=1.0
.temp -40
Vdd   vdd  0 {vdd}
Vclk  gclk 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Ven   en   0 pwl(0 0 1u 0 1.002u {vdd})
Venb  enb  0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vpre  pre  0 pwl(0 0 50u 0 50.002u {vdd} 66.667u {vdd} 66.669u 0)
Vpreb preb 0 pwl(0 {vdd} 50u {vdd} 50.002u 0 66.667u 0 66.669u {vdd})
Vhld  hld  0 pwl(0 {vdd} 66.667u {vdd} 66.669u 0)
Vhldb hldb 0 pwl(0 0 66.667u 0 66.669u {vdd})
Vrst  rst  0 pwl(0 {vdd} 83.334u {vdd} 83.336u 0)
Vrstb rstb 0 pwl(0 0 83.334u 0 83.336u {vdd})

Vcm   cm   0 {vdd/2}
Vdp   dp   cm pwl(0 0 150u 0 150.002u {d/2})
Vdn   dn   cm pwl(0 0 150u 0 150.002u {-d/2})
Rsp   dp   inp 1k
Rsn   dn   inn 1k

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
Clp op 0 2p
Cln on 0 2p

.control
set num_threads=1
save v(gclk) v(xs1.o1p) v(xs1.o1n) v(xs1.xcore.o2p) v(xs1.xcore.o2n) v(mp) v(mn)
tran 20n 0.4m 0 100n
let int1 = v(xs1.o1p) - v(xs1.o1n)
let int2 = v(xs1.xcore.o2p) - v(xs1.xcore.o2n)
let res  = v(mp) - v(mn)
* end of ph1 and end of ph2 of the eight periods after the step
let k = 0
while k < 8
  let t1 = 150u + 0.5/60k + k/60k - 20n
  let t2 = 150u + 1/60k + k/60k - 20n
  meas tran int1_ph1 find int1 at=$&t1
  meas tran int2_ph1 find int2 at=$&t1
  meas tran res_ph1  find res  at=$&t1
  meas tran int1_ph2 find int1 at=$&t2
  meas tran int2_ph2 find int2 at=$&t2
  meas tran res_ph2  find res  at=$&t2
  let k = k + 1
end
.endc
.end

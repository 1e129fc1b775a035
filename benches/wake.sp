wake: clock cycles from enable to a settled output, three wake cases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc
.include guide.inc

Xdut  vdd 0 inp inn outp outn clk en ready channel
* one guide while the clock runs before the power-down and one from the
* period in which it returns; case 3 runs the clock throughout
Xguide1 guide start=0 periods={case == 3 ? 1e6 : ceil((off+7u)*fclk)+1}
Xguide2 guide start={case == 3 ? 1 : floor((on-20u)*fclk)/fclk} periods={ceil((1.85m-on+20u)*fclk)+2}

* ============================================================================
* Stimulus
* ============================================================================
* case 12: supply ramp in 20 us with en low, enable at 60 us (case 1),
* power-down from 0.45 ms to 1.45 ms with the clock held high, enable again
* (case 2). case 3: supply ramp over 2 ms with en and the clock running
* throughout. Case 1 on mismatch samples runs in the dcgain bench.
* Inputs sit at common mode through 1 kOhm.
.param vdd=1.8 fclk=60k clk_edge=2n vdrv_level={vdd} case=12
.param ramp={case == 3 ? 2m : 20u}
.param low={case == 3 ? vdd : 0}
.param off=0.45m on=1.45m
.csparam stop={case == 3 ? 2.3m : 1.85m}
Vdd   vdd      0 pwl(0 0 {ramp} {vdd})
Vcm   cm       0 pwl(0 0 {ramp} {vdd/2})
Vrun  clk_run  0 pwl(0 {vdd} {off+5u} {vdd} {off+7u} {low} {on-20u} {low} {on-18u} {vdd})
Ven   en_src   0 pwl(0 {low} 60u {low} 62u {vdd} {off} {vdd} {off+2u} {low} {on} {low} {on+2u} {vdd})
Vdrv  vdrv     0 {vdd}
Vhold clk_hold 0 {vdd}
Rsp   cm inp 1k
Rsn   cm inn 1k

.control
set num_threads=1
save v(clk) v(en) v(vdd) v(outp) v(outn) v(ready) v(xdut.int_rst) v(xdut.gclk)
+ v(xdut.xcore.xs1.g1p) v(xdut.xcore.xs1.g1n) v(xdut.xcore.xs1.o1p) v(xdut.xcore.xs1.o1n)
+ v(xdut.xcore.xs1.g2p) v(xdut.xcore.xs1.g2n) v(xdut.xcore.xs1.xcore.o2p) v(xdut.xcore.xs1.xcore.o2n) v(xdut.xcore.xs1.g3p) v(xdut.xcore.xs1.g3n) v(xdut.xcore.mid_p) v(xdut.xcore.mid_n)
+ v(xdut.xcore.xs2.g1p) v(xdut.xcore.xs2.g1n) v(xdut.xcore.xs2.o1p) v(xdut.xcore.xs2.o1n)
+ v(xdut.xcore.xs2.g2p) v(xdut.xcore.xs2.g2n) v(xdut.xcore.xs2.xcore.o2p) v(xdut.xcore.xs2.xcore.o2n) v(xdut.xcore.xs2.g3p) v(xdut.xcore.xs2.g3n)
tran 20n $&stop 0 500n
wrdata wake.txt v(clk) v(en) v(vdd) v(outp) v(outn) v(ready) v(xdut.int_rst) v(xdut.gclk)

* section 1 at the integrator release
let s1_int1_in_cm = (v(xdut.xcore.xs1.g1p) + v(xdut.xcore.xs1.g1n)) / 2
let s1_int1_out_cm = (v(xdut.xcore.xs1.o1p) + v(xdut.xcore.xs1.o1n)) / 2
let s1_int2_in_cm = (v(xdut.xcore.xs1.g2p) + v(xdut.xcore.xs1.g2n)) / 2
let s1_int2_out_cm = (v(xdut.xcore.xs1.xcore.o2p) + v(xdut.xcore.xs1.xcore.o2n)) / 2
let s1_res_in_cm = (v(xdut.xcore.xs1.g3p) + v(xdut.xcore.xs1.g3n)) / 2
let s1_res_out_cm = (v(xdut.xcore.mid_p) + v(xdut.xcore.mid_n)) / 2
meas tran release_s1_int1_in_cm find s1_int1_in_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_int1_out_cm find s1_int1_out_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_int2_in_cm find s1_int2_in_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_int2_out_cm find s1_int2_out_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_res_in_cm find s1_res_in_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_res_out_cm find s1_res_out_cm when v(xdut.int_rst)=0.9 fall=1

* section 2 at the integrator release
let s2_int1_in_cm = (v(xdut.xcore.xs2.g1p) + v(xdut.xcore.xs2.g1n)) / 2
let s2_int1_out_cm = (v(xdut.xcore.xs2.o1p) + v(xdut.xcore.xs2.o1n)) / 2
let s2_int2_in_cm = (v(xdut.xcore.xs2.g2p) + v(xdut.xcore.xs2.g2n)) / 2
let s2_int2_out_cm = (v(xdut.xcore.xs2.xcore.o2p) + v(xdut.xcore.xs2.xcore.o2n)) / 2
let s2_res_in_cm = (v(xdut.xcore.xs2.g3p) + v(xdut.xcore.xs2.g3n)) / 2
let s2_res_out_cm = (v(outp) + v(outn)) / 2
meas tran release_s2_int1_in_cm find s2_int1_in_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s2_int1_out_cm find s2_int1_out_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s2_int2_in_cm find s2_int2_in_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s2_int2_out_cm find s2_int2_out_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s2_res_in_cm find s2_res_in_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s2_res_out_cm find s2_res_out_cm when v(xdut.int_rst)=0.9 fall=1
.endc
.end

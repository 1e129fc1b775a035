wake: clock cycles from enable to a settled output, three wake cases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice

* ============================================================================
* Stimulus
* ============================================================================
* Channel 1: supply ramp in 20 us with en low, enable at 60 us (case 1),
* power-down from 0.5 ms to 1.5 ms with the clock held high, enable again
* (case 2). Channel 2: supply ramp over 2 ms with en already high (case 3).
* Inputs sit at common mode through 1 kOhm.
.param vdd=1.8 fclk=60k
Vdd1  vdd1 0 pwl(0 0 20u {vdd})
Vdd2  vdd2 0 pwl(0 0 2m {vdd})
Vdrv  vdrv 0 {vdd}

Vosc  osc 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Vrun  clk_run  0 pwl(0 {vdd} 0.505m {vdd} 0.507m 0 1.48m 0 1.482m {vdd})
Vhold clk_hold 0 {vdd}
Xclk1 clk_hold osc clk_run 0 0 vdrv vdrv clk1 sky130_fd_sc_hd__mux2_1
Xclk2 osc 0 0 vdrv vdrv clk2 sky130_fd_sc_hd__buf_4
Ven1  en1_src  0 pwl(0 0 60u 0 62u {vdd} 0.5m {vdd} 0.502m 0 1.5m 0 1.502m {vdd})
Xen1  en1_src  0 0 vdrv vdrv en1 sky130_fd_sc_hd__buf_2
Ven2  en2_src  0 {vdd}
Xen2  en2_src  0 0 vdrv vdrv en2 sky130_fd_sc_hd__buf_2

Vcm1  cm1 0 pwl(0 0 20u {vdd/2})
Vcm2  cm2 0 pwl(0 0 2m {vdd/2})
Rs1p  cm1 inp1 1k
Rs1n  cm1 inn1 1k
Rs2p  cm2 inp2 1k
Rs2n  cm2 inn2 1k

* ============================================================================
* Channels and loads
* ============================================================================
Xdut1 vdd1 0 inp1 inn1 outp1 outn1 clk1 en1 ready1 channel
Xdut2 vdd2 0 inp2 inn2 outp2 outn2 clk2 en2 ready2 channel
Cl1p  outp1 0 2p
Cl1n  outn1 0 2p
Cl2p  outp2 0 2p
Cl2n  outn2 0 2p
Cr1   ready1 0 10f
Cr2   ready2 0 10f

.control
set num_threads=1
save v(clk1) v(clk2) v(en1) v(vdd2) v(outp1) v(outn1) v(outp2) v(outn2) v(ready1) v(ready2)
+ v(xdut1.int_rst) v(xdut1.xs1.g1p) v(xdut1.xs1.g1n) v(xdut1.xs1.o1p) v(xdut1.xs1.o1n)
+ v(xdut1.xs1.g2p) v(xdut1.xs1.g2n) v(xdut1.xs1.xcore.o2p) v(xdut1.xs1.xcore.o2n)
+ v(xdut1.xs1.g3p) v(xdut1.xs1.g3n) v(xdut1.mid_p) v(xdut1.mid_n)
tran 20n 2.3m 0 100n
wrdata wake.txt v(clk1) v(en1) v(outp1) v(outn1) v(clk2) v(vdd2) v(outp2) v(outn2) v(ready1) v(ready2)
let int1_in_cm  = (v(xdut1.xs1.g1p) + v(xdut1.xs1.g1n)) / 2
let int1_out_cm = (v(xdut1.xs1.o1p) + v(xdut1.xs1.o1n)) / 2
let int2_in_cm  = (v(xdut1.xs1.g2p) + v(xdut1.xs1.g2n)) / 2
let int2_out_cm = (v(xdut1.xs1.xcore.o2p) + v(xdut1.xs1.xcore.o2n)) / 2
let res_in_cm   = (v(xdut1.xs1.g3p) + v(xdut1.xs1.g3n)) / 2
let res_out_cm  = (v(xdut1.mid_p) + v(xdut1.mid_n)) / 2
meas tran release_s1_int1_in_cm  find int1_in_cm  when v(xdut1.int_rst)=0.9 fall=1
meas tran release_s1_int1_out_cm find int1_out_cm when v(xdut1.int_rst)=0.9 fall=1
meas tran release_s1_int2_in_cm  find int2_in_cm  when v(xdut1.int_rst)=0.9 fall=1
meas tran release_s1_int2_out_cm find int2_out_cm when v(xdut1.int_rst)=0.9 fall=1
meas tran release_s1_res_in_cm   find res_in_cm   when v(xdut1.int_rst)=0.9 fall=1
meas tran release_s1_res_out_cm  find res_out_cm  when v(xdut1.int_rst)=0.9 fall=1
.endc
.end

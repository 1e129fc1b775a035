wake: clock cycles from enable to a settled output, three wake cases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice

* ============================================================================
* Stimulus
* ============================================================================
* case 12: supply ramp in 20 us with en low, enable at 60 us (case 1),
* power-down from 0.5 ms to 1.5 ms with the clock held high, enable again
* (case 2). case 3: supply ramp over 2 ms with en and the clock running
* throughout.
* Inputs sit at common mode through 1 kOhm.
.param vdd=1.8 fclk=60k case=12
.param ramp={case == 3 ? 2m : 20u}
.param low={case == 3 ? vdd : 0}
Vdd   vdd      0 pwl(0 0 {ramp} {vdd})
Vcm   cm       0 pwl(0 0 {ramp} {vdd/2})
Vrun  clk_run  0 pwl(0 {vdd} 0.505m {vdd} 0.507m {low} 1.48m {low} 1.482m {vdd})
Ven   en_src   0 pwl(0 {low} 60u {low} 62u {vdd} 0.5m {vdd} 0.502m {low} 1.5m {low} 1.502m {vdd})
Vdrv  vdrv     0 {vdd}
Vhold clk_hold 0 {vdd}
Vosc  osc      0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Xclk  clk_hold osc clk_run 0 0 vdrv vdrv clk sky130_fd_sc_hd__mux2_1
Cclkw clk 0 0.2p
Xen   en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
Rsp   cm inp 1k
Rsn   cm inn 1k

* ============================================================================
* Channel and load
* ============================================================================
Xdut  vdd 0 inp inn outp outn clk en ready channel
Clp   outp  0 2p
Cln   outn  0 2p
Cr    ready 0 10f

.control
set num_threads=1
save v(clk) v(en) v(vdd) v(outp) v(outn) v(ready)
+ v(xdut.int_rst) v(xdut.xs1.g1p) v(xdut.xs1.g1n) v(xdut.xs1.o1p) v(xdut.xs1.o1n)
+ v(xdut.xs1.g2p) v(xdut.xs1.g2n) v(xdut.xs1.xcore.o2p) v(xdut.xs1.xcore.o2n)
+ v(xdut.xs1.g3p) v(xdut.xs1.g3n) v(xdut.mid_p) v(xdut.mid_n)
tran 20n 2.3m 0 100n
wrdata wake.txt v(clk) v(en) v(vdd) v(outp) v(outn) v(ready)
let int1_in_cm  = (v(xdut.xs1.g1p) + v(xdut.xs1.g1n)) / 2
let int1_out_cm = (v(xdut.xs1.o1p) + v(xdut.xs1.o1n)) / 2
let int2_in_cm  = (v(xdut.xs1.g2p) + v(xdut.xs1.g2n)) / 2
let int2_out_cm = (v(xdut.xs1.xcore.o2p) + v(xdut.xs1.xcore.o2n)) / 2
let res_in_cm   = (v(xdut.xs1.g3p) + v(xdut.xs1.g3n)) / 2
let res_out_cm  = (v(xdut.mid_p) + v(xdut.mid_n)) / 2
meas tran release_s1_int1_in_cm  find int1_in_cm  when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_int1_out_cm find int1_out_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_int2_in_cm  find int2_in_cm  when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_int2_out_cm find int2_out_cm when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_res_in_cm   find res_in_cm   when v(xdut.int_rst)=0.9 fall=1
meas tran release_s1_res_out_cm  find res_out_cm  when v(xdut.int_rst)=0.9 fall=1
.endc
.end

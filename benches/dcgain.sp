dcgain: untrimmed DC gain from a positive and a negative input step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc

* ============================================================================
* Stimulus
* ============================================================================
* +D until 1.1 ms, -D after. The post fits the samples from 0.6 ms on to the
* ideal response of the same input, so the offset cancels and the step
* transients need not have died out.
.param vdd=1.8 fclk=60k vdrv_level={vdd} d=0.2
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdd}
Ven   en_src 0 pwl(0 0 20u 0 22u {vdd})
Vrun  clk_run  0 {vdd}
Vhold clk_hold 0 0

Vcm   cm   0 {vdd/2}
Vdp   dp   cm pwl(0 {d/2} 1.1m {d/2} 1.102m {-d/2})
Rsp   dp   inp 1k
Vdn   dn   cm pwl(0 {-d/2} 1.1m {-d/2} 1.102m {d/2})
Rsn   dn   inn 1k

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.int_rst)
tran 20n 2.0m 0 100n
let vout = v(outp) - v(outn)
wrdata dcgain.txt v(clk) vout v(xdut.int_rst)
.endc
.end

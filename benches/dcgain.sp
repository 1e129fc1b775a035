dcgain: untrimmed DC gain and wake-up count on one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc
.include sequencer_rtl.inc

Xdut  vdd 0 inp inn outp outn clk en ready channel_rtl

* ============================================================================
* Stimulus
* ============================================================================
* Supply ramp in 20 us with en low and enable at 60 us, as wake case 1.
* The input sits at common mode until 0.45 ms, then steps to +D and at
* 1.55 ms to -D. The post fits the samples from 0.95 ms on to the ideal
* response of the same input, so the offset is the final value of the wake
* case and cancels from the gain, and the step transients need not have died
* out.
.param vdd=1.8 fclk=60k clk_edge=2n vdrv_level={vdd} d=0.2
Vdd   vdd  0 pwl(0 0 20u {vdd})
Vdrv  vdrv 0 {vdd}
Ven   en_src 0 pwl(0 0 60u 0 62u {vdd})
Vrun  clk_run  0 {vdd}
Vhold clk_hold 0 0

Vcm   cm   0 pwl(0 0 20u {vdd/2})
Vdp   dp   cm pwl(0 0 0.45m 0 0.452m {d/2} 1.55m {d/2} 1.552m {-d/2})
Rsp   dp   inp 1k
Vdn   dn   cm pwl(0 0 0.45m 0 0.452m {-d/2} 1.55m {-d/2} 1.552m {d/2})
Rsn   dn   inn 1k

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.int_rst) v(en) v(ready) v(xdut.gclk)
tran 20n 2.45m 0 500n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata dcgain.txt v(clk) vout v(xdut.int_rst) vcm v(en) v(ready) v(xdut.gclk)
.endc
.end

response: gain at 1 kHz and 4 kHz against the DC gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc
.include sequencer_rtl.inc

Xdut  vdd 0 inp inn outp outn clk en ready channel_rtl

* ============================================================================
* Stimulus
* ============================================================================
* A step of D and both tones from the start. The post fits every read from
* 0.7 ms after the release of the integrators with the filter's free
* responses, so the record ends 2.1 ms after the release.
.param vdd=1.8 fclk=60k clk_edge=2n vdrv_level={vdd}
.param d=0.1 a1k=0.2 a4k=0.4 accuracy=0
.csparam accuracy={accuracy}
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdd}
Ven   en_src 0 pwl(0 0 20u 0 22u {vdd})
Vrun  clk_run  0 {vdd}
Vhold clk_hold 0 0

Vcm   cm   0 {vdd/2}
Vdp   dp   cm {d/2}
V1p   t1p  dp sin(0 {a1k/2} 1k)
V4p   t4p  t1p sin(0 {a4k/2} 4k)
Rsp   t4p  inp 1k
Vdn   dn   cm {-d/2}
V1n   t1n  dn sin(0 {-a1k/2} 1k)
V4n   t4n  t1n sin(0 {-a4k/2} 4k)
Rsn   t4n  inn 1k

.control
set num_threads=1
* accuracy 0 is ngspice's defaults, 1 the distortion setting and 2 the
* reference, as in the tone bench, and 4 the distortion setting's reltol
* alone
if $&accuracy = 1
  option trtol=1 xtrtol=1 reltol=3e-4
end
if $&accuracy = 2
  option trtol=1 xtrtol=1 reltol=1e-4
end
if $&accuracy = 4
  option reltol=3e-4
end
save v(clk) v(outp) v(outn) v(xdut.int_rst) v(en) v(ready) v(xdut.gclk)
tran 20n 2.2m 0 500n
let vout = v(outp) - v(outn)
wrdata response.txt v(clk) vout v(xdut.int_rst) v(en) v(ready) v(xdut.gclk)
.endc
.end

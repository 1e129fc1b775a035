tone: full-scale 200 Hz tone, distortion and sequence restarts
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc
.include sequencer_rtl.inc

* The record reads the analog core's distortion, so the sequencer runs as
* its RTL, as in response and dcgain; the transistor sequencer's 7 ms
* records of commit 39a9298 are in Design Notes section 15.
Xdut  vdd 0 inp inn outp outn clk en ready channel_rtl

* ============================================================================
* Stimulus
* ============================================================================
* 1 V peak-to-peak differential from the start, enable at 20 us. The record
* length is a parameter, because a distortion that grows needs many periods.
.param vdd=1.8 fclk=60k clk_edge=2n vdrv_level={vdd}
.param tone=200 amplitude=0.5 record=12.2m accuracy=1
.csparam stop={record}
.csparam accuracy={accuracy}
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdd}
Ven   en_src 0 pwl(0 0 20u 0 22u {vdd})
Vrun  clk_run  0 {vdd}
Vhold clk_hold 0 0

Vcm   cm   0 {vdd/2}
Vsp   sp   cm sin(0 {amplitude/2} {tone})
Rsp   sp   inp 1k
Vsn   sn   cm sin(0 {-amplitude/2} {tone})
Rsn   sn   inn 1k

.control
set num_threads=1
* accuracy 1, the default here, is the distortion setting: ngspice's
* defaults leave read errors of the size of the harmonics themselves
* (Design Notes section 16); 2 is the reference, 0 ngspice's defaults.
* xtrtol is the truncation-error tolerance once XSPICE devices are present.
if $&accuracy = 1
  option trtol=1 xtrtol=1 reltol=3e-4
end
if $&accuracy = 2
  option trtol=1 xtrtol=1 reltol=1e-4
end
save v(clk) v(outp) v(outn) v(xdut.int_rst) v(en) v(ready) v(xdut.gclk)
tran 20n $&stop 0 500n
let vout = v(outp) - v(outn)
wrdata tone.txt v(clk) vout v(xdut.int_rst) v(en) v(ready) v(xdut.gclk)
.endc
.end

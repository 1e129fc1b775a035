sequence_edge: wake sequence of the channel with a slow clock edge
* ----------------------------------------------------------------------------
* sequence_edge.sp  wake sequence inside the channel, clock edge as a parameter
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc
.include guide.inc

Xdut  vdd 0 inp inn outp outn clk en ready channel
Xguide guide

* ============================================================================
* Stimulus
* ============================================================================
* Wake case 1 up to ready. clk_edge is the rise and fall time at the source
* of the bench's clock driver.
.param vdd=1.8 fclk=60k clk_edge=8n vdrv_level={vdd}
Vdd   vdd      0 pwl(0 0 20u {vdd})
Vcm   cm       0 pwl(0 0 20u {vdd/2})
Vrun  clk_run  0 {vdd}
Ven   en_src   0 pwl(0 0 60u 0 62u {vdd})
Vdrv  vdrv     0 {vdd}
Vhold clk_hold 0 {vdd}
Rsp   cm inp 1k
Rsn   cm inn 1k

.control
set num_threads=1
save v(clk) v(en) v(ready) v(xdut.int_rst) v(xdut.preset) v(xdut.hold)
tran 20n 0.25m 0 100n

* Cycles from the enable
meas tran t_en          when v(en)=0.9            rise=1
meas tran t_preset_on   when v(xdut.preset)=0.9   rise=1
meas tran t_preset_off  when v(xdut.preset)=0.9   fall=1
meas tran t_hold_off    when v(xdut.hold)=0.9     fall=1
meas tran t_release     when v(xdut.int_rst)=0.9  fall=1
meas tran t_ready       when v(ready)=0.9         rise=1
let preset_on_cycles  = (t_preset_on  - t_en) * 60e3
let preset_off_cycles = (t_preset_off - t_en) * 60e3
let hold_off_cycles   = (t_hold_off   - t_en) * 60e3
let release_cycles    = (t_release    - t_en) * 60e3
let ready_cycles      = (t_ready      - t_en) * 60e3
echo "preset_on_cycles = $&preset_on_cycles"
echo "preset_off_cycles = $&preset_off_cycles"
echo "hold_off_cycles = $&hold_off_cycles"
echo "release_cycles = $&release_cycles"
echo "ready_cycles = $&ready_cycles"
.endc
.end

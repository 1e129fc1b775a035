amp offset: input offset of the amplifier with its CMFB clocked, no mismatch

* ----------------------------------------------------------------------------
* amp_offset.sp  systematic offset of amp, clocked CMFB
* ----------------------------------------------------------------------------

.param ibias=1u
.param fclk=60k
.param edge=2n
.param gap=200n

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------

vsupply   vdd      0     {vdd}
vground   vss      0     0
vcmi      vcmi     0     0.5
vcmo      vcmo     0     {vdd/2}
ibias     ibias    vss   {ibias}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* two non-overlapping phases, preset for the first 20 us as after a wake-up
vph1      ph1      0     pulse(0 {vdd} {gap} {edge} {edge} {0.5/fclk-2*gap-edge} {1/fclk})
vph1b     ph1b     0     pulse({vdd} 0 {gap} {edge} {edge} {0.5/fclk-2*gap-edge} {1/fclk})
vph2      ph2      0     pulse(0 {vdd} {0.5/fclk+gap} {edge} {edge} {0.5/fclk-2*gap-edge} {1/fclk})
vph2b     ph2b     0     pulse({vdd} 0 {0.5/fclk+gap} {edge} {edge} {0.5/fclk-2*gap-edge} {1/fclk})
vpreset   preset   0     pwl(0 {vdd} 20u {vdd} {20u+edge} 0)
vpresetb  presetb  0     pwl(0 0 20u 0 {20u+edge} {vdd})

* ----------------------------------------------------------------------------
* Amplifier in unity feedback
* ----------------------------------------------------------------------------

* The differential input is the negated differential output, so it settles
* at minus the input offset.
xdut      vdd vss inp inn outp outn ibias vcmo vdd vss ph1 ph1b ph2 ph2b preset presetb vss vdd vss amp
bfb       fb       0     v=-(v(outp)-v(outn))
eip       inp      vcmi  fb 0 0.5
ein       inn      vcmi  fb 0 -0.5
clp       outp     vss   1p
cln       outn     vss   1p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 20n 0.5m 0 200n
let input = v(inp)-v(inn)
let cm = (v(outp)+v(outn))/2
meas tran input_mean avg input from=0.4m to=0.5m
meas tran cm_mean avg cm from=0.4m to=0.5m
let offset_uv = -input_mean*1e6
let out_cm_mv = cm_mean*1e3
print offset_uv out_cm_mv
.endc
.end

amp operating point, supply current and power-down current

* ----------------------------------------------------------------------------
* ota_op.sp  amp bias point, idle and off current
* ----------------------------------------------------------------------------

* hand runs: ss with vdd=1.62 and -40 C, ff with vdd=1.98 and 85 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/amp.spice
.include ../spice/tgate.spice

.param vdd=1.8
.param ibias=1u
.temp 27

* ----------------------------------------------------------------------------
* Supplies, references and phases
* ----------------------------------------------------------------------------

von      vddon   0    {vdd}
voff     vddoff  0    {vdd}
vground  vss     0    0
vcmi     vcmi    0    0.5
vcmo     vcmo    0    {vdd/2}
vrst     rst     0    {vdd}
vrstb    rstb    0    0

* 60 kHz, 20 ns gaps, 2 ns edges
vph1     ph1     0    pulse(0 {vdd} 20n  2n 2n 8.293u 16.667u)
vph1b    ph1b    0    pulse({vdd} 0 20n  2n 2n 8.293u 16.667u)
vph2     ph2     0    pulse(0 {vdd} 8.353u 2n 2n 8.293u 16.667u)
vph2b    ph2b    0    pulse({vdd} 0 8.353u 2n 2n 8.293u 16.667u)

* preset through the first cycle
vpre     preset  0    pwl(0 {vdd} 16.6u {vdd} 16.602u 0)
vpreb    presetb 0    pwl(0 0 16.6u 0 16.602u {vdd})

* ----------------------------------------------------------------------------
* Enabled amp, held in reset
* ----------------------------------------------------------------------------

xon      vddon vss inp inn outp outn ibon vcmo vddon vss ph1 ph1b ph2 ph2b preset presetb vss vddon rst amp
ibon     ibon    vss  {ibias}

* section reset switches, inputs on vcmi and outputs shorted
xrinp    vcmi    inp  rst  vss             vgsw
xrinn    vcmi    inn  rst  vss             vgsw
xrout    outp    outn rst  rstb vddon vss  tgate

* integrator loads
xcfp     inp     outn sky130_fd_pr__cap_mim_m3_1 w=25.79 l=25.79
xcfn     inn     outp sky130_fd_pr__cap_mim_m3_1 w=25.79 l=25.79
xclp     outp    vss  sky130_fd_pr__cap_mim_m3_1 w=12.03 l=12.03
xcln     outn    vss  sky130_fd_pr__cap_mim_m3_1 w=12.03 l=12.03

* ----------------------------------------------------------------------------
* Powered-down amp, references and bias off, clock held, reset asserted
* ----------------------------------------------------------------------------

xoff     vddoff vss vss vss offp offn iboff vss vss vddoff vddoff vss vss vddoff vss vddoff vddoff vss vddoff amp
iboff    iboff   vss  0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vddon) v(inp) v(outp) v(xon.xota.tail) v(xon.xota.midp) v(xon.cmc) v(xon.vbref)
+ von#branch voff#branch
tran 10n 60u

* bias point over the last cycle
meas tran vdd_v     avg v(vddon)          from=43.333u to=60u
meas tran vin_cm    avg v(inp)            from=43.333u to=60u
meas tran tail_v    avg v(xon.xota.tail)  from=43.333u to=60u
meas tran out_cm    avg v(outp)           from=43.333u to=60u
meas tran mid_p     avg v(xon.xota.midp)  from=43.333u to=60u
meas tran cmc_v     avg v(xon.cmc)        from=43.333u to=60u
meas tran vbref_v   avg v(xon.vbref)      from=43.333u to=60u

* supply currents after the preset cycle
meas tran ion       avg von#branch        from=26.667u to=60u
meas tran ioff      avg voff#branch       from=26.667u to=60u

let pair_vsg_v = tail_v-vin_cm
let tail_vsd_v = vdd_v-tail_v
let out_cm_v = out_cm
let mid_v = mid_p
let cmc_minus_vbref_mv = (cmc_v-vbref_v)*1e3
let idd_on_ua = -ion*1e6
let idd_off_na = -ioff*1e9
print pair_vsg_v tail_vsd_v out_cm_v mid_v cmc_minus_vbref_mv idd_on_ua idd_off_na
.endc

.end

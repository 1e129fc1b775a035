reset drop: charge left on an integrator by reset with a 5 mV input offset

* ----------------------------------------------------------------------------
* reset_drop.sp  integrator charge after reset with an offset
* ----------------------------------------------------------------------------

* hand run at tt; rstmid=0 leaves the first-stage short open
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/amp.spice
.include ../spice/tgate.spice

.param vdd=1.8
.param rstmid=1

* ----------------------------------------------------------------------------
* Supplies, references and phases
* ----------------------------------------------------------------------------

vsupply  vdd     0    {vdd}
vground  vss     0    0
vcmi     vcmi    0    0.5
vcmo     vcmo    0    {vdd/2}

vph1     ph1     0    pulse(0 {vdd} 20n  2n 2n 8.293u 16.667u)
vph1b    ph1b    0    pulse({vdd} 0 20n  2n 2n 8.293u 16.667u)
vph2     ph2     0    pulse(0 {vdd} 8.353u 2n 2n 8.293u 16.667u)
vph2b    ph2b    0    pulse({vdd} 0 8.353u 2n 2n 8.293u 16.667u)
vpre     preset  0    pwl(0 {vdd} 16.6u {vdd} 16.602u 0)
vpreb    presetb 0    pwl(0 0 16.6u 0 16.602u {vdd})
vrst     rst     0    {vdd}
vrstb    rstb    0    0
vrstmid  rstmid  0    {rstmid*vdd}

* ----------------------------------------------------------------------------
* First integrator held in reset
* ----------------------------------------------------------------------------

xamp     vdd vss g1n_os g1p o1p o1n ibias vcmo vdd vss ph1 ph1b ph2 ph2b preset presetb vss vdd rstmid amp
ibias    ibias   vss  1u
vos      g1n_os  g1n  5m

xr1pg    vcmi    g1p  rst vss           vgsw
xr1ng    vcmi    g1n  rst vss           vgsw
xr1o     o1p     o1n  rst rstb vdd vss  tgate

xc1p     g1p     o1p  sky130_fd_pr__cap_mim_m3_1 w=25.79 l=25.79
xc1n     g1n     o1n  sky130_fd_pr__cap_mim_m3_1 w=25.79 l=25.79
xclp     o1p     vss  sky130_fd_pr__cap_mim_m3_1 w=12.03 l=12.03
xcln     o1n     vss  sky130_fd_pr__cap_mim_m3_1 w=12.03 l=12.03

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach short 0 1
  alterparam rstmid=$short
  reset
  tran 20n 60u
  let stored = (v(g1p) - v(o1p)) - (v(g1n) - v(o1n))
  let mid = v(xamp.xota.midp) - v(xamp.xota.midn)
  meas tran stored_mv avg stored from=50u to=60u
  meas tran mid_mv avg mid from=50u to=60u
  let stored_mv = stored_mv*1e3
  let mid_mv = mid_mv*1e3
  echo "mid_short = $short"
  echo "stored_mv = $&stored_mv"
  echo "mid_mv = $&mid_mv"
end
.endc
.end

startup of bias and vref: enable step, supply ramp, short enable pulses
* ----------------------------------------------------------------------------
* startup.sp  bias and vref start-up testbench
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/vref.spice

.param vdd=1.8

* ============================================================================
* Supplies and enable
* ============================================================================
* supply ramp to 20 us with bias_en high, then a step, a 100 ns pulse and a
* 1 us pulse, each enable preceded by power-down
vbias  vddb     0        pwl(0 0 20u {vdd})
vvref  vddr     0        pwl(0 0 20u {vdd})
vload  vddl     0        pwl(0 0 20u {vdd})
ven    ensrc    0        pwl(0 0 20u {vdd}
+                            40u {vdd}  40.002u 0       45u 0      45.002u {vdd}
+                            60u {vdd}  60.002u 0       62u 0      62.002u {vdd}
+                            62.1u {vdd} 62.102u 0      64u 0      64.002u {vdd}
+                            78u {vdd}  78.002u 0       80u 0      80.002u {vdd}
+                            81u {vdd}  81.002u 0       83u 0      83.002u {vdd})
ren    ensrc    bias_en  1k

* ============================================================================
* Blocks
* ============================================================================
xbias  vddb 0 bias_en bias_ok ib1 ib2 ib3 ib4 ib5 ib6 bias
xvref  vddr 0 bias_en vcmi vcmo vref

* ============================================================================
* Loads
* ============================================================================
* diode-connected pmos of an amplifier on each mirror output
vsense vddl     lsense   0
xl1    ib1      ib1      lsense   lsense   sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2    ib2      ib2      vddl     vddl     sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3    ib3      ib3      vddl     vddl     sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4    ib4      ib4      vddl     vddl     sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5    ib5      ib5      vddl     vddl     sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6    ib6      ib6      vddl     vddl     sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input of one standard cell
cok    bias_ok  0        2f

* switched-capacitor load on each reference
cvcmo  vcmo     0        2p
cvcmi  vcmi     0        2p

* trapezoidal integration leaves a slowly decaying error of a few percent in
* the mirror output current after the start-up kick, so gear is used
.options method=gear

.control
set num_threads=1
save i(vsense) i(vbias) i(vvref) v(bias_ok) v(vcmo) v(vcmi) v(vddb) v(bias_en)
tran 10n 100u

let ib = i(vsense)
let idd_bias = -i(vbias)
let idd_vref = -i(vvref)

* ============================================================================
* Final values of each case
* ============================================================================
* case starts: ramp end, enable step, enable after 100 ns pulse, after 1 us pulse
let tstart = vector(4)
let tfinal = vector(4)
let tprev = vector(4)
let tstart[0] = 20u
let tstart[1] = 45u
let tstart[2] = 64u
let tstart[3] = 83u
let tfinal[0] = 39.5u
let tfinal[1] = 59.5u
let tfinal[2] = 77.5u
let tfinal[3] = 99.5u
let tprev[0] = 0
let tprev[1] = 40u
let tprev[2] = 60u
let tprev[3] = 78u

* ============================================================================
* Settling per case
* ============================================================================
let k = 0
while k < 4
  let tp = tprev[k]
  let t0 = tstart[k]
  let t1 = tfinal[k]
  meas tran ibfin find ib at=$&t1
  meas tran vofin find v(vcmo) at=$&t1
  meas tran vifin find v(vcmi) at=$&t1
  let iberr = abs(ib/ibfin - 1)
  let voerr = abs(v(vcmo) - vofin)
  let vierr = abs(v(vcmi) - vifin)
  let tib = tp
  let tvo = tp
  let tvi = tp
  meas tran tib when iberr=0.02 cross=last from=$&tp to=$&t1
  meas tran tvo when voerr=1m cross=last from=$&tp to=$&t1
  meas tran tvi when vierr=1m cross=last from=$&tp to=$&t1
  let bias_settle_us = max(tib - t0, 0)*1e6
  let vref_settle_us = max(max(tvo, tvi) - t0, 0)*1e6

* a mirror current outside its working range has not settled in this case
  if (ibfin < 0.5u) | (ibfin > 2u)
    let bias_settle_us = (t1 - t0)*1e6
  end
  echo "bias_settle_us = $&bias_settle_us"
  echo "vref_settle_us = $&vref_settle_us"
  if k > 0
    let tok = t1
    meas tran tok when v(bias_ok)=0.9 rise=1 from=$&t0 to=$&t1
    let bias_ok_us = (tok - t0)*1e6
    echo "bias_ok_us = $&bias_ok_us"
  end
  let k = k + 1
end

* ============================================================================
* Supply-good threshold and currents
* ============================================================================
* bias_ok_vdd stays 0 if bias_ok never rises during the ramp
let tokramp = 0
let bias_ok_vdd = 0
meas tran tokramp when v(bias_ok)=0.9 rise=1 from=0 to=20u
meas tran bias_ok_vdd find v(vddb) at=tokramp
meas tran vcmo_v find v(vcmo) at=59.5u
meas tran vcmi_v find v(vcmi) at=59.5u
meas tran ib_ua find ib at=59.5u
meas tran bias_idd_ua find idd_bias at=59.5u
meas tran vref_idd_ua find idd_vref at=59.5u
meas tran bias_off_na find idd_bias at=44.9u
meas tran vref_off_na find idd_vref at=44.9u
meas tran ok_off_max max v(bias_ok) from=40.1u to=44.9u
let ib_ua = ib_ua*1e6
let bias_idd_ua = bias_idd_ua*1e6
let vref_idd_ua = vref_idd_ua*1e6
let bias_off_na = bias_off_na*1e9
let vref_off_na = vref_off_na*1e9
echo "bias_ok_vdd = $&bias_ok_vdd"
echo "ib_ua = $&ib_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "vref_idd_ua = $&vref_idd_ua"
echo "bias_off_na = $&bias_off_na"
echo "vref_off_na = $&vref_off_na"
.endc
.end

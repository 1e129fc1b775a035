On-resistance and off leakage of tgate, vgsw and vgsw_wide
* ----------------------------------------------------------------------------
* switch_ron.sp  switch on-resistance and off-leakage testbench
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../spice/tgate.spice

.param vdd=1.62
.temp -40

* ============================================================================
* Switches on, 1 uA forced through each
* ============================================================================
vsup   vdd      0        {vdd}
vnode  node     0        0.9
ion    node     ta       1u
ivg    node     va       1u
ivw    node     wa       1u
xton   ta       node     vdd      0        vdd      0        tgate
xvon   va       node     vdd      0        vgsw
xwon   wa       node     vdd      0        vgsw_wide

* ============================================================================
* Switches off, 0.9 V across
* ============================================================================
vhigh  high     0        {vdd/2+0.45}
vlowt  lowt     0        {vdd/2-0.45}
vhighv highv    0        0.95
vlowv  lowv     0        0.05
xtoff  high     lowt     0        vdd      vdd      0        tgate
xvoff  highv    lowv     0        0        vgsw

.options gmin=1e-15

.control
set num_threads=1
dc vnode 0.5 1.15 0.05
let rt = (v(ta) - v(node))/1u/1k
print rt
meas dc tgate_ron_kohm max rt
echo "tgate_ron_kohm = $&tgate_ron_kohm"

* the narrow switch only sees the virtual grounds near vcmi
dc vnode 0.3 0.55 0.01
let rv = (v(va) - v(node))/1u/1k
meas dc vgsw_ron_kohm max rv
echo "vgsw_ron_kohm = $&vgsw_ron_kohm"

dc vnode 0.3 0.7 0.01
let rw = (v(wa) - v(node))/1u/1k
meas dc vgsw_wide_ron_kohm max rw
echo "vgsw_wide_ron_kohm = $&vgsw_wide_ron_kohm"

op
let tgate_off_pa = abs(i(vlowt))*1e12
let vgsw_off_pa = abs(i(vlowv))*1e12
echo "tgate_off_pa = $&tgate_off_pa"
echo "vgsw_off_pa = $&vgsw_off_pa"
.endc
.end

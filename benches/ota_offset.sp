ota offset: input offset of the OTA over fixed-seed mismatch samples

* ----------------------------------------------------------------------------
* ota_offset.sp  OTA input offset, mismatch samples
* ----------------------------------------------------------------------------

* hand run at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/ota.spice

.param vdd=1.8
.param ibias=1u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vsupply  vdd     0    {vdd}
vground  vss     0    0
vcmi     vcmi    0    0.5
vcmo     vcmo    0    {vdd/2}
ibias    ibias   vss  {ibias}

* ----------------------------------------------------------------------------
* OTA in unity feedback
* ----------------------------------------------------------------------------

* The differential input is the negated differential output, so it settles
* at minus the input offset. The common-mode servo is open only at DC.
xota     vdd vss inp inn outp outn ibias cmc vbref vdd vss vss ota
eservo   servo   0    vol='(v(outp)+v(outn))/2-v(vcmo)+v(vbref)'
lservo   servo   cmc  1e15
bfb      fb      0    v=-(v(outp)-v(outn))
eip      inp     vcmi fb 0 0.5
ein      inn     vcmi fb 0 -0.5
clp      outp    vss  1p
cln      outn    vss  1p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
let samples = 30
let offsets = vector(samples)
let k = 0
while k < samples
  setseed $&k
  reset
  op
  let offsets[k] = -v(fb)
  let k = k + 1
end
let offset_mean_mv = mean(offsets)*1e3
let offset_sigma_mv = sqrt(mean((offsets - mean(offsets))^2))*1e3
let offset_max_mv = vecmax(abs(offsets))*1e3
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_max_mv = $&offset_max_mv"
.endc
.end

non-overlapping phase generator: gap, early lead, skew, edges, static current
* ----------------------------------------------------------------------------
* phasegen.sp  phase generator testbench
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/phasegen.spice

.param vdd=1.8
.temp 27

* ============================================================================
* Supply and gated clock
* ============================================================================
* two periods of 60 kHz, then the clock held high and later held low
vsup   vdd      0        {vdd}
vclk   clksrc   0        pwl(0 0 1u 0 1.002u {vdd} 9.333u {vdd} 9.335u 0
+                            17.667u 0 17.669u {vdd} 26u {vdd} 26.002u 0
+                            34.333u 0 34.335u {vdd} 50u {vdd} 50.002u 0)
rclk   clksrc   gclk     1k

xdut   vdd 0 gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phasegen

* ============================================================================
* Loads
* ============================================================================
* switch gates and wire on every output
cl1    ph1      0        150f
cl2    ph1b     0        150f
cl3    ph1e     0        150f
cl4    ph1eb    0        150f
cl5    ph2      0        150f
cl6    ph2b     0        150f
cl7    ph2e     0        150f
cl8    ph2eb    0        150f

.control
set num_threads=1
save v(vdd) v(gclk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(vsup)
tran 1n 66u
let vh = vecmax(v(vdd))/2
let v10 = 0.2*vh
let v90 = 1.8*vh

* ============================================================================
* Gap and early lead on the second period
* ============================================================================
meas tran f1   when v(ph1)=vh   fall=2
meas tran f1e  when v(ph1e)=vh  fall=2
meas tran r2e  when v(ph2e)=vh  rise=2
meas tran r2   when v(ph2)=vh   rise=2
meas tran f2   when v(ph2)=vh   fall=2
meas tran f2e  when v(ph2e)=vh  fall=2
meas tran r1e  when v(ph1e)=vh  rise=2
meas tran r1   when v(ph1)=vh   rise=2
let gap12_ns = (r2e - f1)*1e9
let gap21_ns = (r1e - f2)*1e9
let lead1_ns = (f1 - f1e)*1e9
let lead2_ns = (f2 - f2e)*1e9
let rise1_ns = (r1 - r1e)*1e9
let rise2_ns = (r2 - r2e)*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "early_rise1_ns = $&rise1_ns"
echo "early_rise2_ns = $&rise2_ns"

* ============================================================================
* Complement skew and edges
* ============================================================================
let skew_ns = 0
let edge_ns = 0
foreach sig ph1 ph1e ph2 ph2e
  meas tran ta when v($sig)=vh rise=2
  meas tran tb when v({$sig}b)=vh fall=2
  meas tran tc when v($sig)=vh fall=2
  meas tran td when v({$sig}b)=vh rise=2
  let skew_ns = max(skew_ns, max(abs(ta - tb), abs(tc - td))*1e9)
  meas tran t10 when v($sig)=v10 rise=2
  meas tran t90 when v($sig)=v90 rise=2
  meas tran u90 when v($sig)=v90 fall=2
  meas tran u10 when v($sig)=v10 fall=2
  let edge_ns = max(edge_ns, max(t90 - t10, u10 - u90)*1e9)
end
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"

* ============================================================================
* Static current with the clock held
* ============================================================================
meas tran ihigh avg i(vsup) from=45u to=49u
meas tran ilow avg i(vsup) from=60u to=65u
let idd_high_na = abs(ihigh)*1e9
let idd_low_na = abs(ilow)*1e9
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
.endc
.end

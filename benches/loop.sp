amp loop gains in the integrator and resampler positions

* ----------------------------------------------------------------------------
* loop.sp  differential and common-mode loop gain of amp
* ----------------------------------------------------------------------------

.include amp_loop.spice

.param ibias=1u

* amp_loop is amp with its OTA outputs on ports of their own (otap, otan),
* written by hogback.loop from the schematic or the extracted netlist, so the
* probes sit between the OTA and all that it drives, the CMFB included, where
* both loops pass. The cmc servo holds the sense capacitors at vcmo - vbref,
* the charge that the refresh settles to.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vsupply             vdd                0                  {vdd}
vground             vss                0                  0
vcmi                vcmi               0                  0.5
vcmo                vcmo               0                  {vdd/2}

* ----------------------------------------------------------------------------
* s1 int1 ph1
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph1
xamp_s1int1ph1      vdd vss inp_s1int1ph1 inn_s1int1ph1 outp_s1int1ph1 outn_s1int1ph1 ibias_s1int1ph1 vcmo vdd vss vdd vss vss vdd vss vdd vss vdd vss otap_s1int1ph1 otan_s1int1ph1 cmc_s1int1ph1 vbref_s1int1ph1 amp_loop
ib_s1int1ph1        ibias_s1int1ph1    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s1int1ph1   outp_s1int1ph1     otap_s1int1ph1     dc 0 ac 0
vproben_s1int1ph1   outn_s1int1ph1     otan_s1int1ph1     dc 0 ac 0
iprobep_s1int1ph1   0                  otap_s1int1ph1     dc 0 ac 0
iproben_s1int1ph1   0                  otan_s1int1ph1     dc 0 ac 0

* DC servos, open in the AC band
eservo_s1int1ph1    servo_s1int1ph1    0                  vol='(v(outp_s1int1ph1)+v(outn_s1int1ph1))/2-v(vcmo)+v(vbref_s1int1ph1)'
lservo_s1int1ph1    servo_s1int1ph1    cmc_s1int1ph1      1e15
lholdp_s1int1ph1    inp_s1int1ph1      vcmi               1e15
lholdn_s1int1ph1    inn_s1int1ph1      vcmi               1e15

* loads, one capacitor each
xcfp_s1int1ph1      inp_s1int1ph1      outn_s1int1ph1     sky130_fd_pr__cap_mim_m3_1 w=25.79  l=25.79
xcfn_s1int1ph1      inn_s1int1ph1      outp_s1int1ph1     sky130_fd_pr__cap_mim_m3_1 w=25.79  l=25.79
xclp_s1int1ph1      outp_s1int1ph1     vss                sky130_fd_pr__cap_mim_m3_1 w=12.03  l=12.03
xcln_s1int1ph1      outn_s1int1ph1     vss                sky130_fd_pr__cap_mim_m3_1 w=12.03  l=12.03

* ----------------------------------------------------------------------------
* s1 int1 ph2
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph2
xamp_s1int1ph2      vdd vss inp_s1int1ph2 inn_s1int1ph2 outp_s1int1ph2 outn_s1int1ph2 ibias_s1int1ph2 vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss otap_s1int1ph2 otan_s1int1ph2 cmc_s1int1ph2 vbref_s1int1ph2 amp_loop
ib_s1int1ph2        ibias_s1int1ph2    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s1int1ph2   outp_s1int1ph2     otap_s1int1ph2     dc 0 ac 0
vproben_s1int1ph2   outn_s1int1ph2     otan_s1int1ph2     dc 0 ac 0
iprobep_s1int1ph2   0                  otap_s1int1ph2     dc 0 ac 0
iproben_s1int1ph2   0                  otan_s1int1ph2     dc 0 ac 0

* DC servos, open in the AC band
eservo_s1int1ph2    servo_s1int1ph2    0                  vol='(v(outp_s1int1ph2)+v(outn_s1int1ph2))/2-v(vcmo)+v(vbref_s1int1ph2)'
lservo_s1int1ph2    servo_s1int1ph2    cmc_s1int1ph2      1e15
lholdp_s1int1ph2    inp_s1int1ph2      vcmi               1e15
lholdn_s1int1ph2    inn_s1int1ph2      vcmi               1e15

* loads, one capacitor each
xcfp_s1int1ph2      inp_s1int1ph2      outn_s1int1ph2     sky130_fd_pr__cap_mim_m3_1 w=25.79  l=25.79
xcfn_s1int1ph2      inn_s1int1ph2      outp_s1int1ph2     sky130_fd_pr__cap_mim_m3_1 w=25.79  l=25.79
xcinp_s1int1ph2     inp_s1int1ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=9.79   l=9.79
xcinn_s1int1ph2     inn_s1int1ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=9.79   l=9.79

* ----------------------------------------------------------------------------
* s1 int2 ph1
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph1
xamp_s1int2ph1      vdd vss inp_s1int2ph1 inn_s1int2ph1 outp_s1int2ph1 outn_s1int2ph1 ibias_s1int2ph1 vcmo vdd vss vdd vss vss vdd vss vdd vss vdd vss otap_s1int2ph1 otan_s1int2ph1 cmc_s1int2ph1 vbref_s1int2ph1 amp_loop
ib_s1int2ph1        ibias_s1int2ph1    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s1int2ph1   outp_s1int2ph1     otap_s1int2ph1     dc 0 ac 0
vproben_s1int2ph1   outn_s1int2ph1     otan_s1int2ph1     dc 0 ac 0
iprobep_s1int2ph1   0                  otap_s1int2ph1     dc 0 ac 0
iproben_s1int2ph1   0                  otan_s1int2ph1     dc 0 ac 0

* DC servos, open in the AC band
eservo_s1int2ph1    servo_s1int2ph1    0                  vol='(v(outp_s1int2ph1)+v(outn_s1int2ph1))/2-v(vcmo)+v(vbref_s1int2ph1)'
lservo_s1int2ph1    servo_s1int2ph1    cmc_s1int2ph1      1e15
lholdp_s1int2ph1    inp_s1int2ph1      vcmi               1e15
lholdn_s1int2ph1    inn_s1int2ph1      vcmi               1e15

* loads, one capacitor each
xcfp_s1int2ph1      inp_s1int2ph1      outn_s1int2ph1     sky130_fd_pr__cap_mim_m3_1 w=30.51  l=30.51
xcfn_s1int2ph1      inn_s1int2ph1      outp_s1int2ph1     sky130_fd_pr__cap_mim_m3_1 w=30.51  l=30.51
xcinp_s1int2ph1     inp_s1int2ph1      vss                sky130_fd_pr__cap_mim_m3_1 w=6.92   l=6.92
xcinn_s1int2ph1     inn_s1int2ph1      vss                sky130_fd_pr__cap_mim_m3_1 w=6.92   l=6.92

* ----------------------------------------------------------------------------
* s1 int2 ph2
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph2
xamp_s1int2ph2      vdd vss inp_s1int2ph2 inn_s1int2ph2 outp_s1int2ph2 outn_s1int2ph2 ibias_s1int2ph2 vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss otap_s1int2ph2 otan_s1int2ph2 cmc_s1int2ph2 vbref_s1int2ph2 amp_loop
ib_s1int2ph2        ibias_s1int2ph2    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s1int2ph2   outp_s1int2ph2     otap_s1int2ph2     dc 0 ac 0
vproben_s1int2ph2   outn_s1int2ph2     otan_s1int2ph2     dc 0 ac 0
iprobep_s1int2ph2   0                  otap_s1int2ph2     dc 0 ac 0
iproben_s1int2ph2   0                  otan_s1int2ph2     dc 0 ac 0

* DC servos, open in the AC band
eservo_s1int2ph2    servo_s1int2ph2    0                  vol='(v(outp_s1int2ph2)+v(outn_s1int2ph2))/2-v(vcmo)+v(vbref_s1int2ph2)'
lservo_s1int2ph2    servo_s1int2ph2    cmc_s1int2ph2      1e15
lholdp_s1int2ph2    inp_s1int2ph2      vcmi               1e15
lholdn_s1int2ph2    inn_s1int2ph2      vcmi               1e15

* loads, one capacitor each
xcfp_s1int2ph2      inp_s1int2ph2      outn_s1int2ph2     sky130_fd_pr__cap_mim_m3_1 w=31.96  l=31.96
xcfn_s1int2ph2      inn_s1int2ph2      outp_s1int2ph2     sky130_fd_pr__cap_mim_m3_1 w=31.96  l=31.96
xcinp_s1int2ph2     inp_s1int2ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=13.98  l=13.98
xcinn_s1int2ph2     inn_s1int2ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=13.98  l=13.98
xclp_s1int2ph2      outp_s1int2ph2     vss                sky130_fd_pr__cap_mim_m3_1 w=15.47  l=15.47
xcln_s1int2ph2      outn_s1int2ph2     vss                sky130_fd_pr__cap_mim_m3_1 w=15.47  l=15.47

* ----------------------------------------------------------------------------
* s1 resampler ph1
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph1
xamp_s1resph1       vdd vss inp_s1resph1 inn_s1resph1 outp_s1resph1 outn_s1resph1 ibias_s1resph1 vcmo vdd vss vdd vss vss vdd vss vdd vss vdd vss otap_s1resph1 otan_s1resph1 cmc_s1resph1 vbref_s1resph1 amp_loop
ib_s1resph1         ibias_s1resph1     vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s1resph1    outp_s1resph1      otap_s1resph1      dc 0 ac 0
vproben_s1resph1    outn_s1resph1      otan_s1resph1      dc 0 ac 0
iprobep_s1resph1    0                  otap_s1resph1      dc 0 ac 0
iproben_s1resph1    0                  otan_s1resph1      dc 0 ac 0

* DC servos, open in the AC band
eservo_s1resph1     servo_s1resph1     0                  vol='(v(outp_s1resph1)+v(outn_s1resph1))/2-v(vcmo)+v(vbref_s1resph1)'
lservo_s1resph1     servo_s1resph1     cmc_s1resph1       1e15
lholdp_s1resph1     inp_s1resph1       vcmi               1e15
lholdn_s1resph1     inn_s1resph1       vcmi               1e15

* loads, one capacitor each
xcfp_s1resph1       inp_s1resph1       outn_s1resph1      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcfn_s1resph1       inn_s1resph1       outp_s1resph1      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xclp_s1resph1       outp_s1resph1      vss                sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcln_s1resph1       outn_s1resph1      vss                sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84

* ----------------------------------------------------------------------------
* s1 resampler ph2, outputs shorted and inputs at vcmi
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph2
xamp_s1resph2       vdd vss inp_s1resph2 inn_s1resph2 outp_s1resph2 outn_s1resph2 ibias_s1resph2 vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss otap_s1resph2 otan_s1resph2 cmc_s1resph2 vbref_s1resph2 amp_loop
ib_s1resph2         ibias_s1resph2     vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s1resph2    outp_s1resph2      otap_s1resph2      dc 0 ac 0
vproben_s1resph2    outn_s1resph2      otan_s1resph2      dc 0 ac 0
iprobep_s1resph2    0                  otap_s1resph2      dc 0 ac 0
iproben_s1resph2    0                  otan_s1resph2      dc 0 ac 0

* DC servos, open in the AC band
eservo_s1resph2     servo_s1resph2     0                  vol='(v(outp_s1resph2)+v(outn_s1resph2))/2-v(vcmo)+v(vbref_s1resph2)'
lservo_s1resph2     servo_s1resph2     cmc_s1resph2       1e15

* reset switches
rshort_s1resph2     outp_s1resph2      outn_s1resph2      5k
rholdp_s1resph2     inp_s1resph2       vcmi               5k
rholdn_s1resph2     inn_s1resph2       vcmi               5k

* loads, one capacitor each
xcfp_s1resph2       inp_s1resph2       outn_s1resph2      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcfn_s1resph2       inn_s1resph2       outp_s1resph2      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xclp_s1resph2       outp_s1resph2      vss                sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcln_s1resph2       outn_s1resph2      vss                sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84

* ----------------------------------------------------------------------------
* s2 int1 ph1
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph1
xamp_s2int1ph1      vdd vss inp_s2int1ph1 inn_s2int1ph1 outp_s2int1ph1 outn_s2int1ph1 ibias_s2int1ph1 vcmo vdd vss vdd vss vss vdd vss vdd vss vdd vss otap_s2int1ph1 otan_s2int1ph1 cmc_s2int1ph1 vbref_s2int1ph1 amp_loop
ib_s2int1ph1        ibias_s2int1ph1    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s2int1ph1   outp_s2int1ph1     otap_s2int1ph1     dc 0 ac 0
vproben_s2int1ph1   outn_s2int1ph1     otan_s2int1ph1     dc 0 ac 0
iprobep_s2int1ph1   0                  otap_s2int1ph1     dc 0 ac 0
iproben_s2int1ph1   0                  otan_s2int1ph1     dc 0 ac 0

* DC servos, open in the AC band
eservo_s2int1ph1    servo_s2int1ph1    0                  vol='(v(outp_s2int1ph1)+v(outn_s2int1ph1))/2-v(vcmo)+v(vbref_s2int1ph1)'
lservo_s2int1ph1    servo_s2int1ph1    cmc_s2int1ph1      1e15
lholdp_s2int1ph1    inp_s2int1ph1      vcmi               1e15
lholdn_s2int1ph1    inn_s2int1ph1      vcmi               1e15

* loads, one capacitor each
xcfp_s2int1ph1      inp_s2int1ph1      outn_s2int1ph1     sky130_fd_pr__cap_mim_m3_1 w=36.47  l=36.47
xcfn_s2int1ph1      inn_s2int1ph1      outp_s2int1ph1     sky130_fd_pr__cap_mim_m3_1 w=36.47  l=36.47
xclp_s2int1ph1      outp_s2int1ph1     vss                sky130_fd_pr__cap_mim_m3_1 w=17.01  l=17.01
xcln_s2int1ph1      outn_s2int1ph1     vss                sky130_fd_pr__cap_mim_m3_1 w=17.01  l=17.01

* ----------------------------------------------------------------------------
* s2 int1 ph2
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph2
xamp_s2int1ph2      vdd vss inp_s2int1ph2 inn_s2int1ph2 outp_s2int1ph2 outn_s2int1ph2 ibias_s2int1ph2 vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss otap_s2int1ph2 otan_s2int1ph2 cmc_s2int1ph2 vbref_s2int1ph2 amp_loop
ib_s2int1ph2        ibias_s2int1ph2    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s2int1ph2   outp_s2int1ph2     otap_s2int1ph2     dc 0 ac 0
vproben_s2int1ph2   outn_s2int1ph2     otan_s2int1ph2     dc 0 ac 0
iprobep_s2int1ph2   0                  otap_s2int1ph2     dc 0 ac 0
iproben_s2int1ph2   0                  otan_s2int1ph2     dc 0 ac 0

* DC servos, open in the AC band
eservo_s2int1ph2    servo_s2int1ph2    0                  vol='(v(outp_s2int1ph2)+v(outn_s2int1ph2))/2-v(vcmo)+v(vbref_s2int1ph2)'
lservo_s2int1ph2    servo_s2int1ph2    cmc_s2int1ph2      1e15
lholdp_s2int1ph2    inp_s2int1ph2      vcmi               1e15
lholdn_s2int1ph2    inn_s2int1ph2      vcmi               1e15

* loads, one capacitor each
xcfp_s2int1ph2      inp_s2int1ph2      outn_s2int1ph2     sky130_fd_pr__cap_mim_m3_1 w=36.47  l=36.47
xcfn_s2int1ph2      inn_s2int1ph2      outp_s2int1ph2     sky130_fd_pr__cap_mim_m3_1 w=36.47  l=36.47
xcinp_s2int1ph2     inp_s2int1ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcinn_s2int1ph2     inn_s2int1ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84

* ----------------------------------------------------------------------------
* s2 int2 ph1
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph1
xamp_s2int2ph1      vdd vss inp_s2int2ph1 inn_s2int2ph1 outp_s2int2ph1 outn_s2int2ph1 ibias_s2int2ph1 vcmo vdd vss vdd vss vss vdd vss vdd vss vdd vss otap_s2int2ph1 otan_s2int2ph1 cmc_s2int2ph1 vbref_s2int2ph1 amp_loop
ib_s2int2ph1        ibias_s2int2ph1    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s2int2ph1   outp_s2int2ph1     otap_s2int2ph1     dc 0 ac 0
vproben_s2int2ph1   outn_s2int2ph1     otan_s2int2ph1     dc 0 ac 0
iprobep_s2int2ph1   0                  otap_s2int2ph1     dc 0 ac 0
iproben_s2int2ph1   0                  otan_s2int2ph1     dc 0 ac 0

* DC servos, open in the AC band
eservo_s2int2ph1    servo_s2int2ph1    0                  vol='(v(outp_s2int2ph1)+v(outn_s2int2ph1))/2-v(vcmo)+v(vbref_s2int2ph1)'
lservo_s2int2ph1    servo_s2int2ph1    cmc_s2int2ph1      1e15
lholdp_s2int2ph1    inp_s2int2ph1      vcmi               1e15
lholdn_s2int2ph1    inn_s2int2ph1      vcmi               1e15

* loads, one capacitor each
xcfp_s2int2ph1      inp_s2int2ph1      outn_s2int2ph1     sky130_fd_pr__cap_mim_m3_1 w=43.15  l=43.15
xcfn_s2int2ph1      inn_s2int2ph1      outp_s2int2ph1     sky130_fd_pr__cap_mim_m3_1 w=43.15  l=43.15
xcinp_s2int2ph1     inp_s2int2ph1      vss                sky130_fd_pr__cap_mim_m3_1 w=9.79   l=9.79
xcinn_s2int2ph1     inn_s2int2ph1      vss                sky130_fd_pr__cap_mim_m3_1 w=9.79   l=9.79

* ----------------------------------------------------------------------------
* s2 int2 ph2
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph2
xamp_s2int2ph2      vdd vss inp_s2int2ph2 inn_s2int2ph2 outp_s2int2ph2 outn_s2int2ph2 ibias_s2int2ph2 vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss otap_s2int2ph2 otan_s2int2ph2 cmc_s2int2ph2 vbref_s2int2ph2 amp_loop
ib_s2int2ph2        ibias_s2int2ph2    vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s2int2ph2   outp_s2int2ph2     otap_s2int2ph2     dc 0 ac 0
vproben_s2int2ph2   outn_s2int2ph2     otan_s2int2ph2     dc 0 ac 0
iprobep_s2int2ph2   0                  otap_s2int2ph2     dc 0 ac 0
iproben_s2int2ph2   0                  otan_s2int2ph2     dc 0 ac 0

* DC servos, open in the AC band
eservo_s2int2ph2    servo_s2int2ph2    0                  vol='(v(outp_s2int2ph2)+v(outn_s2int2ph2))/2-v(vcmo)+v(vbref_s2int2ph2)'
lservo_s2int2ph2    servo_s2int2ph2    cmc_s2int2ph2      1e15
lholdp_s2int2ph2    inp_s2int2ph2      vcmi               1e15
lholdn_s2int2ph2    inn_s2int2ph2      vcmi               1e15

* loads, one capacitor each
xcfp_s2int2ph2      inp_s2int2ph2      outn_s2int2ph2     sky130_fd_pr__cap_mim_m3_1 w=45.19  l=45.19
xcfn_s2int2ph2      inn_s2int2ph2      outp_s2int2ph2     sky130_fd_pr__cap_mim_m3_1 w=45.19  l=45.19
xcinp_s2int2ph2     inp_s2int2ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=19.77  l=19.77
xcinn_s2int2ph2     inn_s2int2ph2      vss                sky130_fd_pr__cap_mim_m3_1 w=19.77  l=19.77
xclp_s2int2ph2      outp_s2int2ph2     vss                sky130_fd_pr__cap_mim_m3_1 w=16.95  l=16.95
xcln_s2int2ph2      outn_s2int2ph2     vss                sky130_fd_pr__cap_mim_m3_1 w=16.95  l=16.95

* ----------------------------------------------------------------------------
* s2 resampler ph1
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph1
xamp_s2resph1       vdd vss inp_s2resph1 inn_s2resph1 outp_s2resph1 outn_s2resph1 ibias_s2resph1 vcmo vdd vss vdd vss vss vdd vss vdd vss vdd vss otap_s2resph1 otan_s2resph1 cmc_s2resph1 vbref_s2resph1 amp_loop
ib_s2resph1         ibias_s2resph1     vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s2resph1    outp_s2resph1      otap_s2resph1      dc 0 ac 0
vproben_s2resph1    outn_s2resph1      otan_s2resph1      dc 0 ac 0
iprobep_s2resph1    0                  otap_s2resph1      dc 0 ac 0
iproben_s2resph1    0                  otan_s2resph1      dc 0 ac 0

* DC servos, open in the AC band
eservo_s2resph1     servo_s2resph1     0                  vol='(v(outp_s2resph1)+v(outn_s2resph1))/2-v(vcmo)+v(vbref_s2resph1)'
lservo_s2resph1     servo_s2resph1     cmc_s2resph1       1e15
lholdp_s2resph1     inp_s2resph1       vcmi               1e15
lholdn_s2resph1     inn_s2resph1       vcmi               1e15

* loads, one capacitor each
xcfp_s2resph1       inp_s2resph1       outn_s2resph1      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcfn_s2resph1       inn_s2resph1       outp_s2resph1      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xclp_s2resph1       outp_s2resph1      vss                sky130_fd_pr__cap_mim_m3_1 w=33.90  l=33.90
xcln_s2resph1       outn_s2resph1      vss                sky130_fd_pr__cap_mim_m3_1 w=33.90  l=33.90

* ----------------------------------------------------------------------------
* s2 resampler ph2, outputs shorted and inputs at vcmi
* ----------------------------------------------------------------------------

* amp, CMFB switches held in ph2
xamp_s2resph2       vdd vss inp_s2resph2 inn_s2resph2 outp_s2resph2 outn_s2resph2 ibias_s2resph2 vcmo vdd vss vss vdd vdd vss vss vdd vss vdd vss otap_s2resph2 otan_s2resph2 cmc_s2resph2 vbref_s2resph2 amp_loop
ib_s2resph2         ibias_s2resph2     vss                {ibias}

* loop probes between the OTA and its loads
vprobep_s2resph2    outp_s2resph2      otap_s2resph2      dc 0 ac 0
vproben_s2resph2    outn_s2resph2      otan_s2resph2      dc 0 ac 0
iprobep_s2resph2    0                  otap_s2resph2      dc 0 ac 0
iproben_s2resph2    0                  otan_s2resph2      dc 0 ac 0

* DC servos, open in the AC band
eservo_s2resph2     servo_s2resph2     0                  vol='(v(outp_s2resph2)+v(outn_s2resph2))/2-v(vcmo)+v(vbref_s2resph2)'
lservo_s2resph2     servo_s2resph2     cmc_s2resph2       1e15

* reset switches
rshort_s2resph2     outp_s2resph2      outn_s2resph2      5k
rholdp_s2resph2     inp_s2resph2       vcmi               5k
rholdn_s2resph2     inn_s2resph2       vcmi               5k

* loads, one capacitor each
xcfp_s2resph2       inp_s2resph2       outn_s2resph2      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xcfn_s2resph2       inn_s2resph2       outp_s2resph2      sky130_fd_pr__cap_mim_m3_1 w=13.84  l=13.84
xclp_s2resph2       outp_s2resph2      vss                sky130_fd_pr__cap_mim_m3_1 w=33.90  l=33.90
xcln_s2resph2       outn_s2resph2      vss                sky130_fd_pr__cap_mim_m3_1 w=33.90  l=33.90

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set dmpos = ( s1int1ph1 s1int1ph2 s1int2ph1 s1int2ph2 s1resph1 s2int1ph1 s2int1ph2 s2int2ph1 s2int2ph2 s2resph1 )
set resetpos = ( s1resph2 s2resph2 )
set cmpos = ( $dmpos $resetpos )
foreach pos $cmpos
  save v(inp_{$pos}) v(inn_{$pos}) v(otap_{$pos}) v(otan_{$pos}) v(outp_{$pos}) vprobep_{$pos}#branch
end

* Each loop gain T comes from a voltage run (Tv) and a current run (Ti) at the
* same probe, T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading of the break is exact.

* differential, voltage injection
foreach pos $dmpos
  alter @vprobep_{$pos}[acmag] = 1
  alter @vproben_{$pos}[acmag] = 1
  alter @vproben_{$pos}[acphase] = 180
end
ac dec 20 0.1 1g
set dmvolt = $curplot
foreach pos $dmpos
  let tv_{$pos} = -v(otap_{$pos})/v(outp_{$pos})
  let gain_{$pos} = (v(otap_{$pos})-v(otan_{$pos}))/(v(inp_{$pos})-v(inn_{$pos}))
end

* differential, current injection
foreach pos $dmpos
  alter @vprobep_{$pos}[acmag] = 0
  alter @vproben_{$pos}[acmag] = 0
  alter @iprobep_{$pos}[acmag] = 1
  alter @iproben_{$pos}[acmag] = 1
  alter @iproben_{$pos}[acphase] = 180
end
ac dec 20 0.1 1g
set dmcurr = $curplot
foreach pos $dmpos
  let ti = (1+i(vprobep_{$pos}))/(-i(vprobep_{$pos}))
  let tv = {$dmvolt}.tv_{$pos}
  let t_{$pos} = (tv*ti-1)/(tv+ti+2)
end

* common mode, voltage injection
foreach pos $cmpos
  alter @iprobep_{$pos}[acmag] = 0
  alter @iproben_{$pos}[acmag] = 0
  alter @iproben_{$pos}[acphase] = 0
  alter @vprobep_{$pos}[acmag] = 1
  alter @vproben_{$pos}[acmag] = 1
  alter @vproben_{$pos}[acphase] = 0
end
ac dec 20 0.1 1g
set cmvolt = $curplot
foreach pos $cmpos
  let tv_{$pos} = -v(otap_{$pos})/v(outp_{$pos})
end

* common mode, current injection
foreach pos $cmpos
  alter @vprobep_{$pos}[acmag] = 0
  alter @vproben_{$pos}[acmag] = 0
  alter @iprobep_{$pos}[acmag] = 1
  alter @iproben_{$pos}[acmag] = 1
end
ac dec 20 0.1 1g
set cmcurr = $curplot
foreach pos $cmpos
  let ti = (1+i(vprobep_{$pos}))/(-i(vprobep_{$pos}))
  let tv = {$cmvolt}.tv_{$pos}
  let t_{$pos} = (tv*ti-1)/(tv+ti+2)
end

* figures, phase margin at the last unity crossing, nan when there is none
foreach pos $cmpos
  echo "position $pos"
  set modes = ( dm cm )
  foreach reset $resetpos
    strcmp other $pos $reset
    if $other = 0
      set modes = ( cm )
    end
  end
  foreach mode $modes
    strcmp other $mode dm
    if $other = 0
      setplot $dmcurr
      let dm_gain_db = db({$dmvolt}.gain_{$pos}[0])
      print dm_gain_db
    else
      setplot $cmcurr
    end
    let tmag = mag(t_{$pos})
    let tphase = 180/pi*cph(t_{$pos})
    let freq = real(frequency)
    let found = 0
    let k = length(tmag)-1
    while k > 0
      let j = k-1
      if tmag[$&j] >= 1
        if tmag[$&k] < 1
          let a = -db(tmag[$&j])/(db(tmag[$&k])-db(tmag[$&j]))
          let pm = 180+tphase[$&j]+a*(tphase[$&k]-tphase[$&j])
          let found = 1
          let k = 0
        end
      end
      let k = k-1
    end
    if found
      let {$mode}_pm_deg = pm
      print {$mode}_pm_deg
    else
      echo "{$mode}_pm_deg = nan"
    end
  end
end
.endc
.end

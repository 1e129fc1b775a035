switched branch S01 of section 1: charge per clock period against the input level

* ----------------------------------------------------------------------------
* model_branch.sp  charge of one switched branch per period
* ----------------------------------------------------------------------------

* branch_setup.spice is written by hogback.branchchar into the run folder. It
* includes the corner header and the block netlist and holds the clock
* frequency, the stop time and the input waveforms.
.include branch_setup.spice

.param vcmi={5*vdd/18} vcmo={vdd/2}

* ============================================================================
* Supplies and references
* ============================================================================
* vcmi is the tap that the vref divider gives (5/18 of vdd)
vsupply  vdd      0        {vdd}
vvcmi    vcmi     0        {vcmi}
vvcmo    vcmo     0        {vcmo}
vcm      cm       0        {vdd/2}

* held virtual ground, one source a side, through which the charge is read
vheldp   g1p      0        {vcmi}
vheldn   g1n      0        {vcmi}

* ============================================================================
* Clock and phases
* ============================================================================
* 1 kohm and 30 fF stand for the sequencer's gclk buffer and wire
vclk     clksrc   0        pulse(0 {vdd} 1n 2n 2n {0.5/fclk-2n} {1/fclk})
rclk     clksrc   gclk     1k
cgclk    gclk     0        30f
xphase   vdd 0 gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phasegen

* Phase loads as in the channel, less this branch's own gates. Gate charge
* per volt of a full swing at tt, per device: tgate nfet 2.59 fF, tgate pfet 1.22 fF,
* vgsw 0.43 fF, vgsw_wide 2.06 fF, CMFB nfet 0.68 fF, CMFB pfet 0.82 fF,
* dummy nfet 1.26 fF, dummy pfet 0.61 fF. A section drives on ph1 16 tgates,
* 4 vgsw_wide and 12 CMFB nfets, on ph1b 16 tgates and 6 CMFB pfets, on ph2
* 17 tgates, 2 dummy pfets and 12 CMFB nfets, on ph2b 17 tgates, 2 dummy
* nfets and 6 CMFB pfets, on ph1e 10 vgsw and on ph2e 10 vgsw and 2
* vgsw_wide. Two sections, and 60 fF of wire on every line as in the channel.
cph1     ph1      0        170f
cph1b    ph1b     0        106f
cph1e    ph1e     0        68f
cph1eb   ph1eb    0        60f
cph2     ph2      0        162f
cph2b    ph2b     0        114f
cph2e    ph2e     0        76f
cph2eb   ph2eb    0        60f

* ============================================================================
* Input
* ============================================================================
rsp      sp       inp      1k
rsn      sn       inn      1k

* ============================================================================
* Branch
* ============================================================================
XS01pi   inn      s01p_b   ph1  ph1b  vdd 0  tgate
XS01ni   inp      s01n_b   ph1  ph1b  vdd 0  tgate
XS01pc   vcmo     s01p_b   ph2  ph2b  vdd 0  tgate
XS01nc   vcmo     s01n_b   ph2  ph2b  vdd 0  tgate
XS01ps   vcmi     s01p_t   ph1e 0           vgsw
XS01ns   vcmi     s01n_t   ph1e 0           vgsw
XS01pg   g1p      s01p_t   ph2e 0           vgsw
XS01ng   g1n      s01n_t   ph2e 0           vgsw

* every plate but S01's on vss
xcaps    0 0 0 0 s01p_t s01p_b s01n_t s01n_b 0 0 0 0 0 0 0 0 0 0 0 0
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray1

* ============================================================================
* Unit capacitor
* ============================================================================
* the same S01 plate pair of a second array, both plates on bench sources;
* the bottom plate rises 0.4 V in the first period and falls 0.8 V in the
* second
vunit    unit_t   0        {vcmi}
vunitb   unit_b   vcmo     pwl(0 0 {0.1/fclk} 0 {0.4/fclk} 0.4 {1.1/fclk} 0.4 {1.4/fclk} -0.4)
xunit    0 0 0 0 unit_t unit_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray1

* ============================================================================
* Charge meters
* ============================================================================
* Each held source's current charges 1 pF from the first step on, so 1 V is
* 1 pC. The capacitor is integrated with the same method and order as the
* circuit at every step, so its voltage is the charge that the simulator
* conserves. The meters carry no current at the operating point: fed there,
* the 1e15 ohm path made the point fail to converge at ss_cold, and ngspice
* then left a shunt on every node that drained the meters.
bmeterp  0        qp       i = time > 0 ? i(vheldp) : 0
cmeterp  qp       0        1p
rmeterp  qp       0        1e15
bmetern  0        qn       i = time > 0 ? i(vheldn) : 0
cmetern  qn       0        1p
rmetern  qn       0        1e15
bmeteru  0        qunit    i = time > 0 ? i(vunit) : 0
cmeteru  qunit    0        1p
rmeteru  qunit    0        1e15

.control
set num_threads=1
set numdgt=15
* Against reltol=1e-6 and trtol=7, these settings moved branch_q1 and
* branch_q3 by 1 % at tt, in less than half the CPU time.
option method=trap reltol=1e-5 trtol=15
tran 100n $&stop 0 1u
wrdata branch_charges.txt v(qp) v(qn) v(qunit)
.endc

.end

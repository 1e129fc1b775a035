floating-bottom branches C2 and alpha of section 1: kept charge against the level

* ----------------------------------------------------------------------------
* model_floating.sp  kept charge of C2 and alpha per period
* ----------------------------------------------------------------------------

* floating_setup.spice is written by hogback.floatchar into the run folder. It
* includes the corner header and the block netlist and holds the clock
* frequency, the stop time and the level waveforms (vsp, vsn).
.include floating_setup.spice

.param vcmi={5*vdd/18} vcmo={vdd/2}

* ============================================================================
* Supplies and references
* ============================================================================
vsupply  vdd      0        {vdd}
vvcmi    vcmi     0        {vcmi}
vvcmo    vcmo     0        {vcmo}
vcm      cm       0        {vdd/2}

* held virtual ground, one source for each top plate, through which the
* charge is read
vc2p     c2p_t    0        {vcmi}
vc2n     c2n_t    0        {vcmi}
valp     alphap_t 0        {vcmi}
valn     alphan_t 0        {vcmi}

* ============================================================================
* Clock and phases
* ============================================================================
* 1 kohm and 30 fF stand for the sequencer's gclk buffer and wire
vclk     clksrc   0        pulse(0 {vdd} 1n 2n 2n {0.5/fclk-2n} {1/fclk})
rclk     clksrc   gclk     1k
cgclk    gclk     0        30f
xphase   vdd 0 gclk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phasegen

* Phase loads as in the channel (gate charge per device as in
* model_branch.sp), less the gates of this deck: two tgates on ph1 and ph1b,
* four tgates and two dummy pfets on ph2, four tgates and two dummy nfets on
* ph2b.
cph1     ph1      0        170f
cph1b    ph1b     0        106f
cph1e    ph1e     0        69f
cph1eb   ph1eb    0        60f
cph2     ph2      0        155f
cph2b    ph2b     0        109f
cph2e    ph2e     0        77f
cph2eb   ph2eb    0        60f

* ============================================================================
* Level
* ============================================================================
* The level stands for the second integrator's output, a closed-loop
* amplifier, and is driven through 100 ohm. C2's kept charge depends on this
* resistance: 1 kohm at tt moved c2_q3 from +1.2e-16 to -2.3e-16 C/V^3.
rlp      sp       o2p      100
rln      sn       o2n      100

* ============================================================================
* Branches
* ============================================================================
* C2: on the level in ph2, floating in ph1, with the dummies
XC2p     o2p      c2p_b    ph2  ph2b  vdd 0  tgate
XC2n     o2n      c2n_b    ph2  ph2b  vdd 0  tgate
XC2pd    c2p_b    ph2      ph2b vdd   0      tgate_dummy
XC2nd    c2n_b    ph2      ph2b vdd   0      tgate_dummy

* alpha: on the level in ph1, on vcmo in ph2
XALpo    o2p      alphap_b ph1  ph1b  vdd 0  tgate
XALno    o2n      alphan_b ph1  ph1b  vdd 0  tgate
XALpc    vcmo     alphap_b ph2  ph2b  vdd 0  tgate
XALnc    vcmo     alphan_b ph2  ph2b  vdd 0  tgate

* every plate but C2's and alpha's on vss
xcaps    0 0 0 0 0 0 0 0 0 0 0 0 c2p_t c2p_b c2n_t c2n_b 0 0 0 0
+        alphap_t alphap_b alphan_t alphan_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray1

* ============================================================================
* Alpha capacitor alone
* ============================================================================
* the alpha plate pair of a second array, both plates on bench sources; the
* bottom plate rises 0.4 V in the first period and falls 0.8 V in the second
valone   alone_t  0        {vcmi}
valoneb  alone_b  vcmo     pwl(0 0 {0.1/fclk} 0 {0.4/fclk} 0.4 {1.1/fclk} 0.4 {1.4/fclk} -0.4)
xalone   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+        alone_t alone_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray1

* ============================================================================
* Charge meters
* ============================================================================
* As in model_branch.sp, each meter integrates its source's current into
* 1 pF from the first step on, so 1 V is 1 pC given up by the top plate.
bmc2p    0        qc2p     i = time > 0 ? i(vc2p) : 0
cmc2p    qc2p     0        1p
rmc2p    qc2p     0        1e15
bmc2n    0        qc2n     i = time > 0 ? i(vc2n) : 0
cmc2n    qc2n     0        1p
rmc2n    qc2n     0        1e15
bmalp    0        qalp     i = time > 0 ? i(valp) : 0
cmalp    qalp     0        1p
rmalp    qalp     0        1e15
bmaln    0        qaln     i = time > 0 ? i(valn) : 0
cmaln    qaln     0        1p
rmaln    qaln     0        1e15
bmalone  0        qalone   i = time > 0 ? i(valone) : 0
cmalone  qalone   0        1p
rmalone  qalone   0        1e15

* The last level's last window for C2 ends in the gap after the ph1 that
* follows it, a third of a period past the setup's stop time.
.csparam tail={0.3/fclk}

.control
set num_threads=1
set numdgt=15
option method=trap reltol=1e-5 trtol=15
let finish = stop + tail
tran 100n $&finish 0 1u
wrdata floating_charges.txt v(qc2p) v(qc2n) v(qalp) v(qaln) v(qalone) v(ph1) v(ph2)
.endc

.end

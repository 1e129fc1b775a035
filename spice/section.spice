* ----------------------------------------------------------------------------
* section.spice  modified type-F lowpass section with resampler
* ----------------------------------------------------------------------------
* Amplifier polarity: outp - outn follows inp - inn, so each p-path summing
* node is the amplifier's inn and each n-path node its inp.
* Switches on a top plate open on the early phase (bottom-plate sampling),
* switches on a bottom plate on the main phase. Beta's top plate, reset
* every ph2, is the exception.

.subckt section vdd vss inp inn outp outn
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ int_rst int_rstb preset presetb hold holdb en enb vcmi vcmo ibias1 ibias2 ibias3
+ g1p g1n o1p o1n s01p_t s01p_b s01n_t s01n_b s21p_t s21p_b s21n_t s21n_b
+ g2p g2n c2p_b c2n_b n02p_t n02p_b n02n_t n02n_b alphap_b alphan_b betap_t betap_b betan_t betan_b
+ i12p_t i12p_b i12n_t i12n_b s22p_t s22p_b s22n_t s22n_b g3p g3n crp_b crn_b

* ============================================================================
* Amplifiers
* ============================================================================
Xint1 vdd vss g1n g1p o1p o1n ibias1 vcmo en enb ph1 ph1b ph2 ph2b preset presetb hold holdb int_rst amp
Xint2 vdd vss g2n g2p o2p o2n ibias2 vcmo en enb ph1 ph1b ph2 ph2b preset presetb hold holdb int_rst amp
Xres  vdd vss g3n g3p outp outn ibias3 vcmo en enb ph1 ph1b ph2 ph2b preset presetb hold holdb vss amp

* ============================================================================
* First integrator
* ============================================================================
* S01: samples the crossed input in ph1, inverting
XS01pi  inn    s01p_b ph1  ph1b  vdd vss tgate
XS01ni  inp    s01n_b ph1  ph1b  vdd vss tgate
XS01pc  vcmo   s01p_b ph2  ph2b  vdd vss tgate
XS01nc  vcmo   s01n_b ph2  ph2b  vdd vss tgate
XS01ps  vcmi   s01p_t ph1e vss           vgsw
XS01ns  vcmi   s01n_t ph1e vss           vgsw
XS01pg  g1p    s01p_t ph2e vss           vgsw
XS01ng  g1n    s01n_t ph2e vss           vgsw

* S21: second integrator into the first in ph2
XS21po  o2p    s21p_b ph2  ph2b  vdd vss tgate
XS21no  o2n    s21n_b ph2  ph2b  vdd vss tgate
XS21pc  vcmo   s21p_b ph1  ph1b  vdd vss tgate
XS21nc  vcmo   s21n_b ph1  ph1b  vdd vss tgate
XS21ps  vcmi   s21p_t ph1e vss           vgsw
XS21ns  vcmi   s21n_t ph1e vss           vgsw
XS21pg  g1p    s21p_t ph2e vss           vgsw
XS21ng  g1n    s21n_t ph2e vss           vgsw

* reset
XR1pg   vcmi   g1p    int_rst vss        vgsw_wide
XR1ng   vcmi   g1n    int_rst vss        vgsw_wide
XR1o    o1p    o1n    int_rst int_rstb vdd vss tgate

* ============================================================================
* Second integrator
* ============================================================================
* C2: integrates in ph2, floats in ph1. C2's top plate never leaves the
* virtual ground, so the charge that its gate leaves on the bottom plate at
* the end of ph2, a function of the output, is kept; a half-size dummy on
* each bottom plate, on the opposite phase, takes it back (Design Notes
* sections 9 and 17).
XC2p    o2p    c2p_b  ph2  ph2b  vdd vss tgate
XC2n    o2n    c2n_b  ph2  ph2b  vdd vss tgate
XC2pd   c2p_b  ph2  ph2b  vdd vss tgate_dummy
XC2nd   c2n_b  ph2  ph2b  vdd vss tgate_dummy

* N02: on the input and the virtual ground in ph1 only, floating in ph2, so
* a continuous input acts as a held one and C2 takes N02 (v(k) - v(k-1)).
* The top plate opens first, on ph1e, so the input switch's channel charge,
* which follows the input, stays off the virtual ground; with the input
* switch alone opening on ph1e it went into the ph1 charge amplifier and made
* most of the section's distortion (Design Notes section 16).
XN02p   inp    n02p_b ph1  ph1b  vdd vss tgate
XN02n   inn    n02n_b ph1  ph1b  vdd vss tgate
XN02pg  g2p    n02p_t ph1e vss           vgsw
XN02ng  g2n    n02n_t ph1e vss           vgsw

* alpha: feedback in ph1, dumps into C2 in ph2
XALpo   o2p    alphap_b ph1 ph1b vdd vss tgate
XALno   o2n    alphan_b ph1 ph1b vdd vss tgate
XALpc   vcmo   alphap_b ph2 ph2b vdd vss tgate
XALnc   vcmo   alphan_b ph2 ph2b vdd vss tgate

* beta: feedback in ph1, reset to the references in ph2. The reset leaves no
* differential charge, as the short of the plates to the virtual ground did,
* but its common-mode charge is the one the virtual ground and the output
* hold in ph1, so ph1 no longer moves the virtual ground off vcmi; the short
* moved beta's common-mode charge onto it each ph1 (Design Notes section 16).
* The plate on the virtual ground opens with the main phase, after N02's
* top plate, so the charge that N02's switch leaves on the virtual ground is
* shared by alpha and beta and mostly leaves with beta's reset; opened on
* ph1e with N02 it went whole into C2. At the end of ph1 both of beta's
* plates sit near the references, so its own switches' charge is nearly
* constant. Two switches in parallel halve the resistance in series with
* beta (up to 3.7 pF) in the feedback of the ph1 charge amplifier.
XBEpo   o2p    betap_b ph1 ph1b  vdd vss tgate
XBEno   o2n    betan_b ph1 ph1b  vdd vss tgate
XBEpc   vcmo   betap_b ph2 ph2b  vdd vss tgate
XBEnc   vcmo   betan_b ph2 ph2b  vdd vss tgate
XBEpg0  g2p    betap_t ph1  vss          vgsw_wide
XBEpg1  g2p    betap_t ph1  vss          vgsw_wide
XBEng0  g2n    betan_t ph1  vss          vgsw_wide
XBEng1  g2n    betan_t ph1  vss          vgsw_wide
XBEps   vcmi   betap_t ph2e vss          vgsw_wide
XBEns   vcmi   betan_t ph2e vss          vgsw_wide

* I12: samples the first integrator in ph1, into C2 in ph2
XI12pi  o1p    i12p_b ph1  ph1b  vdd vss tgate
XI12ni  o1n    i12n_b ph1  ph1b  vdd vss tgate
XI12pc  vcmo   i12p_b ph2  ph2b  vdd vss tgate
XI12nc  vcmo   i12n_b ph2  ph2b  vdd vss tgate
XI12ps  vcmi   i12p_t ph1e vss           vgsw
XI12ns  vcmi   i12n_t ph1e vss           vgsw
XI12pg  g2p    i12p_t ph2e vss           vgsw
XI12ng  g2n    i12n_t ph2e vss           vgsw

* S22: damping in ph2
XS22po  o2p    s22p_b ph2  ph2b  vdd vss tgate
XS22no  o2n    s22n_b ph2  ph2b  vdd vss tgate
XS22pc  vcmo   s22p_b ph1  ph1b  vdd vss tgate
XS22nc  vcmo   s22n_b ph1  ph1b  vdd vss tgate
XS22ps  vcmi   s22p_t ph1e vss           vgsw
XS22ns  vcmi   s22n_t ph1e vss           vgsw
XS22pg  g2p    s22p_t ph2e vss           vgsw
XS22ng  g2n    s22n_t ph2e vss           vgsw

* reset
XR2pg   vcmi   g2p    int_rst vss        vgsw_wide
XR2ng   vcmi   g2n    int_rst vss        vgsw_wide
XR2o    o2p    o2n    int_rst int_rstb vdd vss tgate

* ============================================================================
* Resampler
* ============================================================================
* Cr samples the second integrator against VCMI in ph2 and is flipped
* around the amplifier in ph1, so the output holds the end-of-ph2 value
* through ph1 and sits at common mode in ph2.
XCRps   o2p    crp_b  ph2  ph2b  vdd vss tgate
XCRns   o2n    crn_b  ph2  ph2b  vdd vss tgate
XCRpf   outp   crp_b  ph1  ph1b  vdd vss tgate
XCRnf   outn   crn_b  ph1  ph1b  vdd vss tgate
XCRpg   vcmi   g3p    ph2e       vss     vgsw
XCRng   vcmi   g3n    ph2e       vss     vgsw
XCRo    outp   outn   ph2  ph2b  vdd vss tgate

.ends section

* ============================================================================
* Section 1: switches, amplifiers and capacitor array 1
* ============================================================================
.subckt section1 vdd vss inp inn outp outn
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ int_rst int_rstb preset presetb hold holdb en enb vcmi vcmo ibias1 ibias2 ibias3
Xcore vdd vss inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb int_rst int_rstb preset presetb hold holdb en enb vcmi vcmo ibias1 ibias2 ibias3
+ g1p g1n o1p o1n s01p_t s01p_b s01n_t s01n_b s21p_t s21p_b s21n_t s21n_b
+ g2p g2n c2p_b c2n_b n02p_t n02p_b n02n_t n02n_b alphap_b alphan_b betap_t betap_b betan_t betan_b
+ i12p_t i12p_b i12n_t i12n_b s22p_t s22p_b s22n_t s22n_b g3p g3n crp_b crn_b section
Xcaps
+ g1p o1p g1n o1n s01p_t s01p_b s01n_t s01n_b s21p_t s21p_b s21n_t s21n_b
+ g2p c2p_b g2n c2n_b n02p_t n02p_b n02n_t n02n_b g2p alphap_b g2n alphan_b
+ betap_t betap_b betan_t betan_b i12p_t i12p_b i12n_t i12n_b s22p_t s22p_b s22n_t s22n_b
+ g3p crp_b g3n crn_b caparray1
.ends section1

* ============================================================================
* Section 2: switches, amplifiers and capacitor array 2
* ============================================================================
.subckt section2 vdd vss inp inn outp outn
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ int_rst int_rstb preset presetb hold holdb en enb vcmi vcmo ibias1 ibias2 ibias3
Xcore vdd vss inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb int_rst int_rstb preset presetb hold holdb en enb vcmi vcmo ibias1 ibias2 ibias3
+ g1p g1n o1p o1n s01p_t s01p_b s01n_t s01n_b s21p_t s21p_b s21n_t s21n_b
+ g2p g2n c2p_b c2n_b n02p_t n02p_b n02n_t n02n_b alphap_b alphan_b betap_t betap_b betan_t betan_b
+ i12p_t i12p_b i12n_t i12n_b s22p_t s22p_b s22n_t s22n_b g3p g3n crp_b crn_b section
Xcaps
+ g1p o1p g1n o1n s01p_t s01p_b s01n_t s01n_b s21p_t s21p_b s21n_t s21n_b
+ g2p c2p_b g2n c2n_b n02p_t n02p_b n02n_t n02n_b g2p alphap_b g2n alphan_b
+ betap_t betap_b betan_t betan_b i12p_t i12p_b i12n_t i12n_b s22p_t s22p_b s22n_t s22n_b
+ g3p crp_b g3n crn_b caparray2
.ends section2

* ----------------------------------------------------------------------------
* tgate.spice  transmission gate and virtual-ground switches
* ----------------------------------------------------------------------------

* ============================================================================
* Transmission gate
* ============================================================================
.subckt tgate a b ctl ctlb vdd vss
* Equal gate area in both halves so that their channel charges cancel, and
* wide enough for 17 kohm at 0.9 V and ss_cold. A gate that samples the
* signal onto a branch opens after that branch's top plate, so its own
* charge lands on a floating plate; C2's gate, whose top plate stays on the
* virtual ground, has a dummy gate instead. A PMOS 5.5 times wider cut the
* peak to 4.4 kohm but made the distortion 18 dB worse at ss_cold (Design
* Notes section 17).
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xp     a        ctlb     b        vdd      sky130_fd_pr__pfet_01v8_lvt  w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
.ends tgate

* ============================================================================
* Dummy gate
* ============================================================================
.subckt tgate_dummy a ctl ctlb vdd vss
* half a tgate with both ends on one plate, on the opposite phase, so it
* draws the channel charge that the gate's half on this side releases
xn     a        ctlb     a        vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xp     a        ctl      a        vdd      sky130_fd_pr__pfet_01v8_lvt  w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
.ends tgate_dummy

* ============================================================================
* Virtual-ground switches
* ============================================================================
.subckt vgsw a b ctl vss
* Top plates of 0.1 to 0.6 pF. The share of this switch's channel charge
* that a branch keeps follows the resistance of its bottom-plate gate, and
* that share made most of the section's distortion, so the kit's narrowest
* device is used (a fifth of the 2 um switch's charge). 7 kohm at 0.45 V and
* ss_cold, 4 ns with 0.6 pF.
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends vgsw

.subckt vgsw_wide a b ctl vss
* Beta's top plate and the integrator resets. 8 kohm at 0.7 V and ss_cold,
* where body effect leaves little overdrive; beta's plate switch is in
* series with up to 3.7 pF in the ph1 charge amplifier's feedback.
xn     a        ctl      b        vss      sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
.ends vgsw_wide

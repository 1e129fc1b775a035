* ----------------------------------------------------------------------------
* phasegate.spice  boost-gated phases of the boost capacitors
* ----------------------------------------------------------------------------
* A low boost parks every boost capacitor with its bottom plate on VCMO and
* its top plate on VCMI. Each gated phase passes a nand and an inverter at
* most, so the gap and the early-phase lead of the phase generator (10 ns and
* 5 ns at ff_hot) stay far above the added skew of about 0.1 ns.

.subckt phasegate vdd vss boost ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ ph1bst ph1bstb ph2bst ph2bstb ph1park ph1parkb ph2park ph2parkb ph1epark ph2ebst

* ============================================================================
* Boost-only phases
* ============================================================================
* ph1 and boost
Xn1b  ph1   boost vss vss vdd vdd ph1bstb sky130_fd_sc_hd__nand2_2
Xi1b  ph1bstb     vss vss vdd vdd ph1bst  sky130_fd_sc_hd__inv_2

* ph2 and boost
Xn2b  ph2   boost vss vss vdd vdd ph2bstb sky130_fd_sc_hd__nand2_2
Xi2b  ph2bstb     vss vss vdd vdd ph2bst  sky130_fd_sc_hd__inv_2

* ph2e and boost
Xn2e  ph2e  boost vss vss vdd vdd ph2ebstb sky130_fd_sc_hd__nand2_2
Xi2e  ph2ebstb    vss vss vdd vdd ph2ebst  sky130_fd_sc_hd__inv_2

* ============================================================================
* Parking phases
* ============================================================================
* ph1 or not boost
Xn1p  ph1b  boost vss vss vdd vdd ph1park  sky130_fd_sc_hd__nand2_2
Xi1p  ph1park     vss vss vdd vdd ph1parkb sky130_fd_sc_hd__inv_2

* ph2 or not boost
Xn2p  ph2b  boost vss vss vdd vdd ph2park  sky130_fd_sc_hd__nand2_2
Xi2p  ph2park     vss vss vdd vdd ph2parkb sky130_fd_sc_hd__inv_2

* ph1e or not boost
Xn1e  ph1eb boost vss vss vdd vdd ph1epark sky130_fd_sc_hd__nand2_2

.ends phasegate

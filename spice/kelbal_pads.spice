* Kelbal pads, decoupling and wiring outside the blocks
.subckt kelbal_pads tx ant bal outp outn vdd vss
Xant_pad ant vss ant_pad

* Supply decoupling, 72 pF of MIM damped near the 4.3 ohm characteristic
* impedance of the supply wire and downbonds, so the supply ring dies in ns
XCdec vdd vdec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40
XRdec vdec vss vss sky130_fd_pr__res_high_po w=5.73 l=2 m=43
* Undamped 18 pF beside it holds vdd to vss at 2 GHz, where the damped branch is
* 4.3 ohm and the TX return current through the downbonds would ripple the rails
XChf vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10

* Keeper that holds BAL about 0.1 mV above vss. A closed R_BAL switch carries no
* DC current, and at exactly 0 V from drain to source the kit's model splits its gate
* charge by the sign of the solver's rounding, which moved R_BAL by 8e-5 S between
* otherwise equal decks. 0.4 to 1.1 uA over the corners, with a few fF on BAL
XPkeep bal vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads
* Pads and routing outside the drawn core. The ANT pad and its run to the core take
* 80 fF, and the BAL run from the coil to the core and the LNA 30 fF. The 20 fF each
* once estimated inside balance_core now comes from its extraction.
Cw_tx tx vss 100f
Cw_bal bal vss 30f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
.ends kelbal_pads

* Antenna pad and its run to the core, estimated. The coarse C_ANT bank's open
* residue is the pad's fixed shunt, so no MIM is placed here
.subckt ant_pad ant vss
Cw_ant ant vss 80f
.ends ant_pad

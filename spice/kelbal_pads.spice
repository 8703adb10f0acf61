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

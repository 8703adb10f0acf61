* Kelbal LNA, cross-coupled common gate
.subckt lna inp inn outp outn vdd vss en iref

* Invert the enable
* Near-minimum devices, the load is three switch gates
Xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Couple the coil ends to the sources
* 1.12 pF each, divides the source common mode to 0.82 of the input's
XCip inp sp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCin inn sn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* Cross-couple each gate to the opposite coil end
* 1.58 pF each, ten times the gate capacitance
* The gates take the full input common mode while the sources take 0.82 of it,
* so the common-mode drive of the gates cancels most of the body-effect current.
XCcp inn gp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCcn inp gn sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Common-gate pair
* gm/ID 12.5 at 4.0 mA, gm 50 mS
XM1 outp gp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=44 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 outn gn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=44 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Source tank, centre tap to the tail sink
* 0.23 pF across the sources, tank at 2 GHz
XLs sp sn tail vss sky130_fd_pr__ind_05_220
XCs sp sn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* Tail sink
* gm/ID 8.0, 174 fingers for 8 mA at Vds 0.49 V
XMt tail nref vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 m=174 ad=0.609 as=0.609 pd=4.78 ps=4.78

* Reference diode and its level shift up to the gates
* Reference diode, one sink finger, Vgs 0.89 V
XMr nref nref vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
* 0.98 pF, reference noise pole 64 MHz
XCr nref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 5.4 kohm, gates at 1.36 V with the switch below
XRsh shift nref vss sky130_fd_pr__res_high_po w=0.35 l=4.4
* Series switch, opens the level shift in power-down
* It is narrow on purpose and carries 0.19 V of the shift at tt. Its resistance
* rises at ss_cold, where the reference current is lowest, so the tail stays
* 0.42 V above vss there and the sink stays saturated on the TX troughs, while
* the reference output keeps 0.24 V of headroom at ss_hot.
XSs shift enb iref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate bias
* 0.98 pF holds the reference still under the TX common mode that the gates carry
XCf iref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 5.00 kohm, gate time constant 9 ns
XRgp iref gp vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XRgn iref gn vss sky130_fd_pr__res_high_po w=0.35 l=4.05

* Output tank, centre tap fed from vdd
XLd outp outn ctap vss sky130_fd_pr__ind_05_220
* 0.281 pF across the outputs, tank at 2 GHz
XCt outp outn sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
* 1.87 kohm across the outputs, tank Q 10
XRl outp outn vss sky130_fd_pr__res_high_po w=1.41 l=6.9
* 12.3 ohm, drops the drains 0.1 V below vdd
* The TX common mode reaches the drains at up to 80 mV (ff_hot), and the
* drain junctions must stay within the supply over that swing.
XRct vdd ctap vss sky130_fd_pr__res_high_po w=5.73 l=2 m=15
* 5.4 pF holds the centre tap at 2 GHz, so the resistor adds no common-mode
* impedance or noise at the drains
XCct ctap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* Power-down: gates to vdd, level shift and sink gate to vss
* The gates follow the TX common mode through the cross-coupling, so they are
* parked at vdd, where the drains sit, and the pair never sees the supply plus
* that swing. The series switch keeps the pull-up's current out of the diode.
XSg iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSh shift enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna

* R_BAL conductance array
.subckt rbal bal vss vdd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10
* Each bit has a two-inverter buffer, so that a high code pin closes its switch.
* The gate pull-down is a fifth of the switch width, so the open switch's gate stays
* at RF ground and its off-capacitance adds little loss.
* An open switch's drain sits at the DC level of BAL through its own resistor.
* Bits 9 and 10 widen the span to 30 to 560 ohm. Their switches are a third of the
* bit rather than a tenth, which keeps the capacitance that they add at BAL under 50 fF.
* Their carries fall outside 60 to 100 ohm at tt, so they need not match bits 0 to 8.

* Base
XRbase0 bal vss vss sky130_fd_pr__res_high_po w=1.41 l=3.83 $ 1160 ohm, two in parallel make the 580 ohm base, which puts bit 9's carry above 100 ohm at tt
XRbase1 bal vss vss sky130_fd_pr__res_high_po w=1.41 l=3.83 $ 1160 ohm, two in parallel make the 580 ohm base, which puts bit 9's carry above 100 ohm at tt

* Bit 0, 64 kohm
XR0 bal drain0 vss sky130_fd_pr__res_high_po w=0.35 l=36.46 $ bit conductance at 2 GHz with its switch and drain wiring as drawn, head under 35%
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, Ron 2.32 kohm
XDn0 deselect0 rb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp0 deselect0 rb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn0 gate0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the open gate at RF ground
XGp0 gate0 deselect0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 1, 32 kohm
XR1 bal drain1 vss sky130_fd_pr__res_high_po w=0.35 l=23.59 $ bit conductance at 2 GHz with its switch and drain wiring as drawn, head under 35%
XS1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, Ron 2.32 kohm
XDn1 deselect1 rb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp1 deselect1 rb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn1 gate1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the open gate at RF ground
XGp1 gate1 deselect1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 2, 16 kohm
XR2 bal drain2 vss sky130_fd_pr__res_high_po w=0.35 l=12.64 $ bit conductance at 2 GHz with its switch and drain wiring as drawn, head under 35%
XS2 drain2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ Ron 1.58 kohm, a tenth of the bit
XDn2 deselect2 rb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp2 deselect2 rb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn2 gate2 deselect2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the open gate at RF ground
XGp2 gate2 deselect2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 3, 8 kohm
XR3 bal drain3 vss sky130_fd_pr__res_high_po w=0.35 l=6.08 $ bit conductance at 2 GHz with its switch and drain wiring as drawn, head under 35%
XS3 drain3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 821 ohm, a tenth of the bit
XDn3 deselect3 rb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp3 deselect3 rb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn3 gate3 deselect3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the open gate at RF ground
XGp3 gate3 deselect3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 4, 4 kohm
XR4 bal drain4 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 $ bit conductance at 2 GHz with its switch and drain wiring as drawn, head under 35%
XS4 drain4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ Ron 403 ohm, a tenth of the bit
XDn4 deselect4 rb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp4 deselect4 rb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn4 gate4 deselect4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the open gate at RF ground
XGp4 gate4 deselect4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 5, 2 kohm
XR5 bal drain5 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ bit conductance at 2 GHz with its switch, head under 35%; the unit of bits 5 to 8
XS5 drain5 gate5 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=2 ad=0.5655 as=1.131 pd=4.48 ps=8.96 $ Ron 202 ohm, a tenth of the bit
XDn5 deselect5 rb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp5 deselect5 rb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn5 gate5 deselect5 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 nf=1 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ a fifth of the switch, holds the open gate at RF ground
XGp5 gate5 deselect5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 6, 1 kohm
XR6_0 bal drain6 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 1 of 2, bit 5's resistor, so the bit weights match
XR6_1 bal drain6 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 2 of 2, bit 5's resistor, so the bit weights match
XS6 drain6 gate6 vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 nf=4 ad=1.131 as=1.696 pd=8.96 ps=13.44 $ Ron 101 ohm, a tenth of the bit
XDn6 deselect6 rb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp6 deselect6 rb6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn6 gate6 deselect6 vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 nf=1 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ a fifth of the switch, holds the open gate at RF ground
XGp6 gate6 deselect6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 7, 500 ohm
XR7_0 bal drain7 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 1 of 4, bit 5's resistor, so the bit weights match
XR7_1 bal drain7 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 2 of 4, bit 5's resistor, so the bit weights match
XR7_2 bal drain7 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 3 of 4, bit 5's resistor, so the bit weights match
XR7_3 bal drain7 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 4 of 4, bit 5's resistor, so the bit weights match
XS7 drain7 gate7 vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=0.15 nf=8 ad=2.262 as=2.827 pd=17.92 ps=22.4 $ Ron 50.4 ohm, a tenth of the bit
XDn7 deselect7 rb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp7 deselect7 rb7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn7 gate7 deselect7 vss vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 nf=2 ad=0.4524 as=0.9048 pd=3.7 ps=7.4 $ a fifth of the switch, holds the open gate at RF ground
XGp7 gate7 deselect7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 8, 250 ohm
XR8_0 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 1 of 8, bit 5's resistor, so the bit weights match
XR8_1 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 2 of 8, bit 5's resistor, so the bit weights match
XR8_2 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 3 of 8, bit 5's resistor, so the bit weights match
XR8_3 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 4 of 8, bit 5's resistor, so the bit weights match
XR8_4 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 5 of 8, bit 5's resistor, so the bit weights match
XR8_5 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 6 of 8, bit 5's resistor, so the bit weights match
XR8_6 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 7 of 8, bit 5's resistor, so the bit weights match
XR8_7 bal drain8 vss sky130_fd_pr__res_high_po w=0.69 l=2.685 $ unit 8 of 8, bit 5's resistor, so the bit weights match
XS8 drain8 gate8 vss vss sky130_fd_pr__nfet_01v8 w=31.2 l=0.15 nf=16 ad=4.524 as=5.09 pd=35.84 ps=40.32 $ Ron 25.2 ohm, a tenth of the bit
XDn8 deselect8 rb8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp8 deselect8 rb8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn8 gate8 deselect8 vss vss sky130_fd_pr__nfet_01v8 w=6.24 l=0.15 nf=4 ad=0.9048 as=1.357 pd=7.4 ps=11.1 $ a fifth of the switch, holds the open gate at RF ground
XGp8 gate8 deselect8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 9, 125 ohm
XR9_0 bal drain9 vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ wide and short: four heads carry less capacitance than twenty narrow units' forty; 0.51 um is the shortest body drawn
XR9_1 bal drain9 vss sky130_fd_pr__res_high_po w=1.41 l=0.83 $ trims the bit to its weight beside the wide unit
XS9 drain9 gate9 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=10 ad=2.61 as=3.132 pd=20.9 ps=25.08 $ Ron 44 ohm, a third of the bit, so its off-capacitance stays at 12 fF
XDn9 deselect9 rb9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp9 deselect9 rb9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn9 gate9 deselect9 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 $ a fifth of the switch, holds the open gate at RF ground
XGp9 gate9 deselect9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 10, 62.5 ohm
XR10_0 bal drain10 vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ bit 9's wide unit, for the same reason
XR10_1 bal drain10 vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ bit 9's wide unit, for the same reason
XR10_2 bal drain10 vss sky130_fd_pr__res_high_po w=2.85 l=0.585 $ trims the bit to its weight beside the wide units
XS10 drain10 gate10 vss vss sky130_fd_pr__nfet_01v8 w=35.1 l=0.15 nf=18 ad=5.09 as=5.655 pd=40.32 ps=44.8 $ Ron 22 ohm, a third of the bit, so its off-capacitance stays at 24 fF
XDn10 deselect10 rb10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp10 deselect10 rb10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn10 gate10 deselect10 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24 $ a fifth of the switch, holds the open gate at RF ground
XGp10 gate10 deselect10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
.ends rbal

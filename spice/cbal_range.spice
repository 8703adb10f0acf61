* Coarse C_BAL bank
.subckt cbal_range bal vss vdd cbr0 cbr1
* Each bit has a two-inverter buffer, so that a high code pin closes its switch.
* The gate pull-down is a fifth of the switch width, so the open switch's gate stays
* at RF ground.
* An open switch's drain is biased through 50 kohm from an NMOS follower on the
* first inverter's output, so it sits a threshold below vdd and its junction stays
* reversed over the RF swing, as in the fine arrays. A closed switch turns the
* follower off and grounds its own bias node through the resistor.
* The switches are sized by the capacitance that an open bit leaves on BAL, about
* 13 fF per 160 fF unit, because it costs TX loss at every antenna, and no wider than
* a closed Q of 10 at ss 105 C needs, since that Q only matters at the mismatched
* antennas that use the bank.

* Bit 0, 160 fF
XC0 bal drain0 sky130_fd_pr__cap_mim_m3_1 w=8.87 l=8.87 m=1 mult=1 $ 1 of the 160 fF unit, a step of 0.13 to 0.17 pF over the MIM corners, inside the fine C_BAL span
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ Ron 28 ohm, closed Q 18, and 10 at ss 105 C
XRb0 drain0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf0 vdd deselect0 bias0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn0 deselect0 cbr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp0 deselect0 cbr0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn0 gate0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ a fifth of the switch, holds the open gate at RF ground
XGp0 gate0 deselect0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 1, 320 fF
XC1 bal drain1 sky130_fd_pr__cap_mim_m3_1 w=8.87 l=8.87 m=2 mult=2 $ 2 of the 160 fF unit
XS1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7 $ Ron 14 ohm, closed Q 18, and 10 at ss 105 C
XRb1 drain1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf1 vdd deselect1 bias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn1 deselect1 cbr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp1 deselect1 cbr1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn1 gate1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=11.22 l=0.15 nf=6 ad=1.627 as=2.169 pd=12.96 ps=17.28 $ a fifth of the switch, holds the open gate at RF ground
XGp1 gate1 deselect1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
.ends cbal_range

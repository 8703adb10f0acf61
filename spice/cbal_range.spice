* Coarse C_BAL bank
.subckt cbal_range bal vss vdd cbr0 cbr1
* Each bit has a two-inverter buffer, so that a high code pin closes its switch.
* The gate pull-down is a fifth of the switch width, so the open switch's gate stays
* at RF ground.
* An open switch's drain is biased through 50 kohm from an NMOS follower on the
* first inverter's output, so it sits a threshold below vdd and its junction stays
* reversed over the RF swing, as in the fine arrays. A closed switch turns the
* follower off and grounds its own bias node through the resistor.
* The switches are sized by the capacitance that the open bank leaves on BAL, which
* costs TX loss at every antenna and must stay under 50 fF as drawn, so their closed
* Q is 10 at tt and 6 at ss 105 C. That Q only matters at the mismatched antennas
* that use the bank.

* Bit 0, 160 fF
XC0 bal drain0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=1 mult=1 $ 1 of the 160 fF unit, a step of 0.13 to 0.17 pF over the MIM corners, inside the fine C_BAL span
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ Ron 49 ohm, closed Q 10 at tt, as wide as the 50 fF budget of the open bank allows
XRb0 drain0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf0 vdd deselect0 bias0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn0 deselect0 cbr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp0 deselect0 cbr0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn0 gate0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56 $ a fifth of the switch, holds the open gate at RF ground
XGp0 gate0 deselect0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 1, 320 fF
XC1 bal drain1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=2 mult=2 $ 2 of the 160 fF unit
XS1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ Ron 25 ohm, closed Q 10 at tt, as wide as the 50 fF budget of the open bank allows
XRb1 drain1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf1 vdd deselect1 bias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn1 deselect1 cbr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp1 deselect1 cbr1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn1 gate1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34 $ a fifth of the switch, holds the open gate at RF ground
XGp1 gate1 deselect1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
.ends cbal_range

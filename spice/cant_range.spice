* Coarse C_ANT bank
.subckt cant_range ant vss vdd car0 car1 car2
* Each bit has a two-inverter buffer, so that a high code pin closes its switch.
* The gate pull-down is a fifth of the switch width, so the open switch's gate stays
* at RF ground.
* An open switch's drain is biased through 50 kohm from an NMOS follower on the
* first inverter's output, so it sits a threshold below vdd and its junction stays
* reversed over the RF swing, as in the fine arrays. A closed switch turns the
* follower off and grounds its own bias node through the resistor.
* The open bank's residue, about 0.32 pF, is the ANT pad's fixed shunt, so the
* switches are wide (Coff near a fifth of the unit) and their closed Q is about 40.

* Bit 0, 300 fF
XC0 ant drain0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 m=1 mult=1 $ 1 of the 300 fF unit, a step of 0.22 to 0.29 pF over the MIM corners, inside the fine C_ANT span
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=116 l=0.15 nf=58 ad=16.82 as=17.4 pd=132.8 ps=137.4 $ Ron 6.8 ohm a unit, closed Q 40, Coff 54 fF a unit
XRb0 drain0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf0 vdd deselect0 bias0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn0 deselect0 car0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp0 deselect0 car0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn0 gate0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=23.16 l=0.15 nf=12 ad=3.358 as=3.918 pd=26.64 ps=31.08 $ a fifth of the switch, holds the open gate at RF ground
XGp0 gate0 deselect0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 1, 600 fF
XC1 ant drain1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 m=2 mult=2 $ 2 of the 300 fF unit
XS1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=232 l=0.15 nf=116 ad=33.64 as=34.22 pd=265.6 ps=270.2 $ Ron 6.8 ohm a unit, closed Q 40, Coff 54 fF a unit
XRb1 drain1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf1 vdd deselect1 bias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn1 deselect1 car1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp1 deselect1 car1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn1 gate1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=46.32 l=0.15 nf=24 ad=6.716 as=7.276 pd=53.28 ps=57.72 $ a fifth of the switch, holds the open gate at RF ground
XGp1 gate1 deselect1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 2, 1200 fF
XC2 ant drain2 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 m=4 mult=4 $ 4 of the 300 fF unit
XS2 drain2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=464 l=0.15 nf=232 ad=67.28 as=67.86 pd=531.3 ps=535.9 $ Ron 6.8 ohm a unit, closed Q 40, Coff 54 fF a unit
XRb2 drain2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, as in the fine arrays
XBf2 vdd deselect2 bias2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn2 deselect2 car2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp2 deselect2 car2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn2 gate2 deselect2 vss vss sky130_fd_pr__nfet_01v8 w=92.64 l=0.15 nf=48 ad=13.43 as=13.99 pd=106.6 ps=111 $ a fifth of the switch, holds the open gate at RF ground
XGp2 gate2 deselect2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
.ends cant_range

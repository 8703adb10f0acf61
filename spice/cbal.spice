* C_BAL switched capacitor array
.subckt cbal bal vss vdd cb0 cb1 cb2 cb3 cb4
* Each bit has a two-inverter buffer, so that a high code pin closes its switch.
* The gate pull-down is a fifth of the switch width, so the open switch's gate stays
* at RF ground and its off-capacitance adds little loss.
* An open switch's drain is biased through 50 kohm from an NMOS follower on the
* first inverter's output, so it sits a threshold below vdd (about 0.7 V at ss_cold,
* 1.4 V at ff_hot). The RF swing of about 0.25 V on the drain then keeps its junction
* reversed and leaves every terminal within the supply. A drain held at vdd would
* reach 2.2 V at ff_hot. A closed switch turns the follower off and grounds its own
* bias node through the resistor, so no bit draws current from vdd.

* Bit 0, 8 fF
XC0 bal drain0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1 mult=1 $ 1 of the 8 fF unit
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ Coff 1.31 fF sets code 0, closed Q 35
XRb0 drain0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 1.4 when open
XBf0 vdd deselect0 bias0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn0 deselect0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp0 deselect0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn0 gate0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ a fifth of the switch, holds the open gate at RF ground
XGp0 gate0 deselect0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 1, 16 fF
XC1 bal drain1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2 mult=2 $ 2 of the 8 fF unit
XS1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ Coff 2.63 fF sets code 0, closed Q 35
XRb1 drain1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 2.2 when open
XBf1 vdd deselect1 bias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn1 deselect1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp1 deselect1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn1 gate1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ a fifth of the switch, holds the open gate at RF ground
XGp1 gate1 deselect1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 2, 32 fF
XC2 bal drain2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4 mult=4 $ 4 of the 8 fF unit
XS2 drain2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ Coff 5.25 fF sets code 0, closed Q 35
XRb2 drain2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 3.9 when open
XBf2 vdd deselect2 bias2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn2 deselect2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp2 deselect2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn2 gate2 deselect2 vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 nf=2 ad=0.3248 as=0.6496 pd=2.82 ps=5.64 $ a fifth of the switch, holds the open gate at RF ground
XGp2 gate2 deselect2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 3, 64 fF
XC3 bal drain3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8 mult=8 $ 8 of the 8 fF unit
XS3 drain3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=16 ad=3.248 as=3.654 pd=27.04 ps=30.42 $ Coff 10.5 fF sets code 0, closed Q 35
XRb3 drain3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 7.2 when open
XBf3 vdd deselect3 bias3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn3 deselect3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp3 deselect3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn3 gate3 deselect3 vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 nf=4 ad=0.6496 as=0.9744 pd=5.64 ps=8.46 $ a fifth of the switch, holds the open gate at RF ground
XGp3 gate3 deselect3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 4, 128 fF
XC4 bal drain4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16 mult=16 $ 16 of the 8 fF unit
XS4 drain4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 nf=32 ad=6.496 as=6.902 pd=54.08 ps=57.46 $ Coff 21 fF sets code 0, closed Q 35
XRb4 drain4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 13.8 when open
XBf4 vdd deselect4 bias4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn4 deselect4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp4 deselect4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn4 gate4 deselect4 vss vss sky130_fd_pr__nfet_01v8 w=8.94 l=0.15 nf=6 ad=1.296 as=1.728 pd=10.68 ps=14.24 $ a fifth of the switch, holds the open gate at RF ground
XGp4 gate4 deselect4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
.ends cbal

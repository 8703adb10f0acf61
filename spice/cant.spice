* C_ANT switched capacitor array
.subckt cant ant vss vdd ca0 ca1 ca2 ca3 ca4
* Each bit has a two-inverter buffer, so that a high code pin closes its switch.
* The gate pull-down is a fifth of the switch width, so the open switch's gate stays
* at RF ground and its off-capacitance adds little loss.
* An open switch's drain is biased through 50 kohm from an NMOS follower on the
* first inverter's output, so it sits a threshold below vdd (about 0.7 V at ss_cold,
* 1.4 V at ff_hot). The RF swing of about 0.25 V on the drain then keeps its junction
* reversed and leaves every terminal within the supply. A drain held at vdd would
* reach 2.2 V at ff_hot. A closed switch turns the follower off and grounds its own
* bias node through the resistor, so no bit draws current from vdd.
* The fixed part of C_ANT belongs to the pad capacitor at the top level, so none
* is drawn here.

* Bit 0, 20 fF
XC0 ant drain0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=1 mult=1 $ 1 of the 20 fF unit
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=5.52 l=0.15 nf=6 ad=0.8004 as=1.067 pd=7.26 ps=9.68 $ Coff 2.86 fF sets code 0, closed Q 27, no smaller so Q stays above 25
XRb0 drain0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 1.8 when open
XBf0 vdd deselect0 bias0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn0 deselect0 ca0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp0 deselect0 ca0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn0 gate0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ a fifth of the switch, holds the open gate at RF ground
XGp0 gate0 deselect0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 1, 40 fF
XC1 ant drain1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=2 mult=2 $ 2 of the 20 fF unit
XS1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=11.04 l=0.15 nf=12 ad=1.601 as=1.868 pd=14.52 ps=16.94 $ Coff 5.71 fF sets code 0, closed Q 27, no smaller so Q stays above 25
XRb1 drain1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 3.6 when open
XBf1 vdd deselect1 bias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn1 deselect1 ca1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp1 deselect1 ca1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn1 gate1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56 $ a fifth of the switch, holds the open gate at RF ground
XGp1 gate1 deselect1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 2, 80 fF
XC2 ant drain2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=4 mult=4 $ 4 of the 20 fF unit
XS2 drain2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=22.08 l=0.15 nf=24 ad=3.202 as=3.468 pd=29.04 ps=31.46 $ Coff 11.4 fF sets code 0, closed Q 27, no smaller so Q stays above 25
XRb2 drain2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 7.2 when open
XBf2 vdd deselect2 bias2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn2 deselect2 ca2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp2 deselect2 ca2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn2 gate2 deselect2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34 $ a fifth of the switch, holds the open gate at RF ground
XGp2 gate2 deselect2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 3, 160 fF
XC3 ant drain3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=8 mult=8 $ 8 of the 20 fF unit
XS3 drain3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=44.16 l=0.15 nf=48 ad=6.403 as=6.67 pd=58.08 ps=60.5 $ Coff 22.8 fF sets code 0, closed Q 27, no smaller so Q stays above 25
XRb3 drain3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 14.3 when open
XBf3 vdd deselect3 bias3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn3 deselect3 ca3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp3 deselect3 ca3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn3 gate3 deselect3 vss vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 nf=6 ad=1.279 as=1.705 pd=10.56 ps=14.08 $ a fifth of the switch, holds the open gate at RF ground
XGp3 gate3 deselect3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C

* Bit 4, 320 fF
XC4 ant drain4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=16 mult=16 $ 16 of the 20 fF unit
XS4 drain4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=88.32 l=0.15 nf=96 ad=12.81 as=13.07 pd=116.2 ps=118.6 $ Coff 45.7 fF sets code 0, closed Q 27, no smaller so Q stays above 25
XRb4 drain4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 50 kohm, node Q 28.7 when open
XBf4 vdd deselect4 bias4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the open switch's leakage
XDn4 deselect4 ca4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XDp4 deselect4 ca4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
XGn4 gate4 deselect4 vss vss sky130_fd_pr__nfet_01v8 w=17.64 l=0.15 nf=12 ad=2.558 as=2.984 pd=21.12 ps=24.64 $ a fifth of the switch, holds the open gate at RF ground
XGp4 gate4 deselect4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um long, since at 0.15 um it leaks 75 nA at ff 105 C
.ends cant

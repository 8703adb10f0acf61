* Fingers for the merge tests
.subckt pair out in vss vdd
* Three fingers of one switch, the middle one drawn source first
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2668 pd=2.42 as=0.1334 ps=1.21 w=0.92 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.1334 pd=1.21 as=0.1334 ps=1.21 w=0.92 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1334 pd=1.21 as=0.2668 ps=2.42 w=0.92 l=0.15
* Same nets, another width or length
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1334 pd=1.21 as=0.1334 ps=1.21 w=0.92 l=0.3
* Same size, another gate or body
X5 out vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.1334 pd=1.21 as=0.1334 ps=1.21 w=0.92 l=0.15
X6 out in vss out sky130_fd_pr__nfet_01v8 ad=0.1334 pd=1.21 as=0.1334 ps=1.21 w=0.92 l=0.15
* Pull-up, one finger already doubled
X7 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35 m=2 mult=2
X8 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
* Short perimeters, which merge only when equal
X9 in vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=2 l=0.15
X10 in vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=2 l=0.15
X11 in vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.1 ps=1.5 w=2 l=0.15
* Capacitors and a resistor
X12 out vdd sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X13 out vdd sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X14 out in vss sky130_fd_pr__res_high_po_0p35 l=6.08
C0 out vss 1.5e-15
C1 in vss 2.5f
C2 out in 0.5e-15
.ends pair

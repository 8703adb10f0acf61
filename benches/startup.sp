* Bias start-up from slow and fast supply ramps
* Each enable is held high by its register buffer, which rises with its own supply
.include ../build/register/register.spice

* Slow ramp, through the supply bondwire, into a copy of the LNA's mirror input
Vslow rampslow 0 pwl(0 0 100u {vdd})
Rslow rampslow wireslow 0.1
Lslow wireslow vslow 1n
Renslow vslow benslow 1k
Xregslow benslow 0 0 vslow vslow enslow sky130_fd_sc_hd__buf_2
Xslow vslow 0 enslow irefslow bias
Vsenseslow irefslow loadslow 0
XRslow loadslow diodeslow 0 sky130_fd_pr__res_high_po w=0.35 l=7.2
XMslow diodeslow diodeslow 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78

* Fast ramp
Vfast rampfast 0 pwl(0 0 100n {vdd})
Rfast rampfast wirefast 0.1
Lfast wirefast vfast 1n
Renfast vfast benfast 1k
Xregfast benfast 0 0 vfast vfast enfast sky130_fd_sc_hd__buf_2
Xfast vfast 0 enfast ireffast bias
Vsensefast ireffast loadfast 0
XRfast loadfast diodefast 0 sky130_fd_pr__res_high_po w=0.35 l=7.2
XMfast diodefast diodefast 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78

.control
tran 10n 130u 0 50n

* Reference currents for the post script
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vsenseslow) i(vsensefast)
.endc

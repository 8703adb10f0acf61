* Return ratio of the bias loop

Vdd vdd 0 dc {vdd}

* Enable from the board through its register buffer
.include ../build/register/register.spice
Ven sen 0 dc {vdd}
Ren sen ben 1k
Xreg_en ben 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Broken copy
* A 1 F capacitor from the test source holds the filtered gate line pf at AC
* without moving the operating point, and the 100 kohm gate filter keeps the
* DC path closed in place of the usual large inductor. The filter also loads
* pg, and its feedthrough reads the ratio about 0.3 dB high at low frequency.
Xopen vdd 0 en irefopen bias
Vsenseopen irefopen loadopen 0
XRopen loadopen diodeopen 0 sky130_fd_pr__res_high_po w=0.35 l=7.2
XMopen diodeopen diodeopen 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
Cbreak xopen.pf test 1
Vtest test 0 dc 0 ac 1

* Unbroken copy, driven at pg to read the filter's own transfer to pf
Xclosed vdd 0 en irefclosed bias
XRclosed irefclosed diodeclosed 0 sky130_fd_pr__res_high_po w=0.35 l=7.2
XMclosed diodeclosed diodeclosed 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
Iprobe 0 xclosed.pg dc 0 ac 1u

.control
op
let running = i(vsenseopen)
if running lt 5e-6
  echo Error: broken copy of the bias did not start and gives $&running A
end

* Return at pg and the filter from pg back to pf, for the post script
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata loops.txt v(xopen.pg) v(test) v(xclosed.pf) v(xclosed.pg)
.endc

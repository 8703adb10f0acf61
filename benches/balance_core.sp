* Balance core at code 0 at 2.0 GHz
* BAL and ANT are each measured from a 50 ohm port to chip ground, one port at a time,
* with every code pin held low through 1 kohm and a register buffer, so every bit of
* every array is open.

* Supply
Vdd vdd 0 dc {vdd}

* Ports
Vbal bport 0 dc 0 ac 1
Rbal bport bal 50
Vant aport 0 dc 0 ac 0
Rant aport ant 50

* Core
Xcore ant bal 0 vdd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 cb0 cb1 cb2 cb3 cb4 cbr0 cbr1 ca0 ca1 ca2 ca3 ca4 car0 car1 car2
+ balance_core

* Code pins, each through 1 kohm into its register buffer
.include ../build/register/register.spice
Vlevel level 0 dc 0
Rrb0 level brb0 1k
Xreg_rb0 brb0 0 0 vdd vdd rb0 sky130_fd_sc_hd__buf_2
Rrb1 level brb1 1k
Xreg_rb1 brb1 0 0 vdd vdd rb1 sky130_fd_sc_hd__buf_2
Rrb2 level brb2 1k
Xreg_rb2 brb2 0 0 vdd vdd rb2 sky130_fd_sc_hd__buf_2
Rrb3 level brb3 1k
Xreg_rb3 brb3 0 0 vdd vdd rb3 sky130_fd_sc_hd__buf_2
Rrb4 level brb4 1k
Xreg_rb4 brb4 0 0 vdd vdd rb4 sky130_fd_sc_hd__buf_2
Rrb5 level brb5 1k
Xreg_rb5 brb5 0 0 vdd vdd rb5 sky130_fd_sc_hd__buf_2
Rrb6 level brb6 1k
Xreg_rb6 brb6 0 0 vdd vdd rb6 sky130_fd_sc_hd__buf_2
Rrb7 level brb7 1k
Xreg_rb7 brb7 0 0 vdd vdd rb7 sky130_fd_sc_hd__buf_2
Rrb8 level brb8 1k
Xreg_rb8 brb8 0 0 vdd vdd rb8 sky130_fd_sc_hd__buf_2
Rrb9 level brb9 1k
Xreg_rb9 brb9 0 0 vdd vdd rb9 sky130_fd_sc_hd__buf_2
Rrb10 level brb10 1k
Xreg_rb10 brb10 0 0 vdd vdd rb10 sky130_fd_sc_hd__buf_2
Rcb0 level bcb0 1k
Xreg_cb0 bcb0 0 0 vdd vdd cb0 sky130_fd_sc_hd__buf_2
Rcb1 level bcb1 1k
Xreg_cb1 bcb1 0 0 vdd vdd cb1 sky130_fd_sc_hd__buf_2
Rcb2 level bcb2 1k
Xreg_cb2 bcb2 0 0 vdd vdd cb2 sky130_fd_sc_hd__buf_2
Rcb3 level bcb3 1k
Xreg_cb3 bcb3 0 0 vdd vdd cb3 sky130_fd_sc_hd__buf_2
Rcb4 level bcb4 1k
Xreg_cb4 bcb4 0 0 vdd vdd cb4 sky130_fd_sc_hd__buf_2
Rcbr0 level bcbr0 1k
Xreg_cbr0 bcbr0 0 0 vdd vdd cbr0 sky130_fd_sc_hd__buf_2
Rcbr1 level bcbr1 1k
Xreg_cbr1 bcbr1 0 0 vdd vdd cbr1 sky130_fd_sc_hd__buf_2
Rca0 level bca0 1k
Xreg_ca0 bca0 0 0 vdd vdd ca0 sky130_fd_sc_hd__buf_2
Rca1 level bca1 1k
Xreg_ca1 bca1 0 0 vdd vdd ca1 sky130_fd_sc_hd__buf_2
Rca2 level bca2 1k
Xreg_ca2 bca2 0 0 vdd vdd ca2 sky130_fd_sc_hd__buf_2
Rca3 level bca3 1k
Xreg_ca3 bca3 0 0 vdd vdd ca3 sky130_fd_sc_hd__buf_2
Rca4 level bca4 1k
Xreg_ca4 bca4 0 0 vdd vdd ca4 sky130_fd_sc_hd__buf_2
Rcar0 level bcar0 1k
Xreg_car0 bcar0 0 0 vdd vdd car0 sky130_fd_sc_hd__buf_2
Rcar1 level bcar1 1k
Xreg_car1 bcar1 0 0 vdd vdd car1 sky130_fd_sc_hd__buf_2
Rcar2 level bcar2 1k
Xreg_car2 bcar2 0 0 vdd vdd car2 sky130_fd_sc_hd__buf_2

.control
let high = @vdd[dc]
let conductance = vector(2) * 0
let susceptance = vector(2) * 0

* Check that every switch gate is low and BAL and ANT sit at 0 V
op
foreach gate xcore.xrbal.gate0 xcore.xrbal.gate1 xcore.xrbal.gate2 xcore.xrbal.gate3 xcore.xrbal.gate4 xcore.xrbal.gate5 xcore.xrbal.gate6 xcore.xrbal.gate7 xcore.xrbal.gate8 xcore.xrbal.gate9 xcore.xrbal.gate10 xcore.xcbal.gate0 xcore.xcbal.gate1 xcore.xcbal.gate2 xcore.xcbal.gate3 xcore.xcbal.gate4 xcore.xcbal_range.gate0 xcore.xcbal_range.gate1 xcore.xcant.gate0 xcore.xcant.gate1 xcore.xcant.gate2 xcore.xcant.gate3 xcore.xcant.gate4 xcore.xcant_range.gate0 xcore.xcant_range.gate1 xcore.xcant_range.gate2
  let level = v($gate) / high
  if abs(level) gt 0.05
    echo Error: $gate at $&level of vdd
  end
end
let bias = abs(v(bal)) + abs(v(ant))
if bias gt 1e-3
  echo Error: BAL and ANT at $&bias V at DC
end
destroy all

* Read BAL, then ANT
ac lin 1 2e9 2e9
let admittance = -i(vbal) / v(bal)
let const.conductance[0] = real(admittance)
let const.susceptance[0] = imag(admittance)
setplot const
destroy all
alter vbal ac = 0
alter vant ac = 1
ac lin 1 2e9 2e9
let admittance = -i(vant) / v(ant)
let const.conductance[1] = real(admittance)
let const.susceptance[1] = imag(admittance)
setplot const
destroy all

* Port 0 is BAL and port 1 ANT
let port = vector(2)
setscale port
set wr_singlescale
set wr_vecnames
wrdata balance_core.txt conductance susceptance
.endc

* R_BAL array over every code at 2.0 GHz
* The array is measured from a 50 ohm port at BAL to chip ground, and every code
* pin is driven from its own source through 1 kohm and a register buffer.

* Supply
Vdd vdd 0 dc {vdd}

* Port, 0.1 mV above ground as the top level's keeper holds BAL, so that every closed
* switch has a definite drain; at exactly 0 V the kit's model splits the gate charge by
* the sign of the solver's rounding
Vport port 0 dc 1e-4 ac 1
Rport port bal 50

* Array
Xdut bal 0 vdd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rbal

* Code sources, each through 1 kohm into its register buffer
.include ../build/register/register.spice
Vrb0 level0 0 dc 0
Rrb0 level0 brb0 1k
Xreg_rb0 brb0 0 0 vdd vdd rb0 sky130_fd_sc_hd__buf_2
Vrb1 level1 0 dc 0
Rrb1 level1 brb1 1k
Xreg_rb1 brb1 0 0 vdd vdd rb1 sky130_fd_sc_hd__buf_2
Vrb2 level2 0 dc 0
Rrb2 level2 brb2 1k
Xreg_rb2 brb2 0 0 vdd vdd rb2 sky130_fd_sc_hd__buf_2
Vrb3 level3 0 dc 0
Rrb3 level3 brb3 1k
Xreg_rb3 brb3 0 0 vdd vdd rb3 sky130_fd_sc_hd__buf_2
Vrb4 level4 0 dc 0
Rrb4 level4 brb4 1k
Xreg_rb4 brb4 0 0 vdd vdd rb4 sky130_fd_sc_hd__buf_2
Vrb5 level5 0 dc 0
Rrb5 level5 brb5 1k
Xreg_rb5 brb5 0 0 vdd vdd rb5 sky130_fd_sc_hd__buf_2
Vrb6 level6 0 dc 0
Rrb6 level6 brb6 1k
Xreg_rb6 brb6 0 0 vdd vdd rb6 sky130_fd_sc_hd__buf_2
Vrb7 level7 0 dc 0
Rrb7 level7 brb7 1k
Xreg_rb7 brb7 0 0 vdd vdd rb7 sky130_fd_sc_hd__buf_2
Vrb8 level8 0 dc 0
Rrb8 level8 brb8 1k
Xreg_rb8 brb8 0 0 vdd vdd rb8 sky130_fd_sc_hd__buf_2
Vrb9 level9 0 dc 0
Rrb9 level9 brb9 1k
Xreg_rb9 brb9 0 0 vdd vdd rb9 sky130_fd_sc_hd__buf_2
Vrb10 level10 0 dc 0
Rrb10 level10 brb10 1k
Xreg_rb10 brb10 0 0 vdd vdd rb10 sky130_fd_sc_hd__buf_2

.control
let high = @vdd[dc]
let codes = 2048
let conductance = vector(codes) * 0
let susceptance = vector(codes) * 0

* Sweep every code. The operating point of each code is checked, because a failed one
* would silently become a transient one, and each plot is destroyed once read, so a
* failed analysis leaves no stale value.
let code = 0
while code lt codes
  let rest = code
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let want$bit = rest - 2 * floor(rest / 2)
    let level = high * want$bit
    alter vrb$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set point = $curplot
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let gate = v(xdut.gate$bit) / high
    if abs(gate - want$bit) gt 0.05
      echo Error: gate of bit $bit at $&gate of vdd at code $&code
    end
    let drain = v(xdut.drain$bit)
    if abs(drain) gt 1e-3
      echo Error: drain of bit $bit at DC $&drain V at code $&code
    end
  end
  let bias = v(bal)
  if abs(bias) gt 1e-3
    echo Error: BAL at DC $&bias V at code $&code
  end
  setplot const
  destroy $point
  ac lin 1 2e9 2e9
  set sweep = $curplot
  let admittance = -i(vport) / v(bal)
  let const.conductance[$&code] = real(admittance)
  let const.susceptance[$&code] = imag(admittance)
  setplot const
  destroy $sweep
  let code = code + 1
end

* Admittance of every code for the post script
let code = vector(codes)
setscale code
set wr_singlescale
set wr_vecnames
wrdata rbal.txt conductance susceptance
.endc

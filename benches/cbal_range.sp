* Coarse C_BAL bank over every code at 2.0 GHz
* The array is measured from a 50 ohm port at BAL to chip ground, and every code
* pin is driven from its own source through 1 kohm and a register buffer.

* Supply
Vdd vdd 0 dc {vdd}

* Port
Vport port 0 dc 0 ac 1
Rport port bal 50

* Array
Xdut bal 0 vdd cbr0 cbr1 cbal_range

* Code sources, each through 1 kohm into its register buffer
.include ../build/register/register.spice
Vcbr0 level0 0 dc 0
Rcbr0 level0 bcbr0 1k
Xreg_cbr0 bcbr0 0 0 vdd vdd cbr0 sky130_fd_sc_hd__buf_2
Vcbr1 level1 0 dc 0
Rcbr1 level1 bcbr1 1k
Xreg_cbr1 bcbr1 0 0 vdd vdd cbr1 sky130_fd_sc_hd__buf_2

.control
let high = @vdd[dc]
let codes = 4
let conductance = vector(codes) * 0
let susceptance = vector(codes) * 0

* Sweep every code. The operating point of each code is checked, because a failed one
* would silently become a transient one, and each plot is destroyed once read, so a
* failed analysis leaves no stale value.
let code = 0
while code lt codes
  let rest = code
  foreach bit 0 1
    let want$bit = rest - 2 * floor(rest / 2)
    let level = high * want$bit
    alter vcbr$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set point = $curplot
  foreach bit 0 1
    let gate = v(xdut.gate$bit) / high
    if abs(gate - want$bit) gt 0.05
      echo Error: gate of bit $bit at $&gate of vdd at code $&code
    end
    let drain = v(xdut.drain$bit) / high
    if (want$bit gt 0.5 and abs(drain) gt 0.05) or (want$bit lt 0.5 and (drain lt 0.2 or drain gt 0.9))
      echo Error: drain of bit $bit at $&drain of vdd at code $&code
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
wrdata cbal_range.txt conductance susceptance
.endc

* C_ANT array over every code at 2.0 GHz
* The array is measured from a 50 ohm port at ANT to chip ground, and every code
* pin is driven from its own source through 1 kohm and a register buffer.

* Supply
Vdd vdd 0 dc {vdd}

* Port
Vport port 0 dc 0 ac 1
Rport port ant 50

* Array
Xdut ant 0 vdd ca0 ca1 ca2 ca3 ca4 cant

* Fixed pad shunt on a port of its own, for the pad's total capacitance
.include ../spice/kelbal_pads.spice
Vpad padport 0 dc 0 ac 1
Rpad padport pad 50
Xpad pad 0 ant_pad

* Code sources, each through 1 kohm into its register buffer
.include ../build/register/register.spice
Vca0 level0 0 dc 0
Rca0 level0 bca0 1k
Xreg_ca0 bca0 0 0 vdd vdd ca0 sky130_fd_sc_hd__buf_2
Vca1 level1 0 dc 0
Rca1 level1 bca1 1k
Xreg_ca1 bca1 0 0 vdd vdd ca1 sky130_fd_sc_hd__buf_2
Vca2 level2 0 dc 0
Rca2 level2 bca2 1k
Xreg_ca2 bca2 0 0 vdd vdd ca2 sky130_fd_sc_hd__buf_2
Vca3 level3 0 dc 0
Rca3 level3 bca3 1k
Xreg_ca3 bca3 0 0 vdd vdd ca3 sky130_fd_sc_hd__buf_2
Vca4 level4 0 dc 0
Rca4 level4 bca4 1k
Xreg_ca4 bca4 0 0 vdd vdd ca4 sky130_fd_sc_hd__buf_2

.control
let high = @vdd[dc]
let codes = 32
let conductance = vector(codes) * 0
let susceptance = vector(codes) * 0
let pad_susceptance = vector(codes) * 0

* Sweep every code. The operating point of each code is checked, because a failed one
* would silently become a transient one, and each plot is destroyed once read, so a
* failed analysis leaves no stale value.
let code = 0
while code lt codes
  let rest = code
  foreach bit 0 1 2 3 4
    let want$bit = rest - 2 * floor(rest / 2)
    let level = high * want$bit
    alter vca$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set point = $curplot
  foreach bit 0 1 2 3 4
    let gate = v(xdut.gate$bit) / high
    if abs(gate - want$bit) gt 0.05
      echo Error: gate of bit $bit at $&gate of vdd at code $&code
    end
    let drain = v(xdut.drain$bit) / high
    if (want$bit gt 0.5 and abs(drain) gt 0.05) or (want$bit lt 0.5 and (drain lt 0.2 or drain gt 0.9))
      echo Error: drain of bit $bit at $&drain of vdd at code $&code
    end
  end
  let bias = v(ant)
  if abs(bias) gt 1e-3
    echo Error: ANT at DC $&bias V at code $&code
  end
  setplot const
  destroy $point
  ac lin 1 2e9 2e9
  set sweep = $curplot
  let admittance = -i(vport) / v(ant)
  let const.conductance[$&code] = real(admittance)
  let const.susceptance[$&code] = imag(admittance)
  let pad_admittance = -i(vpad) / v(pad)
  let const.pad_susceptance[$&code] = imag(pad_admittance)
  setplot const
  destroy $sweep
  let code = code + 1
end

* Admittance of every code for the post script
let code = vector(codes)
setscale code
set wr_singlescale
set wr_vecnames
wrdata cant.txt conductance susceptance pad_susceptance
.endc

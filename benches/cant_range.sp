* Coarse C_ANT bank over every code at 2.0 GHz
* The array is measured from a 50 ohm port at ANT to chip ground, and every code
* pin is driven from its own source through 1 kohm and a register buffer.

* Supply
Vdd vdd 0 dc {vdd}

* Port
Vport port 0 dc 0 ac 1
Rport port ant 50

* Array
Xdut ant 0 vdd car0 car1 car2 cant_range

* The whole ANT pad on a port of its own: a copy of the bank at the same code, C_ANT
* at code 0 and the pad's wire load
.include ../spice/kelbal_pads.spice
Vpad padport 0 dc 0 ac 1
Rpad padport pad 50
Xpad_range pad 0 vdd car0 car1 car2 cant_range
Xpad_cant pad 0 vdd 0 0 0 0 0 cant
Xpad pad 0 ant_pad

* Code sources, each through 1 kohm into its register buffer
.include ../build/register/register.spice
Vcar0 level0 0 dc 0
Rcar0 level0 bcar0 1k
Xreg_car0 bcar0 0 0 vdd vdd car0 sky130_fd_sc_hd__buf_2
Vcar1 level1 0 dc 0
Rcar1 level1 bcar1 1k
Xreg_car1 bcar1 0 0 vdd vdd car1 sky130_fd_sc_hd__buf_2
Vcar2 level2 0 dc 0
Rcar2 level2 bcar2 1k
Xreg_car2 bcar2 0 0 vdd vdd car2 sky130_fd_sc_hd__buf_2

.control
let high = @vdd[dc]
let codes = 8
let conductance = vector(codes) * 0
let susceptance = vector(codes) * 0
let pad_susceptance = vector(codes) * 0

* Sweep every code. The operating point of each code is checked, because a failed one
* would silently become a transient one, and each plot is destroyed once read, so a
* failed analysis leaves no stale value.
let code = 0
while code lt codes
  let rest = code
  foreach bit 0 1 2
    let want$bit = rest - 2 * floor(rest / 2)
    let level = high * want$bit
    alter vcar$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  set point = $curplot
  foreach bit 0 1 2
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
wrdata cant_range.txt conductance susceptance pad_susceptance
.endc

# Kelbal electrical-balance duplexer front end

Kelbal is the receive front end of a 2.0 GHz FDD radio on SKY130. It lets the
transmitter and the receiver share one antenna without an off-chip duplexer. A tapped
hybrid coil joins the TX pad, the antenna pad (ANT) and a balance node (BAL). When the
admittance at BAL is the antenna end's admittance scaled by the coil's skew factor of
1.5, the TX signal reaches both coil ends in common mode and the receive port, the
differential voltage between the coil ends, sees a null. You set that null with five
digital codes: an 11-bit balance resistor (R_BAL, RB[10:0]), a 5-bit fine and a 2-bit
coarse balance capacitor (C_BAL, CB[4:0] and CBR[1:0]), and a 5-bit fine and a 3-bit
coarse shunt capacitor at the antenna pad (C_ANT, CA[4:0] and CAR[2:0]). A differential
common-gate LNA amplifies the receive signal into the mixer, a constant-gm reference
biases it, and a small sequencer brings the front end out of power-down.

{{run}}

## Block diagram

```
                          TX pad (PA, 50 ohm, 0 dBm)
                                 | tap
 antenna --1 nH-- ANT pad ---[ L1 hybrid_coil L2 ]--- BAL
 50 ohm              |      |                  |      |
                    cant    +-- Cin --> lna <-- Cin --+  rbal || cbal
                     |                   |                |
 chip vss ===========+== three 1 nH downbonds in parallel == board ground
                                   outp, outn --> mixer, 0.15 pF each
 bias (constant gm) --> lna          wake_seq (26 MHz) --> bias_en, lna_en, ready
```

The coil is a lumped model with self-inductances of 1.91 nH (ANT to tap) and 3.76 nH
(tap to BAL), coupling 0.67 and a Q of 10. The balance arrays (rbal, cbal, cbal_range, cant,
cant_range) are drawn as one core. The LNA, bias, coil and sequencer are schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| TX | input | Power amplifier output, 50 ohm, up to 0 dBm at 2.0 GHz |
| ANT | inout | Antenna, 50 ohm, through a 1 nH bondwire |
| OUTP, OUTN | output | Differential LNA output into the mixer (0.15 pF each), DC level near vdd |
| VDD | supply | 1.62 to 1.98 V, through a 1 nH, 0.1 ohm bondwire |
| VSS | ground | Chip ground, three 1 nH downbonds to board ground |
| CLK | input | 26 MHz clock, 200 ps edges |
| RST_N | input | Asynchronous reset, active low, returns the sequencer to power-down |
| PD | input | Power-down request, asynchronous, synchronised on CLK |
| READY | output | High once the LNA has settled after a wake-up |
| RB[10:0] | input | R_BAL code, static CMOS levels |
| CB[4:0] | input | Fine C_BAL code, static CMOS levels |
| CBR[1:0] | input | Coarse C_BAL code, static CMOS levels |
| CA[4:0] | input | Fine C_ANT code, static CMOS levels |
| CAR[2:0] | input | Coarse C_ANT code, static CMOS levels |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| TX signal | 0 dBm available from 50 ohm, 2.0 GHz |
| Receive band | 1.94 to 2.06 GHz |
| Clock | 26 MHz |
| Codes | Static, each through up to 1 kohm |

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors
high), ss_hot (1.62 V, 105 C, high) and ff_hot (1.98 V, 105 C, low). Mismatch rows use
ten seeded samples at tt.

## Electrical characteristics

Typical is the value at tt (for a mismatch row, the median of its samples). Worst is the
worst value over the row's corners and samples, and "Worst at" names where it occurred.
"Netlist" says whether the figure comes from the drawn arrays' extraction or from
schematics only. A row whose status is open stays on the project's pending list with
its reason.

{{electrical}}

The device-stress row is the project's own and is open at ff_hot: with the supply at
1.98 V, the chip's own supply peaks a few mV above it while the TX is on, and a closed
R_BAL switch adds the RF swing of its drain. The other corners are met.

## Insertion loss budget

TX insertion loss (tx_loss) is the TX power available from the 50 ohm source over the
power delivered into the 50 ohm antenna at 2.0 GHz. Capacitance on the coil ends raises
it, because each capacitance at BAL must be matched by 1.5 times as much at ANT to keep
the balance. On the transistors each 0.1 pF more at BAL, with the matching capacitance
at ANT, costs 0.21 to 0.28 dB. A lumped bridge prices it at about a third of that.

The coefficient was measured in two ways at each corner. A fixed MIM was added at BAL
(the kit's sky130_fd_pr__cap_mim_m3_1, sized for 25 and 50 fF, bottom plate on vss) and
the code searched again, and C_BAL was stepped by 5 LSB and C_ANT by about 3 LSB twice
from the trimmed code, with R_BAL searched again at each point. The budget is the new
fixed capacitance at BAL (with about 1.5 times as much at ANT) that takes each corner's
trimmed tx_loss to 3.85 dB at the larger of its two coefficients:

| Corner | Trimmed tx_loss (dB) | Fixed MIM (dB per 0.1 pF) | Fine bits (dB per 0.1 pF) | Budget at BAL (fF) |
|---|---|---|---|---|
| tt | 3.470 | 0.237 | 0.275 | 137 |
| ss_cold | 3.601 | 0.248 | 0.234 | 100 |
| ss_hot | 3.536 | 0.260 | 0.260 | 120 |
| ff_hot | 3.456 | 0.210 | 0.236 | 166 |

ss_cold sets the budget, so the new fixed capacitance at BAL must stay at or under
100 fF, measured at 2.0 GHz at the corner, with both coarse banks at their lowest codes.
That total covers the off capacitance of R_BAL's new bits and the off residue of the
C_BAL range bank together. A MIM that adds 96 fF at ss_cold and ss_hot, with the code
searched again, gave 3.819 and 3.800 dB. The figures come from `make loss` runs of
commit 741f11b at the four corners (and of commit 52be661, before the arrays' fingers
were merged, with the same losses), one `signoff sim` run of the trim bench's front end
per point without mismatch samples, with the arrays from their capacitance extraction
and the LNA, bias and coil as schematics. Every point is listed in "Loss coefficient at
BAL" beside this datasheet.

Before the widened network was drawn, its schematic was checked against that budget.
R_BAL's new bits add 41 to 48 fF at BAL and the coarse C_BAL bank leaves 38 to 45 fF
when open, 80 to 94 fF together over the four corners. The trim bench ran on the
schematic of every block, with both coarse banks at code 0 and the core's wiring
estimated as 30 fF more at BAL and ANT than the pads carry (a scratch copy of the pads
subcircuit), once at each corner (`signoff sim` of the trim bench, no mismatch samples,
on the netlists of commit 46b2150):

| Corner | tx_loss (dB) | R_BAL / C_BAL / C_ANT code | Isolation (dB) |
|---|---|---|---|
| tt | 3.544 | 632 / 2 / 11 | 81.9 |
| ss_cold | 3.632 | 675 / 0 / 7 | 71.5 |
| ss_hot | 3.606 | 804 / 0 / 6 | 74.6 |
| ff_hot | 3.450 | 590 / 1 / 14 | 68.5 |

Every corner stayed under 3.85 dB, so the TX port's series inductor that the budget
held in reserve was not needed. The extracted figures are in the table of electrical
characteristics.

## Junctions under the TX tone

Open C_BAL and C_ANT switches hold their drains a threshold below vdd, so their
junctions stay reversed over the TX swing. An open R_BAL switch cannot: its drain sits
at the DC level of BAL (0 V) through its own resistor, and the 0 dBm TX at the coil end
pulls it about 0.2 V below the substrate on each trough. That junction is then forward
biased, but 0.2 V lies well below the 0.5 to 0.6 V at which a silicon junction starts to
conduct, so at 0 dBm it passes no charge of note. The forward voltage grows with the TX
power and with a mismatched antenna, and you reach this limit first if you raise either.
The stress bench prints the largest forward voltage of any balance switch, active and
powered down, beside the largest device voltage:

{{junctions}}

## Typical curves

Isolation against frequency at the code trimmed at each corner, on the extraction of the
drawn arrays (trim bench). The shaded band is the receive band.

![Isolation against frequency](plots/isolation.png)

Noise figure against frequency, ANT to the LNA output, from `.noise` at the same codes.

![Noise figure against frequency](plots/noise.png)

## Balance code and trim procedure

The balance point moves with the antenna, the process, the supply and the temperature,
because the balance resistor drifts with temperature and its switches' on-resistance
follows the supply. You therefore find the code at the conditions of use, again whenever
the supply or the temperature has moved since the last trim, and when the antenna
changes. The search that Kelbal uses works on the signed bridge error, the complex ratio
of the TX and antenna gains at the LNA output at 2.0 GHz, which is close to linear in
the R_BAL conductance and the two capacitances:

1. Measure the capacitor banks alone at every code (fine C_BAL and C_ANT, coarse C_BAL
   and C_ANT), which gives their capacitance tables at the corner.
2. Measure the antenna gain once at a start code (R_BAL 600, fine C_BAL 8, fine C_ANT
   16, both coarse banks at 0).
3. Probe each fine array a few codes away, and take Newton steps on the signed error,
   aimed at the lowest C_BAL that keeps the fine C_ANT at least 2 LSB inside its range.
   The coarse codes follow from that linear null through the tables: the lowest coarse
   code whose fine code then lands 2 LSB inside its range.
4. Try the lattice codes predicted to reach 55 dB, least capacitance at BAL (fine and
   coarse together) first.
5. Take the least capacitance at BAL at which a tried code reaches 55 dB, and search
   R_BAL and the fine C_ANT within 2 LSB and the fine C_BAL up to 2 LSB above it. The
   deepest code found there is the result.

Only C_ANT - k C_BAL is set by the antenna, so several codes null the bridge, and each
step of C_BAL up with k times as much at C_ANT puts more capacitance on both coil ends
and costs insertion loss. The search therefore keeps the least capacitance at BAL that
still gives 55 dB, the stretch isolation plus 10 dB kept in hand for a small drift
before the next trim, not for a move across the supply range. Where no code reaches
55 dB, a search of two codes on each array around the best code finishes, and the
deepest code is returned. A coarse step is smaller than the fine span beside it, so a
code that combines the two is not monotonic: where a fine code ends within 2 LSB of its
end, the neighbouring coarse code is searched as well, and a null is called out of range
only beyond the ends of the whole coarse and fine range. For the 50 ohm antenna both
coarse banks stay at code 0.

It stops after at most 80 evaluations and always returns a code. Where that code
sits at the end of an array and the null lies beyond that end, the search also says so,
and you judge the code by its own isolation, because a code that gives 43 dB is still
usable. The codes that it chose on the extraction are these:

{{codes}}

## Antenna pad and coarse banks

Two coarse banks widen the balance network beside the fine arrays: a 2-bit bank of
160 fF MIM units at BAL (cbal_range) and a 3-bit bank of 300 fF units at the ANT pad
(cant_range). Each coarse step is smaller than the span of the fine array beside it, so
the fine code fills every gap. An open coarse switch leaves part of its unit on the node,
and that residue costs TX loss at every antenna, so the banks sit at code 0 for the
50 ohm antenna. The banks at each corner (cbal_range and cant_range benches, on their
capacitance extraction):

{{banks}}

The coarse C_BAL switches are as wide as the bank's 50 fF open residue allows, so their
closed Q (the last column of the first table) sits near 10 at tt and ff_hot and falls at
the slow corners, under the floor of 10 that the plan sets (signoff/pending). That Q
costs loss only at the mismatched antennas that use the bank.

The coarse C_ANT bank's open residue takes the place of the ANT pad's former fixed MIM
shunt, so the pad carries only its estimated 80 fF of wiring beside the two banks. C_ANT
at its end codes, the pad's wiring, and their sum at C_ANT code 0 are these (cant bench,
which runs at tt, the corner of the C_ANT span rows):

{{pad}}

The whole ANT pad, with C_ANT at code 0, at each coarse C_ANT code (pF):

{{pad_codes}}

## Antenna coverage

A real antenna is not 50 ohm, and the trim must reach a null for it as well. The
coverage bench composes the small-signal front end at 2.0 GHz from one AC run of the
front end with ports in place of the arrays and the extracted arrays' admittances with
each bit open and closed, then trims it against 16 antennas on each of the VSWR 1.5 and
2.0 circles (at the board end of the 1 nH bondwire). It checks the composition against
transistor trims at tt and ff_hot, at the antenna that needs the highest R_BAL, the two
capacitance extremes and the 50 ohm antenna, within 1 dB and 5 degrees. The share of each circle that reaches 40 dB and its
worst isolation are these:

{{coverage}}

The map shows the isolation that the trim reaches over the Smith chart out to VSWR 3,
from the same composition, with the two circles marked.

![Isolation reached over the Smith chart](plots/coverage.png)

The model records ([records.md](records.md)) show the isolation over the R_BAL and C_BAL codes
around the null at tt, which is the landscape that the search walks, and the isolation
from 1.8 to 2.2 GHz at each corner's code.

## Power-down and wake-up

With PD high, the bias and the LNA are off, the codes keep their switches set, and the
TX path still works into the antenna. When PD falls, the sequencer synchronises it in two
or three clock cycles, raises the bias enable, waits 8 cycles, raises the LNA enable,
waits 12 cycles and raises READY. A rising PD returns it to power-down within three
cycles, and RST_N resets it at any time. In power-down the clock reaches only the PD
synchroniser and the clock gate.

The wake-up time runs from PD falling to the latest of the bias reference, the LNA tail
current and the amplitude of a small antenna tone at the output settling within 1% of
their final values:

{{wakeup}}

![Wake-up at tt](plots/wakeup.png)

## Behavioural model

A Verilog-A model of the balance arrays and the LNA (va/, compiled by OpenVAF) runs in the
same fixture as the transistors. Its tables are the blocks' admittances at 1.94, 2.00 and
2.06 GHz at the code that the transistors trimmed to, so the model and the transistors
balance at the same code. The LNA's noise is a white and a 1/f current between its
outputs, fitted to the block's noise with 33 ohm on each input. Use the model for long
sweeps. Outside 1.94 to 2.06 GHz it extrapolates its tables.

{{model}}

## Drawn core

![Drawn balance core](balance_core.png)

The three arrays are common-centroid MIM arrays (C_BAL and C_ANT) inside a ring of
dummies, and a column of resistor bits for R_BAL with each switch under its resistor.

# Kelbal

Kelbal is an electrical-balance duplexer front end for a 2.0 GHz FDD radio on SKY130.
A tapped hybrid coil joins the TX, ANT and BAL ports. When the admittance at the BAL end
is the ANT end's admittance scaled by the coil's skew factor k = 1.5, the TX tone lands in
common mode on both coil ends and the RX port, the differential voltage between them, sees
a null. A digitally tuned balance network (R_BAL and C_BAL) and a trimmed shunt C_ANT at
the antenna pad set that null. A differential common-gate LNA senses the RX port, a
constant-gm reference biases it, and a SystemVerilog sequencer wakes the front end from
power-down. Every bench carries the antenna and supply bondwires, the three downbonds and
the switches' own parasitics.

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

## Results

The extracted figures come from one `.ci/run` of commit 026b9be on a clean clone on
2026-12-20, which simulates the three arrays from their capacitance extraction and the
LNA, bias, coil and sequencer as schematics. It ended SIGNOFF PASS for rbal, cbal and
cant and SIGNOFF OPEN for kelbal, with every row that is not on the pending list met.
The schematic figures come from `signoff sim signoff/kelbal.toml trim --schematic`,
`duplex --schematic`, `rbal --schematic` and `cant --schematic` on the same circuits,
with the arrays as schematics and none of their wiring (C_ANT's schematic no longer
holds the fixed 80 fF, which moved to the pad). "Worst" is the worst value over the row's corners
(and, for mismatch rows, its ten seeded samples at tt).

| Figure | Limit | Schematic, worst | Extracted: tt | ss_cold | ss_hot | ff_hot | Extracted, worst |
|---|---|---|---|---|---|---|---|
| Isolation at 2.0 GHz, code trimmed at the corner (dB) | at least 40, stretch 45 | 63.8 | 57.9 | 66.4 | 67.2 | 69.8 | 57.9 |
| Isolation over mismatch, 10 samples at tt (dB) | at least 40 | 55.9 | 59.4 to 81.3 |  |  |  | 59.4 |
| Worst isolation, 1.94 to 2.06 GHz (dB) | at least 30 | 49.8 | 49.7 | 49.5 | 50.6 | 50.4 | 49.5 |
| Band isolation over mismatch (dB) | at least 30 | 49.7 | 49.4 to 50.7 |  |  |  | 49.4 |
| TX-to-ANT insertion loss (dB) | at most 4.0 | 3.52 | 3.60 | 3.72 | 3.73 | 3.50 | 3.73 |
| Cascade noise figure at 2.0 GHz (dB) | at most 9, stretch 6.5 at tt | 6.76 | 5.87 | 5.16 | 6.74 | 6.65 | 6.74 |
| Duplex isolation, woken by wake_seq (dB) | at least 40 | 55.5 | 55.2 | 57.6 | 57.5 | 56.7 | 55.2 |
| Wake-up to 1% settling (ns) | at most 1000 | not run | 609 | 610 | 576 | 579 | 610 |
| Supply current, active (mA) | at most 12 at tt | not run | 8.41 |  |  |  | 8.41 |
| Supply current, powered down (uA) | at most 5 at ff_hot | not run |  |  |  | 1.169 | 1.169 |
| Bias reference after supply ramps (uA) | at least 20 | not run | 51.5 | 35.2 | 50.9 | 74.6 | 35.2 |
| Bias loop return ratio (dB) | at most -3 | not run | -5.61 | -5.61 | -5.72 | -5.47 | -5.47 |
| LNA ring 50 to 60 ns after a kick (dB) | at most -40 | not run | -133.2 | -127.6 | -125.5 | -141.4 | -125.5 |
| Largest switch or LNA device voltage, TX on (V) | at most 1.98 (project row) | not run | 1.826 | 1.647 | 1.656 | 2.009 | 2.009 |
| Lowest R_BAL at 2.0 GHz (ohm) | at most 60 at tt | 58.35 | 58.35 |  |  |  | 58.35 |
| Highest R_BAL at 2.0 GHz (ohm) | at least 100 at tt | 109.37 | 108.89 |  |  |  | 108.89 |
| Largest R_BAL step, 60 to 100 ohm (ohm) | at most 0.25 at tt | 0.224 | 0.167 |  |  |  | 0.167 |
| C_ANT at code 0 (pF) | at most 0.2 at tt | 0.081 | 0.176 |  |  |  | 0.176 |
| C_ANT at code 31 (pF) | at least 0.6 at tt | 0.618 | 0.674 |  |  |  | 0.674 |
| Model isolation error at plus and minus 60 MHz (dB) | at most 2 | | not built | | | | pending |
| wake_seq bench, reset test, setup and hold slack, routing | 0 failures, 0 unknown, no negative slack, 0 violations | | not built | | | | pending |

The trim search chose R_BAL codes 147, 215, 277 and 72 (of 511), C_BAL codes 8, 8, 9
and 6 (of 31) and C_ANT codes 18, 14, 14 and 23 (of 31) at tt, ss_cold, ss_hot and
ff_hot on the extraction, so every array keeps room on both sides.

Extraction adds 51.5 fF of wiring at BAL (R_BAL and C_BAL) and 55.9 fF at
ANT (C_ANT), against the 20 fF each that the top level estimated inside the core before
it was drawn (trim bench, wire_bal_ff and wire_ant_ff beside wire_bal_estimate_ff and
wire_ant_estimate_ff). The top level keeps its estimates for the pads and the routing
outside the core (80 fF at ANT, 30 fF at BAL).

Some figures miss limits at corners where no row judges them. The active current is
12.57 mA at ff_hot, where the LNA tail follows the higher reference current (the
limit is given at tt). On the extraction the largest R_BAL step is 0.222 ohm at ss_hot
and 0.332 ohm at ff_hot, and C_ANT spans 0.165 to 0.573 pF at ff_hot (`signoff sim`
rbal and cant runs of the drawn arrays at those corners; both limits are given at tt).
The larger steps at the hot corners come largely from the transistor model's
capacitance of an open switch held at exactly 0 V, which changes with the sign of a
tiny drain offset from code to code. On the schematic, with BAL offset by plus and
minus 1 mV, the largest step falls from 0.270 to 0.204 ohm at ss_hot and from 0.317
to 0.238 and 0.234 ohm at ff_hot (`signoff sim` of copies of benches/rbal.sp with the
port at plus and minus 1.455 mV, before the R_BAL bits were retuned on the extraction).

The device_stress row is the project's own: the largest gate-drain, gate-source,
drain-source or reverse junction voltage of any balance switch or LNA transistor with
the 0 dBm TX on, active and powered down, must stay within 1.98 V so that no RF swing
adds to the supply across a 1.8 V device. It is met at tt, ss_cold and ss_hot. At
ff_hot it reads 2.009 V and stays on the pending list with that figure (see
doc/failures.rst): the supply itself is 1.98 V there, the chip's own vdd to vss peaks
a few mV above it with the TX on, and a closed R_BAL switch, whose gate sits at vdd,
adds the RF swing of its drain.

## The drawn core

balance_core is drawn by one gdstk script, layout/balance_core.py, which the build runs
(`make layout`), so no GDS is kept in the repository. It places the three arrays side
by side.

![Drawn balance core](doc/balance_core.png)

| Cell | Area (um2) | Extracted wiring, all nets (fF) | Matching |
|---|---|---|---|
| rbal | 3488 | 137 | One column a bit, each switch under its resistor and the drivers at the far end from BAL. Bits 6 to 8 are 2, 4 and 8 units of bit 5's resistor |
| cbal | 5817 | 208 | 31 units of 8 fF in common-centroid order inside a full ring of dummies tied to vss, switches and bias resistors below the array |
| cant | 9954 | 313 | 31 units of 20 fF, as cbal |

Every array passes the kit's KLayout deck and Magic's full rules with no violation and
matches its schematic in LVS (areas and wiring from signoff's drc and pex checks in
that CI run). In the common-centroid arrays each bit's units are spread over the array, so
a bit's switch sits at the array's edge beside its drain spine, not beside each unit.
The R_BAL bits 0 to 4 keep single resistors, because splitting them into equal units
adds a contact head to each unit and moves its value by up to 7%. Their lengths are
tuned on the extraction, so each bit keeps its binary weight at 2.0 GHz within 0.1%.

## Benchmark

One `.ci/run` of commit 026b9be on a clean clone took 26 min 17 s on 8 cores: about
35 s for setup, build and the Python tests, 18, 14 and 10 s for the rbal, cbal and cant
configurations, and 1500 s for signoff/kelbal.toml. Three crossed-corner runs shared
the machine for its last ten minutes. Within that run, on the extraction at tt, the
trim bench (bridge search with 28 to 42 evaluations of the 80 allowed, AC sweep and
.noise) took 14 s of CPU on one thread, a duplex run 8 min, a wakeup run 15 min, the
supply bench 16 min with its two runs side by side, a stability run 6.7 min and a
stress run 3.3 min (154 s of CPU), each while up to seven other simulations ran. The
wakeup and supply benches are the critical path. These are timings of single runs, not
timed tests.

## What was run and what was not

Run: `.ci/run` on a clean clone with an empty HOME, which signs off every
configuration (each array's DRC in KLayout and Magic, LVS and its row on the
extraction; every row of signoff/kelbal.toml at its corners, the trim bench with ten
seeded mismatch samples at tt, and the planted faults), the Python tests, and the
sequencer's Icarus runs on the RTL and on the gate netlist inside those tests.
Outside CI: the schematic trim and duplex runs of the table, the rbal runs with BAL
offset by plus and minus 1 mV, and `make crossings` at nine crossed corners
(doc/corners.rst).

The planted faults are a bias start-up transistor wired to the wrong gate line, which
the startup bench catches at every corner (bias_startup), and one C_BAL unit moved from
bit 4 to bit 3 in the layout, which LVS catches in signoff/cbal.toml. A unit swap that
keeps each bit's count is not caught by LVS, which merges parallel capacitors, so the
fault moves a unit instead.

Not run or not built: the LNA, bias, coil and sequencer are not drawn, so no figure
includes their layout; no balance_core configuration signs off the three arrays drawn
together (their placement in balance_core passed DRC and LVS in a scratch run only);
the Verilog-A model and its agreement row, wake_seq's signoff bench, reset test and
OpenROAD flow, the datasheet and the model and logic faults are the third release's.
Each stands in signoff/pending with its reason, as does the device_stress row at
ff_hot.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its shared library, Yosys
with read_slang, Icarus Verilog, Magic, KLayout, netgen and `signoff`, the sign-off
command installed on the design machines. Only the last line of `signoff run`, SIGNOFF
PASS, is a sign-off. SIGNOFF OPEN means that every failing item is on the pending list,
signoff/pending.

Set up once (apt packages, and the Python packages in build/venv), then build, run the
Python tests and sign off:

```
make setup
make check
```

`make check` builds the sequencer netlist (`make seq`) and the GDS of the balance core
(`make layout`), runs the Python tests (`make test`), then `signoff run` on each
configuration: signoff/rbal.toml, signoff/cbal.toml and signoff/cant.toml (the drawn
arrays, DRC, LVS and one row each on the extraction) and signoff/kelbal.toml (every row
of the specification, with the arrays simulated from their extraction). While you
design, run one bench at one corner:

```
signoff sim signoff/kelbal.toml trim --corner tt
```

`make crossings` runs each block's shortest bench at the crossed corners (doc/corners.rst).
It takes about half an hour on 8 cores and is not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: the leaf blocks rbal, cbal, cant, lna and bias, and the levels above them (balance_core, kelbal) with the lumped hybrid_coil |
| layout/ | balance_core.py, the gdstk script that draws rbal, cbal, cant and balance_core, and render.py, which draws doc/balance_core.png from the GDS |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| benches/ | ngspice decks and the board fixture that every RF bench includes |
| kelbal/ | Python package: gm/ID tables and sizing, coil derivation, trim search, netlist reading, measurements and the command benches |
| scripts/ | Sequencer synthesis and the crossed-corner runs |
| signoff/ | The sign-off configurations, the locked limits copied unchanged, and the pending list |
| tests/ | Python tests, the inputs that the project writes in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | Design review, design failures, crossed corners and the picture of the drawn core |

# Kelbal

Kelbal is an electrical-balance duplexer front end for a 2.0 GHz FDD radio on SKY130.
A tapped hybrid coil joins the TX, ANT and BAL ports. When the admittance at BAL is the
ANT admittance scaled by the coil's skew factor k = 1.5, the TX tone lands in common
mode on both coil ends and the RX port between them sees a null. A digitally tuned
balance network (R_BAL and C_BAL) and a trimmed shunt C_ANT at the antenna pad set that
null. A differential common-gate LNA senses the RX port, a constant-gm reference biases
it, and a sequencer wakes the front end from power-down.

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

The figures come from the `.ci/run` of commit 55419d6 on a clean clone on 2026-12-20,
with the arrays simulated from their extracted layout, the LNA, bias and coil as
schematics and the sequencer as its routed netlist. "Worst" covers the row's corners
and, for mismatch rows, ten seeded samples at tt.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst |
|---|---|---|---|---|---|---|
| Isolation at 2.0 GHz, code trimmed at the corner (dB) | at least 40, stretch 45 | 60.2 | 74.3 | 63.4 | 74.8 | 60.2 |
| Isolation over mismatch, 10 samples at tt (dB) | at least 40 | 59.0 to 72.4 | | | | 59.0 |
| Worst isolation, 1.94 to 2.06 GHz (dB) | at least 30 | 50.1 | 50.3 | 50.4 | 50.4 | 50.1 |
| Band isolation over mismatch (dB) | at least 30 | 48.8 to 50.6 | | | | 48.8 |
| TX-to-ANT insertion loss (dB) | at most 4.0 | 3.60 | 3.74 | 3.91 | 3.59 | 3.91 |
| Cascade noise figure at 2.0 GHz (dB) | at most 9, stretch 6.5 at tt | 5.87 | 5.16 | 6.75 | 6.66 | 6.75 |
| Duplex isolation, woken by wake_seq (dB) | at least 40 | 57.0 | 64.9 | 59.4 | 59.2 | 57.0 |
| Wake-up to 1% settling (ns) | at most 1000 | 610 | 612 | 577 | 580 | 612 |
| Supply current, active (mA) | at most 12 at tt | 8.41 | | | | 8.41 |
| Supply current, powered down, routed sequencer (uA) | at most 5 at ff_hot | | | | 1.183 | 1.183 |
| Bias reference after supply ramps (uA) | at least 20 | 51.5 | 35.2 | 50.9 | 74.6 | 35.2 |
| Bias loop return ratio (dB) | at most -3 | -5.61 | -5.61 | -5.72 | -5.47 | -5.47 |
| LNA ring 50 to 60 ns after a kick, at the trimmed code (dB) | at most -40 | -133.2 | -127.3 | -125.0 | -141.4 | -125.0 |
| Largest switch or LNA device voltage, TX on (V) | at most 1.98 (project row) | 1.826 | 1.647 | 1.653 | 2.009 | 2.009 |
| Largest forward junction voltage of a balance switch, TX on (V) | none | 0.236 | 0.235 | 0.231 | 0.236 | 0.236 |
| Lowest R_BAL at 2.0 GHz (ohm) | at most 60 at tt | 58.35 | | | | 58.35 |
| Highest R_BAL at 2.0 GHz (ohm) | at least 100 at tt | 108.89 | | | | 108.89 |
| Largest R_BAL step, 60 to 100 ohm (ohm) | at most 0.25 at tt | 0.175 | | | | 0.175 |
| C_ANT at code 0 (pF) | at most 0.2 at tt | 0.176 | | | | 0.176 |
| C_ANT at code 31 (pF) | at least 0.6 at tt | 0.674 | | | | 0.674 |
| ANT pad shunt, and the pad's total at C_ANT code 0 (pF) | none | 0.368 and 0.543 | | | | |
| Model against transistors, isolation at 1.94 and 2.06 GHz (dB) | at most 2 | 0.26 | 0.08 | 0.40 | 1.16 | 1.16 |
| Share of the VSWR 1.5 circle nulled to 40 dB | stretch, at least 0.9 | 0.3125 | 0.5 | 0.5625 | 0.125 | 0.125 |
| Share of the VSWR 2.0 circle nulled to 40 dB | stretch, at least 0.8 | 0 | 0 | 0 | 0 | 0 |
| wake_seq bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 (RTL and gates, one run) | | | | 0 and 0 |
| wake_seq setup and hold slack, slow and fast corners (ns) | at least 0 | 8.81 and 0.235 (routed, one run) | | | | 0.235 |
| wake_seq routing violations | 0 | 0 (one run) | | | | 0 |

Every row is met except the project's own device-voltage row at ff_hot, where a closed
R_BAL switch adds its drain's RF swing to the 1.98 V supply (doc/failures.rst).
doc/datasheet.md adds curves, and [doc/runs.rst](doc/runs.rst) the notes on the figures.

## Antenna coverage

The coverage bench of the same run composes the front end at 2.0 GHz from the extracted
arrays and the schematic LNA, bias and coil, and trims it against 16 antennas on each of
the VSWR 1.5 and 2.0 circles.

| Corner | 50 ohm (dB) | VSWR 1.5: share at 40 dB, worst (dB), trims out of range | VSWR 2.0: share at 40 dB, worst (dB), trims out of range |
|---|---|---|---|
| tt | 75.8 | 0.3125, 22.6, 12 of 16 | 0, 13.6, 16 of 16 |
| ss_cold | 74.3 | 0.5, 28.6, 14 of 16 | 0, 15.6, 16 of 16 |
| ss_hot | 63.5 | 0.5625, 27.6, 13 of 16 | 0, 17.3, 16 of 16 |
| ff_hot | 75.0 | 0.125, 18.5, 14 of 16 | 0, 11.6, 16 of 16 |

The network spans 58 to 109 ohm and about 0.87 pF between the coil ends, so it nulls
little of either circle. Both shares are stretch rows, pending until a widened balance
network lands.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its shared library, Yosys
with read_slang, Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Magic, KLayout, netgen and `signoff`, the sign-off command installed on
the design machines. Set up once (apt packages, and the Python packages in build/venv),
then build, run the Python tests and sign off:

```
make setup
make check
```

`make check` builds the sequencer through its OpenROAD flow, the register buffer, the
core's GDS, the arrays' merged-finger netlists and the model, runs the tests, then runs
`signoff run` on the drawn arrays
(signoff/rbal.toml, cbal.toml and cant.toml) and on every row of the specification
(signoff/kelbal.toml). Only the last line of `signoff run`, SIGNOFF PASS, is a
sign-off. SIGNOFF OPEN means that every failing item is on the pending list,
signoff/pending. To run one bench at one corner:

```
signoff sim signoff/kelbal.toml trim --corner tt
```

`make crossings` (doc/corners.rst), `make records` (doc/records.md), `make loss`
(doc/loss_coefficient.rst) and `make datasheet` stay outside CI. The last redraws doc/datasheet.md and its plots from the
last kelbal sign-off and needs `$PYTHON_EXE`, a Python with the klayout module.

## The drawn core

`make layout` draws balance_core with the gdstk script layout/balance_core.py. The
figures come from signoff's lvs and pex checks on the extracted layout in the CI run of
commit 55419d6, where every array passed KLayout and Magic DRC and matched its schematic.

![Drawn balance core](doc/balance_core.png)

| Cell | Area (um2) | Extracted wiring, all nets (fF) | Matching |
|---|---|---|---|
| rbal | 3488 | 137 | One column a bit, drivers far from BAL. Bits 6 to 8 are 2, 4 and 8 units of bit 5's resistor |
| cbal | 5817 | 208 | 31 units of 8 fF in common-centroid order inside a ring of dummies |
| cant | 9954 | 313 | 31 units of 20 fF, as cbal |

Magic extracts every finger as its own MOS. `make merged` writes each array's netlist
with its parallel fingers (the same nets, model, w and l) as one instance with m = N and
mult = N, so each merged device keeps the mismatch spread of all its fingers, and keeps
every extracted capacitor. rbal goes from 75 MOS to 45, cbal from 96 to 30 and cant from
231 to 30. Every configuration simulates these netlists, and tests/test_merge.py checks
that they give Magic's admittance at 2.0 GHz within 0.1% at every code.

## Behavioural model

va/balance_admittance.va (an array at the code in use) and va/lna_model.va (the LNA and
bias, with their noise) are Verilog-A modules that `make model` compiles with OpenVAF.
Each fits admittance tables at 1.94, 2.00 and 2.06 GHz exactly. The model bench trims
on the transistors, fits the tables at that code and repeats the fixture on the model.
Its row, model_isolation, compares the model with the transistors (arrays extracted)
in the CI run of commit 55419d6.

## Wake-up sequencer

tb/wake_seq_bench.sv runs rtl/wake_seq.sv and its gates side by side in Icarus against
a cycle model over 20000 cycles of random pd, and tb/wake_seq_reset.sv counts any X or
Z on the outputs in reset. scripts/seqflow.sh takes it through the OpenROAD flow on
sky130hd at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate and a 26 MHz clock. The
supply, wakeup and duplex benches simulate the routed netlist. Its figures come from the
CI run of commit 55419d6, on the RTL, the gates and the routed design.

## Benchmark

The sum of the run times of `signoff run signoff/kelbal.toml` must stay under 150
CPU-minutes, so that a machine with 2 cores can run CI within its 120 minutes. The sum
is scaled to the slowest machine met, on which the speed probe `../shared/timing/probe`
takes 82 s of CPU:

```
scaled sum = sum x 82 s / the probe's CPU time on the machine of the run
```

CI times the configuration with `/usr/bin/time`, and `scripts/signoff_cost.py` adds up
the run folders' times. The figures come from the `.ci/run` of commit 55419d6.

| Measure | Value |
|---|---|
| CPU time of the kelbal configuration | 90.2 min (5298 s user, 114 s system) |
| Sum of its 52 run folders' times | 89.2 min |
| Speed probe's CPU time | not measured in that run |
| Scaled sum | not measured in that run |
| Wall time on 8 cores | 16 min 32 s |

| Bench | Runs | Sum of run times (min) | Longest run (min) |
|---|---|---|---|
| wakeup | 4 | 31.4 | 8.2 (tt) |
| duplex | 4 | 24.0 | 6.3 (ff_hot) |
| supply | 2 | 14.8 | 9.6 (ff_hot, powered down) |
| stress | 4 | 5.3 | |
| stability | 4 | 5.0 | |
| trim | 14 | 3.6 | |
| coverage | 4 | 1.6 | |
| seqflow, model, rbal and the rest | 16 | 3.5 | |

## What was run and what was not

The `.ci/run` of commit 55419d6 ran the build, the 356 Python tests and every
configuration with its planted faults. It ended SIGNOFF PASS for rbal, cbal and cant and
SIGNOFF OPEN for kelbal (25 of 26 spec items, faults 3 of 3). The LNA, bias, coil and
sequencer are not drawn, and no configuration signs off balance_core. `make crossings`,
`make records` and the schematic runs were not run again in this release, so they lack
the register buffers and the single pad shunt. [doc/runs.rst](doc/runs.rst) gives the
full account.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy. The CI run
caught every fault, and the figures come from `signoff sim` runs on a patched copy.

| Fault | Caught by |
|---|---|
| Bias start-up transistor wired to the wrong gate line | bias_startup, startup bench, every corner |
| LNA input coupling capacitors drawn at 7.4 um instead of 23.5 um a side (0.11 pF instead of 1.12 pF) | noise_figure, trim bench (19.8 dB at tt against 9 dB) |
| One C_BAL unit moved from bit 4 to bit 3 in the layout | LVS in signoff/cbal.toml |
| ready raised 8 cycles after lna_en instead of 12 | sequencer_bench, seqbench (2532 failures) |

## Repository layout

| Folder | Contents |
|---|---|
| spice/ | Subcircuits, one a file |
| va/ | Verilog-A model |
| layout/ | Core layout and its picture |
| rtl/, tb/, flow/ | Sequencer, its benches and its flow |
| benches/ | ngspice decks and the board fixture |
| kelbal/ | Python package: sizing, trim search, measurements and benches |
| scripts/ | Sequencer flow, crossed corners, sign-off cost |
| signoff/ | Configurations, locked limits, pending list |
| tests/ | Python tests and planted faults |
| doc/ | Datasheet, records, review, failures, corners, runs |

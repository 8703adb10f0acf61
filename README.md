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

The figures come from the `.ci/run` of commit 63f908e on a clean clone on 2026-12-21,
with the arrays simulated from their extracted layout (merged-finger netlists), the LNA,
bias and coil as schematics and the sequencer as its routed netlist. "Worst" covers the
row's corners and, for mismatch rows, ten seeded samples at tt.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst |
|---|---|---|---|---|---|---|
| Isolation at 2.0 GHz, code trimmed at the corner (dB) | at least 40, stretch 45 | 68.5 | 71.7 | 61.3 | 76.1 | 61.3 |
| Isolation over mismatch, 10 samples at tt (dB) | at least 40 | 64.8 to 74.7 | | | | 64.8 |
| Worst isolation, 1.94 to 2.06 GHz (dB) | at least 30 | 50.1 | 50.8 | 50.4 | 50.9 | 50.1 |
| Band isolation over mismatch (dB) | at least 30 | 50.0 to 50.9 | | | | 50.0 |
| TX-to-ANT insertion loss (dB) | at most 4.0 | 3.47 | 3.60 | 3.54 | 3.46 | 3.60 |
| Cascade noise figure at 2.0 GHz (dB) | at most 9, stretch 6.5 at tt | 5.87 | 5.17 | 6.74 | 6.66 | 6.74 |
| Duplex isolation, woken by wake_seq (dB) | at least 40 | 58.8 | 60.8 | 55.0 | 60.0 | 55.0 |
| Wake-up to 1% settling (ns) | at most 1000 | 610 | 612 | 577 | 580 | 612 |
| Supply current, active (mA) | at most 12 at tt | 8.41 | | | | 8.41 |
| Supply current, powered down (uA) | at most 5 at ff_hot | | | | 1.182 | 1.182 |
| Bias reference after supply ramps (uA) | at least 20 | 51.5 | 35.2 | 50.9 | 74.6 | 35.2 |
| Bias loop return ratio (dB) | at most -3 | -5.61 | -5.61 | -5.72 | -5.47 | -5.47 |
| LNA ring 50 to 60 ns after a kick (dB) | at most -40 | -133.4 | -127.4 | -125.2 | -141.6 | -125.2 |
| Largest switch or LNA voltage, TX on (V) | at most 1.98 (project row) | 1.827 | 1.646 | 1.656 | 2.009 | 2.009 |
| Largest forward junction voltage, balance switches (V) | none | 0.238 | 0.237 | 0.236 | 0.238 | 0.238 |
| Lowest and highest R_BAL at 2.0 GHz (ohm) | at most 60, at least 100, at tt | 58.35, 108.90 | | | | |
| Largest R_BAL step, 60 to 100 ohm (ohm) | at most 0.25 at tt | 0.162 | | | | 0.162 |
| C_ANT at code 0 and 31 (pF) | at most 0.2, at least 0.6, at tt | 0.176, 0.674 | | | | |
| ANT pad shunt, and the pad's total at C_ANT code 0 (pF) | none | 0.368, 0.543 | | | | |
| Model against transistors at 1.94 and 2.06 GHz (dB) | at most 2 | 0.07 | 0.09 | 0.80 | 0.98 | 0.98 |
| Share of the VSWR 1.5 circle nulled to 40 dB | stretch, at least 0.9 | 0.3125 | 0.5 | 0.5 | 0.125 | 0.125 |
| Share of the VSWR 2.0 circle nulled to 40 dB | stretch, at least 0.8 | 0 | 0 | 0 | 0 | 0 |
| wake_seq bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | | | 0 and 0 |
| wake_seq setup and hold slack, slow and fast corners (ns) | at least 0 | 8.81 and 0.235 | | | | 0.235 |
| wake_seq routing violations | 0 | 0 | | | | 0 |

Every row is met except the project's own device-voltage row at ff_hot, where a closed
R_BAL switch adds its drain's RF swing to the 1.98 V supply (doc/failures.rst). The trim
returns the null of least loss, the least C_BAL that reaches 55 dB refined within 2 LSB.
doc/datasheet.md adds curves and the loss budget, and [doc/runs.rst](doc/runs.rst) the
notes on the figures.

## Antenna coverage

The coverage bench of the same run composes the front end at 2.0 GHz from the extracted
arrays and the schematic LNA, bias and coil, trims it against 16 antennas on each of the
VSWR 1.5 and 2.0 circles, and checks the composition against transistor runs at tt and
ff_hot, at the 50 ohm null among others (0.46 dB and 2.1 degrees at worst).

| Corner | 50 ohm (dB) | VSWR 1.5: share at 40 dB, worst (dB), trims out of range | VSWR 2.0: share at 40 dB, worst (dB), trims out of range |
|---|---|---|---|
| tt | 68.5 | 0.3125, 22.7, 12 of 16 | 0, 13.6, 16 of 16 |
| ss_cold | 72.1 | 0.5, 27.7, 14 of 16 | 0, 15.8, 16 of 16 |
| ss_hot | 61.3 | 0.5, 27.6, 13 of 16 | 0, 17.4, 16 of 16 |
| ff_hot | 76.6 | 0.125, 18.5, 14 of 16 | 0, 11.6, 16 of 16 |

The network spans 58 to 109 ohm and about 0.87 pF between the coil ends, so it nulls
little of either circle. Both shares are stretch rows, on the pending list.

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
`signoff run` on the drawn arrays (signoff/rbal.toml, cbal.toml and cant.toml) and on
every row of the specification (signoff/kelbal.toml). Only the last line of `signoff run`, SIGNOFF PASS, is a
sign-off. SIGNOFF OPEN means that every failing item is on the pending list,
signoff/pending. To run one bench at one corner:

```
signoff sim signoff/kelbal.toml trim --corner tt
```

`make crossings`, `make records`, `make loss` and `make datasheet` stay outside CI. The
last redraws doc/datasheet.md and its plots from the last kelbal sign-off and needs
`$PYTHON_EXE`, a Python with the klayout module.

## The drawn core

`make layout` draws balance_core with the gdstk script layout/balance_core.py. The
figures come from signoff's lvs and pex checks on the extracted layout in the CI run of
commit 63f908e, where every array passed KLayout and Magic DRC and matched its schematic.

![Drawn balance core](doc/balance_core.png)

| Cell | Area (um2) | Extracted wiring, all nets (fF) | Matching |
|---|---|---|---|
| rbal | 3488 | 137 | One column a bit, drivers far from BAL. Bits 6 to 8 are 2, 4 and 8 units of bit 5's resistor |
| cbal | 5817 | 208 | 31 units of 8 fF in common-centroid order inside a ring of dummies |
| cant | 9954 | 313 | 31 units of 20 fF, as cbal |

`make merged` writes each array's extraction with Magic's parallel fingers as one MOS
with m = N and mult = N, which keeps their mismatch spread, and with every capacitor
(rbal 75 MOS to 45, cbal 96 to 30, cant 231 to 30). Every configuration simulates it,
and tests/test_merge.py checks Magic's admittance within 0.1% at every code.

## Behavioural model

va/balance_admittance.va (an array at the code in use) and va/lna_model.va (the LNA and
bias, with their noise) are Verilog-A modules that `make model` compiles with OpenVAF.
Each fits admittance tables at 1.94, 2.00 and 2.06 GHz exactly. The model bench trims
on the transistors, fits the tables at that code and repeats the fixture on the model.
Its row, model_isolation, compares the model with the transistors (arrays extracted)
in the CI run of commit 63f908e.

## Wake-up sequencer

tb/wake_seq_bench.sv runs rtl/wake_seq.sv and its gates in Icarus against a cycle model
over 20000 cycles of random pd, and tb/wake_seq_reset.sv counts X or Z outputs in reset. scripts/seqflow.sh takes it through the OpenROAD flow on
sky130hd at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate and a 26 MHz clock. The
supply, wakeup and duplex benches simulate the routed netlist. Its figures come from the
CI run of commit 63f908e, on the RTL, the gates and the routed design.

## Benchmark

The sum of the run times of `signoff run signoff/kelbal.toml` must stay under 150
CPU-minutes on the slowest machine met, so that a machine with 2 cores can run CI within
its 120 minutes. The sum is scaled by the speed probe `../shared/timing/probe`, which
takes 82 s of CPU on that machine:

```
scaled sum = sum x 82 s / the probe's CPU time on the machine of the run
```

CI times the configuration with `/usr/bin/time`, and `scripts/signoff_cost.py` adds up
the run folders' times. The figures come from the `.ci/run` of commit 63f908e on
8 cores, and the probe ran alone just before and just after it.

| Measure | Value |
|---|---|
| CPU time of the kelbal configuration | 65.1 min (3831 s user, 78 s system) |
| Sum of its 52 run folders' times | 64.4 min |
| Speed probe's CPU time, before and after the run | 42.63 s and 42.14 s |
| Scaled sum, the larger sum over the faster probe | 65.1 x 82 / 42.14 = 126.8 min |
| Wall time of the configuration and of `.ci/run` | 12 min 32 s, 17 min 34 s |

| Bench | Runs | Sum of run times (min) | Longest run (min) |
|---|---|---|---|
| wakeup | 4 | 20.8 | 5.3 (tt) |
| duplex | 4 | 15.1 | 4.2 (ss_cold) |
| supply | 2 | 13.1 | 8.2 (ff_hot, powered down) |
| stress | 4 | 5.0 | |
| stability | 4 | 3.3 | |
| seqflow | 1 | 3.3 | |
| trim | 14 | 1.6 | |
| coverage, model, rbal and the rest | 19 | 2.2 | |

Merged-finger netlists and KLU in every transient (doc/failures.rst) gave the cut. On
2 cores of the slowest machine the configuration would take about 64 min, an estimate,
not a run.

## What was run and what was not

The `.ci/run` of commit 63f908e ran the build, the 386 Python tests and every
configuration with its planted faults. The run of commit efa9851 before it gave the same
figures (71.7 CPU-minutes, probe 42.65 s). It ended SIGNOFF PASS for rbal, cbal and cant and
SIGNOFF OPEN for kelbal (25 of 26 spec items, faults 3 of 3). The LNA, bias, coil and
sequencer are not drawn, and no configuration signs off balance_core. `make loss` ran
outside CI on commit 741f11b. `make crossings`, `make records` and the schematic runs
were not run again, so they lack the register buffers and the single pad shunt.
[doc/runs.rst](doc/runs.rst) gives the full account.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy, and the CI run
caught each. The figures come from `signoff sim` runs on a patched copy in the third
release (reported in commit fb9c0d4), on the schematic LNA.

| Fault | Caught by |
|---|---|
| Bias start-up transistor wired to the wrong gate line | bias_startup, startup bench, every corner |
| LNA input coupling capacitors of 0.11 pF instead of 1.12 pF a side | noise_figure, trim bench (19.8 dB at tt against 9 dB) |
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
| scripts/ | Sequencer flow, crossed corners, loss runs, sign-off cost |
| signoff/ | Configurations, locked limits, pending list |
| tests/ | Python tests and planted faults |
| doc/ | Datasheet, records, review, failures, corners, loss, runs |

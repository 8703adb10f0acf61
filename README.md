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

Every figure below comes from the `.ci/run` of commit 55419d6 on a clean clone on
2026-12-20 (the runs of commits 63c4a2d and 4c36c91 gave the same figures), which simulates the three arrays from their capacitance extraction, the
LNA, bias and coil as schematics and the sequencer as its routed netlist, with every
code and enable pin driven from a kit buffer (sky130_fd_sc_hd__buf_2) on the chip's own
vdd and vss, as the radio's register would drive them. It ended SIGNOFF PASS for rbal,
cbal and cant and SIGNOFF OPEN for kelbal, with every row met except device_stress at
ff_hot, which is on the pending list. "Worst" is the worst value over the row's corners
(and, for mismatch rows, its ten seeded samples at tt). Schematic-only runs were not
repeated in this release. The datasheet, doc/datasheet.md, gives the same run's figures
with their typical values and curves.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst |
|---|---|---|---|---|---|---|
| Isolation at 2.0 GHz, code trimmed at the corner (dB) | at least 40, stretch 45 | 60.2 | 74.3 | 63.4 | 74.8 | 60.2 |
| Isolation over mismatch, 10 samples at tt (dB) | at least 40 | 59.0 to 72.4 |  |  |  | 59.0 |
| Worst isolation, 1.94 to 2.06 GHz (dB) | at least 30 | 50.1 | 50.3 | 50.4 | 50.4 | 50.1 |
| Band isolation over mismatch (dB) | at least 30 | 48.8 to 50.6 |  |  |  | 48.8 |
| TX-to-ANT insertion loss (dB) | at most 4.0 | 3.60 | 3.74 | 3.91 | 3.59 | 3.91 |
| Cascade noise figure at 2.0 GHz (dB) | at most 9, stretch 6.5 at tt | 5.87 | 5.16 | 6.75 | 6.66 | 6.75 |
| Duplex isolation, woken by wake_seq (dB) | at least 40 | 57.0 | 64.9 | 59.4 | 59.2 | 57.0 |
| Wake-up to 1% settling (ns) | at most 1000 | 610 | 612 | 577 | 580 | 612 |
| Supply current, active (mA) | at most 12 at tt | 8.41 |  |  |  | 8.41 |
| Supply current, powered down, routed sequencer (uA) | at most 5 at ff_hot |  |  |  | 1.183 | 1.183 |
| Bias reference after supply ramps (uA) | at least 20 | 51.5 | 35.2 | 50.9 | 74.6 | 35.2 |
| Bias loop return ratio (dB) | at most -3 | -5.61 | -5.61 | -5.72 | -5.47 | -5.47 |
| LNA ring 50 to 60 ns after a kick, at the trimmed code (dB) | at most -40 | -133.2 | -127.3 | -125.0 | -141.4 | -125.0 |
| Largest switch or LNA device voltage, TX on (V) | at most 1.98 (project row) | 1.826 | 1.647 | 1.653 | 2.009 | 2.009 |
| Largest forward junction voltage of a balance switch, TX on (V) | none | 0.236 | 0.235 | 0.231 | 0.236 | 0.236 |
| Lowest R_BAL at 2.0 GHz (ohm) | at most 60 at tt | 58.35 |  |  |  | 58.35 |
| Highest R_BAL at 2.0 GHz (ohm) | at least 100 at tt | 108.89 |  |  |  | 108.89 |
| Largest R_BAL step, 60 to 100 ohm (ohm) | at most 0.25 at tt | 0.175 |  |  |  | 0.175 |
| C_ANT at code 0 (pF) | at most 0.2 at tt | 0.176 |  |  |  | 0.176 |
| C_ANT at code 31 (pF) | at least 0.6 at tt | 0.674 |  |  |  | 0.674 |
| ANT pad shunt, and the pad's total at C_ANT code 0 (pF) | none | 0.368 and 0.543 |  |  |  |  |
| Model against transistors, isolation at 1.94 and 2.06 GHz (dB) | at most 2 | 0.26 | 0.08 | 0.40 | 1.16 | 1.16 |
| Share of the VSWR 1.5 circle nulled to 40 dB | stretch, at least 0.9 | 0.3125 | 0.5 | 0.5625 | 0.125 | 0.125 |
| Share of the VSWR 2.0 circle nulled to 40 dB | stretch, at least 0.8 | 0 | 0 | 0 | 0 | 0 |
| wake_seq bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 (RTL and gates, one run) | | | | 0 and 0 |
| wake_seq setup and hold slack, slow and fast corners (ns) | at least 0 | 8.81 and 0.235 (routed, one run) | | | | 0.235 |
| wake_seq routing violations | 0 | 0 (one run) | | | | 0 |

The trim search chose R_BAL codes 147, 213, 272 and 69 (of 511), C_BAL codes 8, 9, 17
and 14 (of 31) and C_ANT codes 18, 15, 19 and 27 (of 31) at tt, ss_cold, ss_hot and
ff_hot, and no trim ended out of range. At ss_hot the search found its deepest null on
the branch with more capacitance at both coil ends (C_BAL 17 and C_ANT 19, 63.4 dB,
where R_BAL 277, C_BAL 9 and C_ANT 14 gave 58.5 dB), so the insertion loss there rose from 3.73 to
3.91 dB, 0.09 dB inside its limit. The search minimises the bridge error alone, and
several pairs of C_BAL and C_ANT codes null the bridge.

Extraction adds 51.5 fF of wiring at BAL (R_BAL and C_BAL) and 55.9 fF at ANT (C_ANT)
inside the core (trim bench, wire_bal_ff and wire_ant_ff). The top level keeps its
estimates for the pads and the routing outside the core (80 fF at ANT, 30 fF at BAL).
The ANT pad carries one fixed 0.29 pF MIM beside that 80 fF, 0.368 pF in all at tt, and
0.543 pF with C_ANT at code 0 (cant bench).

Some figures miss limits at corners where no row judges them. The active current is
12.57 mA at ff_hot, where the LNA tail follows the higher reference current (the limit
is given at tt). On the extraction the largest R_BAL step is 0.222 ohm at ss_hot and
0.332 ohm at ff_hot, and C_ANT spans 0.165 to 0.573 pF at ff_hot (`signoff sim` rbal and
cant runs of the drawn arrays at those corners in the third release; both limits are
given at tt). The larger steps at the hot corners come largely from the transistor
model's capacitance of an open switch held at exactly 0 V, which changes with the sign
of a tiny drain offset from code to code (doc/design_review.rst, finding 18).

The device_stress row is the project's own: the largest gate-drain, gate-source,
drain-source or reverse junction voltage of any balance switch or LNA transistor with
the 0 dBm TX on, active and powered down, must stay within 1.98 V so that no RF swing
adds to the supply across a 1.8 V device. It is met at tt, ss_cold and ss_hot. At ff_hot
it reads 2.009 V (2.0087 V) and stays on the pending list with that figure (see
doc/failures.rst): the supply itself is 1.98 V there, the chip's own vdd to vss peaks a
few mV above it with the TX on, and a closed R_BAL switch, whose gate sits at vdd, adds
the RF swing of its drain. Driving the pins from the chip's own supply moved it by less
than 1 mV. The stress bench also prints the largest forward junction voltage of any
balance switch, 0.23 to 0.24 V on an open R_BAL drain, which sits at the DC level of BAL
and follows the TX swing below the substrate. At 0 dBm that junction passes no charge of
note. The datasheet explains it.

## Antenna coverage

The figures of this section come from the coverage bench in the `.ci/run` of commit
55419d6, composed from the extracted arrays with the LNA, bias and coil as schematics.
A radio's antenna is not 50 ohm, and a handset's antenna tuner holds it to a VSWR of
about 2:1. The coverage bench (kelbal/bench/coverage.py, every corner) composes the
small-signal front end at 2.0 GHz from one loaded circuit of the front end with ports in
place of the arrays (ANT and BAL against chip vss, the supply, and the antenna at the
board end of its bondwire) and from block AC runs of the extracted arrays, with R_BAL
summed over its bits and C_BAL and C_ANT tabulated at every code, because coupling
between their drains keeps their bits from adding. Any antenna and code is then solved
by linear algebra, and the trim search runs on the composition against 16 antennas on
each of the VSWR 1.5 and 2.0 circles. At tt and ff_hot the bench trims the transistors
against the antenna that needs the highest R_BAL and the two capacitance extremes, and
fails when the complex TX and ANT gains of the composition and of the transistors differ
by more than 1 dB or 5 degrees at the trimmed code or 2 LSB either side of it on any
array. They agreed within 0.002 dB and 0.004 degrees.

| Corner | 50 ohm (dB) | VSWR 1.5: share at 40 dB, worst (dB), trims out of range | VSWR 2.0: share at 40 dB, worst (dB), trims out of range |
|---|---|---|---|
| tt | 75.8 | 0.3125, 22.6, 12 of 16 | 0, 13.6, 16 of 16 |
| ss_cold | 74.3 | 0.5, 28.6, 14 of 16 | 0, 15.6, 16 of 16 |
| ss_hot | 63.5 | 0.5625, 27.6, 13 of 16 | 0, 17.3, 16 of 16 |
| ff_hot | 75.0 | 0.125, 18.5, 14 of 16 | 0, 11.6, 16 of 16 |

The present network spans 58 to 109 ohm and about 0.87 pF between the coil ends, so it
nulls the 50 ohm antenna at every corner and little of either circle. Both shares are
stretch rows (coverage_vswr15 at least 0.9, coverage_vswr20 at least 0.8) that gate
nothing until the widened balance network lands, and they stand on the pending list
with these figures. `make datasheet` draws the isolation that the trim reaches over the
Smith chart out to VSWR 3 at each corner from the same composition
(doc/plots/coverage.png). The 50 ohm figure of the composition comes from its own trim,
which found deeper nulls than the transistor trim bench's search path at tt and ff_hot.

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
matches its schematic in LVS (areas and wiring from signoff's lvs and pex checks in
the CI run of commit 55419d6). In the common-centroid arrays each bit's units are spread over the array, so
a bit's switch sits at the array's edge beside its drain spine, not beside each unit.
The R_BAL bits 0 to 4 keep single resistors, because splitting them into equal units
adds a contact head to each unit and moves its value by up to 7%. Their lengths are
tuned on the extraction, so each bit keeps its binary weight at 2.0 GHz within 0.1%.

## Behavioural model

va/balance_admittance.va and va/lna_model.va are Verilog-A modules, compiled by OpenVAF
in the build (`make model`), written with ddt and branch equations only. Each table
holds an admittance G + jB at 1.94, 2.00 and 2.06 GHz, and the module turns it into a
polynomial in s whose real part is even and imaginary part odd in frequency, so it
passes exactly through the three points. balance_admittance is an array's port and
supply admittances at the code in use. lna_model is the LNA with its bias as
mixed-mode admittances (differential, common mode and the supply) at its inputs and
outputs, with its output noise as a white_noise and a flicker_noise current.

The model bench (`kelbal/bench/model.py`) trims the code on the transistors, runs the
blocks' AC at that code, writes the tables and then simulates the same fixture and coil
with the model in place of the blocks. It prints each figure under a name that says
whether it comes from the transistors or the model. The agreement row,
model_isolation, is the larger difference at 1.94 and 2.06 GHz: 0.26, 0.08, 0.40 and
1.16 dB at tt, ss_cold, ss_hot and ff_hot (CI run of commit 55419d6). The model's noise
figure is within 0.25 dB of the transistors' at every corner in the third release's CI
run, a figure that no row judges. The arrays and the LNA need their supply port, because the chip's vdd moves
against vss at 2 GHz (doc/failures.rst).

`make records` runs the long records on the model outside CI and writes
doc/records.md: isolation from 1.8 to 2.2 GHz at each corner's trimmed code, and a map
of isolation over R_BAL and C_BAL codes around the null at tt beside the path that the
trim search took on the transistors, all from the model with its tables taken from the
drawn arrays' extraction. The committed file comes from `make records` on the tree of
commit 3ee991d with the post-script changes of fb9c0d4 (not on a clean clone), gave the
same file as a first run before commit 1f10481, and lists no failure. It was not run
again in this release, so it does not include the register buffers on the code pins or
the single pad shunt.

## Wake-up sequencer

rtl/wake_seq.sv is checked by tb/wake_seq_bench.sv, which runs the RTL and the
synthesised gate netlist side by side in Icarus against a cycle model of the sequence,
with a seeded random pd pattern over 20000 cycles (pulses shorter than the
synchroniser, pd rising and reset in every state), and by tb/wake_seq_reset.sv, which
counts any X or Z on bias_en, lna_en or ready from the first clock edge in reset. The
seqbench command bench runs both, and printed 0 failures and 0 unknown outputs in the
CI run of commit 55419d6.

scripts/seqflow.sh takes wake_seq through the stock OpenROAD flow on sky130hd
(flow/wake_seq/) with CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95), a 5% derate
and a 26 MHz clock, then times the routed design with one corner loaded at a time. In
the CI run of commit 55419d6 the worst setup slack was 8.81 ns, the worst hold slack
0.235 ns and the detailed router left no violation. The clock tree is built behind the clock gate only
(three clkbuf_2), so the free-running clock stays a 4.06 fF wire to the two
synchroniser flops and the gate, and the build fails if a buffer other than clkbuf_1 or
clkbuf_2 sits ahead of the gate. The flow's final netlist is mapped to the kit's cells
with each net's extracted wire capacitance (build/seqflow/wake_seq_routed.spice), and
the supply, wakeup and duplex benches simulate it. The powered-down current at ff_hot
is 1.183 uA on it (CI run of commit 55419d6, arrays extracted, code pins driven from
their register buffers), against 1.169 uA on the synthesised netlist without a clock
tree (CI run of commit 026b9be).
The clock's 50 ohm source, not vdd, charges the clock input and its wire, about 12 fF.

## Benchmark

The sum of the run times of `signoff run signoff/kelbal.toml` must stay under 150
CPU-minutes, so that a machine with 2 cores can run CI within its 120 minutes. CI counts
the configuration's CPU time with `/usr/bin/time` over signoff and every simulation under
it, and `scripts/signoff_cost.py` adds up the run folders' times. In the `.ci/run` of
commit 55419d6 on a clean clone on 8 cores:

| Measure | Value |
|---|---|
| CPU time of the kelbal configuration | 90.2 min (5298 s user, 114 s system) |
| Sum of its 52 run folders' times | 89.2 min |
| Its wall time on 8 cores | 16 min 32 s |
| Setup, build (with the sequencer's OpenROAD flow) and the Python tests | about 3 min |
| The rbal, cbal and cant configurations | 24, 9 and 7 s |
| Whole `.ci/run` on 8 cores | about 20 min |
| Estimate on 2 cores: build, tests and arrays, then half the CPU sum | about 4 + 45 = 49 min |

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

The runs of commits 63c4a2d and 4c36c91, with the same benches and figures, used 98.4
and 107.5 CPU-minutes (97.4 and 108.1 min of run-folder time, 17 min 7 s and 19 min
35 s of wall time), so the same configuration varies by about a fifth from one CI run
to the next. The largest of the three, 107.5 CPU-minutes, is the one to hold against
the 150-minute budget, and on 2 cores it gives about 4 + 54 = 58 min.

The cut comes from running each transient only as long as its measurement needs: the
supply bench runs its active transient only at tt and its powered-down one only at
ff_hot, the corners whose rows judge them, and ends each after its window; the wake-up
run ends three tone windows after ready; the stability bench runs from a kick at 5 ns to
65.5 ns with the trapezoidal rule at 12.5 ps. The wakeup and duplex runs remain the
largest, because their 2 GHz tones set the step and each clock edge's supply ringing
shortens it. The figures above are timings of single runs in the named CI runs, from the
run folders' file times and the processes' CPU time, not timed tests. The review of the
third release gives its own figure for that release's run (doc/design_review.rst,
finding 25), which this project did not measure again. The 2-core figure is an estimate
from the 8-core run, not a run.

## What was run and what was not

Run: `.ci/run` of commit 55419d6 on a clean clone with ../shared beside it and an empty
HOME, which builds the sequencer (Yosys and the OpenROAD flow), the register buffer, the
GDS of the balance core and the OpenVAF model, runs the 356 Python tests, and signs off
every configuration: each array's DRC in KLayout and Magic, LVS and its row on the
extraction; every row of signoff/kelbal.toml at its corners, with the trim bench's ten
seeded mismatch samples at tt, the coverage bench with its transistor check at tt and
ff_hot, the model bench, the sequencer's bench, reset test and flow; and the planted
faults. It ended exit 0 with SIGNOFF PASS for rbal, cbal and cant and SIGNOFF OPEN for
kelbal (25 of 26 spec items, faults 3 of 3 caught). The runs of commits 63c4a2d (one
fewer test) and 4c36c91 before it ended the same with the same figures, and the run of
commit 9c0e7dc ended the same with the duplex figures a few tenths of a dB apart
(doc/failures.rst). `make datasheet` (doc/datasheet.md and doc/plots/) was run on the
builds of the 63c4a2d, 4c36c91 and 55419d6 clones after CI, and the outputs differ only
in the line that names the run. Outside CI, in this release: single `signoff sim` runs of the changed
benches at one or more corners while they were designed (the figures quoted in
doc/design_review.rst for findings 20 to 25 come from them), and scratch runs of the
coverage bench's composition against hand-placed deep nulls. Earlier releases ran the
schematic trim and duplex runs, the rbal runs with BAL offset by plus and minus 1 mV,
`make crossings` (doc/corners.rst) and `make records` (doc/records.md); none of these
was run again in this release, so they do not include the register buffers or the
single pad shunt.

The planted faults, each a patch in tests/faults/ that signoff applies to a copy:

| Fault | Caught by |
|---|---|
| Bias start-up transistor wired to the wrong gate line | bias_startup, startup bench, every corner |
| LNA input coupling capacitors drawn at 7.4 um instead of 23.5 um a side (0.11 pF instead of 1.12 pF) | noise_figure, trim bench (19.8 dB at tt against 9 dB); the model's noise figure moves with it (5.72 to 19.75 dB at tt) |
| One C_BAL unit moved from bit 4 to bit 3 in the layout | LVS in signoff/cbal.toml |
| ready raised 8 cycles after lna_en instead of 12 | sequencer_bench, seqbench (2532 failures) |

A unit swap that keeps each bit's count is not caught by LVS, which merges parallel
capacitors, so the layout fault moves a unit instead. In the CI run signoff's faults
check passed all three faults of signoff/kelbal.toml and the cbal configuration caught
its own. The fault figures in the table come from `signoff sim` runs and a patched copy
of the project, not from the CI run, which reports only that each fault was caught.

Not run or not built: the LNA, bias, coil and sequencer are not drawn, so no figure
includes their layout, and the sequencer's flow GDS is not checked by DRC or LVS (only
the router's own violation count is judged); no balance_core configuration signs off
the three arrays drawn together (their placement in balance_core passed DRC and LVS in
a scratch run only). The device_stress row at ff_hot stays on signoff/pending with its
best figure, 2.0087 V, and four recorded attempts (doc/failures.rst). The coverage
shares are stretch rows, far from their goals until the widened balance network lands,
and stand on the pending list with their figures. The coverage bench's transistor check
met only antennas whose trims end at an array end (12 to 22 dB), because no antenna on
either circle reaches a deep null with the present network. The pending list also keeps
a 'tool:' row: signoff gives the sequencer's cells, and the register buffers, no
junction areas.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its shared library, Yosys
with read_slang, Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Magic, KLayout, netgen and `signoff`, the sign-off command installed on
the design machines. Only the last line of `signoff run`, SIGNOFF
PASS, is a sign-off. SIGNOFF OPEN means that every failing item is on the pending list,
signoff/pending.

Set up once (apt packages, and the Python packages in build/venv), then build, run the
Python tests and sign off:

```
make setup
make check
```

`make check` builds the sequencer netlist (`make seq`), takes the sequencer through the
OpenROAD flow (`make seqflow`), copies the kit's buffer cell that drives the benches'
code and enable pins (`make register`), draws the GDS of the balance core (`make
layout`) and compiles the model (`make model`), runs the Python tests (`make test`), then
`signoff run` on each
configuration: signoff/rbal.toml, signoff/cbal.toml and signoff/cant.toml (the drawn
arrays, DRC, LVS and one row each on the extraction) and signoff/kelbal.toml (every row
of the specification, with the arrays simulated from their extraction). While you
design, run one bench at one corner:

```
signoff sim signoff/kelbal.toml trim --corner tt
```

Three targets are not part of CI. `make crossings` runs each block's shortest bench at
the crossed corners (doc/corners.rst) in about half an hour on 8 cores. `make records`
runs the model's long records (doc/records.md). `make datasheet`
regenerates the tables of doc/datasheet.md from doc/datasheet_template.md and the plots
in doc/plots/ from the last `signoff run signoff/kelbal.toml` in build/signoff/kelbal,
and redraws doc/balance_core.png; it needs `$PYTHON_EXE`, a Python with the klayout
module. The generator is kelbal/datasheet.py.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: the leaf blocks rbal, cbal, cant, lna and bias, the levels above them (balance_core, kelbal_pads with the ANT pad shunt, kelbal) with the lumped hybrid_coil, and kelbal_model, the top level with the behavioural model |
| va/ | The Verilog-A model of the balance arrays and the LNA |
| layout/ | balance_core.py, the gdstk script that draws rbal, cbal, cant and balance_core, and render.py, which draws doc/balance_core.png from the GDS |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| tb/ | The sequencer's self-checking bench and reset test |
| flow/ | The sequencer's OpenROAD flow configuration and constraints |
| benches/ | ngspice decks and the board fixture that every RF bench includes |
| kelbal/ | Python package: gm/ID tables and sizing, coil derivation, trim search, the composed front end for antenna coverage, netlist and SPEF reading, the register buffer that the benches drive their pins from, measurements, the model fit, the records and datasheet generators, and the command and post benches |
| scripts/ | Sequencer synthesis and flow, the crossed-corner runs, and the run-time sum of a sign-off run |
| signoff/ | The sign-off configurations, the locked limits copied unchanged, and the pending list |
| tests/ | Python tests, the inputs that the project writes in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | Datasheet (generated, with its template and plots), model records (generated), design review, design failures, crossed corners and the picture of the drawn core |

Sign-off runs
=============

The figures of the README and the datasheet come from the ``.ci/run`` of commit 63f908e
on a clean clone on 2026-12-21, except where a section names another run.

The run behind the figures
--------------------------

The run was made on a clean clone with ../shared beside it and an empty HOME. It built
the sequencer (Yosys and the OpenROAD flow), the register buffer, the GDS of the balance
core, the arrays' merged-finger netlists and the OpenVAF model, ran the 386 Python tests
and signed off every configuration:

* each array's DRC in KLayout and Magic, its LVS and its row on the extraction
* every row of signoff/kelbal.toml at its corners, with the trim bench's ten seeded
  mismatch samples at tt and the coverage bench's transistor check at tt and ff_hot
* the model bench, the sequencer's bench, its reset test and its flow
* the planted faults

The run simulates the three arrays from their capacitance extraction, with Magic's
parallel fingers merged into one instance with m and mult (``make merged``), the LNA,
bias and coil as schematics and the sequencer as its routed netlist. Every code and enable pin is
driven from a kit buffer (sky130_fd_sc_hd__buf_2) on the chip's own vdd and vss, as the
radio's register would drive them. Every bench carries the antenna and supply bondwires,
the three downbonds and the switches' own parasitics.

The run ended exit 0 with SIGNOFF PASS for rbal, cbal and cant and SIGNOFF OPEN for
kelbal (25 of 26 spec items, faults 3 of 3 caught). Every row was met except
device_stress at ff_hot, which is on the pending list.

Notes on the figures
--------------------

Trim codes
~~~~~~~~~~

The trim search chose R_BAL codes 151, 219, 285 and 73 (of 511), C_BAL codes 0, 2, 0
and 2 (of 31) and C_ANT codes 13, 10, 8 and 20 (of 31) at tt, ss_cold, ss_hot and
ff_hot, in 23 to 25 evaluations, and no trim ended out of range. Several pairs of C_BAL
and C_ANT codes null the bridge, because only C_ANT - k C_BAL is fixed, and the search
takes the least C_BAL at which a code reaches 55 dB, then the deepest code within 2 LSB
of it. In the run of commit 55419d6 the search kept the deepest null it found, which at
ss_hot lay on the branch with more capacitance at both coil ends (C_BAL 17 and C_ANT 19,
63.4 dB and 3.91 dB of insertion loss). With the least-loss code the insertion loss is
3.47 to 3.60 dB over the corners, and ss_cold now sets the worst. The ten mismatch
samples at tt took C_BAL 0 (nine samples) or 2.

Extracted wiring and the pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction adds 51.5 fF of wiring at BAL (R_BAL and C_BAL) and 55.9 fF at ANT (C_ANT)
inside the core (trim bench, wire_bal_ff and wire_ant_ff). The top level keeps its
estimates for the pads and the routing outside the core (80 fF at ANT, 30 fF at BAL).
The ANT pad carries one fixed 0.29 pF MIM beside that 80 fF, 0.368 pF in all at tt, and
0.543 pF with C_ANT at code 0 (cant bench).

Figures that no row judges
~~~~~~~~~~~~~~~~~~~~~~~~~~

Some figures miss limits at corners where no row judges them. The active current is
12.57 mA at ff_hot, where the LNA tail follows the higher reference current (the limit
is given at tt). On the extraction the largest R_BAL step is 0.222 ohm at ss_hot and
0.332 ohm at ff_hot, and C_ANT spans 0.165 to 0.573 pF at ff_hot (``signoff sim`` rbal
and cant runs of the drawn arrays at those corners in the third release). Both limits
are given at tt. The larger steps at the hot corners come largely from the transistor
model's capacitance of an open switch held at exactly 0 V, which changes with the sign
of a tiny drain offset from code to code (doc/design_review.rst, finding 18).

Device voltages
~~~~~~~~~~~~~~~

The device_stress row is the project's own. The largest gate-drain, gate-source,
drain-source or reverse junction voltage of any balance switch or LNA transistor with
the 0 dBm TX on, active and powered down, must stay within 1.98 V, so that no RF swing
adds to the supply across a 1.8 V device. It is met at tt, ss_cold and ss_hot. At
ff_hot its best figure is 2.0087 V, and it stays on the pending list
(doc/failures.rst). The supply itself is 1.98 V there, the chip's own vdd to vss peaks
a few mV above it with the TX on, and a closed R_BAL switch, whose gate sits at vdd,
adds the RF swing of its drain. Driving the pins from the chip's own supply moved it by
less than 1 mV. At the least-loss code (R_BAL 73, C_BAL 2, C_ANT 20) it reads 2.0094 V.

The stress bench also prints the largest forward junction voltage of any balance
switch, 0.236 to 0.238 V on an open R_BAL drain, which sits at the DC level of BAL and
follows the TX swing below the substrate. At 0 dBm that junction passes no charge of
note, as the datasheet explains.

Antenna coverage
~~~~~~~~~~~~~~~~

A radio's antenna is not 50 ohm, and a handset's antenna tuner holds it to a VSWR of
about 2:1. The coverage bench (kelbal/bench/coverage.py, every corner) composes the
small-signal front end at 2.0 GHz from one loaded circuit of the front end with ports in
place of the arrays (ANT and BAL against chip vss, the supply, and the antenna at the
board end of its bondwire) and from block AC runs of the extracted arrays. R_BAL is
summed over its bits, and C_BAL and C_ANT are tabulated at every code, because coupling
between their drains keeps their bits from adding. Any antenna and code is then solved
by linear algebra, and the trim search runs on the composition.

At tt and ff_hot the bench trims the transistors against the antenna that needs the
highest R_BAL, the two capacitance extremes and the 50 ohm antenna. It fails when the
complex TX and ANT gains of the composition and of the transistors differ by more than
1 dB or 5 degrees at the trimmed code or 2 LSB either side of it on any array. The three
antennas of the circles end at an array end (11.6 to 22.2 dB), and the 50 ohm antenna
nulls to 68.5 dB at tt and 76.1 dB at ff_hot, where a small error in a gain shows most.
The worst disagreement was 0.041 dB and 0.12 degrees at tt and 0.461 dB and 2.07 degrees
at ff_hot, both at the 50 ohm null. The run of commit 55419d6, without the 50 ohm
antenna, agreed within 0.002 dB and 0.004 degrees.

The 50 ohm figure of the composition comes from its own trim, and at ss_cold and ff_hot
it is a few tenths of a dB from the transistor trim's. The two shares are
stretch rows (coverage_vswr15 at least 0.9, coverage_vswr20 at least 0.8) that gate
nothing until the widened balance network lands, and they stand on the pending list
with their figures. ``make datasheet`` draws the isolation that the trim reaches over
the Smith chart out to VSWR 3 at each corner from the same composition
(doc/plots/coverage.png).

Drawn core
~~~~~~~~~~

No GDS is kept in the repository, because the build draws it. In rbal each switch sits
under its resistor. In cbal and cant the ring of dummies is
full and tied to vss, and the switches and bias resistors sit below the array. Each
bit's units are spread over the array, so a bit's switch sits at the array's edge
beside its drain spine, not beside each unit. The R_BAL bits 0 to 4 keep single
resistors, because splitting them into equal units adds a contact head to each unit and
moves its value by up to 7%. Their lengths are tuned on the extraction, so each bit
keeps its binary weight at 2.0 GHz within 0.1%.

Magic extracts every finger as its own MOS. ``make merged`` writes each array's netlist
from Magic's with the parallel fingers (the same nets, model, w and l, a finger drawn
source first turned round) as one instance with m = N and mult = N, each junction value
the mean over the fingers, and every capacitor kept. signoff checks it against the
schematic and Magic's capacitance. tests/test_merge.py runs both netlists side by side
at every code, and fails on a relative difference over 1e-3. Run alone while it was
written, it found 1.4e-7 at most (cant). The merged
R_BAL reads r_max 108.899 ohm where Magic's own read 108.891 ohm, because the rbal bench
holds its port at exactly 0 V (signoff/pending).

Behavioural model
~~~~~~~~~~~~~~~~~

The modules are written with ddt and branch equations only. Each table holds an
admittance G + jB at the three frequencies, and the module turns it into a polynomial
in s whose real part is even and imaginary part odd in frequency. lna_model gives the
LNA with its bias as mixed-mode admittances (differential, common mode and the supply)
at its inputs and outputs, with its output noise as a white_noise and a flicker_noise
current. The arrays and the LNA need their supply port, because the chip's vdd moves
against vss at 2 GHz (doc/failures.rst).

The model bench (kelbal/bench/model.py) prints each figure under a name that says
whether it comes from the transistors or the model. The agreement row, model_isolation,
is the larger difference at 1.94 and 2.06 GHz: 0.07, 0.09, 0.80 and 0.98 dB at tt,
ss_cold, ss_hot and ff_hot (0.26, 0.08, 0.40 and 1.16 dB at the deepest-null codes of the
run of commit 55419d6). The model's noise figure is within 0.25 dB of the
transistors' at every corner in the third release's CI run, a figure that no row
judges.

Wake-up sequencer
~~~~~~~~~~~~~~~~~

The random pd pattern is seeded and holds pulses shorter than the synchroniser, and pd
rising and reset in every state. The seqbench command bench runs both testbenches, and
the flow times the routed design with one corner loaded at a time
(CORNERS = slow fast). The clock tree is built behind the clock gate only (three
clkbuf_2), so the free-running clock stays a 4.06 fF wire to the two synchroniser flops
and the gate, and the build fails if a buffer other than clkbuf_1 or clkbuf_2 sits
ahead of the gate. The flow's final netlist is mapped to the kit's cells with each
net's extracted wire capacitance (build/seqflow/wake_seq_routed.spice). The clock's
50 ohm source, not vdd, charges the clock input and its wire, about 12 fF.

The powered-down current at ff_hot is 1.182 uA on the routed netlist, with the arrays
extracted and the code pins driven from their register buffers (1.183 uA in the run of
commit 55419d6), against 1.169 uA on the synthesised netlist without a clock tree (CI
run of commit 026b9be).

Planted faults
~~~~~~~~~~~~~~

In the CI run signoff's faults check passed all three faults of signoff/kelbal.toml and
the cbal configuration caught its own. The run reports only that each fault was caught.
The fault figures come from ``signoff sim`` runs and a patched copy of the project, not
from the CI run. With the small LNA coupling capacitors the model's noise figure moves
with the transistors' (5.72 to 19.75 dB at tt). A unit swap that keeps each bit's count
is not caught by LVS, which merges parallel capacitors, so the layout fault moves a unit
instead.

Sign-off cost
-------------

CI counts the kelbal configuration's CPU time with ``/usr/bin/time`` over signoff and
every simulation under it, and the whole ``.ci/run`` was timed the same way. The figures
are timings of single runs, from the run folders' file times and the processes' CPU
time, not timed tests. The speed probe ran alone just before and just after the run
(42.63 and 42.14 s). Alone on the same machine that day it also took 54.39, 50.75,
43.06 and 42.65 s, so the machine's own speed moved by a fifth, and the README scales
with the probe times of the run itself. Beside the measures in the README, the run of
commit 63f908e on 8 cores gave the following.

.. list-table::
   :header-rows: 1

   * - Measure
     - Value
   * - Whole ``.ci/run`` on 8 cores
     - 1054 s
   * - The rbal, cbal and cant configurations
     - 23, 10 and 9 s of wall time
   * - The kelbal configuration
     - 752 s of wall time
   * - Setup, build (with the sequencer's OpenROAD flow), the Python tests and the cost
       report, the rest of the run
     - about 260 s

The run of commit efa9851 before it, whose code differs in shared helpers, in the build's
second extraction of the merged netlists (dropped since, because signoff run checks them)
and in the search's budget where no code reaches 55 dB, gave the same
figures with 71.7 CPU-minutes (4224 s user, 81 s system), 71.4 min of run-folder time
and 13 min 26 s of wall time for the configuration, with the probe at 43.06 and 42.65 s.

Two changes gave the cut from the run of commit 55419d6, which used 90.2 CPU-minutes
(the review's run of commit 84e3aeb, with the same benches, used 247 on the slowest
machine met). The arrays are simulated from their
merged-finger netlists, so each transient holds 105 array MOS in place of 402, and every
transient factors its matrix with KLU in place of Sparse 1.3 (doc/failures.rst). The wakeup and duplex runs remain the largest, because
their 2 GHz tones set the step and every clock edge costs about 100 time points.

Earlier runs
------------

The run of commit 55419d6 on 2026-12-20 ran 356 Python tests and ended as the run of
commit 63f908e, with the deepest-null trim codes (R_BAL 147, 213, 272 and 69, C_BAL 8, 9,
17 and 14, C_ANT 18, 15, 19 and 27), isolation at the null of 60.2 to 74.8 dB,
insertion loss of 3.59 to 3.91 dB and duplex isolation of 57.0 to 64.9 dB. Its kelbal
configuration used 90.2 CPU-minutes (5298 s user, 114 s system), its 52 run folders
89.2 min, and it took 16 min 32 s on 8 cores. The probe was not run with it. The runs of
commits 63c4a2d and 4c36c91, with the same benches and figures, used 98.4 and 107.5
CPU-minutes (97.4 and 108.1 min of run-folder time). The runs of commits 63c4a2d (one
fewer test) and 4c36c91 ended the same as the run of commit 55419d6, with the same
figures. The run of commit 9c0e7dc ended the same with the
duplex figures a few tenths of a dB apart (doc/failures.rst). ``make datasheet``
(doc/datasheet.md and doc/plots/) was run on the builds of the 63c4a2d, 4c36c91 and
55419d6 clones after CI, and the outputs differ only in the line that names the run.

The committed doc/records.md comes from ``make records`` on the tree of commit 3ee991d
with the post-script changes of fb9c0d4 (not on a clean clone). It gave the same file
as a first run before commit 1f10481 and lists no failure. It holds the isolation from
1.8 to 2.2 GHz at each corner's trimmed code and a map of isolation over R_BAL and C_BAL
codes around the null at tt beside the path that the trim search took on the
transistors, all from the model with its tables taken from the drawn arrays' extraction.

Runs outside CI
---------------

In this release, single ``signoff sim`` runs of the trim, model, coverage, wakeup,
duplex, supply, stress and stability benches were made at one or more corners while the
search and the cost were worked on (the figures quoted in doc/design_review.rst for
findings 31 to 34 come from them), with one ``signoff run`` of the configuration on the
tree of commit d484e35. ``make loss`` ran on commits 52be661 and 741f11b, before and after the arrays' fingers
were merged, with the same losses and coefficients (doc/loss_coefficient.rst).
Scratch copies of the wake-up and powered-down supply decks were run with gear, with
device bypass and with KLU, to find where the transients spend their time. The fourth
release's first part ran scratch runs of the coverage bench's composition against deep
nulls placed in a script.

Earlier releases ran the schematic trim and duplex runs, the rbal runs with BAL offset
by plus and minus 1 mV, ``make crossings`` (doc/corners.rst) and ``make records``
(doc/records.md). None of these was run again in this release, so they do not include
the register buffers or the single pad shunt. Schematic-only runs were not repeated in
this release.

Not run or not built
--------------------

* The LNA, bias, coil and sequencer are not drawn, so no figure includes their layout.
* The sequencer's flow GDS is not checked by DRC or LVS. Only the router's own
  violation count is judged.
* No balance_core configuration signs off the three arrays drawn together. Their
  placement in balance_core passed DRC and LVS in a scratch run only.
* The device_stress row at ff_hot stays on signoff/pending with its best figure,
  2.0087 V (2.0094 V at the least-loss code), and four recorded attempts
  (doc/failures.rst).
* The coverage shares are stretch rows, far from their goals until the widened balance
  network lands, and stand on the pending list with their figures.
* The pending list also keeps a ``tool:`` row, because signoff gives the sequencer's
  cells and the register buffers no junction areas.

Design failures
===============

Each entry gives the symptom, its cause and the fix. Figures are from ``signoff sim``
runs on the schematic unless the entry says otherwise. From the entry on the LNA gates
on, the runs simulate the LNA, bias and coil as schematics and the three arrays from
their capacitance extraction, except where an entry names the schematic.

No null in range at ff_hot
--------------------------

Symptom
   The first trim run at ff_hot stopped with "no null in range": the best code had
   C_ANT at 31, its top, and seven of ten mismatch samples failed the same way. At tt
   the trim chose C_ANT code 27 of 31.

Cause
   The BAL end carries more fixed capacitance than budgeted. The open switches of
   R_BAL and C_BAL hang 95 fF on BAL at code 0 (the budget was about 40 fF for
   R_BAL), and the LNA's input loads both coil ends alike. Because the ANT end must
   carry k = 1.5 times the BAL end's admittance, half of every load common to both ends
   and 1.5 times every load on BAL alone fall to C_ANT. At tt the array needed about
   0.62 pF, and with MIM 11% low at ff_hot more than its 0.585 pF top.

Fix
   A fixed 0.22 pF MIM at the antenna pad in the top level. The C_ANT array is
   unchanged, so its span rows still judge the array alone. The trim now picks C_ANT
   codes 14, 14 and 21 at tt, ss_cold and ff_hot.

Latch in the capacitor-array drivers
------------------------------------

Symptom
   At the ss corners the operating-point check of the C_BAL and C_ANT benches found a
   closed switch whose driver output sat low.

Cause
   The open switch's drain is biased high through 50 kohm from its driver. With a weak
   PMOS in the first inverter, a closed switch pulled its own driver low through that
   resistor.

Fix
   A first-inverter PMOS whose on-resistance is well below 50 kohm. Every array bench checks the
   gate and drain voltages at each code.

TX loss over its limit with gates coupled to the opposite sources
-----------------------------------------------------------------

Symptom
   With each LNA gate cross-coupled to the opposite source, as first planned, the TX to
   ANT insertion loss was 4.43 dB against the 4.0 dB limit, and the R_BAL null moved to
   99 to 101 ohm, near the top of the array (scratch front end at tt with a stand-in
   balance network).

Cause
   The body effect of the common-gate pair (gmbs about 0.1 gm) leaves a resistive
   common-mode input load of about 160 ohm on each coil end. The TX tone reaches both
   ends in common mode at the null, so that load takes TX power and, being the same on
   both ends rather than scaled by k, shifts the balance.

Fix
   Each gate is coupled to the opposite coil end, ahead of the input capacitor. The
   gates then take the whole input common mode while the sources take 0.82 of it, which
   cancels most of the body-effect current. The common-mode input resistance rose to
   1.8 to 4.5 kohm per side at 2.0 GHz, the loss fell to 3.2 dB and the null to 85 ohm.
   The differential input conductance is slightly negative from 0.15 to 1.1 GHz (down
   to -1.2 mS). A kick test with the real fixture decayed at tt, ss_cold and ff_hot in
   a scratch run, and the LNA has no stability bench yet (listed as pending).

Duplex transient too slow
-------------------------

Symptom
   The first duplex run at tt took 13.5 minutes on one thread against a 5 minute
   budget. Without a step limit it ran in about a minute but read the antenna gain as
   8.7 to 11.2 dB instead of 14.7 dB, and a 10 ps breakpoint grid took 5 minutes and
   stopped on time points that ngspice writes twice.

Cause
   A 10 ps maximum step held the whole 1.15 us run, wake-up included, at the tones'
   step. Left free, the error control let steps of a large share of a 2 GHz period
   through. A breakpoint every 10 ps cuts the step to a tenth after each one, so the
   tones ran near 2.3 ps.

Fix
   The transient runs with a 1 ns step limit, and a bench source puts a breakpoint
   every 40 ps from the tones on, which holds the step near 10 ps there. The waveforms
   are read with the shared table reader, which keeps the last of a repeated time
   point. The run takes 1.5 minutes and gives 61.7 dB at tt, as the 10 ps run did.

Supply ring read from numerical noise
-------------------------------------

Symptom
   With a 1 ns step the supply bench read an active ring of 0.095 uA at ff_hot, just
   under the 0.1 uA below which the averages are taken.

Cause
   Numerical noise of the long step, not the supply network. The raw supply current
   also carries 31 to 42 uA spikes at every clock edge, so a ring taken on it would
   never fall under 0.1 uA.

Fix
   The supply bench holds its step to 0.25 ns and takes the ring as half the
   peak-to-peak of the per-period averages over the averaging window.

Open capacitor switches over the supply
---------------------------------------

Symptom
   A 30 ns transient at ff_hot with the 0 dBm TX tone showed an open C_BAL switch's
   drain at 2.16 V, above the 1.98 V top of the supply range, across a 1.8 V device.

Cause
   The first inverter held an open switch's drain at vdd through the 50 kohm bias
   resistor, and the MIM unit carries about 0.86 of the coil end's 0.25 V swing onto
   that drain.

Fix
   Each bit of C_BAL and C_ANT drives the bias resistor from a minimum NMOS follower on
   the first inverter's output, so an open drain sits a threshold below vdd (1.36 V at
   tt) and a closed switch turns its follower off. The stress bench shows every open
   drain's junction reversed over the swing at all four corners.

Wake-up envelope upset by clock edges
-------------------------------------

Symptom
   The first wakeup run with an antenna tone read the tone's amplitude at the LNA output
   over 2 ns windows. It wandered by 0.2% between windows, but jumped by 7% in the
   windows that held ready's rising edge and by 6% in one that held a clock edge, so the
   envelope never stayed within 1% and the bench failed at tt.

Cause
   Each logic edge kicks the chip's supply and ground, and a 2 ns window's DFT at
   2 GHz picks up a large share of that broadband kick.

Fix
   The tone runs at 77 times the 26 MHz clock (2.002 GHz) and its amplitude is taken
   over each whole clock period, so every window holds exactly one rising and one
   falling clock edge and the kicks add the same to each. The envelope then settles
   within 0.2% and gives 571 ns at tt, against 703 ns for the tail current.

Supply bench on the critical path of CI
---------------------------------------

Symptom
   In a clean clone on 8 cores the supply bench took about 16 minutes on one thread for
   its 5.1 us transient at a 0.25 ns step limit, the longest single run of the sign-off.

Cause
   One run held the 0.25 ns limit that only the active current needs through the
   2 us of power-down as well. Most time points, though, come from the clock edges
   rather than from the limit: a first split into two runs in one deck kept 15,169 and
   20,586 time points on the schematic at tt and saved little.

Fix
   The supply bench is a command bench that runs the active current (2.2 us at 0.25 ns)
   and the power-down current (3.3 us at 1 ns, where about 1 uA leaves the averages well
   under the ring limit) as two ngspice runs side by side, one thread each, and the
   longest benches are listed first in the configuration. In the CI run of commit
   026b9be, on the extraction, the bench took 16 minutes and the whole of CI 26 min 17 s.

Benches timed out under load
----------------------------

Symptom
   A clean-clone CI run made while the crossed-corner runs shared the machine failed on
   the wakeup row, not measured at every corner, and several crossed-corner runs of the
   stability, stress and wakeup benches were not measured either.

Cause
   On the extraction a wakeup run with the first tone needed more than 16 minutes of
   CPU, and with more simulations than cores it passed signoff's default limit of 30
   minutes a run. The
   stability and stress benches had limits of 10 and 5 minutes.

Fix
   The antenna tone of the wakeup bench starts 50 ns later and the run ends at 1.3 us
   instead of 1.45 us, and each long bench gives its limit in the configuration (supply
   and wakeup 45 minutes, duplex and stability 30, stress 20). The runs that were not
   measured were run again. No figure's limit changed.

LNA gates over the supply in power-down
---------------------------------------

Symptom
   With the TX on and both enables low, the input pair saw 2.21 V gate to drain and
   2.05 V drain to source at ff_hot.

Cause
   The gates were pulled to vss but follow the TX common mode through the 1.58 pF
   cross-coupling capacitors, while the drains stay at vdd through the tank.

Fix
   The gate bias line is parked at vdd by a PMOS pull-up, a series PMOS opens the level
   shift so that no current flows into the reference diode, and two NMOS switches hold
   the shift node and the sink gate at vss. The pair now sees 0.24 V gate to drain.
   The sink then holds 1.5 to 1.95 V in power-down, which adds about 0.3 uA of leakage
   at ff_hot.

LNA drain junctions over the supply when active
-----------------------------------------------

Symptom
   The stress bench read 2.043 V drain to bulk on the input pair at ff_hot with the LNA
   active.

Cause
   The pair turns the TX common mode at its sources into drain current, which swings
   both drains by about 80 mV around vdd at the output tank's centre tap.

Fix
   A 12.3 ohm resistor feeds the centre tap, so the drains sit about 0.1 V below vdd,
   and 5.4 pF holds the centre tap at 2 GHz so that the resistor adds no common-mode
   impedance or noise. The drain junction now reaches 1.893 V.

Tail sink in triode at ss_cold
------------------------------

Symptom
   Over the duplex tone window at ss_cold the tail swung from 0.158 to 0.495 V, and
   duplex isolation was 54.5 dB against 71 dB in the AC trim.

Cause
   The constant-gm reference falls to 35 uA at ss_cold, which shrinks the IR level
   shift that sets the gates, and the sources carry 0.18 V of TX common mode.

Fix
   A narrow series PMOS takes part of the level shift, and its resistance rises at cold.
   The tail now swings from 0.244 to 0.598 V and duplex isolation is 59.2 dB at ss_cold.

Stability bench disturbed before the kick
-----------------------------------------

Symptom
   The open and shorted antenna runs showed millivolt disturbances at the output from
   the start, before any kick.

Cause
   A second transient in one control block starts from the state that the first left,
   and the output difference written as two 9-digit node voltages is quantised near
   10 nV.

Fix
   The bench resets the circuit before each termination's run and writes the
   differential output as its own vector.

Extraction moved the array spans
--------------------------------

Symptom
   On the first extraction of the drawn arrays, C_ANT at code 0 rose from 0.177 to
   0.287 pF against the 0.2 pF limit, and the largest R_BAL step rose from 0.185 to
   0.260 ohm against 0.25 ohm, both at tt.

Cause
   The MIM units' own plate and edge capacitance and 67 fF of wiring at ant added about
   as much as the 80 fF fixed part of C_ANT. The small R_BAL bits' drains carry 0.5 to
   1 fF of wiring each, which at 2 GHz shunts an open 64 kohm bit, so the bit weights
   no longer held.

Fix
   The fixed 80 fF moved from the array to the pad at the top level, the C_ANT switches
   were narrowed from 1.15 to 0.92 um a finger (closed Q 27 at tt), and the top plate
   stripes are shared between columns. R_BAL bits 0 to 4 were retuned against the
   extraction, so each keeps its binary weight within 0.1% at 2 GHz. On the extraction
   at tt C_ANT spans 0.176 to 0.674 pF and the largest R_BAL step is 0.167 ohm.

Device stress at ff_hot, out of reach by the supply's own ripple
-----------------------------------------------------------------

Symptom
   The device_stress row (largest terminal voltage of any balance switch or LNA MOS
   with the 0 dBm TX on, at most 1.98 V) misses at ff_hot, where the board supply is
   1.98 V.

Cause
   With the TX on, the chip's own vdd to vss peaks at 1.981 to 1.983 V from supply
   ripple at 2 GHz, and chip vss bounces 17 to 20 mV against board ground, from the
   RF return current in the three downbonds. Every inverter across the supply and every
   gate driven from the board-referenced code and enable sources therefore reads a few
   mV over 1.98 V at ff_hot, whatever the RF design does. A closed R_BAL switch adds
   more, because its gate sits at vdd while its drain carries the bit's RF current
   through the on-resistance.

Attempts
   1. NMOS followers bias the open C_BAL and C_ANT drains a threshold below vdd
      (schematic runs). The open switches fell from 2.2 V to inside the supply, and
      max_v at ff_hot fell to 2.210 V, set by the LNA pair in power-down.
   2. An undamped 18 pF MIM across vdd and vss beside the damped decap (schematic
      runs). The chip's supply peak fell from 1.988 to 1.986 V active, and the drivers
      from 2.005 to 2.003 V.
   3. The LNA gates parked at vdd in power-down and the LNA drains dropped 0.1 V below
      vdd. The pair fell from 2.21 to 0.24 V gate to drain, and max_v at ff_hot fell to
      2.009 V (CI run of commit 026b9be). The worst device is now a closed R_BAL
      switch, whose gate sits at vdd while its drain carries the bit's RF current
      through the on-resistance, and the rest read 1.981 to 2.000 V, across the supply
      or driven from the board-referenced sources.

   4. Every code and enable pin driven from a kit buffer on the chip's own vdd and vss
      instead of board-referenced sources (``signoff sim`` stress runs of the fourth
      release). max_v at ff_hot moved from 2.009 to 2.0087 V, set by the same closed
      R_BAL switch (bit 2, gate at the 1.98 V supply, drain dipping to -27 mV), so the
      bounce read through the board-referenced drivers was not what set the row.

   The row stays printed as unmet at ff_hot with its best figure, on the pending list.
   It is met at tt, ss_cold and ss_hot. A closed R_BAL switch could be kept inside the
   supply only by a gate drive below vdd or a much wider switch, and the supply ripple
   leaves no margin for either at a 1.98 V supply.

   The least-loss trim code of the fourth release's second part (R_BAL 73, C_BAL 2,
   C_ANT 20 at ff_hot) reads 2.0094 V in the CI run of commit efa9851, from the same
   kind of closed R_BAL switch. That is a new code, not a new attempt.

Model isolation 4.9 dB off with the supply left out
---------------------------------------------------

Symptom
   The first behavioural model missed model_isolation at tt: 47.5 and 54.6 dB at 1.94 and
   2.06 GHz against the transistors' 50.7 and 49.7 dB, an error of 4.9 dB against the
   2 dB limit (model bench, ``signoff sim`` at tt on the extraction).

Cause
   The LNA's output admittances were referred to vdd and every other current to vss, and
   neither block had a supply port. The block runs hold vdd and vss at one AC ground,
   while in the fixture the chip's vdd moves against vss at 2 GHz, and the bridge null
   needs its admittances to about 0.1%. Runs that swapped one block at a time showed
   that the LNA model carried most of the error. With an ideal supply and ground in the
   fixture the same model agreed with the transistors to 0.001 dB.

Fix
   Every voltage of both modules is referred to vss, and the supply is a port of its own:
   the LNA has supply tables against its input and output common mode, and each array
   has port and supply tables from a second block run that drives its supply. The error
   is now 0.64, 0.42, 0.49 and 1.49 dB at tt, ss_cold, ss_hot and ff_hot. At ff_hot
   most of the remaining error comes from the arrays' model, shown by a run with the
   transistor LNA and the model arrays.

LNA noise fit with a negative white level
-----------------------------------------

Symptom
   The first noise fit of the LNA model stopped with a negative white noise level.

Cause
   The 1/f coefficient was taken from the output noise at 1 MHz. Down there the thermal
   noise of the 5 kohm gate bias resistors reaches the gates, since the cross-coupling
   capacitors no longer shunt them, and a 1/f line through that point overstated the
   noise at 2 GHz.

Fix
   The 1/f coefficient comes from the rise between 1 and 10 kHz, where the flat
   resistor noise cancels, and the white level is the rest at 2.0 GHz. The model's noise
   figure is now within 0.25 dB of the transistors' at every corner.

OpenVAF crash on the table function
-----------------------------------

Symptom
   OpenVAF 23.5 panicked in its linearisation pass on the first admittance module.

Cause
   The coefficient function selected its result with a ``case`` on an integer argument
   and was called inside the contribution statement.

Fix
   One function returns the tabulated current from the voltage and its scaled
   derivatives, with ``if`` on a real argument for the quadratic's coefficients. Tests
   compile both modules and compare them with a known network in ngspice.

Sequencer net read as ground
----------------------------

Symptom
   Writing the routed sequencer netlist, a Yosys net named ``_00_`` came out as node
   ``00``, which ngspice reads as ground (shown with a two-element deck).

Cause
   The netlist writer stripped the characters that SPICE does not read plainly and kept
   a name that began with a digit. The synthesised netlist had no such net, so no
   earlier bench was affected.

Fix
   A name that begins with a digit gets an ``n`` in front. The synthesised netlist is
   written byte for byte as before, and a test covers the case.

CI over its 30-minute aim
-------------------------

Symptom
   The CI run of commit 3ee991d took 31 min 41 s, and the run of commit fb9c0d4, with
   the same circuits and benches, 37 min 44 s, against 26 min 17 s for commit 026b9be
   and the 30-minute aim.

Cause
   The build now takes the sequencer through the OpenROAD flow (129 s on one thread),
   and signoff starts the trim, duplex and wakeup runs before the supply bench, which
   began 9 to 10.5 min into the kelbal configuration and then took 18 to 22 min with its
   two transients beside the wakeup runs, on the routed sequencer with its clock tree.

Fix
   None in this release. Because the supply bench must simulate the routed netlist, the
   flow stays in the build. The supply bench remains the critical path.

Stability kick into a node that the top level does not bring out
-----------------------------------------------------------------

Symptom
   Moving the stability bench into a command bench at the trimmed code showed that the
   old deck's operating point put its node bal at exactly 0 V, apart from the real BAL
   node xdut.bal.

Cause
   The deck connected its kick source from bal to ant at the top level, but kelbal
   keeps BAL inside, so the top-level bal was a node of its own that only the source
   touched. The kick therefore charged ANT alone, single-ended, and the ring figures of
   the first three releases come from that kick at mid-scale codes.

Fix
   The kick runs from xdut.bal to ant, and the operating point of a scratch run showed
   that this node is the real BAL node. At the trimmed code the ring reads -125.0 to -141.4 dB
   over the corners (``signoff sim`` stability runs), so the row was met either way.

Composed arrays that did not add up
-----------------------------------

Symptom
   The coverage bench's first composition, with each array's admittance taken as the
   all-open admittance plus the sum of each closed bit's change, missed the transistor
   runs by 0.51 dB and 3.2 degrees, and at the 50 ohm null the TX gain by 7.9 dB and
   13 degrees at tt (scratch runs of the bench while it was built).

Cause
   Two causes. The extracted C_BAL and C_ANT arrays couple drain to drain by up to
   12 fF (C_ANT bits 3 and 4), so a closed bit changes its neighbours' open residue and
   the bits do not add: the sum read 5.2% high for C_ANT and 6.9% high for C_BAL at
   code 31. And the block runs biased the arrays at the board's 1.8 V, while the chip's
   own vdd to vss sits 1.2 mV lower, which moves a closed switch by about 1e-4, enough
   to spoil a null deeper than 60 dB.

Fix
   C_BAL and C_ANT are tabulated at all 32 codes, and R_BAL keeps the sum over its bits,
   which add within 2e-5. The front end with ports is solved first, and the arrays run
   at its own supply and port levels. The check now agrees within 0.002 dB and 0.004
   degrees at tt and ff_hot, and within 0.52 dB and 4.3 degrees at tt for nulls of 65 to
   76 dB placed by hand with R_BAL at 511.


Sign-off over its CPU budget
----------------------------

Symptom
   The review of the third release found that the run times of signoff/kelbal.toml in
   its clean-clone CI run added up to more than the 150 CPU-minutes that let a 2-core
   machine finish CI within 120 minutes (design review, finding 25).

Cause
   The supply bench ran its active and powered-down transients at both corners that
   judge it, though each row needs only one of them, and each ran well past its window.
   The stability bench ran three 85 ns transients with gear at up to 5 ps. The wakeup
   and duplex runs are set by their 2 GHz tones and by the supply ringing after each
   clock edge.

Fix
   The supply bench runs the active transient only at tt and the powered-down one only
   at ff_hot, and ends each after its window; the wake-up run ends three tone windows
   after ready; the stability bench runs the trapezoidal rule at 12.5 ps from a kick at
   5 ns to 65.5 ns. Doubling the duplex bench's breakpoint spacing to 80 ps was tried
   and reverted, because it read the isolation 5 dB low at tt (51.8 against 56.7 dB in
   ``signoff sim`` runs). In the clean-clone CI runs of commits 63c4a2d, 4c36c91 and
   55419d6 the configuration used 98.4, 107.5 and 90.2 CPU-minutes, and its run
   folders' times add up to 97.4, 108.1 and 89.2 min.

Duplex isolation moved by how its breakpoint times were written
---------------------------------------------------------------

Symptom
   Sharing one breakpoint-grid writer between the duplex and supply benches moved the
   duplex isolation by 0.06 to 0.32 dB (56.986 to 56.928 dB at tt, 64.858 to 64.537 dB
   at ss_cold) in the clean-clone CI run of commit 9c0e7dc, although the grid's times and
   levels were the same numbers.

Cause
   The shared writer printed each time with six digits after the point (1.000040e-06)
   where the duplex bench printed five (1.00004e-06). ngspice turns the two spellings
   into doubles that differ in the last bit, which moves its time steps, and the duplex
   isolation, taken from two tones 57 dB apart, follows the step sequence by a few
   tenths of a dB. The powered-down and active currents and every other figure of that
   run were unchanged.

Fix
   Each bench keeps its own grid writer, as before, so the duplex figures are again
   those of the runs of commits 63c4a2d and 4c36c91 (CI run of commit 55419d6). The sensitivity stays: a few
   tenths of a dB against a margin of 17 dB to the 40 dB limit.

Sign-off at its CPU budget on a slower machine
----------------------------------------------

Symptom
   A clean-clone CI run of commit 84e3aeb on a 2.0 GHz machine took 247 CPU-minutes
   for signoff/kelbal.toml, where the speed probe takes 82 s (design review, finding 38).
   With the arrays simulated from their merged-finger netlists alone, a ``signoff run``
   of the configuration in the working tree of commit d484e35 still came close to the
   150-minute budget once scaled by the probe. That run was not on a clean clone, so
   its times are not given.

Cause
   ngspice on these machines factors the matrix with Sparse 1.3 unless told otherwise.
   The transients hold about 4250 equations, and ``rusage`` on the first 396 ns of the
   wake-up run at tt put about a third of the analysis time into factoring and solving.
   Every clock edge also costs about 100 time points with steps down to a fraction of a
   picosecond, and a quarter of the time points are rejected, so the step count could
   not come down without loosening the step control, which was not done. In scratch
   runs, integrating with gear in place of the trapezoidal rule took longer over the
   whole wake-up run, and bypassing unchanged devices added time points, so neither was
   kept.

Fix
   Every transient deck (wakeup, duplex, supply, stress and stability) sets
   ``.option klu``, so KLU factors the matrix. In ``signoff sim`` runs at one corner
   each, every figure of those benches was unchanged except the duplex isolation at tt,
   58.793 against 58.886 dB, which follows the step sequence as the entry above says.
   .noise keeps Sparse 1.3, because KLU breaks it. The clean-clone CI run of commit
   efa9851 used 71.7 CPU-minutes for the configuration, 137.9 minutes scaled by the
   probe's 42.65 s alone after the run (README, Benchmark).

Least-loss search, first cut
----------------------------

Symptom
   The first cut of the least-loss search failed two of the search's own tests. With
   the R_BAL null 19 LSB above the array's top, it returned C_BAL 31 and flagged C_BAL
   as out of range beside R_BAL. With a budget of 20 evaluations it crashed before its
   first evaluation.

Cause
   Where no solution lies inside the arrays, the Newton step took the one nearest to the
   ranges, and the C_ANT coupling into the real part made each higher C_ANT a hair
   nearer, so the step climbed to the top of C_BAL, where a code that is not deep flags
   its end arrays. The 20 evaluations kept back for the refinement were the whole
   budget.

Fix
   Solutions equally far outside to the LSB are taken at the lowest C_BAL, and the
   refinement keeps back at most a quarter of the budget. A search that reaches no
   55 dB code has no refinement, so its coordinate search gets the whole budget.
   tests/test_trim.py (the beyond-the-top and budget tests).

R_BAL's widened span, first cut
-------------------------------

Symptom
   The first 11-bit R_BAL (a 520 ohm base, bits 9 and 10 with switches at three tenths
   of the bit) missed the locked step row on the schematic at tt, 0.299 against
   0.25 ohm, and added 48.5 to 56.6 fF at BAL over the four corners against the 50 fF
   budget. At ss_cold its bit-9 carry left a gap of 15 to 18 LSB.

Cause
   Bit 9's carry sat at 100.2 to 99.9 ohm, just inside the 60 to 100 ohm window of the
   step row, and the new bits, whose switches carry a larger share of their resistance
   than those of bits 0 to 8, do not match them. The switches also drift differently
   from the resistors over the corners: the new bits are about 1.5% stronger at
   ss_cold, where the carry then opens a gap, and weaker at ss_hot and ff_hot, where
   it overlaps.

Fix
   A 580 ohm base puts bit 9's carry at 102 to 104 ohm at tt. The new switches are a
   third of their bits, which brings the added capacitance to 41 to 48 fF, and bits 9
   and 10 are made about 1.6% and 1% weaker at tt, so the ss_cold gaps fall to 6 and
   15 LSB (1% of the conductance at their carries) and the other corners overlap. The
   step row reads 0.198 ohm at tt, and R_BAL spans 29.9 to 559 ohm at tt and 37.3 to
   636 ohm at ss_hot (``signoff sim`` of the rbal and rbal_reach benches, and a sweep
   of the carries at every corner, all on the schematic).

Coarse C_BAL switch Q at ss_hot
-------------------------------

Symptom
   The first coarse C_BAL bank, switched for a closed Q of 15 at tt, gave a Q of 8.8 at
   ss_hot, under the floor of 10.

Cause
   The switch's on-resistance rises by about 60% from tt to ss_hot (1.62 V, 105 C),
   while the MIM rises by 11%.

Fix
   Switches 17% wider (14 and 28 fingers of 2 um): Q 17.6 at tt and 10.1 at ss_hot.
   The open residue rose from 36 to 41 fF at tt and 45 fF at ss_hot, inside its 50 fF
   row on the schematic. As drawn it missed that row, and the entry on the drawn core
   below narrows the switches again, so the Q floor stays unmet (signoff/pending).

ANT pad shunt after the coarse C_ANT bank
-----------------------------------------

Symptom
   With the 0.29 pF pad MIM taken out for the coarse C_ANT bank's open residue, the
   ANT pad at code 0 read 0.50 pF at tt against 0.54 pF before, while the widened
   network's new capacitance at BAL needs about 0.14 pF more at ANT.

Cause
   The residue (0.34 pF at tt) replaces the former shunt, but the ANT end must also
   carry k = 1.5 times the 80 to 100 fF that R_BAL's new bits and the coarse C_BAL
   bank add at BAL, or the 50 ohm antenna's fine C_ANT code climbs toward its top.

Fix
   A 0.08 pF MIM stays at the pad beside the residue. With both banks at code 0 the
   trims on the schematic then take fine C_ANT codes 6 to 14 over the four corners.

Drawn widened core over its capacitance budget
----------------------------------------------

Symptom
   The first drawing of the widened core passed DRC and LVS, but the coarse C_BAL
   bank's open residue read 63 to 71 fF against its 50 fF row, the core carried
   0.331 to 0.373 pF at BAL with every bit open against 0.30 pF, and the trim on the
   extraction read tx_loss 3.917 dB at ss_cold and 3.873 dB at ss_hot against the
   3.85 dB that the widened network must keep. The new capacitance at BAL was 161 fF at
   ss_cold against the 100 fF budget.

Cause
   The layout added 37 fF to R_BAL's new bits and 26 fF to the coarse bank over their
   schematics: 120 heads of the 60 narrow resistor units of bits 9 and 10, their drain
   bars, and in the bank about 0.4 fF of drain-to-source coupling a switch finger and
   2.4 fF a MIM bottom plate. The coarse C_ANT residue also came out at 0.47 to 0.54 pF
   against 0.31 to 0.38 pF on the schematic, so with the 0.08 pF pad MIM the ANT end
   carried more than the balance needs, and the trim raised C_BAL to code 2 to match.

Fix
   Bits 9 and 10 are five short units, three of them 5.73 um wide, in place of 60
   narrow ones. A body shorter than 0.51 um cannot be drawn (the heads merge), so a
   narrower unit beside the wide ones in each bit trims its weight. The wide units also
   track bits 0 to 8 better over the corners: the carries now overlap, or leave at most
   5 LSB, at every corner. The layout splits each switch column's contacts between
   drain and source, centres C_BAL over its switches, puts R_BAL's heavy bits next to
   where BAL leaves the array and joins the arrays' buses at one height. The coarse C_BAL switches are narrowed to what the
   bank's 50 fF row allows as drawn (8 and 16 fingers), which gives a closed Q of 10 at
   tt and about 6 at ss_hot. The pad MIM is gone, as the plan had it, so the coarse
   C_ANT residue is the whole fixed pad shunt.

Series element at the TX pad
----------------------------

Symptom
   The plan held a series inductor at the TX pad in reserve, to tune out a TX port of
   54 - j43 ohm and gain about 0.3 dB of insertion loss. On the schematic at ss_cold the
   half of the kit's ind_05_125 (2.9 nH) in series raised tx_loss from 3.632 to
   4.444 dB, and a 1.8 pF MIM in series raised it to 5.184 dB.

Cause
   The TX port of the built front end at the trimmed code is 22.7 - j8.1 ohm at
   ss_cold (AC run of the trimmed schematic), not 54 - j43 ohm. Its mismatch to the
   50 ohm source (about 0.7 dB) lies in the real part, which no series reactance
   corrects.

Fix
   None is fitted. The widened network holds tx_loss by its capacitance alone (the
   entry above). A match of the real part would need a shunt element at the pad as
   well, and it would raise the TX swing on every switch, where device_stress is
   already open at ff_hot.

Closed R_BAL switches at exactly 0 V
------------------------------------

Symptom
   In the clean-clone CI run of commit 55d387f, model_isolation read 2.19 dB at ss_hot
   against 2 dB, and the coverage bench's check of its composition against transistor
   runs failed at tt, 5.31 degrees against 5 on the TX gain at the trim of antenna
   vswr20_7 (a 95.9 dB null), so signoff kept no coverage figure at any corner. A first
   coverage run at ff_hot had failed its check in the same way (7.96 degrees at a
   68.5 dB null).

Cause
   A closed R_BAL switch carries no DC current, so its drain sits at exactly the DC
   level of its source, give or take the solver's rounding. At 0 V from drain to source
   the kit's model splits the gate charge by the sign of that rounding: R_BAL at code
   799 read 1.141910e-2 + 1.290202e-3j S with BAL at +1 nV and 1.140939e-2 +
   1.211789e-3j S at -1 nV, about 5 fF apart. The model's array copies held BAL at 0 V
   and the front end left it wherever the solver settled, so the model carried a
   residual 54 dB under the antenna gain at ss_hot. Bits 9 and 10, whose switches carry
   a third of their bits, made the step large enough to show. Scratch decks at the
   trimmed code found it: each block's table agreed with the block alone within 4e-6,
   the model with the ANT arrays swapped for transistors kept 4e-6, and with the BAL
   arrays swapped it moved by the whole residual, even with ideal supply and ground
   bondwires.

   R_BAL's composition, added one bit at a time from single-bit runs, was also 6.6e-5
   off the extracted array at code 211 at ff_hot, where drain wiring of neighbouring
   bits couples.

Fix
   A long PMOS at the top level (w = 0.42 um, l = 15 um, gate at vss) feeds BAL 0.4 to
   1.1 uA, which holds it about 0.1 mV above vss, so every closed switch has a definite
   drain. The model bench holds each array copy's port at the front end's own DC level
   of its node, as the composition already did, and the rbal benches hold their port at
   0.1 mV. R_BAL is composed from two groups of bits (0 to 5 and 6 to 10), each
   tabulated at every code of its own, which agrees with the extracted array within
   5e-6. ``signoff sim`` runs on the drawn core then gave model_isolation 0.026, 0.086
   and 0.052 dB at tt, ss_hot and ff_hot, and the coverage check at tt 0.57 dB and
   3.13 degrees. The rbal bench's r_max, whose last digits had followed the same
   rounding, reads 547.38 ohm at tt.

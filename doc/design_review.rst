Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete cases by
hand and with small numerical models of the bridge, and ran no circuit simulation. The
plan was then fixed. The table gives each failing case, its severity, the fix and the
test or run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An unsigned successive approximation on the TX gain keeps the R_BAL MSB when the
       null sits at code 138 (code 256 already beats code 0) and stops at 71 ohm with
       25 dB. A plus or minus 2 window on all three arrays also needs 125 evaluations.
     - high
     - Search on the signed bridge error with Newton steps from probes, a lattice pass
       over the C_BAL and C_ANT pairs, then a coordinate search of 2 LSB, at most 80
       evaluations. A best code at an array end fails as no null in range.
     - tests/test_trim.py (nulls at R_BAL codes 127, 128, 255 and 256, nulls outside
       each array); trim bench at every corner
   * - 2
     - C_ANT as 0.2 pF fixed plus 31 units of 12.9 fF ends at 0.5999 pF before switch
       loss, and the off units leave 0.21 to 0.27 pF at code 0, so both span rows fail.
     - high
     - 0.08 pF fixed plus a 5-bit array of 20 fF LSB.
     - cant bench (cant_span_low, cant_span_high)
   * - 3
     - A bare 100 ohm R_BAL base sits exactly on the 100 ohm limit at DC, and at 83 ohm
       with res low at -40 C, against a balance near 82 ohm.
     - high
     - 110 ohm base, spans measured as 1/Re(Y) at 2.0 GHz.
     - rbal bench (rbal_span_low, rbal_span_high, rbal_step); trim bench at ss_cold
       and ff_hot
   * - 4
     - R_BAL switches at 3% of their bit add 116 fF to BAL, and at ff_hot the best code
       gives 31.7 dB.
     - medium
     - Switches near 10% of their bit (about 40 fF on BAL), C_ANT top raised to 0.70 pF.
     - rbal bench prints the array capacitance at both code ends; trim bench at ff_hot
   * - 5
     - A free-running 26 MHz clock on 8 flops draws 6 to 8 uA at ff_hot, past the 5 uA
       power-down limit, and a digital co-simulation would draw nothing from vdd.
     - high
     - wake_seq synthesised to sky130_fd_sc_hd and simulated as transistors on vdd,
       its clock gated to all but the pd synchroniser while OFF.
     - supply bench at ff_hot (idd_powerdown)
   * - 6
     - Resistive LNA loads are held near 320 ohm by the TX common mode, so the LNA
       noise factor is at least 1.75 and NF at ss_hot reaches 7.5 to 9.0 dB.
     - medium
     - Tank loads from the kit's centre-tapped inductor, LNA designed first at ss_hot.
     - trim bench noise_figure at ss_hot
   * - 7
     - A lossless decap on 1 nH rings for about 400 us after power-down removes 5 mA,
       so a 200 ns average reads up to 10 uA whatever the leakage.
     - medium
     - 0.1 ohm in the supply wire and a damping resistor in series with the decap,
       current averaged over whole clock periods once the ring is below 0.1 uA.
     - supply bench prints the ring amplitude beside idd_pd_ua
   * - 8
     - Isolation 60 MHz off the null moves 5 to 13 dB for a 0.5% error in a fitted
       R_BAL, so a per-bit model cannot agree within 2 dB.
     - medium
     - The model runs at the transistor code with the balance admittance tabulated
       from that corner's block AC runs at 1.94, 2.00 and 2.06 GHz. The arrays and the
       LNA also get a supply port, because the chip's vdd moves against vss at 2 GHz
       (doc/failures.rst, model isolation with the supply left out).
     - model bench (model_isolation), every corner; tests/test_model.py
   * - 9
     - The coil values read as self-inductances give k = 1.27, read as T-branch values
       a 54 - j43 ohm TX port with 0.7 dB mismatch.
     - low
     - Self-inductances 1.91 and 3.76 nH with coupling 0.67 (k = 1.5), insertion loss
       budget 3.0 dB.
     - tests/test_coil.py; trim bench tx_loss
   * - 10
     - A one-point .noise writes no integrated noise, so "total input noise" does not
       exist.
     - low
     - NF from inoise_spectrum at 2.0 GHz over 4 k T0 50 ohm.
     - tests/test_measure.py (resistive divider with a known noise figure)

Second review
-------------

A later reading of the plan and the specification, with nothing simulated, added the
case below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The power-down current is judged on the Yosys gate netlist, which has no clock
       tree. The routed sequencer adds clock buffers and wire ahead of the clock gate
       that keep toggling at 26 MHz in OFF. The 1.5 uA left in the budget allows only
       29 fF of extra switched capacitance at 1.98 V.
     - medium
     - The routed netlist with its clock buffers and wire capacitance must replace the
       gate netlist in the supply bench, and the flow must keep only small buffers
       ahead of the clock gate.
     - supply bench (idd_powerdown) on the flow's routed netlist with each net's
       extracted wire capacitance: 1.172 uA at ff_hot (CI run of commit fb9c0d4)
       against 1.169 uA without the tree (CI run of commit 026b9be). The tree is built behind the clock gate only (three clkbuf_2), the
       free-running clock is a 4.06 fF wire, and the netlist writer fails on any
       buffer ahead of the gate other than clkbuf_1 or clkbuf_2 (tests/test_wake_seq.py)

Review of the first release
---------------------------

The first release was read as a designer reads it (netlists, decks, the wake-up
waveforms at all four corners, an AC probe of the whole front end at tt), and the change
of the LNA's gate coupling was given to a reviewer who had no part in it, with the
specification, the plan and the circuit, to work cases by hand. That review found the
low-frequency stability margin at tt sound and raised findings 13 to 15. The rest come
from the reading and runs. The change of the gate coupling has now had that review, so
it is no longer listed as open.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The trim search refused a valid null whenever its best code sat at an array end.
       A bridge whose null needs C_ANT at 31, with R_BAL and C_BAL inside, reached a
       bridge error of 7.5e-5 (82 dB) and still failed as "no null in range".
     - high
     - An end code is refused only when the null lies beyond the end: the error is more
       than twice the quantisation floor (half an LSB of every array), or the linear
       null of the end array lies more than one LSB past its span.
     - tests/test_trim.py (nulls at C_ANT 31 and 0 with the other arrays inside, which
       must pass and failed before the fix; nulls past each array's end, which must
       still fail)
   * - 13
     - Open C_BAL and C_ANT switches held their drains at vdd, so the TX swing put about
       2.2 V across them at ff_hot.
     - medium
     - Each bit's open drain is biased through its 50 kohm from an NMOS follower on the
       first inverter's output, a threshold below vdd (about 1.4 V at ff_hot, 0.7 V at
       ss_cold), so its junction stays reversed over the swing.
     - stress bench and the device_stress row, every corner, active and powered down
   * - 14
     - Powered down with the TX on, the LNA gates sat at 0 V and followed the TX common
       mode while the drains stayed at vdd, so gate to drain reached 2.21 V at ff_hot.
     - medium
     - A PMOS pull-up parks the gate bias line at vdd in power-down, a series PMOS
       opens the level shift so that no current reaches the reference diode, and
       0.98 pF on the bias line holds it still. The pair's gate to drain fell from
       2.21 V to 0.24 V at ff_hot.
     - stress bench (powered down); supply bench at ff_hot
   * - 15
     - At ss_cold the tail sink sat near 0.34 V under 0.2 V of TX common mode and went
       into triode on every trough.
     - low
     - Confirmed at ss_cold: the tail swung from 0.158 to 0.495 V over the tone window.
       Part of the level shift now sits in a narrow series PMOS whose resistance rises
       at cold, where the reference current is lowest, so the tail swings from 0.244 to
       0.598 V and duplex isolation rose from 54.5 to 59.2 dB at ss_cold. A wider sink
       was not used, because at a fixed reference current it gains nothing unless the
       gates rise too, and the reference output's headroom at ss_hot caps them.
     - duplex bench prints the tail voltage over its tone window (tail_min_v,
       tail_max_v)
   * - 16
     - The wakeup bench read the LNA outputs' DC level, which the tank holds at vdd, so
       nothing showed that the LNA's gain had settled.
     - medium
     - A -40 dBm antenna tone at 77 times the clock (2.002 GHz) runs through the
       wake-up, and its amplitude at the LNA output is taken over each clock period, so
       that every window holds the same clock edges. The wake-up figure is the latest
       of the reference current, the tail current and that envelope.
     - wakeup bench (output_ns beside iref_ns and tail_ns); tests/test_wakeup.py
   * - 17
     - No row showed the LNA's stability, though the cross-coupling gives a negative
       differential input conductance down to -1.2 mS from 0.15 to 1.1 GHz.
     - medium
     - The stability bench kicks the whole front end at the coil ends and reads the
       ring 50 to 60 ns later against the first peak, for a 50 ohm, an open and a
       shorted antenna.
     - stability bench (lna_stability), every corner
   * - 18
     - The README explained the R_BAL steps of 0.270 and 0.317 ohm at ss_hot and ff_hot
       as an artefact of an open switch at exactly 0 V, with no run behind it.
     - low
     - Shown by a run: with BAL offset by plus and minus 1 mV the largest step falls to
       0.204 and 0.204 ohm at ss_hot and to 0.238 and 0.234 ohm at ff_hot, against
       0.270 and 0.317 ohm at 0 V.
     - rbal bench at ss_hot and ff_hot with the port at 0 V and at plus and minus
       1.455 mV (scratch copies of benches/rbal.sp, not kept in CI)

Review of the third release
---------------------------

The third release was read as a designer reads it (a clean-clone CI run, every block's
netlist, the benches and their measurements, the datasheet's curves, and trims of the
extracted front end against antennas other than 50 ohm), and one reviewer who had no
part in the design read the netlists and benches for figures that could pass while the
circuit fails. The plan for the widened balance network was then reviewed on its own
(findings 26 to 30). Findings 26 to 29 are built in the fourth release's part 3, and
their rows name the clean-clone CI run of commit 86ed278 unless they say otherwise. The runs named below are ``signoff
sim`` runs of the fourth release's benches on the drawn arrays' extraction unless the
row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The trim search returned no code where the null lay just past an array end,
       even when the best code was usable (antennas of VSWR 1.3 to 1.5 reached about
       43 dB and still failed as no null in range).
     - medium
     - The search always returns its best code with that code's own error, and names
       the arrays whose null lies past their end (out_of_range). The isolation figure
       judges the code. The trim bench prints out_of_range, and the coverage bench
       counts the out-of-range trims on each circle.
     - tests/test_trim.py (a null one R_BAL LSB past either end returns the end code
       with its own error and at least 50 dB; the beyond-the-end tests now check the
       flag; a null inside is not flagged); trim and coverage benches
   * - 20
     - Every code and enable pin was driven from sources tied to board ground, so the
       devices they drive read the downbond bounce as stress.
     - low
     - Every code and enable pin of every bench is driven from a board source through
       1 kohm into a kit sky130_fd_sc_hd__buf_2 on the chip's own vdd and vss
       (kelbal/register.py writes the cell from the kit into the build). In the
       sequencer benches the enables come from wake_seq itself. device_stress at ff_hot
       moved from 2.009 to 2.0087 V, so the bounce was not what set it, and the row
       stays open: the worst device is still a closed R_BAL switch, gate at the 1.98 V
       supply and drain dipping to -27 mV.
     - stress bench at tt and ff_hot (1.8264 and 2.0087 V); at tt the trim chose the
       same code as before (147, 8, 18), its isolation at the null moved from 57.9 to
       60.2 dB and the largest R_BAL step from 0.167 to 0.175 ohm
   * - 21
     - An open R_BAL drain sits at the DC level of BAL, so the TX swing forward-biases
       its junction on every trough, and no figure reported it while the plan said
       every junction stays reversed.
     - low
     - The stress bench prints vforward_v, the largest forward junction voltage of any
       balance switch, active and powered down (0.231 to 0.236 V, an open R_BAL bit-5
       drain, powered down), and the datasheet says what it is and why it is harmless
       at 0 dBm. The text that every junction stays reversed now names the capacitor
       arrays only.
     - stress bench at every corner; tests/test_stress.py
   * - 22
     - The stress bench read its window 20 to 30 ns after the tone started while an
       open C_ANT bit-4 drain settles with a time constant of about 18 ns, and its
       drift was only logged.
     - low
     - The run fails when any net's mean over whole periods, or any device figure,
       moves by more than 5 mV from the window before. The tone starts from a DC
       operating point that already holds every open drain at its bias, so the time
       constant acts only on the small shift that the tone itself causes. The drift
       read 0.09 to 0.53 mV active and 1.10 to 1.87 mV powered down over the corners.
     - stress bench; tests/test_stress.py (4 mV passes, 6 mV and an 18 ns settle fail)
   * - 23
     - The stability bench kicked the front end at mid-scale codes, which put 56 to
       80 fF more on BAL than the trimmed codes. Reading it for this finding also
       showed that its kick went into a top-level node named bal, which the top level
       does not bring out, so the kick reached ANT alone.
     - low
     - The stability bench is a command bench that trims at its corner first and then
       kicks the real BAL node (xdut.bal) against ANT. It runs the trapezoidal rule at
       a 12.5 ps step from a kick at 5 ns to 65.5 ns, which agrees with gear at 2 ps
       within 0.25 dB of decay and 0.32% of first peak at tt.
     - stability bench (lna_stability) at every corner: -133.2, -127.3, -125.0 and
       -141.4 dB at tt, ss_cold, ss_hot and ff_hot
   * - 24
     - The ANT pad carried 0.30 pF of fixed MIM in two elements, while the datasheet
       showed only the C_ANT array.
     - low
     - One fixed MIM of 11.84 by 11.84 um in a pad subcircuit beside the pad's wiring
       estimate. The cant bench measures that shunt on a port of its own and prints
       pad_fixed_pf and pad_code0_pf (0.368 and 0.543 pF at tt), and the datasheet
       gives them beside C_ANT's span.
     - cant bench; datasheet, Antenna pad; tests/test_arrays.py
   * - 25
     - The kelbal configuration's run times added up to about 270 CPU-minutes, more
       than a 2-core machine can give within CI's 120 minutes.
     - high
     - Each transient runs only as long as its measurement needs, at the step that its
       fastest signal needs. The supply bench runs its active transient only at tt and
       its powered-down one only at ff_hot, the corners whose rows judge them, and ends
       each after its window; the wake-up run starts its tone one window before
       lna_en and ends three tone windows after ready, without a breakpoint grid that
       changed no time point; the duplex tones start at 1.0 us; the stability bench
       moved from gear at up to 5 ps over 85 ns to the trapezoidal rule at 12.5 ps over
       65.5 ns (finding 23). CI prints the configuration's CPU time and the sum of its
       run times.
     - CI run of commit 55419d6 on a clean clone: the kelbal configuration used 90.2
       CPU-minutes (5298 s user and 114 s system), its run folders' times add up to
       89.2 min, and it took 16 min 32 s on 8 cores (98.4 and 107.5 CPU-minutes in the
       runs of commits 63c4a2d and 4c36c91); README, Benchmark;
       tests/test_signoff_cost.py
   * - 26
     - R_BAL = k/Re(Y_ant) leaves out the 1.07 mS that the BAL end already carries, so
       VSWR 2.0 needs 41.6 to 192 ohm, and a 190 ohm base leaves 4 of 16 phases out of
       range.
     - high
     - R_BAL has 11 bits of the same 64 kohm LSB on a 580 ohm base. Bit 9's carry sits at
       102 to 104 ohm and bit 10's at 56 ohm at tt, both outside 60 to 100 ohm. The new
       bits' switches are a third of their bits, which keeps the capacitance that they
       add at BAL at 41 to 48 fF on the schematic.
     - rbal bench at tt (step 0.155 ohm, span 29.9 to 547 ohm); rbal_reach bench at
       every corner (rows at most 38.2 and at least 211.2 ohm: 37.6 ohm at ss_hot and
       494 ohm at ff_hot at worst); coverage bench, no out-of-range trim at ss_hot
   * - 27
     - Adding nominal coarse values to measured fine spans leaves out the off residue
       and the low MIM at ff_hot, so 17 to 21% of the VSWR 2.0 circle is lost.
     - high
     - cant_range (3 bits of 300 fF units) and cbal_range (2 bits of 160 fF units),
       measured as on minus off on their extraction at every corner.
     - cbal_range and cant_range benches at every corner (largest C_BAL step 0.174 pF,
       C_BAL span 0.399 pF and C_ANT span 1.52 pF at ff_hot, C_ANT steps 0.216 to
       0.285 pF); coverage bench at ff_hot (both shares 1)
   * - 28
     - Mid-range coarse codes add 0.17 to 0.46 dB of insertion loss at the 50 ohm
       antenna against the margin that remains.
     - high
     - The 50 ohm antenna balances with both coarse banks at code 0. cant_range's open
       residue replaces the pad MIM. The drawn core adds 75 to 85 fF at BAL with every
       bit open over the old core (0.288 pF at ss_hot against 0.203 pF), within the
       100 fF budget, after a first drawing added 161 fF (doc/failures.rst).
     - Trim bench on the schematic before drawing (3.45 to 3.63 dB, datasheet, Insertion
       loss budget); trim bench on the extraction, tx_loss 3.61, 3.79, 3.70 and 3.57 dB
       with both banks at code 0; balance_core row (c_bal_open at most 0.30 pF)
   * - 29
     - A composite coarse and fine code is not monotonic, so a Newton pair across a
       coarse step sees the wrong slope and a reachable null is reported out of range.
     - medium
     - Coarse and fine codes are separate coordinates with each bank's table at the
       corner, the neighbouring coarse code is retried near a fine end, and out of range
       is flagged only at the ends of the whole range.
     - tests/test_trim.py (nulls across each coarse step, a fine end that only the retry
       leaves, nulls just past the composite tops); coverage bench, 16 VSWR 2.0 trims a
       corner with one out of range at ff_hot
   * - 30
     - Checking the composed coverage against transistor trims by isolation alone
       fails spuriously, and a check at tt alone never looks at ff_hot or the range
       ends.
     - medium
     - The coverage bench compares the complex TX and ANT gains of the composition
       with transistor AC runs at the transistor trim's code and at plus and minus 2
       LSB of each array, at tt and ff_hot, for the antenna that needs the highest
       R_BAL and the two capacitance extremes, within 1 dB and 5 degrees, and fails
       otherwise. The composed arrays are biased at the front end's own DC levels, and
       the capacitor arrays are tabulated at every code, because drain-to-drain
       coupling in their extraction keeps their bits from adding.
     - coverage bench at tt and ff_hot (0.002 dB and 0.004 degrees at worst);
       tests/test_coverage.py

Review of the fourth release, part 1, and of the drawn LNA plan
---------------------------------------------------------------

Part 1 of the fourth release was read as a designer reads it (a clean-clone CI run of
commit 84e3aeb, the composition, the register buffers, the stability bench and the
coverage map), and the plan for the drawn LNA and bias was given to one reviewer with
the specification and the built netlists, who worked cases by hand and with small
numerical models. A later clean-clone CI run on a slower machine gave finding 38.
Finding 35 and the LNA and bias part of finding 36 belong to the drawn LNA and bias,
which are not built yet, so their rows name the test or run planned for them. The runs named below are ``signoff sim``
runs of the fourth release's part 2 on the drawn arrays' extraction unless the row names
the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The search kept the deepest null it found, and several codes null the bridge
       because only C_ANT - k C_BAL is fixed. At ss_hot it took C_BAL 17 and C_ANT 19
       (63.4 dB, tx_loss 3.91 dB) where C_BAL 9 and C_ANT 14 gave 58.5 dB and 3.73 dB.
     - high
     - The search takes the least C_BAL capacitance (the code itself on the
       transistors, the array's table in the composition) at which an evaluated code
       reaches 55 dB, and returns the deepest code of its neighbourhood. The Newton
       step aims C_BAL at the lowest code that keeps C_ANT 2 LSB inside its range in
       place of a fixed target of 8. Where no code reaches 55 dB the deepest is
       returned.
     - tests/test_trim.py (three lines of equally deep nulls return a code within
       2 LSB of their lowest C_BAL, and a bridge where no code reaches 55 dB returns its
       deepest); trim bench at every corner in the CI run of commit efa9851: tx_loss
       3.470, 3.601, 3.536 and 3.456 dB and iso_null 68.5, 71.7, 61.3 and 76.1 dB at
       tt, ss_cold, ss_hot and ff_hot (C_BAL codes 0, 2, 0 and 2), and 64.8 dB at worst
       over the ten mismatch samples at tt; a ``signoff sim`` run at ss_hot gave
       58.6 dB at worst over ten samples there
   * - 32
     - The coverage bench's transistor check met only antennas whose trims end at an
       array end, so the composition was never checked at a deep null.
     - low
     - The 50 ohm antenna, trimmed on the composition, joins the three check antennas.
     - coverage bench at tt and ff_hot in the CI run of commit efa9851 (0.041 dB and
       0.12 degrees at tt, 0.461 dB and 2.07 degrees at ff_hot, where the 50 ohm null
       is 76 dB deep);
       tests/test_coverage.py
   * - 33
     - The least-capacitance rule alone returns an unrefined code of 55 to 58 dB,
       whose centre residual tilts the band edges far enough to move the model's
       agreement past 2 dB at ff_hot.
     - high
     - The search refines around the least-capacitance code, with R_BAL and C_ANT
       within 2 LSB and C_BAL up to 2 LSB above it: one probe on each array gives local
       slopes, the six best-predicted codes are tried and a 1 LSB coordinate search
       inside the neighbourhood finishes. Twenty evaluations are kept for it.
     - tests/test_trim.py (the lines of nulls reach more than 65 dB, and on four
       bridges off the lattice the search returns a code up to 2 LSB above the least
       C_BAL that reaches 55 dB, within 1 dB of the deepest there by brute force); model
       bench in the CI run of commit efa9851
       (model_isolation 0.066, 0.087, 0.797 and 0.983 dB at tt, ss_cold, ss_hot and
       ff_hot; 1.424 dB at ff_hot in a ``signoff sim`` run before the arrays were merged)
   * - 34
     - The loss coefficient came from the lumped bridge (0.08 dB per 0.1 pF at BAL),
       while trims on the transistors showed about three times that.
     - high
     - The coefficient is measured on the transistors at every corner, by fixed MIM
       added at BAL with the code searched again and by closed fine bits along the line
       of nulls: 0.21 to 0.28 dB per 0.1 pF at BAL. The new fixed capacitance at BAL
       that keeps tx_loss at or under 3.85 dB at every corner is 100 fF, set by
       ss_cold, and the datasheet's loss budget gives it. The widened network was checked
       against it on the schematic before drawing and kept within it as drawn.
     - ``make loss`` (doc/loss_coefficient.rst, 24 points at four corners); datasheet,
       Insertion loss budget (the schematic check); trim bench of the CI run of commit
       86ed278 (tx_loss 3.79 dB at ss_cold at worst)
   * - 35
     - The noise figure is judged with no gate resistance, because the kit's nfet has
       rgatemod = 0 and the extraction is capacitance only.
     - medium
     - In the plan: pair gates contacted at both ends, and the cost of the computed gate
       and source resistance measured by a .noise run. Not built in this release.
     - Not yet covered. Planned: .noise run at ss_hot with the computed resistances in a
       copy of the schematic LNA, and the datasheet's noise budget
   * - 36
     - The example faults for the drawn LNA and bias change a connection or a size,
       which LVS catches, so they test no row.
     - medium
     - The coarse C_BAL bank carries the same kind of fault: a grounded metal 2 plate
       under its capacitors, which LVS passes and the bank's c_off row catches. The LNA's
       and the bias's belong to the fifth release and are not built.
     - cbal_range configuration's faults check in the CI run of commit 86ed278 (c_off
       0.056 to 0.062 pF at every corner against 0.05 pF); planned: the faults check of
       lna_core and bias
   * - 37
     - Magic extracts every finger as its own MOS, so each transient carried 402 array
       fingers, and the coarse banks and the drawn LNA and bias would add more.
     - medium
     - ``make merged`` writes each drawn array from Magic's netlist with its parallel
       fingers (the same nets, model, w and l) as one instance with m = N and
       mult = N, which keeps the fingers' combined mismatch spread, and keeps every
       capacitor. rbal goes from 75 MOS to 45, cbal from 96 to 30 and cant from 231 to
       30. Every configuration names the merged netlist with its extracted key, and
       signoff checks it against the schematic and Magic's capacitance.
     - tests/test_merge.py (the merged and Magic's netlists agree at every code of
       every array within a relative 1e-3, and within 1.4e-7 in the runs made while it
       was written); signoff runs of rbal, cbal and cant (the same figures but r_max,
       108.899 against 108.891 ohm, finding on signoff/pending); stability bench at tt
       (the same code and figures); README, Benchmark
   * - 38
     - The CPU budget was met on a fast machine only: a clean-clone CI run of commit
       84e3aeb on a 2.0 GHz machine took 247 CPU-minutes for the kelbal configuration,
       and a 2-core machine of that kind would pass CI's 120 minutes.
     - high
     - The budget is held on the slowest machine met, by scaling the sum with the speed
       probe (82 s of CPU on that machine). The merged netlists and KLU give the cut.
     - README, Benchmark: the CI run of commit efa9851 on a clean clone used 71.7
       CPU-minutes (71.4 min of run-folder time), the probe took 43.06 and 42.65 s
       alone before and after it, and the scaled sum is 137.9 minutes. KLU in every
       transient gave a third of the cut (doc/failures.rst). On the widened network
       the CI run of commit 7f1dc88 used 84.0 CPU-minutes with the probe at 47.19 s,
       145.9 scaled, and that of commit ab82593, with the same benches, 62.4
       CPU-minutes with the probe at 31.63 s, 161.8 scaled (README, Benchmark)
   * - 39
     - A code held while the supply moves; the trim procedure named only temperature.
     - medium
     - The datasheet: find the code again once the supply or temperature moves.
     - Not covered: no bench holds a code across the supply

Crossed corners
---------------

Before the corners were taken as closed, each block's shortest bench was run once at
nine corners that cross the locked ones (fast devices at the low supply and hot, fast
at the high supply and cold, sf and fs at both temperatures, and resistors and
capacitors against the transistors). No block stopped working. The only binding row
that missed is device_stress at ff_high_cold and ff_hot_rc_high, for the same reason
as at ff_hot. The table is in doc/corners.rst.

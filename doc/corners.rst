Crossed corners
===============

The sign-off runs every row at four locked corners: tt (1.80 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C), with resistors and
capacitors high at ss and low at ff. The specification's ranges also allow corners that
cross these, so each block's shortest bench was run once at nine crossings, outside CI,
by ``make crossings`` (scripts/crossings.py). The runs use the netlists that the
sign-off uses: the arrays from their capacitance extraction, the LNA and bias as
schematics. The locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.62
     - 105
     - low
   * - ff_high_cold
     - ff
     - 1.98
     - -40
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - -40, 105
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.62
     - -40, 105
     - typical
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 105
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 105
     - low

ss at 1.62 V and -40 C is the locked ss_cold and is run in CI. The sf and fs crossings
are taken at the low supply, where the headroom of the bias and the LNA is smallest.
The benches are rbal, cbal and cant for the arrays, trim (isolation, loss and noise
figure with the code trimmed at the crossing) and stability for the LNA, startup and
loops for the bias, stress for the device voltages and wakeup for the sequencer with
the whole front end.

Results
-------

Every binding row holds at every crossing, with one exception that is the same as at
the locked corners. The device_stress row misses at ff_high_cold (2.002 V) and at
ff_hot_rc_high (2.004 V) against 1.98 V, for the reason it misses at ff_hot: at a
1.98 V supply the chip's own vdd to vss peaks a few mV over 1.98 V with the TX on, and
a closed R_BAL switch adds its drain's RF swing (see doc/failures.rst and the pending
list). At the 1.62 V crossings it stays under 1.67 V. No block stopped working at a crossing. The span rows of R_BAL and C_ANT are
given at tt alone, and where they miss at a crossing they are marked not binding: the
trim bench, which chooses the code at each crossing, still finds a null of at least
65.3 dB there.

The table below was gathered by ``python3 scripts/crossings.py --collect`` from the
runs of ``make crossings``. Most runs shared the machine with other
runs. Seven timed out under that load and three were stopped, and all ten were run
again, with at most four runs at a time. The wakeup runs at ff_low_hot, ff_high_cold, sf_cold, sf_hot and fs_cold
used the deck before its antenna tone was shortened (tone from 500 ns, run to 1.45 us),
the others the present deck (tone from 550 ns, run to 1.3 us).

.. list-table::
   :header-rows: 1

   * - Corner
     - Block
     - Bench
     - Row
     - Verdict
     - Figure
   * - ff_low_hot
     - rbal
     - rbal
     - rbal_span_low
     - met
     - 53.12 ohm (at most 60) at ff_low_hot
   * - ff_low_hot
     - rbal
     - rbal
     - rbal_span_high
     - not binding
     - 97.028 ohm (at least 100) at ff_low_hot
   * - ff_low_hot
     - rbal
     - rbal
     - rbal_step
     - not binding
     - 0.35694 ohm (at most 0.25) at ff_low_hot
   * - ff_low_hot
     - cbal
     - cbal
     - c_max
     - met
     - 0.22894 pF (at least 0.2) at ff_low_hot
   * - ff_low_hot
     - cant
     - cant
     - cant_span_low
     - met
     - 0.16675 pF (at most 0.2) at ff_low_hot
   * - ff_low_hot
     - cant
     - cant
     - cant_span_high
     - not binding
     - 0.57294 pF (at least 0.6) at ff_low_hot
   * - ff_low_hot
     - lna
     - trim
     - iso_null
     - met
     - 69.068 dB (at least 40) at ff_low_hot
   * - ff_low_hot
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 61.652 dB (at least 40) at ff_low_hot sample 6
   * - ff_low_hot
     - lna
     - trim
     - iso_band
     - met
     - 50.564 dB (at least 30) at ff_low_hot
   * - ff_low_hot
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 49.019 dB (at least 30) at ff_low_hot sample 6
   * - ff_low_hot
     - lna
     - trim
     - tx_loss
     - met
     - 3.673 dB (at most 4) at ff_low_hot
   * - ff_low_hot
     - lna
     - trim
     - noise_figure
     - met
     - 6.754 dB (at most 9) at ff_low_hot
   * - ff_low_hot
     - lna
     - trim
     - iso_null_stretch
     - met
     - 69.068 dB (at least 45) at ff_low_hot
   * - ff_low_hot
     - lna
     - trim
     - noise_figure_stretch
     - not binding
     - 6.754 dB (at most 6.5) at ff_low_hot
   * - ff_low_hot
     - lna
     - stability
     - lna_stability
     - met
     - -142 dB (at most -40) at ff_low_hot
   * - ff_low_hot
     - bias
     - startup
     - bias_startup
     - met
     - 68.307 uA (at least 20) at ff_low_hot
   * - ff_low_hot
     - bias
     - loops
     - bias_loop
     - met
     - -5.3786 dB (at most -3) at ff_low_hot
   * - ff_low_hot
     - stress
     - stress
     - device_stress
     - met
     - 1.6493 V (at most 1.98) at ff_low_hot
   * - ff_low_hot
     - wake-up
     - wakeup
     - wakeup
     - met
     - 504.9 ns (at most 1000) at ff_low_hot
   * - ff_high_cold
     - rbal
     - rbal
     - rbal_span_low
     - met
     - 48.914 ohm (at most 60) at ff_high_cold
   * - ff_high_cold
     - rbal
     - rbal
     - rbal_span_high
     - not binding
     - 92.074 ohm (at least 100) at ff_high_cold
   * - ff_high_cold
     - rbal
     - rbal
     - rbal_step
     - met
     - 0.18873 ohm (at most 0.25) at ff_high_cold
   * - ff_high_cold
     - cbal
     - cbal
     - c_max
     - met
     - 0.22918 pF (at least 0.2) at ff_high_cold
   * - ff_high_cold
     - cant
     - cant
     - cant_span_low
     - met
     - 0.16515 pF (at most 0.2) at ff_high_cold
   * - ff_high_cold
     - cant
     - cant
     - cant_span_high
     - not binding
     - 0.57388 pF (at least 0.6) at ff_high_cold
   * - ff_high_cold
     - lna
     - trim
     - iso_null
     - met
     - 80.948 dB (at least 40) at ff_high_cold
   * - ff_high_cold
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 68.488 dB (at least 40) at ff_high_cold sample 7
   * - ff_high_cold
     - lna
     - trim
     - iso_band
     - met
     - 50.832 dB (at least 30) at ff_high_cold
   * - ff_high_cold
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 50.292 dB (at least 30) at ff_high_cold sample 3
   * - ff_high_cold
     - lna
     - trim
     - tx_loss
     - met
     - 3.43 dB (at most 4) at ff_high_cold
   * - ff_high_cold
     - lna
     - trim
     - noise_figure
     - met
     - 5.036 dB (at most 9) at ff_high_cold
   * - ff_high_cold
     - lna
     - trim
     - iso_null_stretch
     - met
     - 80.948 dB (at least 45) at ff_high_cold
   * - ff_high_cold
     - lna
     - trim
     - noise_figure_stretch
     - met
     - 5.036 dB (at most 6.5) at ff_high_cold
   * - ff_high_cold
     - lna
     - stability
     - lna_stability
     - met
     - -143.59 dB (at most -40) at ff_high_cold
   * - ff_high_cold
     - bias
     - startup
     - bias_startup
     - met
     - 52.772 uA (at least 20) at ff_high_cold
   * - ff_high_cold
     - bias
     - loops
     - bias_loop
     - met
     - -5.5424 dB (at most -3) at ff_high_cold
   * - ff_high_cold
     - stress
     - stress
     - device_stress
     - missed
     - 2.0018 V (at most 1.98) at ff_high_cold
   * - ff_high_cold
     - wake-up
     - wakeup
     - wakeup
     - met
     - 589.3 ns (at most 1000) at ff_high_cold
   * - sf_cold
     - rbal
     - rbal
     - rbal_span_low
     - met
     - 56.741 ohm (at most 60) at sf_cold
   * - sf_cold
     - rbal
     - rbal
     - rbal_span_high
     - met
     - 106.86 ohm (at least 100) at sf_cold
   * - sf_cold
     - rbal
     - rbal
     - rbal_step
     - met
     - 0.17587 ohm (at most 0.25) at sf_cold
   * - sf_cold
     - cbal
     - cbal
     - c_max
     - met
     - 0.27676 pF (at least 0.2) at sf_cold
   * - sf_cold
     - cant
     - cant
     - cant_span_low
     - met
     - 0.17032 pF (at most 0.2) at sf_cold
   * - sf_cold
     - cant
     - cant
     - cant_span_high
     - met
     - 0.674 pF (at least 0.6) at sf_cold
   * - sf_cold
     - lna
     - trim
     - iso_null
     - met
     - 66.658 dB (at least 40) at sf_cold
   * - sf_cold
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 62.143 dB (at least 40) at sf_cold sample 3
   * - sf_cold
     - lna
     - trim
     - iso_band
     - met
     - 49.799 dB (at least 30) at sf_cold
   * - sf_cold
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 48.745 dB (at least 30) at sf_cold sample 3
   * - sf_cold
     - lna
     - trim
     - tx_loss
     - met
     - 3.53 dB (at most 4) at sf_cold
   * - sf_cold
     - lna
     - trim
     - noise_figure
     - met
     - 5.119 dB (at most 9) at sf_cold
   * - sf_cold
     - lna
     - trim
     - iso_null_stretch
     - met
     - 66.658 dB (at least 45) at sf_cold
   * - sf_cold
     - lna
     - trim
     - noise_figure_stretch
     - met
     - 5.119 dB (at most 6.5) at sf_cold
   * - sf_cold
     - lna
     - stability
     - lna_stability
     - met
     - -134.37 dB (at most -40) at sf_cold
   * - sf_cold
     - bias
     - startup
     - bias_startup
     - met
     - 40.725 uA (at least 20) at sf_cold
   * - sf_cold
     - bias
     - loops
     - bias_loop
     - met
     - -5.5111 dB (at most -3) at sf_cold
   * - sf_cold
     - stress
     - stress
     - device_stress
     - met
     - 1.6439 V (at most 1.98) at sf_cold
   * - sf_cold
     - wake-up
     - wakeup
     - wakeup
     - met
     - 570.3 ns (at most 1000) at sf_cold
   * - sf_hot
     - rbal
     - rbal
     - rbal_span_low
     - not binding
     - 61.15 ohm (at most 60) at sf_hot
   * - sf_hot
     - rbal
     - rbal
     - rbal_span_high
     - met
     - 112.66 ohm (at least 100) at sf_hot
   * - sf_hot
     - rbal
     - rbal
     - rbal_step
     - not binding
     - 0.32625 ohm (at most 0.25) at sf_hot
   * - sf_hot
     - cbal
     - cbal
     - c_max
     - met
     - 0.27637 pF (at least 0.2) at sf_hot
   * - sf_hot
     - cant
     - cant
     - cant_span_low
     - met
     - 0.17009 pF (at most 0.2) at sf_hot
   * - sf_hot
     - cant
     - cant
     - cant_span_high
     - met
     - 0.67258 pF (at least 0.6) at sf_hot
   * - sf_hot
     - lna
     - trim
     - iso_null
     - met
     - 72.061 dB (at least 40) at sf_hot
   * - sf_hot
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 54.711 dB (at least 40) at sf_hot sample 9
   * - sf_hot
     - lna
     - trim
     - iso_band
     - met
     - 50.298 dB (at least 30) at sf_hot
   * - sf_hot
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 49.1 dB (at least 30) at sf_hot sample 9
   * - sf_hot
     - lna
     - trim
     - tx_loss
     - met
     - 3.694 dB (at most 4) at sf_hot
   * - sf_hot
     - lna
     - trim
     - noise_figure
     - met
     - 6.692 dB (at most 9) at sf_hot
   * - sf_hot
     - lna
     - trim
     - iso_null_stretch
     - met
     - 72.061 dB (at least 45) at sf_hot
   * - sf_hot
     - lna
     - trim
     - noise_figure_stretch
     - not binding
     - 6.692 dB (at most 6.5) at sf_hot
   * - sf_hot
     - lna
     - stability
     - lna_stability
     - met
     - -132 dB (at most -40) at sf_hot
   * - sf_hot
     - bias
     - startup
     - bias_startup
     - met
     - 58.93 uA (at least 20) at sf_hot
   * - sf_hot
     - bias
     - loops
     - bias_loop
     - met
     - -5.5876 dB (at most -3) at sf_hot
   * - sf_hot
     - stress
     - stress
     - device_stress
     - met
     - 1.6523 V (at most 1.98) at sf_hot
   * - sf_hot
     - wake-up
     - wakeup
     - wakeup
     - met
     - 554.3 ns (at most 1000) at sf_hot
   * - fs_cold
     - rbal
     - rbal
     - rbal_span_low
     - met
     - 57.001 ohm (at most 60) at fs_cold
   * - fs_cold
     - rbal
     - rbal
     - rbal_span_high
     - met
     - 106.53 ohm (at least 100) at fs_cold
   * - fs_cold
     - rbal
     - rbal
     - rbal_step
     - met
     - 0.16577 ohm (at most 0.25) at fs_cold
   * - fs_cold
     - cbal
     - cbal
     - c_max
     - met
     - 0.27668 pF (at least 0.2) at fs_cold
   * - fs_cold
     - cant
     - cant
     - cant_span_low
     - met
     - 0.18402 pF (at most 0.2) at fs_cold
   * - fs_cold
     - cant
     - cant
     - cant_span_high
     - met
     - 0.67363 pF (at least 0.6) at fs_cold
   * - fs_cold
     - lna
     - trim
     - iso_null
     - met
     - 74.118 dB (at least 40) at fs_cold
   * - fs_cold
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 61.828 dB (at least 40) at fs_cold sample 9
   * - fs_cold
     - lna
     - trim
     - iso_band
     - met
     - 50.702 dB (at least 30) at fs_cold
   * - fs_cold
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 49.681 dB (at least 30) at fs_cold sample 2
   * - fs_cold
     - lna
     - trim
     - tx_loss
     - met
     - 3.586 dB (at most 4) at fs_cold
   * - fs_cold
     - lna
     - trim
     - noise_figure
     - met
     - 5.109 dB (at most 9) at fs_cold
   * - fs_cold
     - lna
     - trim
     - iso_null_stretch
     - met
     - 74.118 dB (at least 45) at fs_cold
   * - fs_cold
     - lna
     - trim
     - noise_figure_stretch
     - met
     - 5.109 dB (at most 6.5) at fs_cold
   * - fs_cold
     - lna
     - stability
     - lna_stability
     - met
     - -134.31 dB (at most -40) at fs_cold
   * - fs_cold
     - bias
     - startup
     - bias_startup
     - met
     - 40.948 uA (at least 20) at fs_cold
   * - fs_cold
     - bias
     - loops
     - bias_loop
     - met
     - -5.5233 dB (at most -3) at fs_cold
   * - fs_cold
     - stress
     - stress
     - device_stress
     - met
     - 1.6478 V (at most 1.98) at fs_cold
   * - fs_cold
     - wake-up
     - wakeup
     - wakeup
     - met
     - 610.3 ns (at most 1000) at fs_cold
   * - fs_hot
     - rbal
     - rbal
     - rbal_span_low
     - not binding
     - 61.554 ohm (at most 60) at fs_hot
   * - fs_hot
     - rbal
     - rbal
     - rbal_span_high
     - met
     - 112.27 ohm (at least 100) at fs_hot
   * - fs_hot
     - rbal
     - rbal
     - rbal_step
     - not binding
     - 0.28312 ohm (at most 0.25) at fs_hot
   * - fs_hot
     - cbal
     - cbal
     - c_max
     - met
     - 0.27616 pF (at least 0.2) at fs_hot
   * - fs_hot
     - cant
     - cant
     - cant_span_low
     - met
     - 0.18299 pF (at most 0.2) at fs_hot
   * - fs_hot
     - cant
     - cant
     - cant_span_high
     - met
     - 0.67163 pF (at least 0.6) at fs_hot
   * - fs_hot
     - lna
     - trim
     - iso_null
     - met
     - 75.338 dB (at least 40) at fs_hot
   * - fs_hot
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 63.766 dB (at least 40) at fs_hot sample 6
   * - fs_hot
     - lna
     - trim
     - iso_band
     - met
     - 50.708 dB (at least 30) at fs_hot
   * - fs_hot
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 50.178 dB (at least 30) at fs_hot sample 6
   * - fs_hot
     - lna
     - trim
     - tx_loss
     - met
     - 3.646 dB (at most 4) at fs_hot
   * - fs_hot
     - lna
     - trim
     - noise_figure
     - met
     - 6.722 dB (at most 9) at fs_hot
   * - fs_hot
     - lna
     - trim
     - iso_null_stretch
     - met
     - 75.338 dB (at least 45) at fs_hot
   * - fs_hot
     - lna
     - trim
     - noise_figure_stretch
     - not binding
     - 6.722 dB (at most 6.5) at fs_hot
   * - fs_hot
     - lna
     - stability
     - lna_stability
     - met
     - -132.07 dB (at most -40) at fs_hot
   * - fs_hot
     - bias
     - startup
     - bias_startup
     - met
     - 57.009 uA (at least 20) at fs_hot
   * - fs_hot
     - bias
     - loops
     - bias_loop
     - met
     - -5.5556 dB (at most -3) at fs_hot
   * - fs_hot
     - stress
     - stress
     - device_stress
     - met
     - 1.6564 V (at most 1.98) at fs_hot
   * - fs_hot
     - wake-up
     - wakeup
     - wakeup
     - met
     - 525.4 ns (at most 1000) at fs_hot
   * - ff_hot_rc_high
     - rbal
     - rbal
     - rbal_span_low
     - not binding
     - 68.74 ohm (at most 60) at ff_hot_rc_high
   * - ff_hot_rc_high
     - rbal
     - rbal
     - rbal_span_high
     - met
     - 127.6 ohm (at least 100) at ff_hot_rc_high
   * - ff_hot_rc_high
     - rbal
     - rbal
     - rbal_step
     - not binding
     - 0.36136 ohm (at most 0.25) at ff_hot_rc_high
   * - ff_hot_rc_high
     - cbal
     - cbal
     - c_max
     - met
     - 0.33177 pF (at least 0.2) at ff_hot_rc_high
   * - ff_hot_rc_high
     - cant
     - cant
     - cant_span_low
     - met
     - 0.17629 pF (at most 0.2) at ff_hot_rc_high
   * - ff_hot_rc_high
     - cant
     - cant
     - cant_span_high
     - met
     - 0.78608 pF (at least 0.6) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - trim
     - iso_null
     - met
     - 74.294 dB (at least 40) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 61.88 dB (at least 40) at ff_hot_rc_high sample 9
   * - ff_hot_rc_high
     - lna
     - trim
     - iso_band
     - met
     - 50.123 dB (at least 30) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 48.787 dB (at least 30) at ff_hot_rc_high sample 9
   * - ff_hot_rc_high
     - lna
     - trim
     - tx_loss
     - met
     - 3.691 dB (at most 4) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - trim
     - noise_figure
     - met
     - 6.513 dB (at most 9) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - trim
     - iso_null_stretch
     - met
     - 74.294 dB (at least 45) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - trim
     - noise_figure_stretch
     - not binding
     - 6.513 dB (at most 6.5) at ff_hot_rc_high
   * - ff_hot_rc_high
     - lna
     - stability
     - lna_stability
     - met
     - -122.7 dB (at most -40) at ff_hot_rc_high
   * - ff_hot_rc_high
     - bias
     - startup
     - bias_startup
     - met
     - 52.399 uA (at least 20) at ff_hot_rc_high
   * - ff_hot_rc_high
     - bias
     - loops
     - bias_loop
     - met
     - -5.8814 dB (at most -3) at ff_hot_rc_high
   * - ff_hot_rc_high
     - stress
     - stress
     - device_stress
     - missed
     - 2.0039 V (at most 1.98) at ff_hot_rc_high
   * - ff_hot_rc_high
     - wake-up
     - wakeup
     - wakeup
     - met
     - 688.3 ns (at most 1000) at ff_hot_rc_high
   * - ss_cold_rc_low
     - rbal
     - rbal
     - rbal_span_low
     - met
     - 49.047 ohm (at most 60) at ss_cold_rc_low
   * - ss_cold_rc_low
     - rbal
     - rbal
     - rbal_span_high
     - not binding
     - 91.611 ohm (at least 100) at ss_cold_rc_low
   * - ss_cold_rc_low
     - rbal
     - rbal
     - rbal_step
     - met
     - 0.18899 ohm (at most 0.25) at ss_cold_rc_low
   * - ss_cold_rc_low
     - cbal
     - cbal
     - c_max
     - met
     - 0.22904 pF (at least 0.2) at ss_cold_rc_low
   * - ss_cold_rc_low
     - cant
     - cant
     - cant_span_low
     - met
     - 0.17451 pF (at most 0.2) at ss_cold_rc_low
   * - ss_cold_rc_low
     - cant
     - cant
     - cant_span_high
     - not binding
     - 0.57327 pF (at least 0.6) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - trim
     - iso_null
     - met
     - 65.349 dB (at least 40) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 61.454 dB (at least 40) at ss_cold_rc_low sample 5
   * - ss_cold_rc_low
     - lna
     - trim
     - iso_band
     - met
     - 50.712 dB (at least 30) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 49.989 dB (at least 30) at ss_cold_rc_low sample 5
   * - ss_cold_rc_low
     - lna
     - trim
     - tx_loss
     - met
     - 3.558 dB (at most 4) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - trim
     - noise_figure
     - met
     - 5.252 dB (at most 9) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - trim
     - iso_null_stretch
     - met
     - 65.349 dB (at least 45) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - trim
     - noise_figure_stretch
     - met
     - 5.252 dB (at most 6.5) at ss_cold_rc_low
   * - ss_cold_rc_low
     - lna
     - stability
     - lna_stability
     - met
     - -149.28 dB (at most -40) at ss_cold_rc_low
   * - ss_cold_rc_low
     - bias
     - startup
     - bias_startup
     - met
     - 50.055 uA (at least 20) at ss_cold_rc_low
   * - ss_cold_rc_low
     - bias
     - loops
     - bias_loop
     - met
     - -5.2777 dB (at most -3) at ss_cold_rc_low
   * - ss_cold_rc_low
     - stress
     - stress
     - device_stress
     - met
     - 1.6536 V (at most 1.98) at ss_cold_rc_low
   * - ss_cold_rc_low
     - wake-up
     - wakeup
     - wakeup
     - met
     - 530.4 ns (at most 1000) at ss_cold_rc_low
   * - ss_hot_rc_low
     - rbal
     - rbal
     - rbal_span_low
     - met
     - 53.197 ohm (at most 60) at ss_hot_rc_low
   * - ss_hot_rc_low
     - rbal
     - rbal
     - rbal_span_high
     - not binding
     - 96.585 ohm (at least 100) at ss_hot_rc_low
   * - ss_hot_rc_low
     - rbal
     - rbal
     - rbal_step
     - not binding
     - 0.26956 ohm (at most 0.25) at ss_hot_rc_low
   * - ss_hot_rc_low
     - cbal
     - cbal
     - c_max
     - met
     - 0.22869 pF (at least 0.2) at ss_hot_rc_low
   * - ss_hot_rc_low
     - cant
     - cant
     - cant_span_low
     - met
     - 0.17368 pF (at most 0.2) at ss_hot_rc_low
   * - ss_hot_rc_low
     - cant
     - cant
     - cant_span_high
     - not binding
     - 0.57178 pF (at least 0.6) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - trim
     - iso_null
     - met
     - 69.444 dB (at least 40) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - trim
     - iso_null_mismatch
     - met
     - 66.81 dB (at least 40) at ss_hot_rc_low sample 6
   * - ss_hot_rc_low
     - lna
     - trim
     - iso_band
     - met
     - 51.016 dB (at least 30) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - trim
     - iso_band_mismatch
     - met
     - 50.598 dB (at least 30) at ss_hot_rc_low sample 8
   * - ss_hot_rc_low
     - lna
     - trim
     - tx_loss
     - met
     - 3.535 dB (at most 4) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - trim
     - noise_figure
     - met
     - 6.848 dB (at most 9) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - trim
     - iso_null_stretch
     - met
     - 69.444 dB (at least 45) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - trim
     - noise_figure_stretch
     - not binding
     - 6.848 dB (at most 6.5) at ss_hot_rc_low
   * - ss_hot_rc_low
     - lna
     - stability
     - lna_stability
     - met
     - -146.01 dB (at most -40) at ss_hot_rc_low
   * - ss_hot_rc_low
     - bias
     - startup
     - bias_startup
     - met
     - 68.998 uA (at least 20) at ss_hot_rc_low
   * - ss_hot_rc_low
     - bias
     - loops
     - bias_loop
     - met
     - -5.3041 dB (at most -3) at ss_hot_rc_low
   * - ss_hot_rc_low
     - stress
     - stress
     - device_stress
     - met
     - 1.6643 V (at most 1.98) at ss_hot_rc_low
   * - ss_hot_rc_low
     - wake-up
     - wakeup
     - wakeup
     - met
     - 481.6 ns (at most 1000) at ss_hot_rc_low

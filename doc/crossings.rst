Crossings
=========

The sign-off corners pair process, supply, temperature and passives one way. ``make crossings``
runs each block's shortest bench once at four crossings that they leave out, outside CI, from
``crossings/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - AVDD, DVDD
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 3.6 V, 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V, 1.08 V
     - 105 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V, 1.08 V
     - 105 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V, 1.32 V
     - -40 C
     - wcs

The benches are stability (bias, OTA and CMFB), gain (CDS network on the whole stage), clocks
(clock generator and level shifters, at its own supply crossings), control_shifter, and trim
(comparator, trim drive and controller), without mismatch samples.

Run of 2026-12-25 on the working tree of commit 4c9f25d (``make crossings``, 8 cores, other runs
beside it). The gain and trim runs simulated the extracted core before the X nets were balanced
and the switched plates shielded (commit da037e0), so their gain figures carry the common-mode
error of the unbalanced X nets (about 0.2%, against 0.005% at tt after the balance); they were
not run again on the final core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA PM (deg)
     - CMFB PM (deg)
     - OTA gain (dB)
     - Gain error (%)
     - Trim: offset after (mV), step (mV), range (mV)
   * - ss_cold_high
     - not finished
     - not finished
     - not finished
     - 0.184
     - 0.073, 0.179, -11.5 to +11.3
   * - ff_hot_low
     - 71.3
     - 90.9
     - 121.9
     - 0.220
     - 0.090, 0.158, -10.1 to +9.9
   * - ss_bcs
     - 71.9
     - 92.1
     - 120.5
     - 0.220
     - 0.078, 0.150, -9.6 to +9.5
   * - ff_wcs
     - 68.7
     - 89.7
     - 125.4
     - 0.184
     - 0.056, 0.179, -11.5 to +11.3

Every clock row held at every crossing: non-overlap 5.33 ns or more, advance 3.25 ns or more,
edges 0.38 ns or less, strobe lead 6.66 ns or more, and the start-up hold right. The control
shifter's delay was 2.55 ns or less.

The stability deck at ss_cold_high had not finished when signoff stopped it after 30 minutes;
its AC runs use the Sparse solver, which at -40 C was slow before (``doc/failures.rst``), but at
ss_cold with AVDD 3.0 V the same deck finishes in under a minute. The case stands in
``signoff/pending`` as ``crossing_stability_ss_cold_high``.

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

The stability deck at ss_cold_high had not finished when signoff stopped it after 30 minutes.
Its operating point came from ngspice's transient fallback, which the stability bench now
fails on (``doc/failures.rst``, stability operating point at ss_cold).

Stability with the drawn core's wiring
--------------------------------------

The stability bench was run again at the crossings once it carried the capacitors of the core's
extraction (``signoff sim crossings/crossings.toml stability``, 2026-12-25, in a copy of the
working tree). Before the booster nets were kept in one channel of the layout, the OTA margin
was 53.98 deg at ss_cold_high, 60.52 at ff_hot_low, 60.91 at ss_bcs and 53.66 at ff_wcs, with
CMFB margins of 81.44 to 82.93 deg. With the present layout it is 74.28 deg at ss_cold_high
and 74.06 at ff_wcs, with CMFB margins of 80.38 and 80.78 deg. ff_hot_low and ss_bcs were not
run again on the present layout. Every run ended in under two CPU minutes with its operating
point found without the fallback, and the output common mode 17 to 22 mV from VCM. The gain,
clocks, control shifter and trim benches were not run again at the crossings, and the trim
figures above are from the plate reference before it was raised from 58 to 83 kohm.

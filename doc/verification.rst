Verification
============

Every bench is a plain ngspice deck in ``benches/`` (the noise estimate is a Tcl command bench,
and the drift bench a Tcl command that runs its deck once per temperature),
run by ``signoff`` at the corners of ``signoff/loicds.limits.toml``. The whole stage is simulated
with every analog block in transistors: bias, OTA, CMFB, CDS network, trim array and its
drive, clock generator, level shifters and comparator. The trim controller runs in Icarus inside
ngspice through d_cosim in the trim, trim range and drift benches.

The core (OTA, CMFB, CDS network and the trim capacitors on X) is drawn by ``layout/core.tcl``,
and every whole-stage deck simulates its extraction (``make layout``): Magic's capacitance
extraction with the fingers of each transistor merged back into one device by
``scripts/merge_fingers.tcl``, which keeps every wiring capacitance. Those figures are
"extracted". The stability and noise benches hold the OTA, CMFB and CDS network as schematics,
which carry no wire loads once the core is drawn, and the other blocks stay schematics.
``signoff/core.toml`` holds the core alone: zero DRC errors in the kit's deck, an LVS match, and
the row core_settling on its extraction through ``benches/core_settle.sp``. ``make rules`` runs
the project's own measure of the kit's rules LU.b and the wide-metal spacings
(``scripts/rules.tcl``) on the drawn GDS.

Test fixture
------------

``benches/fixture.spice`` is shared by the whole-stage benches.

.. list-table::
   :header-rows: 1

   * - Source
     - Model
   * - AVDD, DVDD
     - ramp from zero over 200 ns through 0.5 ohm, with 10 nF of board decoupling
   * - VCM
     - AVDD/2 through 20 ohm
   * - IBIAS
     - 10 uA into the pin with 100 Mohm in parallel
   * - CLK
     - 2 MHz, 1 ns edges, through 200 ohm
   * - RST_N, TRIM and control pins
     - through 1 kohm; the controller's outputs through 1 kohm behind 0.5 ns bridges
   * - INP, INN
     - through 100 ohm
   * - ADC load
     - 4 pF cap_cmim per side behind an hv transmission gate, closed from 20 ns after CLK falls
       to 0.5 ns after it rises

The supplies ramp from zero in every bench because the operating point of the whole stage does
not converge: the latches have several solutions and the X nodes have no DC path. The start-up
hold of the clock generator then ties X to VCM in every phase 1, as it does on silicon.

Figures are read from the stage outputs 1 ns before CLK rises, at the end of phase 2. RST_N
rises at 0.3 us, the start-up hold ends at the fourth CLK rise after it (2.0 us), and the first
valid output is the phase 2 that ends at 2.5 us. The function and settle benches read their first
figures from that sample and the gain and drift benches from the second. The trim
bench reads its first trial at 3.0 us, the second valid sample, after the controller's wait of
two cycles. The function bench drives a staircase that follows a full-scale sine and is held through each phase
2, as a tester's DAC gives it, so the closed loop's tracking delay of a moving input does not
enter the figure.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - function
     - 16 held levels of a full-scale sine
     - ``error_pct_fs``, the worst deviation from 4 x input after the mean offset is removed
   * - gain
     - +FS settled at an input common mode of VCM + 0.1 V and -FS at VCM - 0.1 V, then
       alternating every sample from 4.5 us with the other pairing, so the input port's whole
       common-mode range enters both slopes with opposite signs
     - ``error_pct``, the worst slope against 4
   * - settle
     - 0 to +FS, back to 0 and then 0 to -FS, each step landing in phase 1
     - ``error_pct``, the first sample against the sample four cycles later,
       ``predicted_pct``, the finite-gain term 5.4/A from the lower of the OTA gains at the
       ends of the swing (``ota_gain_db``), and ``coupling_p_ff`` and ``coupling_n_ff``, the net
       X-to-output coupling of each side read from the extracted core that the run simulated
   * - core_settle
     - the core alone with the bias block, phases from sources with 0.5 ns edges through
       100 ohm, the ADC load, and the steps of the settle bench
     - ``error_pct`` as in the settle bench, and the coupling of each side
   * - noise
     - .noise of the phase-1 and phase-2 networks at 105 C
     - ``input_uvrms`` and its terms
   * - trim
     - inputs at VCM, a whole run of the controller (13 cycles) from the CLK rise at 2.5 us,
       9.5 us in all
     - ``offset_mv`` after the run, ``untrimmed_mv`` from the first trial (code 0),
       ``step_mv`` of one code of the kept 7-bit code from the first search's second trial
       (code +32 or -32) against its first, ``code`` kept, and ``range_low_mv`` and
       ``range_high_mv``, -64 and +63 times the step
   * - trim_range
     - +7.5 mV at the inputs for a whole run of the controller from 2.5 us, then -7.5 mV for a
       second run launched right after the first ends, 17 us in all
     - ``high_code`` and ``low_code`` kept, the residual of each run read with its kept code,
       and ``residual_mv``, the worse of the two
   * - drift
     - code +63 loaded through TRIM_LOAD, at -40 and 105 C, each in its own ngspice
       process (``scripts/drift.tcl`` runs ``benches/drift.sp``), and at the corner's
       temperature with AVDD stepped between 3.0 and 3.6 V inside one run
     - ``cold_mv``, ``hot_mv``, ``drift_uv_per_k``, and ``supply_shift_mv``, the offset change
       from 3.0 to 3.6 V at that code
   * - stability
     - loop-gain probes in both phases, the CMFB loop and each booster loop
     - ``ota_pm_deg``, ``cmfb_pm_deg``, OTA gain at the ends of the swing
   * - startup
     - three runs with RST_N low and the clock running: the supplies ramp from zero; then,
       with the supplies up, X, the booster outputs and the CMFB node clamped to AVSS, and
       to AVDD, through the operating point by kit switches that let go at t = 0. X and the
       output are read once a cycle
     - ``settle_us``, time after RST_N rises until the outputs are within 1 mV and X within
       5 mV of their final values in every run, and ``first_difference_v``, the largest
       difference between the two rail starts over their first two samples
   * - power
     - full-scale input alternating every sample
     - ``supply_ma``, mean AVDD plus DVDD current over four cycles
   * - clocks
     - clock generator and level shifters with switch-gate loads
     - gap, advance, edge and strobe lead at the switch gates, at the supply crossings
   * - control_shifter
     - one trim line through its control shifter into the data gates of a phase-1 latch,
       driven through 1 kohm with a 0.5 ns edge
     - ``delay_ns``, the slower of both outputs and both edges, at the supply crossings

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
figure is an estimate. ``scripts/noise.tcl`` holds the core in each phase with static switch
levels and integrates .noise from 1 kHz to 1 GHz.

- Phase 1: the charge that C1, C2 and the trim plates hold against X when 1a opens, referred
  to the input through C1. It takes in the C1 and C2 switches and the OTA noise through the C3
  loop. The input pair's gate (about 0.3 pF per side) is left out, which can lower the part of
  the charge that follows X by 6% at most.
- Phase 2: the output noise that the ADC samples, read across the ADC's 4 pF behind its hv
  switch (the fixture's load), divided by the gain. It takes in the input switch, the C2 switch
  and the OTA, band-limited by the load it drives, and the ADC switch's own noise as well.
- Hold switch: kT of C3's 1a switch on C3 in series with C1, C2 and the trim plates, referred
  through C1.

The phase-1 term lies below kT/(C1 + C2) referred through C1, because the charge on X can change
only through C3 and its 1a switch: the noise of the C1 and C2 plate switches moves the voltage
of X but not its charge. What reaches the charge is the noise of the OTA and of the 1a switch,
fed back through C3 in a loop whose feedback factor of about 0.09 narrows its bandwidth.

The terms are summed as powers. Low-frequency OTA noise that CDS cancels is counted in both
phases, so the estimate errs high. The unit capacitance is simulated at the corner and the unit
counts are read from the netlist.

Simulator tolerance
-------------------

Transient benches run with ``method=gear reltol=1e-3 trtol=1`` and the KLU solver, and the
fixture adds ``rshunt=1e12``.
At the
typical corner the 16 function samples at reltol 1e-3 agree with a run at ``reltol=1e-4`` within 2 uV (the largest output
was 1.6 V), and the tighter tolerance takes about twice the CPU time. The stability and noise
benches set ``reltol=1e-4`` in their own decks, because at 1e-3 ngspice accepted a false
operating point of the phase-2 network at ss_cold.

The transient decks use the KLU linear solver (``klu`` in the sign-off options), and the
fixture's ``rshunt=1e12`` gives the nodes that only off switches reach at t = 0 a DC path,
without which KLU found the operating point at ss_cold singular. The noise and stability decks
select Sparse in their own options: ngspice has no noise analysis with KLU, and the stability
deck's AC runs did not end with it. With the default Sparse
1.3 solver the matrix factorisation at -40 C took about 60 times as long per Newton iteration as
at 27 C (doc/failures.rst, slow matrix factorisation). ``trtol=1`` (the default is 7) makes
the truncation-error control take shorter steps through the clock edges; with it, four runs
that had stopped on a diverged Newton iterate (function at tt and ss_cold, gain and settle at
tt) ran through; the function bench at tt took 512 s with it (doc/failures.rst, time step
collapse).

CPU time
--------

The whole ``make check`` of commit da037e0 (``bash .ci/run`` in a fresh clone with an empty HOME,
8 cores) took 63 minutes of wall time and 311 CPU minutes (18,635 s of user and
system time from ``/usr/bin/time``), over the 180 that a 2-core CI machine needs to finish in 120
minutes. Other runs shared the machine for part of it, which on this machine has moved the CPU
time of unchanged benches by up to 25% before. Each ngspice run uses one thread and ``signoff``
ran eight at a time, so the share of each bench below is the sum of its runs' wall times, from
the first file written in each run folder to the last; the shares add up to 307 minutes, and
the unit tests, the layout, the controller's compile and ``signoff`` itself take the rest. The
core's settling deck is slow on the shielded core (``doc/failures.rst``). The drift bench's
four runs stopped at once in that run, because its cell list lacked the drawn core; the list
was mended after the run and the bench checked at tt alone.

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Simulated time of one run
     - CPU minutes
   * - loicds trim
     - 14
     - 9.5 us
     - 82.4
   * - core core_settle
     - 3
     - 8.1 us, the core alone
     - 74.6
   * - loicds startup
     - 4
     - three transients of 4.15 us
     - 33.5
   * - loicds trim_range
     - 2
     - 17 us
     - 31.4
   * - loicds function
     - 4
     - 10.0 us
     - 24.1
   * - loicds settle
     - 4
     - 8.1 us and one ac point
     - 22.6
   * - loicds gain
     - 4
     - 6.6 us
     - 16.6
   * - loicds stability
     - 4
     - ac
     - 9.4
   * - loicds clocks
     - 8
     - 3.1 us, clock generator and level shifters only
     - 7.9
   * - loicds power
     - 1
     - 4.5 us
     - 2.7
   * - loicds faults
     - 1
     - the planted faults
     - 1.2
   * - loicds noise
     - 4
     - .noise
     - 0.4
   * - core faults
     - 1
     - the planted faults
     - 0.1
   * - loicds control_shifter
     - 8
     - 1.5 us, one shifter
     - 0.1
   * - loicds drift
     - 4
     - 3 us at -40 and 105 C, 4.5 us with the supply step
     - 0.0

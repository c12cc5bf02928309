Verification
============

Every bench is a plain ngspice deck in ``benches/`` (the noise estimate is a Tcl command bench,
the stability bench a Tcl command that adds the core's extracted capacitors to its deck, and the
drift bench a Tcl command that runs its deck once per temperature), run by ``signoff`` at the
corners of ``signoff/loicds.limits.toml``. The whole stage is simulated
with every analog block in transistors: bias, OTA, CMFB, CDS network, trim array and its
drive, clock generator, level shifters and comparator. The trim controller runs in Icarus inside
ngspice through d_cosim in the trim, trim range and drift benches.

The core (OTA, CMFB, CDS network and the trim capacitors on X) is drawn by ``layout/core.tcl``,
and every whole-stage deck simulates its extraction (``make layout``): Magic's capacitance
extraction with the fingers of each transistor merged back into one device by
``scripts/merge_fingers.tcl``, which keeps every wiring capacitance. Those figures are
"extracted". The noise bench simulates the extracted core as well. The stability bench breaks
its loops inside the core, where the extraction has no port, so it places the OTA, CMFB and CDS
network as schematics and adds every capacitor of the core's extraction to them (see below).
The other blocks stay schematics.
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
     - .noise of the phase-1 and phase-2 networks of the extracted core at 105 C
     - ``input_uvrms``, its terms, and each deck's operating point
   * - trim
     - inputs at VCM, a whole run of the controller (13 cycles) from the CLK rise at 2.5 us,
       9.5 us in all
     - ``offset_mv`` after the run, ``untrimmed_mv`` from the first trial (code 0),
       ``step_mv`` of one code of the kept 7-bit code from the first search's second trial
       (code +32 or -32) against its first, ``code`` kept, ``range_low_mv`` and
       ``range_high_mv``, -64 and +63 times the step, and ``comparator_mv``, the comparator's
       input-referred offset as the two searches saw it: half the difference of the codes
       that the polarity-low and polarity-high searches kept (``pol_low_code`` and
       ``pol_high_code``, read from each search's last trial and its decision), times the step.
       The run fails unless the kept code is their mean plus one
   * - trim_range
     - +8.0 mV at the inputs for a whole run of the controller from 2.5 us, then -8.0 mV for a
       second run launched right after the first ends, 17 us in all
     - ``high_code`` and ``low_code`` kept, the residual of each run read with its kept code,
       and ``residual_mv``, the worse of the two
   * - drift
     - code +63 loaded through TRIM_LOAD, at -40 and 105 C, each in its own ngspice
       process (``scripts/drift.tcl`` runs ``benches/drift.sp``), and at the corner's
       temperature with AVDD stepped between 3.0 and 3.6 V inside one run. Where the corner
       sits at an end of both ranges, the run at its temperature carries the supply step, so
       only tt needs a third run
     - ``cold_mv``, ``hot_mv``, ``drift_uv_per_k``, and ``supply_shift_mv``, the offset change
       from 3.0 to 3.6 V at that code
   * - stability
     - loop-gain probes in both phases, the CMFB loop and each of the four booster loops,
       with the extracted core's wiring; open-loop gain in a deck of its own
     - ``ota_pm_deg``, ``cmfb_pm_deg``, ``pm_booster_deg`` and one per booster, OTA gain at
       the ends of the swing, each stage's operating point
   * - startup
     - two runs with RST_N low and the clock running. The supplies ramp from zero over 0.4 us
       while kit switches clamp X, the booster outputs and the CMFB node to AVSS, and in the
       second run to AVDD, which they follow up the ramp. The clamps let go at 0.42 us, with
       the supplies up, and RST_N rises at 0.45 us. X and the output are read once a cycle
     - ``settle_us``, time after RST_N rises until the outputs are within 1 mV and X within
       5 mV of their final values in both runs, and ``first_difference_v``, the largest
       difference between the two runs over their first two samples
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
figure is an estimate. ``scripts/noise.tcl`` holds the extracted core in each phase with static
switch levels and integrates .noise from 1 kHz to 1 GHz. The bias stays a schematic. The unit
counts of C1, C2, C3 and the trim plates are read from the schematic leaves, which are the
layout's LVS reference, and the unit capacitance is simulated at the corner.

- Phase 1: the charge on the whole X node when 1a opens, referred to the input through C1. In
  the extraction X holds C1, C2, the trim plates, about 0.31 pF of wiring (0.23 pF of it to the
  shield) and the input pair's gate (about 0.3 pF). The charge is read as the integral of the
  current through C3's 1a switch, which is the only conducting path onto X in phase 1, so no
  capacitance of X has to be listed. At tt the same deck gives 55.4 uV when the charge counts
  C1, C2 and the trim plates alone, and 61.8 uV for the whole node. The charge of the C3 side of
  that switch, summed over every extracted capacitor, agrees with the probe within 0.2%.
- Phase 2: the output noise that the ADC samples, read across the ADC's 4 pF behind its hv
  switch (the fixture's load), divided by the gain. It takes in the input switch, the C2 switch
  and the OTA, band-limited by the load it drives, and the ADC switch's own noise as well.
- Hold switch: kT of C3's 1a switch on C3 in series with C1, C2 and the trim plates, referred
  through C1. Counting the wiring and the gate as well would raise it by 0.5%.

X and the CMFB gate have no DC path of their own. Each X is tied by 1e12 H to the output that
closes its loop (XP to OUTN, XN to OUTP), and the CMFB gate by 1e12 H to a behavioural source
at VBN plus the output common mode less VCM, which is where its switched capacitors hold it.
Inductors and behavioural sources make no noise, and with 1e15 H in place of 1e12 H both phase
terms agree to eight digits. The C3 switch nodes need no path, because a closed switch joins
them to X in phase 1 and to VCM in phase 2. Each deck prints its operating point (outputs, X,
CMFB gate), and the script fails when the log shows a failed gmin or source stepping or a
transient operating point, or when the output common mode lies more than 50 mV from VCM.

The noise of the C1 and C2 plate switches moves the voltage of X but not its charge, which can
change only through C3 and its 1a switch, so in the schematic the phase-1 term lay below
kT/(C1 + C2) referred through C1. On the drawn core it lies above it (61.8 against 57.1 uV at
tt), because the wiring and the gate hold charge that follows X as well.

The terms are summed as powers. Low-frequency OTA noise that CDS cancels is counted in both
phases, so the estimate errs high.

Trim range and the comparator offset
------------------------------------

Each search spans codes -64 to +62 in steps of two, so it finds an offset only while the stage's
offset plus the comparator's own, referred to the input, stays inside that span. The step is
smallest at ff_cold. In the whole run of commit 32baf26 it was 0.216 mV there, so each search
reaches +13.37 and -13.80 mV, and leaves 5.37 mV beyond the specification's 8 mV on its
shorter side. The largest ``comparator_mv`` of the mismatch run was 1.62 mV (sample 1; the
others lie within 0.50 mV), and three times that is 4.85 mV, inside the 5.37 mV. With the plate
reference of commit b2d7b57 (58 kohm, 0.155 mV a code at ff_cold) the searches left only
1.61 mV beyond 8 mV, short of three times the 1.66 mV that the same sample gave with it
(4.98 mV), so the reference resistor was raised to 83 kohm. The price is a coarser step: a trimmed part
lies within one step of zero, 0.25 mV at most at ss_cold. The mismatch samples are drawn at tt,
where the steps of the ten samples run from 0.217 to 0.250 mV; no sample was drawn at ff_cold.

Stability
---------

The stability bench is a command bench (``scripts/stability.tcl``). Its loops break inside the
core, where the extraction has no port, so ``benches/stability.sp`` places the OTA as its five
parts with the CMFB, CDS network and trim array as schematics, and the script adds every
capacitor of the core's extraction between the stage nets that its two nets correspond to.
Coupling capacitors between two core nets stay coupling capacitors. Those to AVSS and AVDD load
to ground and to the supply, those to the trim plate lines go to AVSS because the plates sit on
their drivers' outputs, and those to the core's inputs go to the input source. The drawn
devices are not taken: transistors keep the junction areas that the kit's model computes from
w, l and ng, and the capacitors keep their schematic values. The outputs also carry the stage's
30 fF estimate of the wire beyond the core edge, and the comparator's input is not placed. An
extracted net that no rule maps, a loop net missing from the extraction, a garbled capacitor
line or a stage net that the hierarchy lacks stops the run. Each differential and common-mode
loop is driven on both sides at once because the extracted wiring is not symmetric, and each of
the four booster loops is measured. The OTA's open-loop gain at the ends of the swing comes from
``benches/stability_gain.sp``, a deck of its own on the schematic OTA at 1 Hz, where wiring does
not matter. Both logs must be free of ngspice's transient operating point and of failed
stepping, and each stage's output common mode must lie within 50 mV of VCM.

Simulator tolerance
-------------------

Transient benches run with ``method=gear reltol=1e-3 trtol=1`` and the KLU solver, and the
fixture adds ``rshunt=1e12``. At the typical corner the 16 function samples at reltol 1e-3 agree
with a run at ``reltol=1e-4`` within 2 uV (the largest output was 1.6 V), and the tighter
tolerance takes about twice the CPU time. The stability and noise benches set ``reltol=1e-4`` in
their own decks, because at 1e-3 ngspice accepted a false operating point of the phase-2 network
at ss_cold.

Three decks tighten the tolerance for themselves, each after a run stopped on the time step
collapse (``doc/failures.rst``): ``trim_range`` and ``core_settle`` use ``reltol=3e-4`` at every
corner, and ``trim`` uses it at -40 C (ss_cold and ff_cold) alone, where the runs with the present
plate reference stopped at 3.507 and 7.505 us, and the one at ff_cold ran through at 3e-4 with
1.3 times the CPU time.

The transient decks use the KLU linear solver (``klu`` in the sign-off options), and the
fixture's ``rshunt=1e12`` gives the nodes that only off switches reach at t = 0 a DC path,
without which KLU found the operating point at ss_cold singular. The noise and stability decks
select Sparse in their own options: ngspice has no noise analysis with KLU, and the stability
deck's AC runs did not end with it. With the default Sparse 1.3 solver the matrix factorisation
at -40 C took about 60 times as long per Newton iteration as at 27 C (``doc/failures.rst``, slow
matrix factorisation). The core's settling deck selects Sparse too. With KLU, whose pivot order
is chosen at the first time point and never tested again, about a quarter of its time points
failed Newton after 100 iterations (``doc/failures.rst``, Newton failures of the core's settling
deck). With Sparse a run takes under a minute, and its figure agrees with a run at
``reltol=1e-4`` and a 0.1 ns maximum step.

``trtol=1`` (the default is 7) was taken when four runs that had stopped on a diverged Newton
iterate ran through with it. On the first 4 us of the trim bench at tt, ``trtol`` of 1, 2 and 4
(and ``itl4`` of 10, 20 and 40) gave the same 9,791 accepted time points and 40,213 Newton
iterations, so the truncation error does not set the time step of the whole stage. About 60% of
the time points lie in the 20 ns after each clock edge, at steps of 10 to 30 ps. A maximum step
of 10 ns between the edges stopped six runs of five benches on the time step collapse
(``doc/failures.rst``, maximum time step of 10 ns), so only the power and trim range decks use
it. It cut their Newton iterations at tt by 12 and 10% and moved their samples by 1 uV or less
at the output. Every other deck keeps the 1 ns print step as its maximum step.

CPU time
--------

The whole ``make check`` of commit 32baf26 (``bash .ci/run`` in a fresh clone with an empty
HOME, 8 cores) took 49 minutes of wall time and 194 CPU minutes (11,657 s of user and system
time from ``/usr/bin/time``), over the 180 that a 2-core CI machine needs to finish in 120
minutes (``signoff/pending``, ``cpu_budget``, and ``runs/cpu_budget.md``). ``signoff`` ran four
simulations at a time (``JOBS`` in the Makefile). Each ngspice run uses one thread, so the share
of each bench below is the sum of its runs' wall times, from the first file written in each run
folder to the last. The shares add up to 191 minutes, and the unit tests, the layout, the
controller's compile and ``signoff`` itself take the rest. The CPU time of one run depends on
what else the machine runs: the same start-up deck took 190 CPU seconds at a load of two and 288
at a load of eleven, and the trim deck at tt 268 s alone and 309 to 326 s beside seven others.
The whole run of commit 0c80436, on the same circuits and benches with the same figures, took 81
minutes of wall time and 319 CPU minutes (19,121 s); its shares, in the last column and measured
the same way, add up to 314 minutes, each bench of a minute or more at 1.5 to 1.8 times its share
in the run of 32baf26. The cause of the difference was not looked into.

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Simulated time of one run
     - CPU minutes, 32baf26
     - CPU minutes, 0c80436
   * - loicds trim
     - 14
     - 9.5 us
     - 73.0
     - 120.0
   * - loicds trim_range
     - 2
     - 17 us
     - 23.2
     - 36.3
   * - loicds function
     - 4
     - 10.0 us
     - 19.0
     - 33.1
   * - loicds settle
     - 4
     - 8.1 us and one ac point
     - 18.4
     - 28.9
   * - loicds startup
     - 4
     - two transients of 4.15 us
     - 16.5
     - 28.0
   * - loicds drift
     - 4
     - 3 us at -40 and 105 C, 4.5 us with the supply step; three runs at tt, two elsewhere
     - 16.0
     - 28.1
   * - loicds gain
     - 4
     - 6.6 us
     - 12.4
     - 19.8
   * - loicds clocks
     - 8
     - 3.1 us, clock generator and level shifters only
     - 5.9
     - 8.9
   * - loicds stability
     - 4
     - ac
     - 2.1
     - 3.2
   * - loicds power
     - 1
     - 4.5 us
     - 2.0
     - 3.2
   * - core core_settle
     - 3
     - 8.1 us, the core alone
     - 1.5
     - 2.2
   * - loicds faults
     - 1
     - the planted faults
     - 0.9
     - 1.5
   * - loicds noise
     - 4
     - .noise
     - 0.2
     - 0.4
   * - core faults
     - 1
     - the planted faults
     - 0.1
     - 0.1
   * - loicds control_shifter
     - 8
     - 1.5 us, one shifter
     - 0.1
     - 0.1

Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below gives the failing case, its severity, the fix taken and the bench, test
or run that covers it. A second review of the plan added cases S1 to S4, and the review of the first whole stage at
the typical corner added L1 to L8. The interleaved trim search, which changed the plan, was
reviewed in the same way and added T1 to T4, and so was the start-up hold of 2a alone with the
two-cycle wait, which added H1 to H3. The review of the stage with its core drawn and extracted
added N1 to N6. Where a finding is not covered yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - X has no DC path and C3 restores its common mode with an 11-cycle time constant, so the
       input pair stays cut off for microseconds after power-up.
     - serious
     - The clock generator holds phase 2a on while RST_N is low and for four cycles after it
       rises, so 1a and 2a are on together in every phase 1 and tie X to VCM through the C3
       plate switches. 1a runs free, so C2 closes the loop in every phase 2 of the hold.
     - ``startup`` bench at every corner: from zero supplies, and with the supplies up from X,
       the booster outputs and the CMFB node at either rail (L4), on the extracted core.
       ``clocks`` bench checks the release (``hold_ok``).
   * - R2
     - A net X-to-output coupling of 0.5 fF and a gain of 85 dB leave 0.08% on the first sample
       after a full-scale step.
     - serious
     - Settling split into 0.017% for gain (90 dB across the swing), 0.010% for coupling and
       0.015% for dynamic settling.
     - ``settle`` bench at every corner; it prints the finite-gain term that the OTA's DC gain
       at the ends of the swing predicts (``predicted_pct``) beside the measured error: 125.8 dB
       and 2.8e-4 % against 9.2e-3 % measured at tt on the extracted core (``signoff sim`` of
       the settle bench), and the net coupling of each side read from the extraction, -0.002 and
       0 fF against the 0.1 fF of the budget. ``core_settle`` holds the core alone to 0.05%.
   * - R3
     - Settled DC inputs hide a low OTA gain and the coupling.
     - moderate
     - The gain bench adds inputs that alternate between +FS and -FS and reports the worse slope.
     - ``gain`` bench.
   * - R4
     - A static trim plate injects nothing into a sample.
     - serious
     - Each plate rests through phase 1 and steps only while phase 1 is low.
     - ``trim`` bench prints the offset change of one code step (``step_mv``), read between
       the first two trial codes of the search (0 and +32 or -32).
   * - R5
     - Output headroom was budgeted at the cold corner, where saturation voltages are smallest.
     - serious
     - Output stacks budgeted at ss_hot and the input common mode at ss_cold, 0.2 V of margin
       each.
     - ``stability`` bench prints the OTA gain at both ends of the swing at every corner;
       ``gain`` and ``settle`` run at ss_hot.
   * - R6
     - The strobe and a code change share the CLK rising edge, so the decision read is stale
       and a code can move the array just before the ADC samples.
     - moderate
     - CMP_OUT is captured on the falling edge, TRIM, POL and CMP_EN pass through latches
       transparent only in phase 1.
     - ``trim`` bench (whole run in d_cosim) and ``drift`` bench (TRIM_LOAD edge, one ngspice
       process per temperature). The logic bench around the model is not built yet.
   * - R7
     - Four corners of every bench, ten trim samples and the faults need about 420 CPU minutes.
     - serious
     - Benches kept short, the drift bench loads a code instead of searching.
     - The README's run line gives the wall time and CPU minutes of the last whole run, and
       ``doc/verification.rst`` tables each bench's share, and the pending list holds
       ``cpu_budget`` while the run is over 180 CPU minutes.
   * - R8
     - 40 V/us per side into 6.6 pF needs an OTA of 1.06 mA.
     - moderate
     - 25 V/us per side, its 32 ns counted inside phase 2.
     - ``settle`` bench.
   * - R9
     - The noise estimate summed kT/C of C3 and of the trim units, which reach a sample only
       through 1/A, and missed the 1a switch.
     - moderate
     - The estimate takes the charge frozen on X when 1a opens (.noise of the phase-1 network),
       the output noise that the ADC samples (.noise across the ADC's 4 pF behind its switch in
       the phase-2 network) and kT of the 1a switch on C3 in series with X.
     - ``noise`` bench, and the test that recovers kT/C of a switch on 1 pF within 10%.
   * - S1
     - No run combines 3.6 V analog with 1.08 V logic, where the hv pull-down of a level
       shifter has the least drive against its PMOS.
     - serious
     - The level shifter is sized for the crossing. The project's configuration holds rows for
       the phase timing at 3.6 V with 1.08 V and 3.0 V with 1.32 V, slow and fast, at -40 C and
       105 C.
     - ``clocks`` bench, rows ``clock_*_high_low`` and ``clock_*_low_high``.
   * - S2
     - Plates that step +0.5 V or -0.5 V by their bit double every trim step, so the search
       moves in 1 mV steps and can leave 0.5 mV.
     - serious
     - A plate moves only when its bit is set, and the sign bit's plate moves the other way.
       Unit plates step 0.25 V on each side in opposite directions, so one unit is 0.25 mV at
       the input.
     - ``trim`` bench (``step_mv``, expected 0.25 mV).
   * - S3
     - A trim started just after reset is judged while X is still tied to VCM and the OTA is
       open loop, and a wrong code is stored.
     - serious
     - The controller launches no trial before the fifth CLK rise after RST_N (its two-flop
       reset synchroniser and a wait of two cycles), one cycle after the four-cycle hold, so the
       first trial is used in a valid phase 2 (see T1 and H1).
     - ``trim`` bench asserts TRIM_START before the controller is ready and reads the first
       trial at 3.0 us. A test of a start together with reset release belongs to the logic bench, which
       is not built yet.
   * - S4
     - A TRIM_START held high past TRIM_DONE restarts the search while the tester reads the code.
     - moderate
     - A run starts only on a synchronised rising edge of TRIM_START, and TRIM_DONE and
       TRIM_CODE hold until the next accepted start or load.
     - ``trim`` bench holds TRIM_START high to its end. The logic bench is not built yet.
   * - L1
     - The stage's own offset is about 10 uV, so every trim run keeps code 0 and a comparator
       stuck at either level also keeps code 0. Nothing shows the search converging from both
       ends of its range.
     - serious
     - A ``trim_range`` bench applies +7.5 mV and then -7.5 mV at the inputs, runs the
       controller once for each in one transient, and prints both kept codes and the worse
       residual. A comparator stuck at either level keeps a code near an end of the range for
       one of the two runs and leaves several mV, and a reversed loop moves the code the wrong
       way, so both fail the 0.4 mV row. This was worked by hand from the search and not run.
     - ``trim_range`` bench at ss_cold and ff_cold (the whole run in the README).
   * - L2
     - Each search floors its result, so the kept code is within one 0.25 mV step of ideal and
       a part with no offset can be moved a whole step (mismatch sample 2 kept code -1).
     - moderate
     - Each search now runs six bits in 0.25 mV steps and the kept code is their sum with the
       centring half step in 0.125 mV steps, a 7-bit code (TRIM[6:0], -8.0 to +7.875 mV). Bit 0
       is one unit whose plates step by half of the reference. A run takes 13 cycles.
     - ``trim`` bench at every corner and mismatch sample (``offset_mv``, and ``step_mv`` of
       the kept code), ``trim_range``.
   * - L3
     - The plate reference is AVDD/13, so at 3.0 V the range is -6.8 to +6.6 mV, short of
       +-8 mV.
     - serious
     - The plate reference is a cascoded copy of the IBIAS pin current (5 uA) into rppd (58
       kohm, 83 kohm since N3) in the new block ``trim_drive``, outside the drawn core, with the
       latches, the line drivers and the dummy plates. It moves with the sheet resistance only.
     - ``trim`` bench prints ``range_low_mv`` and ``range_high_mv`` at every corner;
       ``drift`` bench prints ``supply_shift_mv``, the offset change from 3.0 to 3.6 V at code
       +63.
   * - L4
     - The start-up bench applies its .ic on X while the supplies are at zero, so both starts
       converge to one state.
     - serious
     - The start-up bench runs three times: from zero supplies, and twice with the supplies up
       and X, the four booster outputs and the CMFB node clamped to AVSS or to AVDD by kit
       switches through the operating point, let go at t = 0. X and the output are read every
       cycle.
     - ``startup`` bench: ``settle_us`` over the three runs, and ``first_difference_v``, the
       difference of the two rail starts over their first two samples (0.48 V at tt on the
       schematic core).
   * - L5
     - The schematics load X and the outputs only to ground, so the X-to-output coupling is
       zero in every bench.
     - serious
     - The core is drawn, and the whole-stage benches simulate its extraction, which carries
       the coupling; the schematic estimate it replaces was not run. The settle and core_settle
       benches print the net coupling of each side read from the netlist that they simulated.
     - ``settle`` and ``core_settle`` benches (``coupling_p_ff``, ``coupling_n_ff``), ``gain``
       bench on the extraction.
   * - L6
     - Function, gain, trim and start-up stop with 'timestep too small' at ff_cold, and so does
       one mismatch sample of the trim bench.
     - serious
     - No change aimed at the whole stage. A run that stops is tried again with a change
       recorded in ``doc/failures.rst``; ``core_settle`` carries ``reltol=3e-4`` in its deck
       after a stop at tt.
     - The whole run: every transistor row at every corner and mismatch sample, or a pending
       row after three recorded attempts.
   * - L7
     - The whole run took 288 CPU minutes, half of it in the trim bench's 14 runs, past what a
       2-core machine finishes in CI's 120 minutes.
     - serious
     - Fewer devices in the trim array and the trim and polarity shifters, a start-up hold that
       leaves the first free phase 2 valid, so the trim search starts one cycle after it,
       benches that read from the first valid samples, and the extracted core's fingers merged
       back into one device each (``doc/failures.rst``).
     - The last whole run's CPU minutes, tabled by bench in ``doc/verification.rst``.
   * - L8
     - The noise estimate leaves out the trim plates on X and the OTA gate, no test catches a
       factor of 2 in its referral, and no bench applies an input common mode away from VCM.
     - moderate
     - The phase-1 charge and the hold switch's series capacitance count the trim plates (read
       from the netlist), the input pair's gate is bounded in a comment (about 0.3 pF, at most
       6% of the part of the charge that follows X), ``doc/verification.rst`` says why the
       phase-1 term lies below kT/(C1 + C2), and the gain bench moves the input common mode
       between VCM + 0.1 V and VCM - 0.1 V. The crossings run each block's shortest bench
       (``make crossings``, ``doc/crossings.rst``).
     - ``tests/test_measure.tcl`` (``stage_noise_*``: a factor of 2 in C1, the gain of 4 or
       the square root of 2 each moves a checked term by 29% or more, against tolerances under 1%), ``noise`` and ``gain``
       benches.
   * - T1
     - With the ready wait cut to two cycles, the first trials are judged in the first cycles
       after the hold. The OTA runs open loop during the hold, so after a long reset the
       outputs sit near a rail with C2 and C3 charged to them, and a hand charge recursion
       gives the first valid sample five cycles after the release. An Icarus run with a
       behavioural stage held at a rail kept code +17 or -17 whatever the offset.
     - serious
     - The hold no longer leaves the OTA open loop in phase 2. Only 2a is held, so C2 closes the
       loop in every phase 2 of the hold with C1 and C2 emptied to VCM in the phase 1 before,
       and the outputs stay off the rails for any length of reset. The first phase 2 after the
       first free phase 1 is valid, and the wait is two cycles, so the first trial is launched at
       the fifth CLK rise after RST_N.
     - ``trim`` bench at tt on one mismatch sample (300 ns reset): +7.8 mV at the end of each
       held phase 2 and +60 uV at the end of the first free one, against +30 uV in steady
       state. The ``trim`` bench reads its first trial at 3.0 us at every corner and sample.
       No bench starts a trim with the outputs at a rail yet.
   * - T2
     - The plan's trim section still describes the searches one after the other with a SETTLE
       parameter, which the controller no longer has.
     - minor
     - The project's documents describe the interleaved search. SETTLE is dropped because a
       trial code now holds for one cycle only.
     - ``doc/failures.rst`` and the trim bench's comments.
   * - T3
     - Yosys's own Verilog parser rejects ``return {...}`` in the controller's function.
     - minor
     - The function assigns its name instead.
     - Not covered yet. The flow script that runs Yosys is not built.
   * - T4
     - The first note on the interleaved search claimed the same kept code, but the transistor
       run at tt kept +1 where the sequential search kept 0.
     - minor
     - The note gives both codes and the cause (a tie made a whole step by the flooring, L2).
     - ``trim`` bench at every corner and mismatch sample.
   * - H1
     - The hold check of the clocks bench looked only at the first three cycles of 1a, so a
       generator that held 1a in the last phase 2 of the hold passed with ``hold_ok`` 1. That is
       the case in which the OTA runs open loop with C2 on its output and the first free
       phase 1 starts from a rail.
     - moderate
     - The check requires 1a low in each of the four phases 2 of the hold and its first fall
       after the release at its normal time.
     - ``clocks`` bench at every supply crossing, and the planted fault
       ``tests/faults/hold_1a_last_phase2.patch``, a latch added that holds 1a from the phase 1
       after the third rise, which the ``clock_hold`` rows must catch (``hold_ok`` 0 at ss_cold
       and -40 C in a ``signoff sim`` of the patched copy).
   * - H2
     - With the wait of two cycles a start held from reset reaches the controller as ready
       rises, so its pending flag is never set and the trim bench no longer exercises it.
     - minor
     - The flag stays for a longer wait, and the controller and the bench say so.
     - Not covered yet. The logic bench, which is not built, is where a start before ready
       with a longer wait belongs.
   * - H3
     - Not a fault. By charge balance the first free phase 1 leaves (C1 + C2 + Cx) Vos on X
       whatever came before, so the first free phase 2 is valid while that phase 1 stays in
       range, which holds up to about 100 mV of OTA offset. With an offset of 30 mV in series
       with one OTA input the held phase 1 reaches the rails at ss_cold and ff_cold, each held
       phase 2 recovers inside the phase, and the first free phase 2 is within 121 uV of the
       later ones' 107 uV at ff_cold. RST_N within about 0.2 ns of a CLK rise can be counted by
       one of the clock generator and the controller and not the other; the first trial then
       falls in the first free phase 2.
     - none
     - The review's own runs, outside the project, with the weak-feedback cells of the clock
       generator (``doc/failures.rst``): trim deck with the code at 0 and an offset source in
       one OTA input at ss_cold, ss_hot and ff_cold, and the clocks bench with RST_N moved
       around a CLK rise at ss_cold. No bench of the project applies an OTA offset yet.
   * - N1
     - Both noise decks held X on 1e12 ohm to VCM and left the CMFB gate without a DC path, so
       the OTA had no DC feedback and ngspice fell back to its transient operating point: the
       outputs sat at 0.663 V and 0.941 V against VCM 1.65 V at tt and 105 C, and the estimate
       read 76.8 uV.
     - serious
     - Each X is tied by 1e12 H to the output that closes its loop and the CMFB gate to a
       common-mode servo through 1e12 H, as in the stability deck. ``scripts/noise.tcl`` prints
       each deck's operating point and fails on a transient operating point, a failed gmin or
       source stepping, or an output common mode more than 50 mV from VCM.
     - ``noise`` bench at every corner; ``tests/test_noise.tcl``, with a kit deck whose
       operating point really falls back (``tests/cases/noise_fallback.sp``), which must fail.
   * - N2
     - The noise and stability benches held the OTA, CMFB and CDS network as schematics without
       the drawn wiring, and the stability deck's operating point at ss_cold came from the
       transient fallback.
     - serious
     - The noise decks simulate the extracted core and read the phase-1 charge as the integral
       of the current through C3's 1a switch, so the wiring of X and the input pair's gate are
       counted. The stability bench (``scripts/stability.tcl``) adds every capacitor of the
       core's extraction to its schematic loops and runs the OTA gain fixture in a deck of its
       own, which ends the fallback at ss_cold. With those loads the booster of the outp side
       fell to 54.5 degrees at ff_cold, from 48 fF between its folding nodes; the layout now
       keeps every booster net in one channel (``doc/failures.rst``).
     - ``noise`` and ``stability`` benches at every corner; ``tests/test_stability.tcl``;
       crossings of the stability bench (``doc/crossings.rst``).
   * - N3
     - The search range was never tested against the comparator's offset: trim_range applied
       7.5 mV and no bench printed the comparator offset that the searches see.
     - moderate
     - ``trim_range`` applies +8.0 and -8.0 mV. The trim bench prints ``comparator_mv``, half
       the difference of the two searches' codes times the step, in every corner and sample.
       The largest of a mismatch run was 1.66 mV, and three times that did not fit in the
       1.6 mV that the searches left beyond 8 mV at ff_cold, so the plate reference was raised
       from 58 to 83 kohm. Each search now reaches 13.4 mV or more at every corner, 5.37 mV
       beyond 8 mV at ff_cold against three times the 1.62 mV of the last mismatch run
       (``doc/verification.rst``). A trimmed part now lies within 0.25 mV.
     - ``trim`` and ``trim_range`` benches; the logic bench around the model is not built yet.
   * - N4
     - The core's settling deck needed about 18 Newton iterations a time point on the shielded
       extraction, and its three runs took 50 of the whole run's 272 CPU minutes.
     - serious
     - The cause is the KLU solver's pivot order, chosen at t = 0 and never tested again:
       about a quarter of the time points failed Newton after 100 iterations. The deck selects
       Sparse and its three runs take 1.5 CPU minutes, with figures within 0.0004 points of
       before (``doc/failures.rst``). The start-up bench runs twice instead of three times, and
       the power and trim range decks take a 10 ns maximum step. The whole run still took 194
       CPU minutes against 180, and ``cpu_budget`` stays in the pending list with its attempts
       (``runs/cpu_budget.md``).
     - The whole run of commit 32baf26, tabled by bench in ``doc/verification.rst``.
   * - N5
     - The pending list and the README said that the drift was measured at tt only, though the
       whole run at b2d7b57 had measured it at every corner.
     - minor
     - The row is gone from the pending list, and the README takes its figures from the last
       whole run.
     - ``signoff/pending``, README.
   * - N6
     - The trim moves a part whose own offset lies near a tie of the first trials one step away,
       0.15 to 0.19 mV after trim at the corners and in 6 of 10 mismatch samples.
     - minor
     - No change to the search. The residual to expect, within one step of the kept code, is
       to be stated in the datasheet and the trim procedure, which are not written yet.
     - Not covered yet: the datasheet and trim procedure are pending.

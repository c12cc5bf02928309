Design failures
===============

Each entry gives what failed, its cause and the fix.

Operating point of the whole stage
----------------------------------

The first transient of the whole stage stopped at its operating point (gmin and source
stepping both failed). The latches of the clock generator, the trim array and the comparator
have several solutions, and the X nodes and CMFB capacitors have no DC path. Every bench now
ramps the supplies from zero over 200 ns with RST_N low, so the operating point at t = 0 is
trivial and the stage powers up as it does on silicon.

Slow operating point at -40 C
-----------------------------

The benches at ss_cold reached the 30-minute limit of one run, and a 0.8 us transient of the
power bench at -40 C had not started its time steps after 4 minutes. At t = 0 the supplies are
at zero, but the bench inputs already sat at VCM and the bias current was already 10 uA, so the
input switches' junctions were forward-biased into an unpowered AVDD through 100 ohm. ngspice's
gmin and source stepping both failed on that state and it fell back to its slow transient
operating point. The inputs and the bias current now start at zero and follow the supply ramp,
as sources powered from the same rails do, and the operating point at -40 C takes a few seconds
without any stepping.

Slow matrix factorisation at -40 C
----------------------------------

With the operating point mended, the ss_cold runs were still about 13 times slower per
simulated microsecond than tt. ngspice's own accounting (``rusage all``) over the first 0.3 us
of the power bench gave about the same Newton iterations at both corners (3567 at ss_cold, 2887
at tt) but 180 s of matrix factorisation at ss_cold against 2.8 s at tt: at -40 C the off
currents are tiny, and the default Sparse 1.3 solver kept rejecting small pivots and reordering.
The sign-off options now select KLU, which took 1.1 s of factorisation and 16 s in all for the
same 0.3 us at ss_cold (207 s with Sparse), and about 12% less time at tt.

KLU then found the operating point of the settle bench at ss_cold singular (node
``xcmfb.top_n``): at t = 0 every switch is off, and the capacitor plates that only switches
reach have no DC path but the off devices' leakage, which is below any pivot threshold at
-40 C. Sparse had passed over it. The shared fixture of the transient benches now adds
``rshunt=1e12``, 1 pA per volt from every node to ground, which moves the charge held on X
(about 5 pF) by under 0.1 uV in a 250 ns phase, and the operating point is found at once. Given
to every deck through the sign-off options, the same shunt pulled the X nodes of the noise
decks, which hold their DC level through 1e12 ohm to VCM, half-way to ground, and the phase-2
term fell from 49 to 13 uV at tt; it is therefore not in the options. ngspice has no noise
analysis with KLU, and with KLU the stability deck's AC runs at tt had not ended after 10
minutes, so those two decks select Sparse in their own options.

Impact ionisation in the NMOS cascodes
--------------------------------------

The first OTA reached only 86.9 dB at a differential output of 1.6 V at the typical corner.
Impact ionisation in the NMOS cascode, with about 2.2 V across it, shunted the output. A guard
NMOS above each cascode, biased from its own leg (``vguard``), takes the drain voltage, and the
gain is now above 119 dB across the swing at every corner.

Swing-end gain read through ill-conditioned feedback
----------------------------------------------------

The stability bench held the OTA outputs at the ends of the swing through 1e10 ohm feedback
resistors. With the project's tolerance (reltol 1e-4) the operating point moved to one with the
OTA inputs at 0.73 V and the gain read 41 dB, against 125 dB with the default tolerance. Leakage
through 1e10 ohm is not negligible there. A servo now sets the differential output through
1e12 H inductors, which are a short at DC and open at the 1 Hz test frequency, and the test
signal reaches the inputs through 1 F, so the operating point is well defined and the output is
not loaded. The bench gives the same gain with and without the tighter tolerance.

Tracking delay counted as function error
----------------------------------------

The function bench first compared the output at the end of phase 2 with a sine that kept moving
during phase 2. The closed loop follows the input about 15 ns late, which showed as up to 8 mV
of error at the zero crossings. The input is now a staircase that follows the sine and is held
through each phase 2, as a tester's DAC gives it, and the output is read at the end of phase 2
rather than through the ADC switch, whose own charge injection is not the stage's.

ADC switch closed during phase 1
--------------------------------

In the first whole-stage runs the differential X voltage at the end of phase 1 was up to 55 mV
and only halved from one cycle to the next, and the gain read 0.8% high. The bench's ADC switch
closed 1.5 ns after CLK fell, while the stage's phase 1a was still on, so the 4 pF ADC capacitor
with the previous sample kicked the output and the error was frozen on X when 1a opened. The
bench's ADC switch now closes 20 ns after CLK falls, once phase 2 is on, as an ADC clocked from
the same edge does. A transient of the core alone with the switch on phase 2 gives 0.2 uV on X
at the end of phase 1 and a settled gain error of -0.0013% at the typical corner.

CMFB start-up
-------------

The switched-capacitor CMFB needed about 10 us after power-up to bring the output common mode
from 0.9 V to VCM, because its refresh capacitors (100 fF) were small against the sensing
capacitors (300 fF). With 600 fF refresh and 200 fF sensing capacitors a quarter of the
common-mode error remains after each cycle, and the common mode is within 2 mV in four cycles.

Time step collapse
------------------

Some whole-stage transients stop with "timestep too small" and name AVDD. What was seen, on the
gain bench at tt (stop at 0.7606 us):

- With ngspice's debug output (``set ngdebug``) the solution holds NaN from the first step
  after the last accepted time point, at every step size down to 1.25e-21 s; AVDD is only the
  first node that the convergence test reads.
- With floating-point traps armed after the operating point (a preloaded library, used only for
  this search), the first invalid operation is a logarithm of -108 inside the kit's compiled PSP
  model. At that moment the Newton iterate of the 1 ns step after 0.7606 us holds 1195 node
  voltages beyond 4.5 V in magnitude, up to 45 kV: the whole iterate has diverged, and the PSP
  devices then return NaN.
- ngspice cuts the step and retries, but its OSDI devices start each retry from the last Newton
  iterate (``prev_solve`` is the solver's previous right-hand side; built-in devices predict
  from the accepted history instead), so every retry starts from the diverged iterate and the
  run cannot recover. One diverged iterate ends the run.
- All 717 MOS devices evaluated alone at the terminal voltages of the last accepted point give
  no NaN, and no node of that point is beyond the rails.

The sign-off options now carry ``trtol=1`` (shorter steps through the clock edges) with KLU,
and the fixture rshunt 1e12. In the whole run of commit 841b7bb five runs still stopped:
function, gain, trim and startup at ff_cold (5.26, 1.26, 6.76 and 3.26 us) and mismatch sample 3
of the trim bench at tt (0.30 us). After the changes described under "Whole run over its CPU
budget" below, which took devices out of the trim array and the trim shifters and shortened the
benches, none of those stops again and every transistor bench runs through at every corner and
sample (whole runs of commits 87d86fb and cef8154). No change was aimed at the collapse, and its
cause is still open: the divergence moves with any change of the deck or the options. KLU, the
trapezoidal method, gmin 1e-10, abstol 1e-10 with vntol 1e-5 and a larger maximum step moved the
stop to another time or deck; rshunt 1e12, ideal resistors in place of rppd, kit copies with the
MOS impact-ionisation switch off, tighter charge tolerance (chgtol 1e-16) and tighter truncation
control (trtol 1) each let some failing runs through. Looser ones stopped runs that the sign-off
options took through: chgtol 1e-13 and a maximum step of 10 ns on the power bench
(and chgtol 1e-13 on the trim bench as well), while a maximum step of 2 ns stopped the power
bench at ss_cold. One clocks run stopped in the same
way (see "Control shifter in the clocks bench" below).

Drift deck with three runs of the co-simulated controller
---------------------------------------------------------

The drift deck runs its transient three times in one ngspice session, at -40, 27 and 105 C.
The first run works, but in the second and third the co-simulated controller reports
"mismatched XSPICE/co-simulator input counts: 11/0": Icarus inside d_cosim starts only once per
process, so the code is never loaded and no offset is read. The drift bench is now a command
(``scripts/drift.tcl``) that runs the deck once per temperature, each in its own ngspice
process; at tt it reads 0.2434, 0.2429 and 0.2420 mV at code +1 and -0.010 uV/K (schematic,
``signoff sim signoff/loicds.toml drift --corner tt``).

Controller clocked twice per cycle in d_cosim
---------------------------------------------

In the first trim runs the controller took one clock cycle per search step instead of two, and
a load of code +1 never reached the array. The bridge from the analog CLK to the co-simulated
logic had separate low and high thresholds, so each edge passed through the unknown state, and
0 to x to 1 is two rising edges in Verilog. The bridge now has one threshold at half of DVDD,
and the controller alone in d_cosim follows the same cycle count as in Icarus.

Phase-2 noise read without the ADC load
---------------------------------------

The first noise estimate read 108.8 uV at ss_hot and ss_cold (limit 100 uV), with 93.6 uV from
phase 2 against the plan's 29 uV. Its phase-2 deck took the noise across the open outputs, so the
OTA's white noise was integrated up to the bandwidth of an almost unloaded output (about 100
MHz), while in the stage the ADC samples it across its 4 pF behind the hv switch, which narrows
the band. The phase-2 deck now carries the fixture's ADC switch and 4 pF per side and reads the
noise across the ADC capacitors; it still counts the ADC switch's own noise and the OTA's 1/f
noise from 1 kHz, which the correlated double sampling partly removes, so it errs high. With the
same circuit the estimate is 73.7 uV at ss_hot and ss_cold, 74.7 uV at tt and 77.5 uV at
ff_cold (schematic, `signoff sim signoff/loicds.toml noise` at each corner).

Whole run over its CPU budget
-----------------------------

The whole run of commit 841b7bb took 329 CPU minutes against the plan's 200, and the trim
bench's 14 runs were about half of it. ngspice's own accounting (``rusage all``) over the first
microsecond of the power bench at tt gave 86% of the time in device evaluation, at about 3.8 ms
for each of about 10,000 Newton iterations, and the iteration count did not move with
``itl4`` (no rejected Newton solves), so the cost is the number of MOS devices times the number
of time points. Looser tolerances cut the time points but each stopped some runs on the time step
collapse: ``chgtol=1e-13`` (35% fewer iterations) stopped the power bench at tt after 1.25 us and
the trim bench at tt and ff_cold, ``trtol=7`` with a maximum step of 10 ns or with reltol 3e-4
stopped the power bench at ss_cold or ff_cold, and a maximum step of 2 ns (8% fewer iterations)
stopped it at ss_cold. None of them was taken, and these changes were made instead:

- The trim and polarity lines feed only the 2 fF data gates of the phase-1 latches, and had the
  18-device tapered shifter of the switch-gate lines. They now have a 6-device shifter
  (``control_shifter``), which flips within 2.6 ns at the supply crossings (``control_shifter`` bench).
- Each trim bit had its own 14-device plate driver and a second one for its dummy plates. One
  driver now steps two shared lines, and each bit steers its plate pair or its dummy pair onto
  them with 8 switches, set in phase 1 while both lines rest at their reference levels. The
  trim array went from 216 to 108 devices. With both device cuts, a Newton iteration of the trim
  bench at tt took 3.8 ms against 5.2 ms before, the two decks run side by side.
- The two searches of a trim run take turns, one cycle each, instead of running one after the
  other. A trial is judged by the strobe one cycle after its launch and captured half a cycle
  later, so each search had an idle cycle in every step that the other now uses, and a run takes
  11 cycles instead of 21. A one-off Icarus run with a behavioural comparator, not kept in the
  project, gave the same code from the old and the new controller for 474 pairs of stage and
  comparator offsets. On the transistors at tt the kept code moved from 0 to +1 (0.247 mV after
  the trim): the stage's own offset is 2.4 uV, each search judged its first trial as a tie, and
  the flooring of each search (review finding L2) turned the tie into one whole step.
- The trim bench reads the offset before trim and the step of one code from the first search's
  first two trials instead of waiting for a code load, and went from 16.5 to 11.5 us. The other
  benches sample from the second or third phase 2 after the start-up hold, and the drift bench
  runs at -40 and 105 C only, since its figure uses those two. A wait of 2 cycles in the trim
  controller was tried and dropped (design review T1): the OTA runs open loop during the hold,
  so after a long reset the outputs sit near a rail and the first trials would be judged before
  the stage has recovered.

The whole run of commit cef8154 took 209 CPU minutes (28 minutes on 8 cores), with every
transistor bench through at every corner and sample. That is still over the plan's 200 and the
180 that a 2-core CI machine needs, so ``cpu_budget`` stays in the pending list. The trim
bench's 14 runs are 96 of those minutes, and half of each run is the controller's wait after
reset, which the open-loop hold needs (design review T1).

Control shifter in the clocks bench
-----------------------------------

The control shifter was first measured inside the clocks bench. In the whole run of commit
87d86fb the clocks run at ff_cold, -40 C, AVDD 3.0 V and DVDD 1.32 V then stopped with
"timestep too small" at 0.55 us, the first clk rise after reset, long before the trim line moves,
and the five clock rows of that crossing went unmeasured. The clock generator and level shifters
were unchanged: the extra devices only changed the time steps, which moved the time step
collapse into that run. The control shifter now has a bench of its own, the clocks deck is back
as it was, and both pass at every crossing of ff_cold (``signoff sim`` of each bench).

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

Time step collapse at the phase-2 edge (open)
---------------------------------------------

Some whole-stage transients stop with "timestep too small" at AVDD about 10 ns after CLK falls,
when phase 2 rises. The failure is repeatable for a given deck and corner (for example gain at
tt at 0.76 us, settle at tt at 3.26 us, function at ff_cold at 0.76 us), and it is not cured by
reltol 1e-4, more Newton iterations, stiffer supplies or wire loads on the latch nodes. Two
changes made one failing case run through: removing the dummy-plate drivers of the trim array,
and a copy of the kit's hv MOS models with impact ionisation switched off (for NMOS or PMOS
alone as well as both). The plate drivers first made their break-before-make gates with a
cross-coupled NOR pair, whose regenerative edge added to the trouble, and skewed inverters now
do that job without feedback, which cured the ff_cold gain run at 0.26 us but not the later
cases. The cause is not closed: the impact-ionisation current of the hv devices at the phase-2
edge is the lead, and the rows whose benches stop are listed in the pending list with it.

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

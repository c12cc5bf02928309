# loicds

loicds is a fully differential switched-capacitor amplifier with a gain of 4 in IHP SG13G2, made to drive the 4 pF sampling load of a 12-bit 2 MS/s SAR ADC from a 3.3 V analog supply. It amplifies ±0.4 V differential to ±1.6 V, with input-referred noise of 100 uVrms or less as its main figure. The gain stage is the capacitive-reset circuit of Johns and Martin (Switched-Capacitor Circuits, "SC gain circuits", capacitive-reset gain circuit), a form of correlated double sampling: the OTA offset is stored on the input and feedback capacitors in phase 1, so the output never resets between samples, and the virtual-ground switches open on the advanced phases 1a and 2a, which turns their charge injection into a fixed offset. A signed capacitor array on the OTA inputs removes that offset, set by a successive-approximation trim controller in SystemVerilog. The stage is to ship as a hard macro. Only the core is drawn so far; the other blocks and the top have no layout yet.

```
INP,INN -> [ C1 ] -> X -> [ OTA ] -> OUTP,OUTN -> ADC (4 pF per side, phase 2)
                     |       ^  |
                [ trim array ]  |  [ C2, C3 ]  [ CMFB ]  [ comparator + crossing pair ]
                     ^          |                                |
IBIAS -> [ bias ] -> [ trim drive: latches, plate drivers, reference ]
CLK, RST_N -> [ clock generator ] -> [ level shifters ] -> switches, trim drive, comparator
CLK, TRIM_START, TRIM_LOAD, TRIM_IN -> [ trim controller ] <- CMP_OUT ; TRIM[6:0], POL, CMP_EN ->
```

## Results

The core (OTA, CMFB, CDS network and the trim capacitors on X) is drawn, and every whole-stage bench simulates its extraction: the function, gain, settle, trim, trim range, drift, start-up, power and noise rows below are on the extracted core with the other blocks as schematics. The stability rows place the OTA, CMFB and CDS network as schematics, because their loops break inside the core, and load them with every capacitor of the core's extraction. The clock and control-shifter rows are schematics of their blocks. The first row is the core alone (`signoff/core.toml`), extracted. The model, the logic bench and the flow are not built. The tables are the `spec/table.md` files that the last whole run wrote, the core's row first; the status column of the whole-stage table says "schematic" for every row because that configuration is of kind models, so the last column, added here, says which netlist each row simulated.

Run: commit 0c80436, `bash .ci/run` in a fresh clone with an empty HOME, started 2026-12-26 05:17 UTC, wall time 81 minutes, 319 CPU minutes (19,121 s of user and system time, from `/usr/bin/time`) on 8 cores with `signoff` at four runs at a time, last lines `SIGNOFF PASS core` and `SIGNOFF OPEN loicds`, with every failing item of the second on the pending list. Every figure in the tables is the same as in the whole run of 32baf26, which took 49 minutes and 194 CPU minutes on the same circuits and benches; each bench of a minute or more took 1.5 to 1.8 times its CPU time of that run (`doc/verification.rst`), and the cause of the difference was not looked into. Both are over the 180 CPU minutes that a 2-core CI machine needs, which stands in the pending list as `cpu_budget`. The one commit after it changes documents alone and was not in a whole run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Error of a 1.6 V differential output step of the core alone at the end of phase 2, 2 MS/s, with the ADC load | at most 0.05 | 0.0086256 | % | ss_hot | 0.0047504 | 0.0086256 | met on the extracted core | extracted core |
| Sampled output against 4 x input, offset removed, typical corner | at most 0.5 | 0.004093 | % | tt | 0.004093 | 0.004093 | met on the schematic | extracted core, other blocks schematic |
| Sampled output against 4 x input, offset removed | at most 0.5 | 0.0051965 | % | ss_hot | 0.0034242 | 0.0051965 | met on the schematic | extracted core, other blocks schematic |
| Closed-loop gain error | at most 0.3 | 0.010188 | % | ff_cold | 0.0054062 | 0.010188 | met on the schematic | extracted core, other blocks schematic |
| Error of a 1.6 V differential output step at the end of phase 2, 2 MS/s | at most 0.05 | 0.012063 | % | ss_hot | 0.0040001 | 0.012063 | met on the schematic | extracted core, other blocks schematic |
| Input-referred noise over Nyquist at 105 C, estimate from .noise and kT/C | at most 100 | 84.68 | uV | ff_cold temp=105 | 78.11 | 84.68 | met on the schematic | extracted core, bias schematic |
| Input-referred offset after a trim run at the corner | at most 0.4 | 0.21995 | mV | ss_hot | 0.19522 | 0.21995 | met on the schematic | extracted core, other blocks schematic |
| Input-referred offset left after a trim run with known input offsets near both ends of the range, the worse of the two | at most 0.4 | 0.24604 | mV | ss_cold | 0.16505 | 0.24604 | met on the schematic | extracted core, other blocks schematic |
| Input-referred offset after a trim run, mismatch samples | at most 0.4 | 0.24213 | mV | tt sample 10 | 0.00049003 | 0.24213 | met on the schematic | extracted core, other blocks schematic |
| Input-referred offset before trim, printed | no limit | -0.0050315 | mV | tt | -0.0054334 | -0.0038015 | measured on the schematic (stretch) | extracted core, other blocks schematic |
| Input-referred offset before trim, sigma of the mismatch samples | at most 3 | 0.012166 | mV | tt, sigma of 10 samples | 0.012166 | 0.012166 | met on the schematic (stretch) | extracted core, other blocks schematic |
| Offset drift at a fixed code, printed | no limit | -1.4741 | uV/K | tt | -1.4809 | -1.3856 | measured on the schematic (stretch) | extracted core, other blocks schematic |
| OTA phase margin with its loads, worst loop and phase | at least 55 | 74.449 | deg | ff_cold | 74.449 | 76.927 | met on the schematic | OTA, CMFB and CDS schematics with the core's extracted capacitors |
| CMFB phase margin with its loads, worst phase | at least 50 | 79.699 | deg | ff_cold | 79.699 | 81.681 | met on the schematic | OTA, CMFB and CDS schematics with the core's extracted capacitors |
| Start-up from zero supplies until outputs and OTA inputs settle | at most 20 | 2.55 | us | tt | 2.55 | 2.55 | met on the schematic | extracted core, other blocks schematic |
| Supply current, analog and logic, in operation | at most 1.4 | 0.79276 | mA | tt | 0.79276 | 0.79276 | met on the schematic | extracted core, other blocks schematic |
| Settled model output against the transistors, % of full scale | at most 0.1 |  | % |  |  |  | not measured | not built |
| THD at -1 dBFS, model | at most -75 |  | dBc |  |  |  | not measured (stretch) | not built |
| Self-checking bench of the trim controller around the model | at most 0 |  |  |  |  |  | not measured | not built |
| Reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured | not built |
| Setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Routing and DRC violations after the flow | at most 0 |  |  |  |  |  | not measured | not built |
| Non-overlap of phases 1 and 2 at the switch gates, AVDD 3.6 V with DVDD 1.08 V | at least 3 | 5.677 | ns | ff_cold temp=-40 vdd=3.6 vdd_logic=1.08 | 5.677 | 9.552 | met on the schematic | schematic of the clock generator and shifters |
| Advance of 1a and 2a before 1 and 2, AVDD 3.6 V with DVDD 1.08 V | at least 1 | 3.531 | ns | ff_cold temp=-40 vdd=3.6 vdd_logic=1.08 | 3.531 | 6.024 | met on the schematic | schematic of the clock generator and shifters |
| Switch-gate edge, 10 to 90%, AVDD 3.6 V with DVDD 1.08 V | at most 1 | 0.34708 | ns | ss_cold temp=105 vdd=3.6 vdd_logic=1.08 | 0.21946 | 0.34708 | met on the schematic | schematic of the clock generator and shifters |
| Strobe ahead of the opening of phase 2, AVDD 3.6 V with DVDD 1.08 V | at least 5 | 7.603 | ns | ff_cold temp=105 vdd=3.6 vdd_logic=1.08 | 7.603 | 14.662 | met on the schematic | schematic of the clock generator and shifters |
| Start-up hold of 2a, on with 1a in each phase 1, released after four cycles, AVDD 3.6 V with DVDD 1.08 V | at least 1 | 1 |  | ss_cold temp=-40 vdd=3.6 vdd_logic=1.08 | 1 | 1 | met on the schematic | schematic of the clock generator and shifters |
| Non-overlap of phases 1 and 2 at the switch gates, AVDD 3.0 V with DVDD 1.32 V | at least 3 | 5.328 | ns | ff_cold temp=-40 vdd=3.0 vdd_logic=1.32 | 5.328 | 8.612 | met on the schematic | schematic of the clock generator and shifters |
| Advance of 1a and 2a before 1 and 2, AVDD 3.0 V with DVDD 1.32 V | at least 1 | 3.246 | ns | ff_cold temp=-40 vdd=3.0 vdd_logic=1.32 | 3.246 | 5.009 | met on the schematic | schematic of the clock generator and shifters |
| Switch-gate edge, 10 to 90%, AVDD 3.0 V with DVDD 1.32 V | at most 1 | 0.37911 | ns | ss_cold temp=105 vdd=3.0 vdd_logic=1.32 | 0.23524 | 0.37911 | met on the schematic | schematic of the clock generator and shifters |
| Strobe ahead of the opening of phase 2, AVDD 3.0 V with DVDD 1.32 V | at least 5 | 6.661 | ns | ff_cold temp=105 vdd=3.0 vdd_logic=1.32 | 6.661 | 11.303 | met on the schematic | schematic of the clock generator and shifters |
| Start-up hold of 2a, on with 1a in each phase 1, released after four cycles, AVDD 3.0 V with DVDD 1.32 V | at least 1 | 1 |  | ss_cold temp=-40 vdd=3.0 vdd_logic=1.32 | 1 | 1 | met on the schematic | schematic of the clock generator and shifters |
| Delay of a trim or polarity line through its level shifter, AVDD 3.6 V with DVDD 1.08 V | at most 50 | 2.377 | ns | ss_cold temp=105 vdd=3.6 vdd_logic=1.08 | 1.242 | 2.377 | met on the schematic | schematic of the clock generator and shifters |
| Delay of a trim or polarity line through its level shifter, AVDD 3.0 V with DVDD 1.32 V | at most 50 | 2.552 | ns | ss_cold temp=105 vdd=3.0 vdd_logic=1.32 | 1.333 | 2.552 | met on the schematic | schematic of the clock generator and shifters |

Every transistor row is measured at every corner and in all ten mismatch samples. The trim keeps a code one step (0.22 to 0.25 mV) from ideal where the stage's own offset lies near a tie of the first trials, inside the 0.4 mV limit; `trim_range` brings +8.0 mV and -8.0 mV at the inputs back to 0.25 mV or less at both ends of the supply and passive range. The comparator offset that the two searches saw (`comparator_mv`) was 1.62 mV at most in the mismatch run, and each search reaches 13.4 mV or more at every corner, 8 mV plus over three times that. The crossings of the ranges outside the sign-off corners are recorded in `doc/crossings.rst`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine image, which judges every row of the specification on the project's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the list in `signoff/pending`, which `make check` prints at its end.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the trim controller for ngspice's d_cosim, draws and extracts the core, and runs the function bench at the typical corner |
| `make layout` | draws the core in Magic (`build/layout/core.gds`), extracts it and merges its transistor fingers (`build/extracted/core_merged.spice`) |
| `make rules` | the project's measure of the kit's rules LU.b and the wide-metal spacings on the drawn core |
| `make check` | the unit tests, the rule script, then `signoff run` on each configuration in `signoff/`, at most four simulations at a time (`JOBS=N` sets another count), then the pending list |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `signoff sim signoff/loicds.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` installs the Debian packages it uses and checks that ngspice (with its ivlng library), Icarus Verilog, tclsh, Magic, KLayout, Netgen, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT` are present, then runs `make check`.

## Contents

| Path | Content |
|---|---|
| `circuits/` | hand-written SPICE, one block a file (`control_shifter.spice` is the small level shifter of the trim and polarity lines, `trim_drive.spice` the trim latches, plate drivers and plate reference outside the core); `core.spice` is the drawn core's schematic, the LVS reference of its layout, and `loicds.spice` the level above, included by the benches |
| `layout/` | `core.tcl`, the Magic script that draws the core from the kit's device generators, and `extract.toml`, the configuration that extracts it for `make layout` |
| `crossings/` | the configuration of the crossing corners for `make crossings` |
| `benches/` | ngspice decks, the shared fixture and the controller's d_cosim wrapper |
| `rtl/trim_ctrl.sv` | trim controller |
| `scripts/` | in Tcl: the noise estimate, the stability bench with the extraction's capacitors and the drift run (command benches), the figures computed from bench samples, the finger merge of the extracted core and the layout rule script; `layout_png.py` (KLayout takes Python or Ruby) draws `doc/layout.png` |
| `tests/` | unit tests of the project's own measurements (`tclsh tests/run.tcl`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | verification notes with the CPU time of each bench, the design review, the failures met, the crossings record and a picture of the drawn core (`layout.png`) |

# loicds

loicds is a fully differential switched-capacitor amplifier with a gain of 4 in IHP SG13G2, made to drive the 4 pF sampling load of a 12-bit 2 MS/s SAR ADC from a 3.3 V analog supply. It amplifies ±0.4 V differential to ±1.6 V, with input-referred noise of 100 uVrms or less as its main figure. The gain stage is the capacitive-reset circuit of Johns and Martin (Switched-Capacitor Circuits, "SC gain circuits", capacitive-reset gain circuit), a form of correlated double sampling: the OTA offset is stored on the input and feedback capacitors in phase 1, so the output never resets between samples, and the virtual-ground switches open on the advanced phases 1a and 2a, which turns their charge injection into a fixed offset. A signed capacitor array on the OTA inputs removes that offset, set by a successive-approximation trim controller in SystemVerilog. The stage ships as a hard macro.

```
INP,INN -> [ C1 ] -> X -> [ OTA ] -> OUTP,OUTN -> ADC (4 pF per side, phase 2)
                     |       ^  |
                [ trim array ]  |  [ C2, C3 ]  [ CMFB ]  [ comparator + crossing pair ]
IBIAS -> [ bias ] ---+          |                                |
CLK, RST_N -> [ clock generator ] -> [ level shifters ] -> switches, array, comparator
CLK, TRIM_START, TRIM_LOAD, TRIM_IN -> [ trim controller ] <- CMP_OUT ; TRIM[5:0], POL, CMP_EN ->
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads); nothing is drawn or extracted yet, and the model is not built. The table is the `spec/table.md` that the last whole run wrote, copied unchanged.

Run: commit 8df8268, `bash .ci/run` in a fresh clone with an empty HOME, started 2026-12-24 01:02 UTC, wall time 83 minutes, 560 CPU minutes on 8 cores, last line SIGNOFF FAIL, with every failing item then added to signoff/pending (the items are function, gain_error, settling, noise, offset_trimmed, startup and the six rows of parts not built). The CPU minutes are over the plan's 200; the pending list holds that as cpu_budget.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampled output against 4 x input, offset removed, typical corner | at most 0.5 | 0.0021176 | % | tt | 0.0021176 | 0.0021176 | met on the schematic |
| Sampled output against 4 x input, offset removed | at most 0.5 |  | % |  |  |  | not measured |
| Closed-loop gain error | at most 0.3 |  | % |  |  |  | not measured |
| Error of a 1.6 V differential output step at the end of phase 2, 2 MS/s | at most 0.05 |  | % |  |  |  | not measured |
| Input-referred noise over Nyquist at 105 C, estimate from .noise and kT/C | at most 100 | 108.8 | uV | ss_hot temp=105 | 97.29 | 108.8 | missed on the schematic |
| Input-referred offset after a trim run at the corner | at most 0.4 |  | mV |  |  |  | not measured |
| Input-referred offset after a trim run, mismatch samples | at most 0.4 | 0.25988 | mV | tt sample 2 | 0.0010602 | 0.25988 | met on the schematic |
| Input-referred offset before trim, printed | no limit |  | mV |  |  |  | not measured (stretch) |
| Input-referred offset before trim, sigma of the mismatch samples | at most 3 | 0.0064021 | mV | tt, sigma of 10 samples | 0.0064021 | 0.0064021 | met on the schematic (stretch) |
| Offset drift at a fixed code, printed | no limit |  | uV/K |  |  |  | not measured (stretch) |
| OTA phase margin with its loads, worst loop and phase | at least 55 | 69.031 | deg | ff_cold | 69.031 | 72.374 | met on the schematic |
| CMFB phase margin with its loads, worst phase | at least 50 | 80.358 | deg | ff_cold | 80.358 | 85.707 | met on the schematic |
| Start-up from zero supplies until outputs and OTA inputs settle | at most 20 |  | us |  |  |  | not measured |
| Supply current, analog and logic, in operation | at most 1.4 | 0.78276 | mA | tt | 0.78276 | 0.78276 | met on the schematic |
| Settled model output against the transistors, % of full scale | at most 0.1 |  | % |  |  |  | not measured |
| THD at -1 dBFS, model | at most -75 |  | dBc |  |  |  | not measured (stretch) |
| Self-checking bench of the trim controller around the model | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations after the flow | at most 0 |  |  |  |  |  | not measured |
| Non-overlap of phases 1 and 2 at the switch gates, AVDD 3.6 V with DVDD 1.08 V | at least 3 | 5.53 | ns | ff_cold temp=-40 vdd=3.6 vdd_logic=1.08 | 5.53 | 9.479 | met on the schematic |
| Advance of 1a and 2a before 1 and 2, AVDD 3.6 V with DVDD 1.08 V | at least 1 | 3.527 | ns | ff_cold temp=-40 vdd=3.6 vdd_logic=1.08 | 3.527 | 6.276 | met on the schematic |
| Switch-gate edge, 10 to 90%, AVDD 3.6 V with DVDD 1.08 V | at most 1 | 0.3565 | ns | ss_cold temp=105 vdd=3.6 vdd_logic=1.08 | 0.22634 | 0.3565 | met on the schematic |
| Strobe ahead of the opening of phase 2, AVDD 3.6 V with DVDD 1.08 V | at least 5 | 7.519 | ns | ff_cold temp=105 vdd=3.6 vdd_logic=1.08 | 7.519 | 14.597 | met on the schematic |
| Start-up hold of 1a and 2a released after four cycles, AVDD 3.6 V with DVDD 1.08 V | at least 1 | 1 |  | ss_cold temp=-40 vdd=3.6 vdd_logic=1.08 | 1 | 1 | met on the schematic |
| Non-overlap of phases 1 and 2 at the switch gates, AVDD 3.0 V with DVDD 1.32 V | at least 3 | 5.263 | ns | ff_cold temp=-40 vdd=3.0 vdd_logic=1.32 | 5.263 | 8.518 | met on the schematic |
| Advance of 1a and 2a before 1 and 2, AVDD 3.0 V with DVDD 1.32 V | at least 1 | 3.213 | ns | ff_cold temp=-40 vdd=3.0 vdd_logic=1.32 | 3.213 | 5.072 | met on the schematic |
| Switch-gate edge, 10 to 90%, AVDD 3.0 V with DVDD 1.32 V | at most 1 | 0.39069 | ns | ss_cold temp=105 vdd=3.0 vdd_logic=1.32 | 0.24382 | 0.39069 | met on the schematic |
| Strobe ahead of the opening of phase 2, AVDD 3.0 V with DVDD 1.32 V | at least 5 | 6.55 | ns | ff_cold temp=105 vdd=3.0 vdd_logic=1.32 | 6.55 | 11.075 | met on the schematic |
| Start-up hold of 1a and 2a released after four cycles, AVDD 3.0 V with DVDD 1.32 V | at least 1 | 1 |  | ss_cold temp=-40 vdd=3.0 vdd_logic=1.32 | 1 | 1 | met on the schematic |

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine image, which judges every row of the specification on the project's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the list in `signoff/pending`, which `make check` prints at its end.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the trim controller for ngspice's d_cosim and runs the function bench at the typical corner |
| `make check` | the unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `signoff sim signoff/loicds.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` installs the Debian packages it uses and checks that ngspice (with its ivlng library), Icarus Verilog, tclsh, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT` are present, then runs `make check`.

## Contents

| Path | Content |
|---|---|
| `circuits/` | hand-written SPICE, one block a file; `core.spice` and `loicds.spice` are the levels above and are included by the benches |
| `benches/` | ngspice decks, the shared fixture and the controller's d_cosim wrapper |
| `rtl/trim_ctrl.sv` | trim controller |
| `scripts/` | in Tcl: the noise estimate and the drift run (command benches), and the figures computed from bench samples |
| `tests/` | unit tests of the project's own measurements (`tclsh tests/run.tcl`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the failures met |

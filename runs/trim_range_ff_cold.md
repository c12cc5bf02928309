# trim_range at ff_cold

| Attempt | Deck and circuit | Command | Result |
|---|---|---|---|
| 1 | commit da553c3 (6-bit code, AVDD/13 reference, schematic core), second run from 9.0 us | `bash .ci/run` in a fresh clone | stopped with "timestep too small" at 11.005 us |
| 1a | new trim drive on the schematic core, in a copy of the project at da553c3 | `signoff sim signoff/loicds.toml trim_range --corner ff_cold` | stopped at 1.255 us |
| 1b | as 1a, 4 fF on the half-reference line | same | stopped at 4.005 us |
| 1c | as 1a, 12 fF on vref (not taken into the project) | same | ran through, residual 0.027 mV |
| 1d | as 1a, 3 fF on the pmos cascode gate (not taken into the project) | same | ran through, residual 0.027 mV |
| 2 | 7-bit code, IBIAS reference in trim_drive, extracted core with the X balance, sign-off options | `signoff sim signoff/loicds.toml trim_range --corner ff_cold` | stopped with "timestep too small" at 3.505 us |
| 3 | as attempt 2, `reltol=3e-4` in the deck | `signoff sim signoff/loicds.toml trim_range --corner ff_cold,ss_cold` | ran through: residual 0.119 mV at ff_cold and 0.205 mV at ss_cold (extracted core before the c3t shields) |

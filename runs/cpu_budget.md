# CPU time of the whole make check

Limit: 180 CPU minutes (user and system time of `bash .ci/run` from `/usr/bin/time`), so that a
2-core CI machine finishes inside 120 minutes.

| Attempt | Commit | What changed | Command | CPU minutes | Result |
|---|---|---|---|---|---|
| 1 | 841b7bb | first whole stage, schematic core | `bash .ci/run` in a fresh clone | 329 | over |
| 2 | cef8154 | shared trim drive, interleaved searches, shorter benches | same | 209 | over |
| 3 | c5e104e | start-up hold of 2a alone, two-cycle wait | same | 164 | met, before trim_range, the drawn core and the start-up rail runs |
| 4 | da037e0 | drawn core simulated from its extraction, trim_range, three start-up runs | same | 311 | over (core settling deck 75) |
| 5 | b2d7b57 | drift bench cell list | same | 272 | over (core settling deck 50) |
| 6 | 603a94f | core settling deck on Sparse (74.6 to 1.5), two start-up runs, 10 ns maximum step on five decks, signoff at eight runs at a time | same | 184 | over, and stopped: function at ff_cold and trim at ss_cold on "timestep too small" |
| 7 | 32baf26 | maximum step kept on power and trim_range only, trim at reltol 3e-4 at -40 C, signoff at four runs at a time | same | 194 | over: trim 73, trim_range 23, function 19, settle 18, start-up 17, drift 16, gain 12 |

Attempts 1 to 5 are from the README of each commit. Attempts 6 and 7 ran on this machine with
nothing else beside them but short single-bench checks. What is left is the whole stage's
transient itself: about 600 PSP transistors, 75% of the CPU time in their evaluation (perf on
the trim deck), and about 60% of the time points in the 20 ns after each clock edge.
`trtol` 1 to 4 and `itl4` 10 to 40 gave the same time points, and a 10 ns maximum step stopped
six runs on the time step collapse.

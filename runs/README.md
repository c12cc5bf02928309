# Attempt records

One file per row that a run could not measure, with each attempt: the commit or working tree it
ran on, the command, what was changed, and what came out. Whole-run records are the
`signoff run --record` rows of `signoff.csv` where present.

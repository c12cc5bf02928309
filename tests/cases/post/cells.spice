* extracted core with known coupling: xp 0.12 fF to outn and 0.1 fF to outp, xn 0.2 fF to both
.subckt core inp inn outp outn xp xn avss
Cw1 outn xp 1.2e-16
Cw2 outp xp 1e-16
Cw3 outp xn 2e-16
Cw4 outn xn 2e-16
Cw5 xp avss 1.8e-13
.ends core

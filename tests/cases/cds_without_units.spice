.subckt cds inp inn xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss
.ends cds
.subckt cds_side in x out vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss
r1 in x 1k
.ends cds_side
.subckt ota inp inn outp outn avdd avss
.ends ota
.subckt cmfb outp outn
.ends cmfb
.subckt bias ibias avdd avss
.ends bias
.subckt trim_array xp xn
.ends trim_array

.subckt cds in out
this line is not spice
.ends

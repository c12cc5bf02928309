* core of the stage, drawn by layout/core.tcl: ota, cmfb, cds network and the trim capacitors on
* x. its wire loads come from the extraction

.subckt core inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab
+ plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avdd avss

xota xp xn outp outn cmfb vbn vbp vcn vcp vrefn vrefp vguard avdd avss ota
xcmfb outp outn vcm cmfb vbn p1 p1b p2 p2b avdd avss cmfb
xcds inp inn xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds
xtrim xp xn plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avss trim_array

.ends core

* core of the stage, drawn as one cell: ota, cmfb, cds network and trim array

.subckt core inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b avdd avss

xota xp xn outp outn cmfb vbn vbp vcn vcp vrefn vrefp vguard avdd avss ota
xcmfb outp outn vcm cmfb vbn p1 p1b p2 p2b avdd avss cmfb
xcds inp inn xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds
xtrim t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b p1 p1b xp xn avdd avss trim_array

* estimated wire loads
* phase lines across the core, about 400 um of metal2 each
cw_p1 p1 avss 40f
cw_p1b p1b avss 40f
cw_p2 p2 avss 40f
cw_p2b p2b avss 40f
cw_p1a p1a avss 20f
cw_p1ab p1ab avss 20f
cw_p2a p2a avss 20f
cw_p2ab p2ab avss 20f
cw_cmfb cmfb avss 10f

.ends core

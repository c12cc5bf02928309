* core, extracted by Magic
.subckt core inp inn outp outn xp xn plate_p0 avdd avss
X0 xota_spn xp xota_xcore_tail avss sg13_hv_nmos w=0.00018 l=5e-07 ng=18 ad=3.72e-11 as=3.72e-11
+ pd=0.00020744 ps=0.00020744 pre_layout=0
X1 xp plate_p0 cap_cmim l=1.15u w=1.15u
.ends core

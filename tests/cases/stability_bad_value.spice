* core, extracted by Magic
.subckt core inp inn outp outn xp xn plate_p0 avdd avss
X0 xota_spn xp xota_xcore_tail avss sg13_hv_nmos w=0.00018 l=5e-07 ng=18 ad=3.72e-11 as=3.72e-11
+ pd=0.00020744 ps=0.00020744 pre_layout=0
X1 xp plate_p0 cap_cmim l=1.15u w=1.15u
C0 xp avss 2e-15
C1 xp xn 1.5e-15
C2 xn xp 0.5f
C3 outp avss 1e-14
C4 outp
+ outn 4e-15
C5 xota_spp xota_spn 3e-15
C6 xota_xcore_tail avss 6e-15x
C7 plate_p0 avss 1e-15
C8 xota_spp avdd 2e-15
.ends core

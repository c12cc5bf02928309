stability hierarchy
.subckt stage ph1=1 ph2=0
xcore xp xn oap ota_core
xcds xp xn cds
rload xp avss 1k
.ends stage
.subckt ota_core inp inn out
xn_inp out inp tail avss sg13_hv_nmos w=1u l=0.5u
.ends ota_core
.subckt cds xp xn
xside_p xp cds_side
.ends cds
.subckt cds_side x
xc1 x c1b cap_cmim w=12.86u l=12.86u
.ends cds_side

* cds side, trim array and the core as schematics, which the noise decks must refuse
.subckt cds_side in x out vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss
xc1_1 x c1b cap_cmim w=12.86u l=12.86u
xc1_2 x c1b cap_cmim w=12.86u l=12.86u
xc1_3 x c1b cap_cmim w=12.86u l=12.86u
xc1_4 x c1b cap_cmim w=12.86u l=12.86u
xc1_5 x c1b cap_cmim w=12.86u l=12.86u
xc1_6 x c1b cap_cmim w=12.86u l=12.86u
xc1_7 x c1b cap_cmim w=12.86u l=12.86u
xc1_8 x c1b cap_cmim w=12.86u l=12.86u
xc1_9 x c1b cap_cmim w=12.86u l=12.86u
xc1_10 x c1b cap_cmim w=12.86u l=12.86u
xc1_11 x c1b cap_cmim w=12.86u l=12.86u
xc1_12 x c1b cap_cmim w=12.86u l=12.86u
xc1_13 x c1b cap_cmim w=12.86u l=12.86u
xc1_14 x c1b cap_cmim w=12.86u l=12.86u
xc1_15 x c1b cap_cmim w=12.86u l=12.86u
xc1_16 x c1b cap_cmim w=12.86u l=12.86u
xc2_1 x c2b cap_cmim w=12.86u l=12.86u
xc2_2 x c2b cap_cmim w=12.86u l=12.86u
xc2_3 x c2b cap_cmim w=12.86u l=12.86u
xc2_4 x c2b cap_cmim w=12.86u l=12.86u
xc3_1 c3t out cap_cmim w=12.86u l=12.86u
xc3_2 c3t out cap_cmim w=12.86u l=12.86u
.ends cds_side

.subckt trim_array xp xn plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avss
xarray_p0 xp plate_p0 avss trim_units_1
xarray_p1 xp plate_p1 avss trim_units_1
xarray_p2 xp plate_p2 avss trim_units_2
xarray_p3 xp plate_p3 avss trim_units_4
xarray_p4 xp plate_p4 avss trim_units_8
xarray_p5 xp plate_p5 avss trim_units_16
xarray_p6 xp plate_p6 avss trim_units_32
xarray_n0 xn plate_n0 avss trim_units_1
xarray_n1 xn plate_n1 avss trim_units_1
xarray_n2 xn plate_n2 avss trim_units_2
xarray_n3 xn plate_n3 avss trim_units_4
xarray_n4 xn plate_n4 avss trim_units_8
xarray_n5 xn plate_n5 avss trim_units_16
xarray_n6 xn plate_n6 avss trim_units_32
.ends trim_array

.subckt trim_units_1 top bottom avss
xc_unit top bottom cap_cmim w=1.15u l=1.15u
.ends trim_units_1

.subckt cds inp inn xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss
xside_p inp xp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds_side
xside_n inn xn outp vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds_side
.ends cds

.subckt bias ibias vbn vbp vcn vcp vrefn vrefp vguard avdd avss
.ends bias

.subckt core inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab
+ plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avdd avss
xota xp xn outp outn cmfb vbn vbp vcn vcp vrefn vrefp vguard avdd avss ota
xcmfb outp outn vcm cmfb vbn p1 p1b p2 p2b avdd avss cmfb
xcds inp inn xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds
xtrim xp xn plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avss trim_array
.ends core

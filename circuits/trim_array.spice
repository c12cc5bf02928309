.subckt trim_array xp xn plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avss

* xp array
* bit 0 is one unit like bit 1, and its plates step by half as much
xarray_p0 xp plate_p0 avss trim_units_1
xarray_p1 xp plate_p1 avss trim_units_1
xarray_p2 xp plate_p2 avss trim_units_2
xarray_p3 xp plate_p3 avss trim_units_4
xarray_p4 xp plate_p4 avss trim_units_8
xarray_p5 xp plate_p5 avss trim_units_16
xarray_p6 xp plate_p6 avss trim_units_32

* xn array
xarray_n0 xn plate_n0 avss trim_units_1
xarray_n1 xn plate_n1 avss trim_units_1
xarray_n2 xn plate_n2 avss trim_units_2
xarray_n3 xn plate_n3 avss trim_units_4
xarray_n4 xn plate_n4 avss trim_units_8
xarray_n5 xn plate_n5 avss trim_units_16
xarray_n6 xn plate_n6 avss trim_units_32

.ends trim_array

* unit groups
* 1.15 um square is the smallest mim that meets the 1.30 um2 area rule (1.14 um square misses it)
* top plate on x, bottom plate on the driver
.subckt trim_units_1 top bottom avss
xc_unit top bottom cap_cmim w=1.15u l=1.15u
.ends trim_units_1

.subckt trim_units_2 top bottom avss
xhalf_a top bottom avss trim_units_1
xhalf_b top bottom avss trim_units_1
.ends trim_units_2

.subckt trim_units_4 top bottom avss
xhalf_a top bottom avss trim_units_2
xhalf_b top bottom avss trim_units_2
.ends trim_units_4

.subckt trim_units_8 top bottom avss
xhalf_a top bottom avss trim_units_4
xhalf_b top bottom avss trim_units_4
.ends trim_units_8

.subckt trim_units_16 top bottom avss
xhalf_a top bottom avss trim_units_8
xhalf_b top bottom avss trim_units_8
.ends trim_units_16

.subckt trim_units_32 top bottom avss
xhalf_a top bottom avss trim_units_16
xhalf_b top bottom avss trim_units_16
.ends trim_units_32

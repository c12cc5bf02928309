.subckt trim_array t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b p1 p1b xp xn avdd avss

* plate reference
* vref is avdd/13 less the droop of about 9% from the constant plate load, which gives 0.25 mV
* per code on 4 pF with the 2.17 fF unit
* rppd rather than rhigh, because the droop scales with the divider resistance and rhigh
* spreads by 44% between tt and ss_cold. 13 segments of 148 kohm draw 1.7 uA at tt
xr_bottom vref avss avss rppd w=0.5u l=288u
xr_top1 r1 vref avss rppd w=0.5u l=288u
xr_top2 r2 r1 avss rppd w=0.5u l=288u
xr_top3 r3 r2 avss rppd w=0.5u l=288u
xr_top4 r4 r3 avss rppd w=0.5u l=288u
xr_top5 r5 r4 avss rppd w=0.5u l=288u
xr_top6 r6 r5 avss rppd w=0.5u l=288u
xr_top7 r7 r6 avss rppd w=0.5u l=288u
xr_top8 r8 r7 avss rppd w=0.5u l=288u
xr_top9 r9 r8 avss rppd w=0.5u l=288u
xr_top10 r10 r9 avss rppd w=0.5u l=288u
xr_top11 r11 r10 avss rppd w=0.5u l=288u
xr_top12 avdd r11 avss rppd w=0.5u l=288u
* 10 pF holds the dip at each plate edge to about 7 mV
xc_vref1 vref avss cap_cmim w=57.7u l=57.7u
xc_vref2 vref avss cap_cmim w=57.7u l=57.7u

* plate drivers and steering
* one driver steps the shared up and down lines while phase 1 is low, and each bit steers its
* plate pair either onto those lines or onto their rest levels. every clear bit steers a dummy
* plate pair of the same size onto the lines instead, so vref delivers the same charge each
* cycle for any code. its droop is then a fixed scale factor, and the first sample after a code
* change sees the same vref as the later ones
xdriver p1b up down vref avdd avss trim_driver
xbit0 t0 t0b p1 up down plate_p0 plate_n0 dummy_up0 dummy_down0 vref avdd avss trim_bit
xbit1 t1 t1b p1 up down plate_p1 plate_n1 dummy_up1 dummy_down1 vref avdd avss trim_bit
xbit2 t2 t2b p1 up down plate_p2 plate_n2 dummy_up2 dummy_down2 vref avdd avss trim_bit
xbit3 t3 t3b p1 up down plate_p3 plate_n3 dummy_up3 dummy_down3 vref avdd avss trim_bit
xbit4 t4 t4b p1 up down plate_p4 plate_n4 dummy_up4 dummy_down4 vref avdd avss trim_bit
xbit5 t5 t5b p1 up down plate_n5 plate_p5 dummy_up5 dummy_down5 vref avdd avss trim_bit

* xp array
xarray_p0 xp plate_p0 avss trim_units_1
xarray_p1 xp plate_p1 avss trim_units_2
xarray_p2 xp plate_p2 avss trim_units_4
xarray_p3 xp plate_p3 avss trim_units_8
xarray_p4 xp plate_p4 avss trim_units_16
xarray_p5 xp plate_p5 avss trim_units_32

* xn array
xarray_n0 xn plate_n0 avss trim_units_1
xarray_n1 xn plate_n1 avss trim_units_2
xarray_n2 xn plate_n2 avss trim_units_4
xarray_n3 xn plate_n3 avss trim_units_8
xarray_n4 xn plate_n4 avss trim_units_16
xarray_n5 xn plate_n5 avss trim_units_32

* dummy plates, top plates on avss
xdummy_up0 avss dummy_up0 avss trim_units_1
xdummy_up1 avss dummy_up1 avss trim_units_2
xdummy_up2 avss dummy_up2 avss trim_units_4
xdummy_up3 avss dummy_up3 avss trim_units_8
xdummy_up4 avss dummy_up4 avss trim_units_16
xdummy_up5 avss dummy_up5 avss trim_units_32
xdummy_down0 avss dummy_down0 avss trim_units_1
xdummy_down1 avss dummy_down1 avss trim_units_2
xdummy_down2 avss dummy_down2 avss trim_units_4
xdummy_down3 avss dummy_down3 avss trim_units_8
xdummy_down4 avss dummy_down4 avss trim_units_16
xdummy_down5 avss dummy_down5 avss trim_units_32

* estimated wire loads
* x routing across the array, per side
cw_xp xp avss 20f
cw_xn xn avss 20f

.ends trim_array

.subckt trim_bit t tb p1 up down plate_up plate_down dummy_up dummy_down vref avdd avss

* phase-1 latch
* the set and reset stacks overpower the weak keepers only while p1 is high
xm_set_clock qb p1 set_mid avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_set_data set_mid t avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_reset_clock q p1 reset_mid avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_reset_data reset_mid tb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_keep_qp q qb avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1
xm_keep_qn q qb avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm_keep_qbp qb q avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1
xm_keep_qbn qb q avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1

* plate steering
* the latch moves only in phase 1, when up rests at avss and down at vref, so each plate changes
* over between two nodes at the same level and needs no break-before-make. levels are 0 and
* about 0.24 V under a full avdd gate, so single nmos devices suffice, and 1 um settles the 70 fF
* of the largest plate in series with the driver within 1 ns
xm_up_line plate_up q up avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_up_rest plate_up qb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_down_line plate_down q down avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_down_rest plate_down qb vref avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_up_line dummy_up qb up avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_up_rest dummy_up q avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_down_line dummy_down qb down avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_down_rest dummy_down q vref avss sg13_hv_nmos w=1u l=0.45u ng=1

* estimated wire loads
cw_q q avss 3f
cw_qb qb avss 3f
cw_set_mid set_mid avss 1f
cw_reset_mid reset_mid avss 1f

.ends trim_bit

.subckt trim_driver p1b up down vref avdd avss

* step window, open while p1b is high
xm_enable_bp enable_b p1b avdd avdd sg13_hv_pmos w=0.45u l=0.4u ng=1
xm_enable_bn enable_b p1b avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm_enable_p enable enable_b avdd avdd sg13_hv_pmos w=0.45u l=0.4u ng=1
xm_enable_n enable enable_b avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1

* non-overlapping switch gates
* skewed inverters, strong to ground and weak to avdd, so a gate falls faster than the other
* rises and the line switches break before they make. an overlap shorts vref to avss through
* the line switches and shifts the mean of vref between the sampling instants
xm_step_p step enable_b avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1
xm_step_n step enable_b avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xm_stepb_p stepb enable avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1
xm_stepb_n stepb enable avss avss sg13_hv_nmos w=2u l=0.45u ng=1

* line switches
* each line carries the plates of all six bits, 63 units or about 140 fF with the steering
* junctions, so these are six times the steering devices
xm_up_ref up step vref avss sg13_hv_nmos w=6u l=0.45u ng=2
xm_up_low up stepb avss avss sg13_hv_nmos w=6u l=0.45u ng=2
xm_down_ref down stepb vref avss sg13_hv_nmos w=6u l=0.45u ng=2
xm_down_low down step avss avss sg13_hv_nmos w=6u l=0.45u ng=2

* estimated wire loads
* up and down run along the six bits, about 150 um each
cw_enable enable avss 1f
cw_enable_b enable_b avss 1f
cw_step step avss 4f
cw_stepb stepb avss 4f
cw_up up avss 20f
cw_down down avss 20f

.ends trim_driver

* unit groups
* 1.15 um square is the smallest mim that meets the 1.30 um2 area rule (1.14 um square misses it)
* top plate on x, bottom plate on the driver
.subckt trim_units_1 top bottom avss
xc_unit top bottom cap_cmim w=1.15u l=1.15u
* bottom plate and its strap
cw_bottom bottom avss 0.3f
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

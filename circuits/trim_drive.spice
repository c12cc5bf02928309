.subckt trim_drive t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b p1 p1b vbn
+ plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avdd avss

* plate reference
* a copy of the ibias pin current into rppd, so vref holds over the supply range and moves only
* with the sheet resistance. 5 uA into 83 kohm gives about 0.4 V at the plates, 0.23 mV per code
* on 4 pF with the 2.17 fF unit, and 0.22 mV at ff_cold, where rppd is lowest. each search then
* reaches past 13 mV, the 8 mV of the range and three times the largest comparator offset of the
* mismatch run (1.7 mV input-referred) beyond it. its cascode gates are made here. on vcn,
* which moves 28 mV from 3.0 to 3.6 V, vref moved 0.85%, and the ota kicked vcp by 0.6 V in the
* first phase 2 after a supply step, which lifted vref by 20%
* sink at the density of the bias input diode, 1 uA/um, so the copy is 5 uA at every corner
xn_sink sink_mid vbn avss avss sg13_hv_nmos w=5u l=1u ng=1
* the cascode holds the sink's drain near 0.6 V, close to the input diode's 0.74 V
xn_sink_cas mirror cascode_gate sink_mid avss sg13_hv_nmos w=5u l=1u ng=1
* low-voltage cascode mirror, both upper drains about 0.3 V below avdd, so the copy holds for
* any avdd. 8u by 1u at the density of the ota's sources, with half their mismatch
xp_mirror mirror_mid mirror avdd avdd sg13_hv_pmos w=8u l=1u ng=1
xp_mirror_cas mirror pmos_gate mirror_mid avdd sg13_hv_pmos w=5u l=1u ng=1
xp_source source_mid mirror avdd avdd sg13_hv_pmos w=8u l=1u ng=1
xp_source_cas vref pmos_gate source_mid avdd sg13_hv_pmos w=5u l=1u ng=1
* pmos cascode gate, 1 uA into a 1u by 4u diode, about 1.35 V below avdd
xn_pmos_leg pmos_gate vbn avss avss sg13_hv_nmos w=1u l=1u ng=1
xp_pmos_gate pmos_gate pmos_gate avdd avdd sg13_hv_pmos w=1u l=4u ng=1
* nmos cascode gate, a copy of that 1 uA into two stacked diodes in moderate inversion, which
* move 8 mV from 3.0 to 3.6 V and keep vref within 0.2% (dc runs of bias and trim_drive alone)
xp_nmos_leg cascode_gate pmos_gate avdd avdd sg13_hv_pmos w=1u l=4u ng=1
xn_gate_top cascode_gate cascode_gate gate_low avss sg13_hv_nmos w=4u l=1u ng=1
xn_gate_bottom gate_low gate_low avss avss sg13_hv_nmos w=4u l=1u ng=1
* two equal halves, so the tap gives bit 0 half of vref
xr_high vref half avss rppd w=0.5u l=80u
xr_low half avss avss rppd w=0.5u l=80u
* each plate edge draws about 70 fC, a dip of 14 mV on 5 pF that recovers with 290 ns. the dummy
* plates keep the charge the same for every code, so the dip only scales every step alike
xc_vref vref avss cap_cmim w=57.7u l=57.7u
xc_half half avss cap_cmim w=18.2u l=18.2u

* plate lines
* up rests at avss and down at its reference in phase 1, and they swap while phase 1 is low
xstep p1b step stepb avdd avss trim_drive_step
* bits 1 to 6, 63 units or about 230 fF a line with the plate wires and the steering junctions
xm_up_ref up step vref avss sg13_hv_nmos w=6u l=0.45u ng=2
xm_up_low up stepb avss avss sg13_hv_nmos w=6u l=0.45u ng=2
xm_down_ref down stepb vref avss sg13_hv_nmos w=6u l=0.45u ng=2
xm_down_low down step avss avss sg13_hv_nmos w=6u l=0.45u ng=2
* bit 0 alone, one unit and its dummy, so steering-sized switches
xm_up_half_ref up_half step half avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_up_half_low up_half stepb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_down_half_ref down_half stepb half avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_down_half_low down_half step avss avss sg13_hv_nmos w=1u l=0.45u ng=1

* bits
* a set bit steps plate_p up and plate_n down. bit 6 is the sign bit and has its plates swapped
xbit0 t0 t0b p1 up_half down_half half plate_p0 plate_n0 dummy_up0 dummy_down0 avdd avss trim_drive_bit
xbit1 t1 t1b p1 up down vref plate_p1 plate_n1 dummy_up1 dummy_down1 avdd avss trim_drive_bit
xbit2 t2 t2b p1 up down vref plate_p2 plate_n2 dummy_up2 dummy_down2 avdd avss trim_drive_bit
xbit3 t3 t3b p1 up down vref plate_p3 plate_n3 dummy_up3 dummy_down3 avdd avss trim_drive_bit
xbit4 t4 t4b p1 up down vref plate_p4 plate_n4 dummy_up4 dummy_down4 avdd avss trim_drive_bit
xbit5 t5 t5b p1 up down vref plate_p5 plate_n5 dummy_up5 dummy_down5 avdd avss trim_drive_bit
xbit6 t6 t6b p1 up down vref plate_n6 plate_p6 dummy_up6 dummy_down6 avdd avss trim_drive_bit

* dummy plates
* every clear bit steers its dummy pair onto the lines instead of its plates, so the reference
* delivers the same charge each cycle for any code. each dummy is one mim with the area and
* perimeter capacitance of its bit's units (1, 1, 2, 4, 8, 16 and 32 of 2.17 fF), top plate on avss
xc_dummy_up0 avss dummy_up0 cap_cmim w=1.15u l=1.15u
xc_dummy_down0 avss dummy_down0 cap_cmim w=1.15u l=1.15u
xc_dummy_up1 avss dummy_up1 cap_cmim w=1.15u l=1.15u
xc_dummy_down1 avss dummy_down1 cap_cmim w=1.15u l=1.15u
xc_dummy_up2 avss dummy_up2 cap_cmim w=1.65u l=1.65u
xc_dummy_down2 avss dummy_down2 cap_cmim w=1.65u l=1.65u
xc_dummy_up3 avss dummy_up3 cap_cmim w=2.35u l=2.35u
xc_dummy_down3 avss dummy_down3 cap_cmim w=2.35u l=2.35u
xc_dummy_up4 avss dummy_up4 cap_cmim w=3.35u l=3.35u
xc_dummy_down4 avss dummy_down4 cap_cmim w=3.35u l=3.35u
xc_dummy_up5 avss dummy_up5 cap_cmim w=4.755u l=4.755u
xc_dummy_down5 avss dummy_down5 cap_cmim w=4.755u l=4.755u
xc_dummy_up6 avss dummy_up6 cap_cmim w=6.75u l=6.75u
xc_dummy_down6 avss dummy_down6 cap_cmim w=6.75u l=6.75u

* estimated wire loads
* each dummy line carries what its bit's plate line carries outside the mims: 0.3 fF of bottom
* plate and strap a unit, as in the core, and 8 fF for the run from here to the core
cw_dummy_up0 dummy_up0 avss 8.3f
cw_dummy_down0 dummy_down0 avss 8.3f
cw_dummy_up1 dummy_up1 avss 8.3f
cw_dummy_down1 dummy_down1 avss 8.3f
cw_dummy_up2 dummy_up2 avss 8.6f
cw_dummy_down2 dummy_down2 avss 8.6f
cw_dummy_up3 dummy_up3 avss 9.2f
cw_dummy_down3 dummy_down3 avss 9.2f
cw_dummy_up4 dummy_up4 avss 10.4f
cw_dummy_down4 dummy_down4 avss 10.4f
cw_dummy_up5 dummy_up5 avss 12.8f
cw_dummy_down5 dummy_down5 avss 12.8f
cw_dummy_up6 dummy_up6 avss 17.6f
cw_dummy_down6 dummy_down6 avss 17.6f
* up and down run along the seven bits, about 170 um each
cw_up up avss 20f
cw_down down avss 20f
cw_up_half up_half avss 3f
cw_down_half down_half avss 3f
cw_vref vref avss 10f
cw_half half avss 3f
cw_mirror mirror avss 3f
cw_mirror_mid mirror_mid avss 1f
cw_source_mid source_mid avss 1f
cw_sink_mid sink_mid avss 1f
cw_cascode_gate cascode_gate avss 2f
cw_pmos_gate pmos_gate avss 2f
cw_gate_low gate_low avss 1f

.ends trim_drive

.subckt trim_drive_step p1b step stepb avdd avss

* step window, open while p1b is high
xm_enable_bp enable_b p1b avdd avdd sg13_hv_pmos w=0.45u l=0.4u ng=1
xm_enable_bn enable_b p1b avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm_enable_p enable enable_b avdd avdd sg13_hv_pmos w=0.45u l=0.4u ng=1
xm_enable_n enable enable_b avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1

* non-overlapping switch gates
* skewed inverters, strong to ground and weak to avdd, so a gate falls faster than the other
* rises and the line switches break before they make. an overlap shorts a reference to avss
* through the line switches and shifts its mean between the sampling instants
xm_step_p step enable_b avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1
xm_step_n step enable_b avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xm_stepb_p stepb enable avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1
xm_stepb_n stepb enable avss avss sg13_hv_nmos w=2u l=0.45u ng=1

* estimated wire loads
cw_enable enable avss 1f
cw_enable_b enable_b avss 1f
cw_step step avss 5f
cw_stepb stepb avss 5f

.ends trim_drive_step

.subckt trim_drive_bit t tb p1 up down rest plate_up plate_down dummy_up dummy_down avdd avss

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
* the latch moves only in phase 1, when up rests at avss and down at rest, so each plate changes
* over between two nodes at the same level and needs no break-before-make. levels are 0 and
* about 0.3 V under a full avdd gate, so single nmos devices suffice, and 1 um settles the 90 fF
* of the largest plate in series with the line switch within 1 ns
xm_up_line plate_up q up avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_up_rest plate_up qb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_down_line plate_down q down avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_down_rest plate_down qb rest avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_up_line dummy_up qb up avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_up_rest dummy_up q avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_down_line dummy_down qb down avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_dummy_down_rest dummy_down q rest avss sg13_hv_nmos w=1u l=0.45u ng=1

* estimated wire loads
cw_q q avss 3f
cw_qb qb avss 3f
cw_set_mid set_mid avss 1f
cw_reset_mid reset_mid avss 1f

.ends trim_drive_bit

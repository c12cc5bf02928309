.subckt comparator inp inn pol polb strobe strobeb p1 p1b cmp_out dvdd avdd avss

* polarity latch, transparent while p1 is high
xm_set_clock pol_qb p1 set_mid avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_set_data set_mid pol avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_reset_clock pol_q p1 reset_mid avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_reset_data reset_mid polb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_keep_qp pol_q pol_qb avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1
xm_keep_qn pol_q pol_qb avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm_keep_qbp pol_qb pol_q avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1
xm_keep_qbn pol_qb pol_q avss avss sg13_hv_nmos w=0.3u l=0.45u ng=1

* crossing pair
* small switches keep the load on each stage output under 50 fF
xm_straight_pn inp pol_qb gate_p avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_straight_pp inp pol_q gate_p avdd sg13_hv_pmos w=1u l=0.4u ng=1
xm_straight_nn inn pol_qb gate_n avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_straight_np inn pol_q gate_n avdd sg13_hv_pmos w=1u l=0.4u ng=1
xm_cross_pn inp pol_q gate_n avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_cross_pp inp pol_qb gate_n avdd sg13_hv_pmos w=1u l=0.4u ng=1
xm_cross_nn inn pol_q gate_p avss sg13_hv_nmos w=1u l=0.45u ng=1
xm_cross_np inn pol_qb gate_p avdd sg13_hv_pmos w=1u l=0.4u ng=1

* strongarm
* the weak tail spreads the turn-on kick of the input gates over a few ns, because a fast kick
* through the mismatched crossing switches shifts the threshold differently in each polarity
xm_tail tail strobeb avdd avdd sg13_hv_pmos w=1u l=1u ng=1
* pmos input because hv pmos matches better than hv nmos for the same gate area
* 8 um2 per device gives 2.3 mV sigma for the pair
xm_in_a int_a gate_n tail avdd sg13_hv_pmos w=4u l=2u ng=2
xm_in_b int_b gate_p tail avdd sg13_hv_pmos w=4u l=2u ng=2
xm_latch_pa dec decb int_a avdd sg13_hv_pmos w=2u l=0.5u ng=1
xm_latch_pb decb dec int_b avdd sg13_hv_pmos w=2u l=0.5u ng=1
xm_latch_na dec decb avss avss sg13_hv_nmos w=2u l=1u ng=1
xm_latch_nb decb dec avss avss sg13_hv_nmos w=2u l=1u ng=1
xm_reset_a int_a strobeb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm_reset_b int_b strobeb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm_reset_dec dec strobeb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm_reset_decb decb strobeb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1

* sr latch, holds the decision through reset
xm_nor_q_pa nor_q_mid decb avdd avdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xm_nor_q_pb q hold_b nor_q_mid avdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xm_nor_q_na q decb avss avss sg13_hv_nmos w=0.6u l=0.45u ng=1
xm_nor_q_nb q hold_b avss avss sg13_hv_nmos w=0.6u l=0.45u ng=1
xm_nor_qb_pa nor_qb_mid dec avdd avdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xm_nor_qb_pb hold_b q nor_qb_mid avdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xm_nor_qb_na hold_b dec avss avss sg13_hv_nmos w=0.6u l=0.45u ng=1
xm_nor_qb_nb hold_b q avss avss sg13_hv_nmos w=0.6u l=0.45u ng=1

* shift down to dvdd
* thick-oxide inverter on dvdd takes the 3.3 V swing at its gates, the thin-oxide one restores the edge
xm_down_p out_b q dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1
xm_down_n out_b q avss avss sg13_hv_nmos w=0.6u l=0.45u ng=1
xm_out_p cmp_out out_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_out_n cmp_out out_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire loads
cw_gate_p gate_p avss 5f
cw_gate_n gate_n avss 5f
cw_int_a int_a avss 2f
cw_int_b int_b avss 2f
cw_dec dec avss 3f
cw_decb decb avss 3f
cw_q q avss 3f
cw_hold_b hold_b avss 3f
cw_out_b out_b avss 2f

.ends comparator

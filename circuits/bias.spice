.subckt bias ibias vbn vbp vcn vcp vrefn vrefp vguard avdd avss

* input diode
* 1 uA/um at l = 1 um is the density every nmos source in the ota copies
xn_in ibias ibias avss avss sg13_hv_nmos w=10u l=1u ng=1
* 10 kohm with the gate load filters pin noise from every nmos line
xr_vbn ibias vbn avss rppd w=1u l=40u

* pmos source gate
* 10 uA into 8 um, the density of the ota pmos sources
xn_vbp vbp vbn avss avss sg13_hv_nmos w=10u l=1u ng=1
xp_vbp vbp vbp avdd avdd sg13_hv_pmos w=8u l=0.5u ng=1

* nmos booster reference and cascode gate
* 5 uA gives vrefn near 0.3 V, the sink drain voltage the booster holds
xp_vcn vcn vbp avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1
xn_vcn vcn vcn vrefn avss sg13_hv_nmos w=5u l=0.5u ng=1
xr_vrefn vrefn avss avss rppd w=1u l=180u

* pmos booster reference and cascode gate
xn_vcp vcp vbn avss avss sg13_hv_nmos w=5u l=1u ng=1
xp_vcp vcp vcp vrefp avdd sg13_hv_pmos w=5u l=0.5u ng=1
xr_vrefp avdd vrefp avss rppd w=1u l=190u

* nmos guard gate
* same level as vcp but its own leg, so output swing coupled onto the guard gates stays off the
* booster cascodes. the guarded drains then sit near 1.5 V at 3.6 V.
xn_vguard vguard vbn avss avss sg13_hv_nmos w=5u l=1u ng=1
xp_vguard vguard vguard guard_top avdd sg13_hv_pmos w=5u l=0.5u ng=1
xr_vguard avdd guard_top avss rppd w=1u l=190u

* estimated wire loads
cw_vbn vbn avss 20f
cw_vbp vbp avss 20f
cw_vcn vcn avss 10f
cw_vcp vcp avss 10f
cw_vrefn vrefn avss 10f
cw_vrefp vrefp avss 10f
cw_vguard vguard avss 10f

.ends bias

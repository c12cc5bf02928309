* capacitive-reset cds network, both sides
* per side: c1 16 units, c2 4 units, c3 2 units of one 250 fF mim unit, so the gain is set by a
* count of identical units; top plates face x or the c3 switch node, bottom plates the driven nodes
* sides are crossed (xp takes inp and feeds back from outn) so that outp - outn = +4 (inp - inn)

.subckt cds inp inn xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss

xside_p inp xp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds_side
xside_n inn xn outp vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds_side

.ends cds

.subckt cds_side in x out vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss

* input plate switches
* 4 pF tracks through about 300 ohm, 1.2 ns against 235 ns
xs_in_n in p2 c1b avss sg13_hv_nmos w=8u l=0.45u ng=2
xs_in_p in p2b c1b avdd sg13_hv_pmos w=16u l=0.4u ng=4
* bottom plate resets after x is frozen, so its injection never reaches x
xs_c1cm_n vcm p1 c1b avss sg13_hv_nmos w=4u l=0.45u ng=1
xs_c1cm_p vcm p1b c1b avdd sg13_hv_pmos w=8u l=0.4u ng=2

* c2 outer plate switches
* ron with 1 pF stays under 1 ns, far above the loop bandwidth
xs_c2out_n out p2 c2b avss sg13_hv_nmos w=4u l=0.45u ng=1
xs_c2out_p out p2b c2b avdd sg13_hv_pmos w=8u l=0.4u ng=2
xs_c2cm_n vcm p1 c2b avss sg13_hv_nmos w=2u l=0.45u ng=1
xs_c2cm_p vcm p1b c2b avdd sg13_hv_pmos w=4u l=0.4u ng=1

* c3 x-plate switches
* small and balanced because the 1a switch opens onto x; its charge is fixed and trimmed out
xs_c3x_n x p1a c3t avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_c3x_p x p1ab c3t avdd sg13_hv_pmos w=2u l=0.4u ng=1
xs_c3cm_n vcm p2a c3t avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_c3cm_p vcm p2ab c3t avdd sg13_hv_pmos w=2u l=0.4u ng=1

* c1, 16 units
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

* c2, 4 units
xc2_1 x c2b cap_cmim w=12.86u l=12.86u
xc2_2 x c2b cap_cmim w=12.86u l=12.86u
xc2_3 x c2b cap_cmim w=12.86u l=12.86u
xc2_4 x c2b cap_cmim w=12.86u l=12.86u

* c3, 2 units
xc3_1 c3t out cap_cmim w=12.86u l=12.86u
xc3_2 c3t out cap_cmim w=12.86u l=12.86u

.ends cds_side

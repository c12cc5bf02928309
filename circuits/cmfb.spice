.subckt cmfb outp outn vcm cmfb vbn p1 p1b p2 p2b avdd avss

* sensing caps
* 200 fF per side, top plates on the cmfb gate so the bottom-plate load falls on the outputs
xc_sense_p cmfb outp cap_cmim w=11.55u l=11.55u
xc_sense_n cmfb outn cap_cmim w=11.55u l=11.55u

* refresh caps
* 600 fF per side, charged to vcm - vbn in phase 2 and shared with the sensing caps in phase 1.
* three times the sensing cap leaves a quarter of the common-mode error after each cycle.
xc_ref_p top_p bot_p cap_cmim w=20u l=20u
xc_ref_n top_n bot_n cap_cmim w=20u l=20u

* phase 2 refresh
* minimum switches, 600 fF settles within a few ns
xs_ref_tp top_p p2 vbn avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_ref_tn top_n p2 vbn avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_ref_bpn bot_p p2 vcm avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_ref_bpp bot_p p2b vcm avdd sg13_hv_pmos w=2u l=0.4u ng=1
xs_ref_bnn bot_n p2 vcm avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_ref_bnp bot_n p2b vcm avdd sg13_hv_pmos w=2u l=0.4u ng=1

* phase 1 share
* the cmfb node stays below 1.2 V, so its switches are nmos only
xs_sh_tp top_p p1 cmfb avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_sh_tn top_n p1 cmfb avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_sh_bpn bot_p p1 outp avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_sh_bpp bot_p p1b outp avdd sg13_hv_pmos w=2u l=0.4u ng=1
xs_sh_bnn bot_n p1 outn avss sg13_hv_nmos w=1u l=0.45u ng=1
xs_sh_bnp bot_n p1b outn avdd sg13_hv_pmos w=2u l=0.4u ng=1

.ends cmfb

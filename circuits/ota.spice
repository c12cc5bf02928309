.subckt ota inp inn outp outn cmfb vbn vbp vcn vcp vrefn vrefp vguard avdd avss
* the boosters regulate all four cascodes, which takes the gain from about 60 dB of a plain
* folded cascode to 120 dB or more across the output swing at every corner
xcore inp inn outp outn cmfb vbn vbp vguard gnp gnn gpp gpn snp snn spp spn avdd avss ota_core
xboost_np snp vrefn gnp vbn vbp vcn avdd avss ota_boost_n
xboost_nn snn vrefn gnn vbn vbp vcn avdd avss ota_boost_n
xboost_pp spp vrefp gpp vbn vbp vcp vguard avdd avss ota_boost_p
xboost_pn spn vrefp gpn vbn vbp vcp vguard avdd avss ota_boost_p
.ends ota

.subckt ota_core inp inn outp outn cmfb vbn vbp vguard gnp gnn gpp gpn snp snn spp spn avdd avss

* input pair and tail
* 170 uA each at gm/id near 16 for the noise budget
xn_inp spn inp tail avss sg13_hv_nmos w=180u l=0.5u ng=18
xn_inn spp inn tail avss sg13_hv_nmos w=180u l=0.5u ng=18
xn_tail tail vbn avss avss sg13_hv_nmos w=340u l=1u ng=34

* pmos sources
* 340 uA, held at 0.3 V below avdd by the pmos boosters
xp_srcp spp vbp avdd avdd sg13_hv_pmos w=240u l=0.5u ng=30
xp_srcn spn vbp avdd avdd sg13_hv_pmos w=240u l=0.5u ng=30

* pmos cascodes
* wide enough to keep vdsat near 0.19 V at ss_hot, inside the 0.5 V stack budget
xp_casp outp gpp spp avdd sg13_hv_pmos w=200u l=0.5u ng=20
xp_casn outn gpn spn avdd sg13_hv_pmos w=200u l=0.5u ng=20

* nmos guards
* impact ionisation in the boosted cascode shunts the output above 1.8 V of drain voltage.
* the guards take that voltage and sit in triode at the low end of the swing.
xn_gdp outp vguard dnp avss sg13_hv_nmos w=160u l=0.5u ng=16
xn_gdn outn vguard dnn avss sg13_hv_nmos w=160u l=0.5u ng=16

* nmos cascodes
* vdsat 0.17 V at ss_hot
xn_casp dnp gnp snp avss sg13_hv_nmos w=120u l=0.5u ng=12
xn_casn dnn gnn snn avss sg13_hv_nmos w=120u l=0.5u ng=12

* nmos sinks
* 90 uA fixed and 80 uA on the cmfb gate, so the loop trims the balance without owning all of it
xn_sinkp snp vbn avss avss sg13_hv_nmos w=90u l=1u ng=9
xn_sinkn snn vbn avss avss sg13_hv_nmos w=90u l=1u ng=9
xn_cmp snp cmfb avss avss sg13_hv_nmos w=80u l=1u ng=8
xn_cmn snn cmfb avss avss sg13_hv_nmos w=80u l=1u ng=8

.ends ota_core

.subckt ota_boost_n sense ref out vbn vbp vcn avdd avss

* pmos input, folded into nmos sinks
* the output sits on the sense side so the loop inverts. the 4 uA tail keeps the unity gain
* near 55 MHz, above the phase 1 loop and below the mirror pole.
xp_tail tail vbp avdd avdd sg13_hv_pmos w=3.2u l=0.5u ng=1
xp_sense fold_s sense tail avdd sg13_hv_pmos w=10u l=0.5u ng=1
xp_ref fold_r ref tail avdd sg13_hv_pmos w=10u l=0.5u ng=1
xn_sink_s fold_s vbn avss avss sg13_hv_nmos w=6u l=1u ng=1
xn_sink_r fold_r vbn avss avss sg13_hv_nmos w=6u l=1u ng=1
xn_cas_s out vcn fold_s avss sg13_hv_nmos w=3u l=0.5u ng=1
xn_cas_r mirror vcn fold_r avss sg13_hv_nmos w=3u l=0.5u ng=1
xp_load_s out mirror avdd avdd sg13_hv_pmos w=4u l=1u ng=1
xp_load_r mirror mirror avdd avdd sg13_hv_pmos w=4u l=1u ng=1

.ends ota_boost_n

.subckt ota_boost_p sense ref out vbn vbp vcp vguard avdd avss

* nmos input, folded into pmos sources
* the guard keeps the output device out of impact ionisation, as in the core
xn_tail tail vbn avss avss sg13_hv_nmos w=6u l=1u ng=1
xn_sense fold_s sense tail avss sg13_hv_nmos w=10u l=0.5u ng=1
xn_ref fold_r ref tail avss sg13_hv_nmos w=10u l=0.5u ng=1
xp_src_s fold_s vbp avdd avdd sg13_hv_pmos w=4.8u l=0.5u ng=1
xp_src_r fold_r vbp avdd avdd sg13_hv_pmos w=4.8u l=0.5u ng=1
xp_cas_s out vcp fold_s avdd sg13_hv_pmos w=3u l=0.5u ng=1
xp_cas_r mirror vcp fold_r avdd sg13_hv_pmos w=3u l=0.5u ng=1
xn_guard out vguard load avss sg13_hv_nmos w=3u l=0.5u ng=1
xn_load_s load mirror avss avss sg13_hv_nmos w=3u l=1u ng=1
xn_load_r mirror mirror avss avss sg13_hv_nmos w=3u l=1u ng=1

.ends ota_boost_p

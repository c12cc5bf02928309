* loops of known gain and poles on the node names of the stability deck, in ideal elements
* each loop's first pole is a resistor on the driven side of its probe and a capacitor on the
* return side, so that both of tian's injections see a finite impedance
.param twopi=6.283185307179586
.subckt stage ph1=1 ph2=0

vvcm vcm 0 1.5
rxp xp vcm 1k
rxn xn vcm 1k
rcmfb cmfb 0 1k

* differential loop: 1000, poles at 10 khz and 20 mhz (phase 1) or 10 mhz (phase 2)
* common-mode loop: 100, poles at 10 khz and 4 mhz (phase 1) or 2 mhz (phase 2)
vpr_p outp oap dc 0 ac 0
ipr_p 0 oap dc 0 ac 0
vpr_n outn oan dc 0 ac 0
ipr_n 0 oan dc 0 ac 0
bdm dm 0 v = 0.5*(v(outp) - v(outn))
rdm dm dm2 1k
cdm dm2 0 {1/(twopi*1k*(20meg - 10meg*ph2))}
bcm cm 0 v = 0.5*(v(outp) + v(outn)) - 1.5
rcm cm cm2 1k
ccm cm2 0 {1/(twopi*1k*(2meg + 2meg*ph1))}
bop 0 oap i = -1e-3*v(dm2) - 1e-4*v(cm2)
bon 0 oan i = 1e-3*v(dm2) - 1e-4*v(cm2)
rop oap vcm 1meg
cop outp 0 {1/(twopi*1meg*10k)}
ron oan vcm 1meg
con outn 0 {1/(twopi*1meg*10k)}

* booster loops: 1000, poles at 10 khz and 30 mhz (np), 10 or 40 mhz (nn, phase 1 or 2),
* 16 or 8 mhz (pp) and 50 mhz (pn)
vpr_np gnp_c gnp_b dc 0 ac 0
ipr_np 0 gnp_b dc 0 ac 0
bnp np 0 v = v(gnp_c)
rnp np np2 1k
cnp np2 0 {1/(twopi*1k*30meg)}
bnp_out 0 gnp_b i = -1e-3*v(np2)
rnp_out gnp_b 0 1meg
cnp_out gnp_c 0 {1/(twopi*1meg*10k)}

vpr_nn gnn_c gnn_b dc 0 ac 0
ipr_nn 0 gnn_b dc 0 ac 0
bnn nn 0 v = v(gnn_c)
rnn nn nn2 1k
cnn nn2 0 {1/(twopi*1k*(40meg - 30meg*ph1))}
bnn_out 0 gnn_b i = -1e-3*v(nn2)
rnn_out gnn_b 0 1meg
cnn_out gnn_c 0 {1/(twopi*1meg*10k)}

vpr_pp gpp_c gpp_b dc 0 ac 0
ipr_pp 0 gpp_b dc 0 ac 0
bpp pp 0 v = v(gpp_c)
rpp pp pp2 1k
cpp pp2 0 {1/(twopi*1k*(8meg + 8meg*ph1))}
bpp_out 0 gpp_b i = -1e-3*v(pp2)
rpp_out gpp_b 0 1meg
cpp_out gpp_c 0 {1/(twopi*1meg*10k)}

vpr_pn gpn_c gpn_b dc 0 ac 0
ipr_pn 0 gpn_b dc 0 ac 0
bpn pn 0 v = v(gpn_c)
rpn pn pn2 1k
cpn pn2 0 {1/(twopi*1k*50meg)}
bpn_out 0 gpn_b i = -1e-3*v(pn2)
rpn_out gpn_b 0 1meg
cpn_out gpn_c 0 {1/(twopi*1meg*10k)}

.ends stage

* open-loop gain
* a servo holds the differential output at gtarget through 1e12 h, and the test signal reaches
* the inputs through 1 f, so the loop is open and the output unloaded at 1 hz
* gain_fixture_on powers the fixture; a bench with a transient keeps it off and powers it for
* its ac runs only
vgavdd gavdd_s 0 {vdd*gain_fixture_on}
rgavdd gavdd_s gavdd 1
ribg gavdd gibias 100meg
igbias gavdd gibias {10u*gain_fixture_on}
vgcm gvcm 0 {vdd/2*gain_fixture_on}
vgtarget gtarget 0 0
bgdc_p gdc_p 0 v = v(gvcm) - 0.5*(v(goutp) - v(goutn) - v(gtarget))
bgdc_n gdc_n 0 v = v(gvcm) + 0.5*(v(goutp) - v(goutn) - v(gtarget))
lgdc_p gdc_p gxp 1e12
lgdc_n gdc_n gxn 1e12
vgs_p gsp 0 dc 0 ac 0.5
vgs_n gsn 0 dc 0 ac 0.5 180
cgs_p gsp gxp 1
cgs_n gsn gxn 1
xgbias gibias gvbn gvbp gvcn gvcp gvrefn gvrefp gvguard gavdd 0 bias
xgota gxp gxn goutp goutn gcmfb gvbn gvbp gvcn gvcp gvrefn gvrefp gvguard gavdd 0 ota
bgcm gcm_dc 0 v = v(gvbn) + 0.5*(v(goutp) + v(goutn)) - v(gvcm)
rgcm gcm_dc gcmfb 1meg

loicds core alone, settling of full-scale output steps of both signs
.include circuits/bias.spice

.param period=500n edge=0.5n ramp=200n
.param mid={vdd/2} high={vdd/2+0.2} low={vdd/2-0.2}

* 1 pA per volt from every node to ground, as in the stage's fixture, for the plates that only
* off switches reach at t = 0
.options rshunt=1e12
* reltol 3e-4 rather than the sign-off 1e-3: at 1e-3 the run at tt stopped on "timestep too small"
* at 5.5055 us, the rise of phase 1 after the -fs step
.options reltol=3e-4
* sparse rather than the sign-off klu. ngspice's klu keeps the pivot order of its first
* factorisation, made at t = 0 with the supplies at zero, and never tests it again. on this deck
* newton then failed after 100 iterations at about a quarter of the time points, and a run took
* 20 to 26 cpu minutes against under one with sparse
.options sparse

* supplies and references
* they ramp from zero, as in the stage's fixture, because the operating point with the
* supplies up and x floating does not converge
vavdd avdd_source 0 pwl(0 0 {ramp} {vdd})
ravdd avdd_source avdd 0.5
cdecouple_avdd avdd 0 10n
vavss avss 0 0
vvcm vcm_source 0 pwl(0 0 {ramp} {vdd/2})
rvcm vcm_source vcm 20
ibias avdd ibias_pin pwl(0 0 {ramp} 10u)
ribias avdd ibias_pin 100meg
xbias ibias_pin vbn vbp vcn vcp vrefn vrefp vguard avdd avss bias

* phases
* as the level shifters deliver them: 0.5 ns edges through 100 ohm, phase 1 from 5 ns to 250 ns
* of each 500 ns cycle and phase 2 from 255 ns, each advanced phase falling 3.5 ns ahead. 2a is
* also held on through the first four cycles, as the start-up hold does, so that x starts at vcm
vp1 p1_source 0 pulse(0 {vdd} 5n {edge} {edge} 244.5n {period})
vp1b p1b_source 0 pulse({vdd} 0 5n {edge} {edge} 244.5n {period})
vp1a p1a_source 0 pulse(0 {vdd} 5n {edge} {edge} 241n {period})
vp1ab p1ab_source 0 pulse({vdd} 0 5n {edge} {edge} 241n {period})
vp2 p2_source 0 pulse(0 {vdd} 255n {edge} {edge} 244.5n {period})
vp2b p2b_source 0 pulse({vdd} 0 255n {edge} {edge} 244.5n {period})
vp2a_hold p2a_hold 0 pwl(0 {vdd} 1996.5n {vdd} 1997n 0)
vp2a p2a_source p2a_hold pulse(0 {vdd} 2255n {edge} {edge} 241n {period})
vp2ab_hold p2ab_hold 0 pwl(0 0 1996.5n 0 1997n {vdd})
vp2ab p2ab_source p2ab_hold pulse(0 {-vdd} 2255n {edge} {edge} 241n {period})
rp1 p1_source p1 100
rp1b p1b_source p1b 100
rp1a p1a_source p1a 100
rp1ab p1ab_source p1ab 100
rp2 p2_source p2 100
rp2b p2b_source p2b 100
rp2a p2a_source p2a 100
rp2ab p2ab_source p2ab 100

* trim plates at rest, code 0
rplate_p0 plate_p0 avss 1k
rplate_p1 plate_p1 avss 1k
rplate_p2 plate_p2 avss 1k
rplate_p3 plate_p3 avss 1k
rplate_p4 plate_p4 avss 1k
rplate_p5 plate_p5 avss 1k
rplate_p6 plate_p6 avss 1k
rplate_n0 plate_n0 avss 1k
rplate_n1 plate_n1 avss 1k
rplate_n2 plate_n2 avss 1k
rplate_n3 plate_n3 avss 1k
rplate_n4 plate_n4 avss 1k
rplate_n5 plate_n5 avss 1k
rplate_n6 plate_n6 avss 1k

* inputs through the source resistance
* 0 to +fs for sample 6, back to 0 for sample 11, 0 to -fs for sample 12; each step lands during
* phase 1, and each step is read against the same output four samples later
vinp sinp 0 pwl(0 0 {ramp} {mid} 2.55u {mid} 2.555u {high} 5.05u {high} 5.055u {mid} 5.55u {mid} 5.555u {low})
vinn sinn 0 pwl(0 0 {ramp} {mid} 2.55u {mid} 2.555u {low} 5.05u {low} 5.055u {mid} 5.55u {mid} 5.555u {high})
rinp sinp inp 100
rinn sinn inn 100

xcore inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab
+ plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avdd avss core

* adc sampling switches and 4 pF per side, closed in phase 2
xadc_pn outp p2 adcp avss sg13_hv_nmos w=10u l=0.45u ng=2
xadc_pp outp p2b adcp avdd sg13_hv_pmos w=20u l=0.4u ng=4
xadc_nn outn p2 adcn avss sg13_hv_nmos w=10u l=0.45u ng=2
xadc_np outn p2b adcn avdd sg13_hv_pmos w=20u l=0.4u ng=4
xadc_cp adcp avss cap_cmim w=51.5u l=51.5u
xadc_cn adcn avss cap_cmim w=51.5u l=51.5u

.save v(outp) v(outn)
.tran 1n 8.1u 2.4u

.control
run
let vout_diff = v(outp) - v(outn)
meas tran s5 find vout_diff at=2.499u
meas tran s6 find vout_diff at=2.999u
meas tran s10 find vout_diff at=4.999u
meas tran s11 find vout_diff at=5.499u
meas tran s12 find vout_diff at=5.999u
meas tran s16 find vout_diff at=7.999u
let before = vector(2)
let after = vector(2)
let settled = vector(2)
let before[0] = s5
let after[0] = s6
let settled[0] = s10
let before[1] = s11
let after[1] = s12
let settled[1] = s16
setplot new
let index = vector(2)
let before = tran1.before
let after = tran1.after
let settled = tran1.settled
wrdata core_settle.dat before after settled
.endc
.end

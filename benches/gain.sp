loicds gain, settled and alternating full-scale inputs
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

.param trst=600n ramp=200n
.param high={vdd/2+0.2} low={vdd/2-0.2}

* +fs settled through sample 9, -fs settled through sample 12, then alternating from sample 13
vinp sinp 0 pwl(0 0 {ramp} {high} 4.55u {high} 4.555u {low} 6.05u {low} 6.055u {high} 6.55u {high} 6.555u {low}
+ 7.05u {low} 7.055u {high} 7.55u {high} 7.555u {low})
vinn sinn 0 pwl(0 0 {ramp} {low} 4.55u {low} 4.555u {high} 6.05u {high} 6.055u {low} 6.55u {low} 6.555u {high}
+ 7.05u {high} 7.055u {low} 7.55u {low} 7.555u {high})

.save v(outp) v(outn)
.tran 1n 8.1u 4.4u

.control
run
let vout_diff = v(outp) - v(outn)
meas tran s9 find vout_diff at=4.499u
meas tran s12 find vout_diff at=5.999u
meas tran s14 find vout_diff at=6.999u
meas tran s15 find vout_diff at=7.499u
meas tran s16 find vout_diff at=7.999u
let input_step = vector(3)
let output_step = vector(3)
let input_step[0] = 0.8
let input_step[1] = 0.8
let input_step[2] = 0.8
let output_step[0] = s9 - s12
let output_step[1] = s15 - s14
let output_step[2] = s15 - s16
setplot new
let index = vector(3)
let input_step = tran1.input_step
let output_step = tran1.output_step
wrdata gain.dat input_step output_step
.endc
.end

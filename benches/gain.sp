loicds gain, settled and alternating full-scale inputs
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

.param trst=300n ramp=200n
.param high={vdd/2+0.2} low={vdd/2-0.2}

* +fs settled through sample 6, -fs settled through sample 9, then alternating from sample 10
vinp sinp 0 pwl(0 0 {ramp} {high} 3.05u {high} 3.055u {low} 4.55u {low} 4.555u {high} 5.05u {high} 5.055u {low}
+ 5.55u {low} 5.555u {high} 6.05u {high} 6.055u {low})
vinn sinn 0 pwl(0 0 {ramp} {low} 3.05u {low} 3.055u {high} 4.55u {high} 4.555u {low} 5.05u {low} 5.055u {high}
+ 5.55u {high} 5.555u {low} 6.05u {low} 6.055u {high})

.save v(outp) v(outn)
.tran 1n 6.6u 2.9u

.control
run
let vout_diff = v(outp) - v(outn)
meas tran s6 find vout_diff at=2.999u
meas tran s9 find vout_diff at=4.499u
meas tran s11 find vout_diff at=5.499u
meas tran s12 find vout_diff at=5.999u
meas tran s13 find vout_diff at=6.499u
let input_step = vector(3)
let output_step = vector(3)
let input_step[0] = 0.8
let input_step[1] = 0.8
let input_step[2] = 0.8
let output_step[0] = s6 - s9
let output_step[1] = s12 - s11
let output_step[2] = s12 - s13
setplot new
let index = vector(3)
let input_step = tran1.input_step
let output_step = tran1.output_step
wrdata gain.dat input_step output_step
.endc
.end

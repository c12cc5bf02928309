loicds gain, settled and alternating full-scale inputs
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

.param trst=300n ramp=200n
* the common mode moves over the input port's range, vcm + 0.1 V and vcm - 0.1 V: the settled
* +fs sits at the high common mode and the settled -fs at the low one, and the alternating
* samples take the other pairing, so a common-mode error enters both slopes with opposite signs
.param pos_high_p={vdd/2+0.3} pos_high_n={vdd/2-0.1} neg_low_p={vdd/2-0.3} neg_low_n={vdd/2+0.1}
.param pos_low_p={vdd/2+0.1} pos_low_n={vdd/2-0.3} neg_high_p={vdd/2-0.1} neg_high_n={vdd/2+0.3}

* +fs settled through sample 6, -fs settled through sample 9, then alternating from sample 10
vinp sinp 0 pwl(0 0 {ramp} {pos_high_p} 3.05u {pos_high_p} 3.055u {neg_low_p} 4.55u {neg_low_p} 4.555u {pos_low_p}
+ 5.05u {pos_low_p} 5.055u {neg_high_p} 5.55u {neg_high_p} 5.555u {pos_low_p} 6.05u {pos_low_p} 6.055u {neg_high_p})
vinn sinn 0 pwl(0 0 {ramp} {pos_high_n} 3.05u {pos_high_n} 3.055u {neg_low_n} 4.55u {neg_low_n} 4.555u {pos_low_n}
+ 5.05u {pos_low_n} 5.055u {neg_high_n} 5.55u {neg_high_n} 5.555u {pos_low_n} 6.05u {pos_low_n} 6.055u {neg_high_n})

.save v(outp) v(outn)
* no maximum step beyond the 1 ns print step: one of 10 ns moved the alternating samples, which
* slew 3.2 V in each phase 2, by 20 uV at the output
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

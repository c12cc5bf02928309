loicds settling of full-scale output steps of both signs
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice
.param gain_fixture_on=0
.include benches/ota_gain.spice
.csparam vdd_value={vdd}

.param trst=300n ramp=200n
.param mid={vdd/2} high={vdd/2+0.2} low={vdd/2-0.2}

* 0 to +fs for sample 6, back to 0 for sample 11, 0 to -fs for sample 12; each step lands during
* phase 1, and each step is read against the same output four samples later
vinp sinp 0 pwl(0 0 {ramp} {mid} 2.55u {mid} 2.555u {high} 5.05u {high} 5.055u {mid} 5.55u {mid} 5.555u {low})
vinn sinn 0 pwl(0 0 {ramp} {mid} 2.55u {mid} 2.555u {low} 5.05u {low} 5.055u {mid} 5.55u {mid} 5.555u {high})

.save v(outp) v(outn) v(goutp) v(goutn) v(gxp) v(gxn)
* no maximum step beyond the 1 ns print step: with one of 10 ns the run at ff_cold stopped at
* 4.5 us with its time step collapsed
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
wrdata settle.dat before after settled

* finite-gain term of the first sample, 5.4 x step / a, from the ota gain at both ends of the
* swing; the stage is unpowered in this operating point, because its supplies ramp from zero
let gain_supply = vdd_value
let gain_cm = vdd_value / 2
alter @vgavdd[dc] = $&gain_supply
alter @vgcm[dc] = $&gain_cm
alter @igbias[dc] = 10u
alter @vgtarget[dc] = -1.6
ac lin 1 1 1
let gain_low = abs((v(goutp) - v(goutn))/(v(gxp) - v(gxn)))
alter @vgtarget[dc] = 1.6
ac lin 1 1 1
let gain_high = abs((v(goutp) - v(goutn))/(v(gxp) - v(gxn)))
let gain_min = ac1.gain_low
if gain_high < gain_min
  let gain_min = gain_high
end
let predicted_pct = 100 * 5.4 / gain_min
let ota_gain_db = db(gain_min)
print predicted_pct ota_gain_db
.endc
.end

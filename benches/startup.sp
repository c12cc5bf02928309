loicds start-up from zero supplies with x at either rail
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

* supplies ramp over 1 us with reset low and the clock running, reset rises at 1.5 us
.param trst=1.5u ramp=1u xstart=0
.csparam reset_time={trst}
.csparam vdd_value={vdd}

vinp sinp 0 pwl(0 0 {ramp} {vdd/2+0.05})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2-0.05})

.ic v(xdut.xcore.xp)={xstart} v(xdut.xcore.xn)={xstart}
.save v(adcp) v(adcn) v(xdut.xcore.xp) v(xdut.xcore.xn)
.tran 1n 4.15u

.control
let count = 5
let runs = 0
while runs < 2
  if runs = 1
    alterparam xstart = $&vdd_value
    reset
  end
  run
  let vout_diff = v(adcp) - v(adcn)
  let output = vector(count)
  let x_p = vector(count)
  let x_n = vector(count)
  let k = 0
  while k < count
    let hold_time = reset_time + (k + 1) * 500n + 100n
    let phase2_end = reset_time + (k + 1) * 500n - 5n
    meas tran out_k find vout_diff at=$&hold_time
    meas tran xp_k find v(xdut.xcore.xp) at=$&phase2_end
    meas tran xn_k find v(xdut.xcore.xn) at=$&phase2_end
    let output[k] = out_k
    let x_p[k] = xp_k
    let x_n[k] = xn_k
    let k = k + 1
  end
  let runs = runs + 1
end
setplot new
let index = vector(5)
let sample_us = (index + 1) * 0.5
let low_out = tran1.output
let low_xp = tran1.x_p
let low_xn = tran1.x_n
let high_out = tran2.output
let high_xp = tran2.x_p
let high_xn = tran2.x_n
wrdata startup.dat sample_us low_out low_xp low_xn high_out high_xp high_xn
.endc
.end

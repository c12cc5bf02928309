loicds start-up from zero supplies, with x, the booster outputs and the cmfb node at either rail
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

* two runs with reset low and the clock running. the supplies ramp from zero over 0.4 us while
* x, the booster outputs and the cmfb node are clamped to avss, and in the second run to avdd,
* which they follow up the ramp. the clamps let go at 0.42 us, once the supplies are up, and reset
* rises at 0.45 us. each hold ends on the clk rise at 2 us
.param trst=0.45u ramp=0.4u release=0.42u clamp_low=1 clamp_high=0

vinp sinp 0 pwl(0 0 {ramp} {vdd/2+0.05})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2-0.05})

* rail clamps
* kit switches, which let go within 1 ns; the booster outputs and the cmfb node sit on high
* impedance, and x has no dc path of its own
vclamp_n clamp_n_source 0 pwl(0 {clamp_low*vdd} {release} {clamp_low*vdd} {release+1n} 0)
vclamp_p clamp_p_source 0 pwl(0 {vdd - clamp_high*vdd} {release} {vdd - clamp_high*vdd} {release+1n} {vdd})
rclamp_n clamp_n_source clamp_n 100
rclamp_p clamp_p_source clamp_p 100
xclamp_n1 xdut.xcore.xp clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_n2 xdut.xcore.xn clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_n3 xdut.xcore.cmfb clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_n4 xdut.xcore.xota_gnp clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_n5 xdut.xcore.xota_gnn clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_n6 xdut.xcore.xota_gpp clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_n7 xdut.xcore.xota_gpn clamp_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xclamp_p1 xdut.xcore.xp clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_p2 xdut.xcore.xn clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_p3 xdut.xcore.cmfb clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_p4 xdut.xcore.xota_gnp clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_p5 xdut.xcore.xota_gnn clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_p6 xdut.xcore.xota_gpp clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_p7 xdut.xcore.xota_gpn clamp_p avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1

.save v(adcp) v(adcn) v(xdut.xcore.xp) v(xdut.xcore.xn)
* no maximum step beyond the 1 ns print step: with one of 10 ns the first run at ss_cold stopped
* at 4.02 us with its time step collapsed
.tran 1n 4.15u

* x is read at the end of each phase 2 and the output 100 ns later, once the adc holds it
.control
let count = 8
let runs = 0
while runs < 2
  if runs = 1
    alterparam clamp_low = 0
    alterparam clamp_high = 1
    reset
  end
  run
  let vout_diff = v(adcp) - v(adcn)
  let output = vector(count)
  let x_p = vector(count)
  let x_n = vector(count)
  let k = 0
  while k < count
    let phase2_end = (k + 1) * 500n - 5n
    let hold_time = (k + 1) * 500n + 100n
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
let index = vector(8)
let sample_us = (index + 1) * 0.5
let reset_us = 0 * index + 0.45
let low_out = tran1.output
let low_xp = tran1.x_p
let low_xn = tran1.x_n
let high_out = tran2.output
let high_xp = tran2.x_p
let high_xn = tran2.x_n
wrdata startup.dat sample_us reset_us low_out low_xp low_xn high_out high_xp high_xn
.endc
.end

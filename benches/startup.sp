loicds start-up from zero supplies, and from x, the booster outputs and the cmfb node at either rail
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

* three runs with reset low and the clock running: the supplies ramp from zero over 0.4 us and
* reset rises at 0.45 us; then twice with the supplies up, the nodes below clamped to avss or to
* avdd through the operating point and let go at t = 0, and reset rising at 0.3 us. each hold
* ends on the clk rise at 2 us
.param trst=0.45u ramp=0.4u clamp_low=0 clamp_high=0

vinp sinp 0 pwl(0 0 {ramp} {vdd/2+0.05})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2-0.05})

* rail clamps
* kit switches, which let go within 1 ns; the booster outputs and the cmfb node sit on high
* impedance, and x has no dc path of its own
vclamp_n clamp_n_source 0 pwl(0 {clamp_low*vdd} 1n 0)
vclamp_p clamp_p_source 0 pwl(0 {vdd - clamp_high*vdd} 1n {vdd})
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
.tran 1n 4.15u

* x is read at the end of each phase 2 and the output 100 ns later, once the adc holds it
.control
let count = 8
let runs = 0
while runs < 3
  if runs = 1
    alterparam ramp = 0
    alterparam trst = 0.3u
    alterparam clamp_low = 1
    reset
  end
  if runs = 2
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
let ramp_reset_us = 0 * index + 0.45
let rail_reset_us = 0 * index + 0.3
let ramp_out = tran1.output
let ramp_xp = tran1.x_p
let ramp_xn = tran1.x_n
let low_out = tran2.output
let low_xp = tran2.x_p
let low_xn = tran2.x_n
let high_out = tran3.output
let high_xp = tran3.x_p
let high_xn = tran3.x_n
wrdata startup.dat sample_us ramp_reset_us ramp_out ramp_xp ramp_xn rail_reset_us low_out low_xp low_xn high_out high_xp high_xn
.endc
.end

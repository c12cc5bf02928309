loicds trim run of the controller with the inputs at vcm
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* code 0 sampled at 4 us, code +1 loaded through trim_load and sampled at 4.5 us; trim_start rises
* at 2.55 us, before the controller is ready, and stays high past the end of the run, so the start
* waits pending until 5.5 us and runs once
.param trst=300n ramp=200n
.csparam half_logic={vdd_logic/2}
vinp sinp 0 pwl(0 0 {ramp} {vdd/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2})
vstart trim_start_source 0 pwl(0 0 2.55u 0 2.551u {vdd_logic})
vload trim_load_source 0 pwl(0 0 2.55u 0 2.551u {vdd_logic} 3.55u {vdd_logic} 3.551u 0)
vtrim_in trim_in_source 0 {vdd_logic}

.save v(outp) v(outn) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.tran 1n 16.5u

.control
run
let vout_diff = v(outp) - v(outn)
meas tran code0_out find vout_diff at=3.999u
meas tran code1_out find vout_diff at=4.499u
meas tran trimmed_out find vout_diff at=16.499u
meas tran done_early find v(trim_done) at=15.9u
meas tran done_level find v(trim_done) at=16.499u
meas tran b0 find v(code0) at=16.499u
meas tran b1 find v(code1) at=16.499u
meas tran b2 find v(code2) at=16.499u
meas tran b3 find v(code3) at=16.499u
meas tran b4 find v(code4) at=16.499u
meas tran b5 find v(code5) at=16.499u
let code = (b0 gt half_logic) + 2*(b1 gt half_logic) + 4*(b2 gt half_logic) + 8*(b3 gt half_logic) + 16*(b4 gt half_logic) - 32*(b5 gt half_logic)
if done_level lt half_logic
  echo "error: the trim run did not end by 16.5 us"
else
  if done_early gt half_logic
    echo "error: the trim run ended before its 20 cycles"
  else
    let untrimmed_mv = 1e3 * code0_out / 4
    let step_mv = 1e3 * (code1_out - code0_out) / 4
    let offset_mv = abs(1e3 * trimmed_out / 4)
    print untrimmed_mv step_mv offset_mv code
  end
end
.endc
.end

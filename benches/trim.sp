loicds trim run of the controller with the inputs at vcm
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* trim_start rises at 1.05 us, before the controller is ready, and stays high past the end of the
* run, so the searches run once from the clk rise at 2.5 us, the fifth after rst_n, taking
* turns each cycle, and the kept code is applied from 9.0 us. the first search's first trial is
* code 0, read at the end of that phase 2, and its second is code +32 or -32, read two cycles
* later, which gives the offset before trim and the step of one code in the same run. the last
* trial of each search (launched at 7.5 and 8.0 us) and its decision (cmp_out before the clk falls
* at 8.25 and 8.75 us) give the code that each search kept, and so the comparator's offset
.param trst=300n ramp=200n load_code=0
.csparam half_logic={vdd_logic/2}
vinp sinp 0 pwl(0 0 {ramp} {vdd/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2})
vstart trim_start_source 0 pwl(0 0 1.05u 0 1.051u {vdd_logic})
vload trim_load_source 0 0

.save v(outp) v(outn) v(trim_done) v(cmp_out) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.tran 1n 9.5u

.control
* reltol 3e-4 at -40 c alone: at 1e-3 the runs at ff_cold and ss_cold stopped on "timestep too
* small" just after a clk edge (7.505 and 3.507 us), and the one at ff_cold ran through at 3e-4
* with 1.3 times the cpu
if $temp < 0
  option reltol=3e-4
end
run
let vout_diff = v(outp) - v(outn)
meas tran first_out find vout_diff at=2.999u
meas tran second_out find vout_diff at=3.999u
meas tran trimmed_out find vout_diff at=9.499u
meas tran done_early find v(trim_done) at=8.9u
meas tran done_level find v(trim_done) at=9.499u
meas tran first_bit0 find v(code0) at=2.9u
meas tran first_bit1 find v(code1) at=2.9u
meas tran first_bit2 find v(code2) at=2.9u
meas tran first_bit3 find v(code3) at=2.9u
meas tran first_bit4 find v(code4) at=2.9u
meas tran first_bit5 find v(code5) at=2.9u
meas tran first_bit6 find v(code6) at=2.9u
let first_code = (first_bit0 gt half_logic) + 2*(first_bit1 gt half_logic) + 4*(first_bit2 gt half_logic) + 8*(first_bit3 gt half_logic) + 16*(first_bit4 gt half_logic) + 32*(first_bit5 gt half_logic) - 64*(first_bit6 gt half_logic)
meas tran second_bit0 find v(code0) at=3.9u
meas tran second_bit1 find v(code1) at=3.9u
meas tran second_bit2 find v(code2) at=3.9u
meas tran second_bit3 find v(code3) at=3.9u
meas tran second_bit4 find v(code4) at=3.9u
meas tran second_bit5 find v(code5) at=3.9u
meas tran second_bit6 find v(code6) at=3.9u
let second_code = (second_bit0 gt half_logic) + 2*(second_bit1 gt half_logic) + 4*(second_bit2 gt half_logic) + 8*(second_bit3 gt half_logic) + 16*(second_bit4 gt half_logic) + 32*(second_bit5 gt half_logic) - 64*(second_bit6 gt half_logic)
meas tran last_pol_low_bit0 find v(code0) at=7.9u
meas tran last_pol_low_bit1 find v(code1) at=7.9u
meas tran last_pol_low_bit2 find v(code2) at=7.9u
meas tran last_pol_low_bit3 find v(code3) at=7.9u
meas tran last_pol_low_bit4 find v(code4) at=7.9u
meas tran last_pol_low_bit5 find v(code5) at=7.9u
meas tran last_pol_low_bit6 find v(code6) at=7.9u
let last_pol_low_code = (last_pol_low_bit0 gt half_logic) + 2*(last_pol_low_bit1 gt half_logic) + 4*(last_pol_low_bit2 gt half_logic) + 8*(last_pol_low_bit3 gt half_logic) + 16*(last_pol_low_bit4 gt half_logic) + 32*(last_pol_low_bit5 gt half_logic) - 64*(last_pol_low_bit6 gt half_logic)
meas tran last_pol_high_bit0 find v(code0) at=8.4u
meas tran last_pol_high_bit1 find v(code1) at=8.4u
meas tran last_pol_high_bit2 find v(code2) at=8.4u
meas tran last_pol_high_bit3 find v(code3) at=8.4u
meas tran last_pol_high_bit4 find v(code4) at=8.4u
meas tran last_pol_high_bit5 find v(code5) at=8.4u
meas tran last_pol_high_bit6 find v(code6) at=8.4u
let last_pol_high_code = (last_pol_high_bit0 gt half_logic) + 2*(last_pol_high_bit1 gt half_logic) + 4*(last_pol_high_bit2 gt half_logic) + 8*(last_pol_high_bit3 gt half_logic) + 16*(last_pol_high_bit4 gt half_logic) + 32*(last_pol_high_bit5 gt half_logic) - 64*(last_pol_high_bit6 gt half_logic)
meas tran decision_pol_low find v(cmp_out) at=8.24u
meas tran decision_pol_high find v(cmp_out) at=8.74u
* the polarity-low search drops its last bit when the decision is high, the polarity-high
* search when it is low; each search's code is twice its signed result
let pol_low_code = last_pol_low_code - 2*(decision_pol_low gt half_logic)
let pol_high_code = last_pol_high_code - 2*(decision_pol_high lt half_logic)
meas tran kept_bit0 find v(code0) at=9.499u
meas tran kept_bit1 find v(code1) at=9.499u
meas tran kept_bit2 find v(code2) at=9.499u
meas tran kept_bit3 find v(code3) at=9.499u
meas tran kept_bit4 find v(code4) at=9.499u
meas tran kept_bit5 find v(code5) at=9.499u
meas tran kept_bit6 find v(code6) at=9.499u
let code = (kept_bit0 gt half_logic) + 2*(kept_bit1 gt half_logic) + 4*(kept_bit2 gt half_logic) + 8*(kept_bit3 gt half_logic) + 16*(kept_bit4 gt half_logic) + 32*(kept_bit5 gt half_logic) - 64*(kept_bit6 gt half_logic)
if done_level lt half_logic
  echo "error: the trim run did not end by 9.5 us"
else
  if done_early gt half_logic
    echo "error: the trim run ended before its 13 cycles"
  else
    if first_code ne 0 or abs(second_code) ne 32
      echo "error: the first two trial codes were not 0 and +-32"
    else
    if code ne (pol_low_code + pol_high_code) / 2 + 1
      echo "error: the kept code is not the sum of the two searches' codes read from their last trials"
    else
      let untrimmed_mv = 1e3 * first_out / 4
      let step_mv = 1e3 * (second_out - first_out) / 4 / second_code
      let offset_mv = abs(1e3 * trimmed_out / 4)
      let range_low_mv = -64 * step_mv
      let range_high_mv = 63 * step_mv
      let comparator_mv = (pol_low_code - pol_high_code) / 2 * step_mv
      print untrimmed_mv step_mv offset_mv code range_low_mv range_high_mv
      print pol_low_code pol_high_code comparator_mv
    end
    end
  end
end
.endc
.end

loicds trim runs with known input offsets near both ends of the range
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* the inputs carry +7.5 mV of differential offset for the first run and -7.5 mV for the second.
* trim_start rises at 1.05 us, so the first run launches at 2.5 us and ends at 8.0 us. the inputs
* swap in the phase 1 after it. trim_start falls at 7.05 us, inside the first run, and rises again
* at 7.55 us, which the controller ignores until the run ends: its synchroniser passes the rise
* on at the 8.5 us clk rise, after the run, and the second run launches at 9.0 us and ends at
* 14.5 us. the residual of each run is the input-referred output with its kept code, read at
* the end of the next phase 2
.param trst=300n ramp=200n offset=7.5m
.csparam half_logic={vdd_logic/2}
.csparam applied_mv={offset*1e3}
vinp sinp 0 pwl(0 0 {ramp} {vdd/2+offset/2} 8.51u {vdd/2+offset/2} 8.52u {vdd/2-offset/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2-offset/2} 8.51u {vdd/2-offset/2} 8.52u {vdd/2+offset/2})
vstart trim_start_source 0 pwl(0 0 1.05u 0 1.051u {vdd_logic} 7.05u {vdd_logic} 7.051u 0 7.55u 0 7.551u {vdd_logic})
vload trim_load_source 0 0
vtrim_in trim_in_source 0 0

.save v(outp) v(outn) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.tran 1n 15u

.control
run
let vout_diff = v(outp) - v(outn)

* first run, inputs at +7.5 mV
meas tran high_out find vout_diff at=8.499u
meas tran high_early find v(trim_done) at=7.9u
meas tran high_done find v(trim_done) at=8.4u
meas tran high_bit0 find v(code0) at=8.4u
meas tran high_bit1 find v(code1) at=8.4u
meas tran high_bit2 find v(code2) at=8.4u
meas tran high_bit3 find v(code3) at=8.4u
meas tran high_bit4 find v(code4) at=8.4u
meas tran high_bit5 find v(code5) at=8.4u
let high_code = (high_bit0 gt half_logic) + 2*(high_bit1 gt half_logic) + 4*(high_bit2 gt half_logic) + 8*(high_bit3 gt half_logic) + 16*(high_bit4 gt half_logic) - 32*(high_bit5 gt half_logic)

* second run, inputs at -7.5 mV
meas tran low_running find v(trim_done) at=11u
meas tran low_out find vout_diff at=14.999u
meas tran low_early find v(trim_done) at=14.4u
meas tran low_done find v(trim_done) at=14.9u
meas tran low_bit0 find v(code0) at=14.9u
meas tran low_bit1 find v(code1) at=14.9u
meas tran low_bit2 find v(code2) at=14.9u
meas tran low_bit3 find v(code3) at=14.9u
meas tran low_bit4 find v(code4) at=14.9u
meas tran low_bit5 find v(code5) at=14.9u
let low_code = (low_bit0 gt half_logic) + 2*(low_bit1 gt half_logic) + 4*(low_bit2 gt half_logic) + 8*(low_bit3 gt half_logic) + 16*(low_bit4 gt half_logic) - 32*(low_bit5 gt half_logic)

if high_done lt half_logic or low_done lt half_logic
  echo "error: a trim run did not end in its 11 cycles"
else
  if high_early gt half_logic or low_early gt half_logic or low_running gt half_logic
    echo "error: a trim run ended early or the second run did not start"
  else
    let high_residual_mv = 1e3 * high_out / 4
    let low_residual_mv = 1e3 * low_out / 4
    let residual_mv = abs(high_residual_mv)
    if abs(low_residual_mv) gt residual_mv
      let residual_mv = abs(low_residual_mv)
    end
    print applied_mv high_code low_code high_residual_mv low_residual_mv residual_mv
  end
end
.endc
.end

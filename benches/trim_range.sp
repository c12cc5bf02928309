loicds trim runs with known input offsets near both ends of the range
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* the inputs carry +8.0 mV of differential offset for the first run and -8.0 mV for the second,
* the ends of the range that the trim must cover. trim_start rises at 1.05 us, so the first run
* launches at 2.5 us and ends at 9.0 us. the inputs swap in the phase 1 after it. trim_start
* falls at 8.05 us, inside the first run, and rises again at 8.55 us, which the controller
* ignores until the run ends: its synchroniser passes the rise on at the 9.5 us clk rise, after
* the run, and the second run launches at 10.0 us and ends at 16.5 us. the residual of each run
* is the input-referred output with its kept code, read at the end of the next phase 2
.param trst=300n ramp=200n offset=8.0m load_code=0
.csparam half_logic={vdd_logic/2}
.csparam applied_mv={offset*1e3}
vinp sinp 0 pwl(0 0 {ramp} {vdd/2+offset/2} 9.51u {vdd/2+offset/2} 9.52u {vdd/2-offset/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2-offset/2} 9.51u {vdd/2-offset/2} 9.52u {vdd/2+offset/2})
vstart trim_start_source 0 pwl(0 0 1.05u 0 1.051u {vdd_logic} 8.05u {vdd_logic} 8.051u 0 8.55u 0 8.551u {vdd_logic})
vload trim_load_source 0 0

* reltol 3e-4 rather than the sign-off 1e-3: at 1e-3 the run at ff_cold stopped on "timestep too
* small" at 3.505 us, inside the first search
.options reltol=3e-4

.save v(outp) v(outn) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* a 10 ns maximum step, because the 1 ns print step would otherwise cap the steps between clock
* edges
.tran 1n 17u 0 10n

.control
run
let vout_diff = v(outp) - v(outn)

* first run, inputs at +8.0 mV
meas tran high_out find vout_diff at=9.499u
meas tran high_early find v(trim_done) at=8.9u
meas tran high_done find v(trim_done) at=9.4u
meas tran high_bit0 find v(code0) at=9.4u
meas tran high_bit1 find v(code1) at=9.4u
meas tran high_bit2 find v(code2) at=9.4u
meas tran high_bit3 find v(code3) at=9.4u
meas tran high_bit4 find v(code4) at=9.4u
meas tran high_bit5 find v(code5) at=9.4u
meas tran high_bit6 find v(code6) at=9.4u
let high_code = (high_bit0 gt half_logic) + 2*(high_bit1 gt half_logic) + 4*(high_bit2 gt half_logic) + 8*(high_bit3 gt half_logic) + 16*(high_bit4 gt half_logic) + 32*(high_bit5 gt half_logic) - 64*(high_bit6 gt half_logic)

* second run, inputs at -8.0 mV
meas tran low_running find v(trim_done) at=12u
meas tran low_out find vout_diff at=16.999u
meas tran low_early find v(trim_done) at=16.4u
meas tran low_done find v(trim_done) at=16.9u
meas tran low_bit0 find v(code0) at=16.9u
meas tran low_bit1 find v(code1) at=16.9u
meas tran low_bit2 find v(code2) at=16.9u
meas tran low_bit3 find v(code3) at=16.9u
meas tran low_bit4 find v(code4) at=16.9u
meas tran low_bit5 find v(code5) at=16.9u
meas tran low_bit6 find v(code6) at=16.9u
let low_code = (low_bit0 gt half_logic) + 2*(low_bit1 gt half_logic) + 4*(low_bit2 gt half_logic) + 8*(low_bit3 gt half_logic) + 16*(low_bit4 gt half_logic) + 32*(low_bit5 gt half_logic) - 64*(low_bit6 gt half_logic)

if high_done lt half_logic or low_done lt half_logic
  echo "error: a trim run did not end in its 13 cycles"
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

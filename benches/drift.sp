loicds offset drift at a code loaded through trim_load
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* code +1 loaded through trim_load from 3.5 us and sampled at 4 us, at -40, 27 and 105 C
.param trst=300n ramp=200n
vinp sinp 0 pwl(0 0 {ramp} {vdd/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2})
vstart trim_start_source 0 0
vload trim_load_source 0 pwl(0 0 2.05u 0 2.051u {vdd_logic})
vtrim_in trim_in_source 0 {vdd_logic}

.save v(outp) v(outn)
.tran 1n 4u

.control
option temp=-40
run
let vout_diff = v(outp) - v(outn)
meas tran cold_out find vout_diff at=3.999u
option temp=27
run
let vout_diff = v(outp) - v(outn)
meas tran room_out find vout_diff at=3.999u
option temp=105
run
let vout_diff = v(outp) - v(outn)
meas tran hot_out find vout_diff at=3.999u
let cold_mv = 1e3 * tran1.cold_out / 4
let room_mv = 1e3 * tran2.room_out / 4
let hot_mv = 1e3 * tran3.hot_out / 4
let drift_uv_per_k = 1e3 * (hot_mv - cold_mv) / 145
print cold_mv room_mv hot_mv drift_uv_per_k
.endc
.end

loicds offset at a code loaded through trim_load, one temperature
* scripts/drift.tcl runs this deck once at each of -40, 27 and 105 C, each in its own ngspice
* process, because icarus inside d_cosim starts only once per process; it puts 'option temp' in
* front of the run
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* code +1 loaded through trim_load from 2.05 us, offset read at 4 us
.param trst=300n ramp=200n
vinp sinp 0 pwl(0 0 {ramp} {vdd/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2})
vstart trim_start_source 0 0
vload trim_load_source 0 pwl(0 0 2.05u 0 2.051u {vdd_logic})
vtrim_in trim_in_source 0 {vdd_logic}

.save v(outp) v(outn)
.tran 1n 4u

.control
run
let vout_diff = v(outp) - v(outn)
meas tran offset_out find vout_diff at=3.999u
let offset_mv = 1e3 * offset_out / 4
print offset_mv
.endc
.end

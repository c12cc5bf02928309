loicds offset at a code loaded through trim_load, one temperature
* scripts/drift.tcl runs this deck once at -40 C and once at 105 C, each in its own ngspice
* process, because icarus inside d_cosim starts only once per process; it puts 'option temp' in
* front of the run
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* code +1 loaded through trim_load from 1.05 us, offset read at the end of the second phase 2
* after the start-up hold, the first with the code
.param trst=300n ramp=200n
vinp sinp 0 pwl(0 0 {ramp} {vdd/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2})
vstart trim_start_source 0 0
vload trim_load_source 0 pwl(0 0 1.05u 0 1.051u {vdd_logic})
vtrim_in trim_in_source 0 {vdd_logic}

.save v(outp) v(outn)
.tran 1n 3u

.control
run
let vout_diff = v(outp) - v(outn)
meas tran offset_out find vout_diff at=2.999u
let offset_mv = 1e3 * offset_out / 4
print offset_mv
.endc
.end

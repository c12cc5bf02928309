loicds offset at a code loaded through trim_load, one temperature
* scripts/drift.tcl runs this deck once at each temperature, each in its own ngspice process,
* because icarus inside d_cosim starts only once per process. it puts 'option temp' in front of
* the run, and sets vdd and supply_step
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/controller.spice

* code +63, the top of the range, loaded through trim_load from 1.05 us, offset read at the end
* of the second phase 2 after the start-up hold, the first with the code. in a run with a
* supply_step avdd then steps in the phase 1 after it, and the offset is read again at the end of
* the third phase 2 after the step, once the error of the first (about 45 uV) has gone. the common
* mode and the inputs stay where they were: a step of both with avdd kicked the bias lines in the
* next phase 2, and the offset was still 20 uV off five cycles later
.param trst=300n ramp=200n load_code=63 supply_step_at=3.01u
.csparam stepped={supply_step != 0}
vinp sinp 0 pwl(0 0 {ramp} {vdd/2})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2})
vstart trim_start_source 0 0
vload trim_load_source 0 pwl(0 0 1.05u 0 1.051u {vdd_logic})

.save v(outp) v(outn)
* no maximum step beyond the 1 ns print step: with one of 10 ns the -40 C run at ff_cold stopped
* at 0.75 us with its time step collapsed
.tran 1n {supply_step == 0 ? 3u : 4.5u}

.control
run
let vout_diff = v(outp) - v(outn)
meas tran offset_out find vout_diff at=2.999u
let offset_mv = 1e3 * offset_out / 4
print offset_mv
if stepped
  meas tran stepped_out find vout_diff at=4.499u
  let stepped_mv = 1e3 * stepped_out / 4
  print stepped_mv
end
.endc
.end

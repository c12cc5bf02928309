loicds supply current in operation
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

.param trst=300n ramp=200n
.param high={vdd/2+0.2} low={vdd/2-0.2}

* full-scale input alternating every sample, the heaviest load on the outputs
vinp sinp 0 pwl(0 0 {ramp} {high} 550n {high} 555n {low} 1050n {low} 1055n {high} 1550n {high}) r=550n
vinn sinn 0 pwl(0 0 {ramp} {low} 550n {low} 555n {high} 1050n {high} 1055n {low} 1550n {low}) r=550n

.save i(vavdd) i(vdvdd)
* a 10 ns maximum step, because the 1 ns print step would otherwise cap the steps between clock
* edges
.tran 1n 4.5u 2.5u 10n

.control
run
meas tran avdd_mean avg i(vavdd) from=2.5u to=4.5u
meas tran dvdd_mean avg i(vdvdd) from=2.5u to=4.5u
let avdd_ma = -1e3 * avdd_mean
let dvdd_ma = -1e3 * dvdd_mean
let supply_ma = avdd_ma + dvdd_ma
print avdd_ma dvdd_ma supply_ma
.endc
.end

loicds supply current in operation
.include circuits/core.spice
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

.param trst=300n ramp=200n
.param high={vdd/2+0.2} low={vdd/2-0.2}

* full-scale input alternating every sample, the heaviest load on the outputs
vinp sinp 0 pulse({high} {low} 50n 5n 5n 495n 1u)
vinn sinn 0 pulse({low} {high} 50n 5n 5n 495n 1u)

.save i(vavdd) i(vdvdd)
.tran 1n 5u 3u

.control
run
meas tran avdd_mean avg i(vavdd) from=3u to=5u
meas tran dvdd_mean avg i(vdvdd) from=3u to=5u
let avdd_ma = -1e3 * avdd_mean
let dvdd_ma = -1e3 * dvdd_mean
let supply_ma = avdd_ma + dvdd_ma
print avdd_ma dvdd_ma supply_ma
.endc
.end

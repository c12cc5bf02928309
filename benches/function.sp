loicds function, 16 samples of a slow full-scale sine
.include circuits/loicds.spice
.include benches/fixture.spice
.include benches/static_controls.spice

.param trst=300n ramp=200n
.param first_time=2.5u
.csparam first_sample={first_time}

* full-scale sine held through each phase 2, from -fs to +fs over the 16 samples; each level
* is set 50 ns into the phase 1 before its sample, with 5 ns edges
.func level(k) {0.2*sin(3.14159265358979*(k/15 - 0.5))}
.func change(k) {first_change + k*period}
.param first_change={first_time - period + 50n}
vinp sinp 0 pwl(0 0 {ramp} {vdd/2+level(0)}
+ {change(1)} {vdd/2+level(0)} {change(1)+5n} {vdd/2+level(1)}
+ {change(2)} {vdd/2+level(1)} {change(2)+5n} {vdd/2+level(2)}
+ {change(3)} {vdd/2+level(2)} {change(3)+5n} {vdd/2+level(3)}
+ {change(4)} {vdd/2+level(3)} {change(4)+5n} {vdd/2+level(4)}
+ {change(5)} {vdd/2+level(4)} {change(5)+5n} {vdd/2+level(5)}
+ {change(6)} {vdd/2+level(5)} {change(6)+5n} {vdd/2+level(6)}
+ {change(7)} {vdd/2+level(6)} {change(7)+5n} {vdd/2+level(7)}
+ {change(8)} {vdd/2+level(7)} {change(8)+5n} {vdd/2+level(8)}
+ {change(9)} {vdd/2+level(8)} {change(9)+5n} {vdd/2+level(9)}
+ {change(10)} {vdd/2+level(9)} {change(10)+5n} {vdd/2+level(10)}
+ {change(11)} {vdd/2+level(10)} {change(11)+5n} {vdd/2+level(11)}
+ {change(12)} {vdd/2+level(11)} {change(12)+5n} {vdd/2+level(12)}
+ {change(13)} {vdd/2+level(12)} {change(13)+5n} {vdd/2+level(13)}
+ {change(14)} {vdd/2+level(13)} {change(14)+5n} {vdd/2+level(14)}
+ {change(15)} {vdd/2+level(14)} {change(15)+5n} {vdd/2+level(15)})
vinn sinn 0 pwl(0 0 {ramp} {vdd/2-level(0)}
+ {change(1)} {vdd/2-level(0)} {change(1)+5n} {vdd/2-level(1)}
+ {change(2)} {vdd/2-level(1)} {change(2)+5n} {vdd/2-level(2)}
+ {change(3)} {vdd/2-level(2)} {change(3)+5n} {vdd/2-level(3)}
+ {change(4)} {vdd/2-level(3)} {change(4)+5n} {vdd/2-level(4)}
+ {change(5)} {vdd/2-level(4)} {change(5)+5n} {vdd/2-level(5)}
+ {change(6)} {vdd/2-level(5)} {change(6)+5n} {vdd/2-level(6)}
+ {change(7)} {vdd/2-level(6)} {change(7)+5n} {vdd/2-level(7)}
+ {change(8)} {vdd/2-level(7)} {change(8)+5n} {vdd/2-level(8)}
+ {change(9)} {vdd/2-level(8)} {change(9)+5n} {vdd/2-level(9)}
+ {change(10)} {vdd/2-level(9)} {change(10)+5n} {vdd/2-level(10)}
+ {change(11)} {vdd/2-level(10)} {change(11)+5n} {vdd/2-level(11)}
+ {change(12)} {vdd/2-level(11)} {change(12)+5n} {vdd/2-level(12)}
+ {change(13)} {vdd/2-level(12)} {change(13)+5n} {vdd/2-level(13)}
+ {change(14)} {vdd/2-level(13)} {change(14)+5n} {vdd/2-level(14)}
+ {change(15)} {vdd/2-level(14)} {change(15)+5n} {vdd/2-level(15)})

.save v(outp) v(outn) v(sinp) v(sinn)
* no maximum step beyond the 1 ns print step: with one of 10 ns the run at ff_cold stopped at
* 3.754 us with its time step collapsed
.tran 1n 10u 2.4u

.control
run
let vin_diff = v(sinp) - v(sinn)
let vout_diff = v(outp) - v(outn)
let count = 16
let input = vector(count)
let output = vector(count)
let k = 0
while k < count
  let sample_time = first_sample + k * 500n
  let phase2_end = sample_time - 1n
  meas tran vin_k find vin_diff at=$&phase2_end
  meas tran vout_k find vout_diff at=$&phase2_end
  let input[k] = vin_k
  let output[k] = vout_k
  let k = k + 1
end
setplot new
let index = vector(16)
let input = tran1.input
let output = tran1.output
wrdata function.dat input output
.endc
.end

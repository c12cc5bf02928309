control shifter on one trim line into a phase-1 latch input

.include circuits/control_shifter.spice

.param period=500n
.csparam vhalf={vdd/2}
.csparam half_logic={vdd_logic/2}

* supplies ramp up first, because the cross-coupled pair gives the operating point two solutions
vavdd avdd 0 pwl(0 0 20n {vdd})
vdvdd dvdd 0 pwl(0 0 20n {vdd_logic})

* the controller's output through 1 kohm with a 0.5 ns edge, as the trim bench drives it
vcode code_source 0 pwl(0 0 {period} 0 {period+0.5n} {vdd_logic} {2*period} {vdd_logic} {2*period+0.5n} 0)
rcode code_source code 1k

xshift code out outb dvdd avdd 0 control_shifter

* the data gates of the set and reset stacks of a phase-1 latch
xload 0 out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xloadb 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.options method=gear
.tran 0.5n {3*period}

.control
save code out outb
run
let tm_in_up = -1
meas tran tm_in_up when v(code)=$&half_logic rise=1 td=100n
let tm_out_up = -1
meas tran tm_out_up when v(out)=$&vhalf rise=1 td=100n
let tm_outb_down = -1
meas tran tm_outb_down when v(outb)=$&vhalf fall=1 td=100n
let tm_in_down = -1
meas tran tm_in_down when v(code)=$&half_logic fall=1 td=100n
let tm_out_down = -1
meas tran tm_out_down when v(out)=$&vhalf fall=1 td=100n
let tm_outb_up = -1
meas tran tm_outb_up when v(outb)=$&vhalf rise=1 td=100n
if tm_in_up < 0 or tm_out_up < 0 or tm_outb_down < 0 or tm_in_down < 0 or tm_out_down < 0 or tm_outb_up < 0
  echo "error: a control shifter edge was not found"
  quit 1
end
let worst = tm_out_up - tm_in_up
if tm_outb_down - tm_in_up > worst
  let worst = tm_outb_down - tm_in_up
end
if tm_out_down - tm_in_down > worst
  let worst = tm_out_down - tm_in_down
end
if tm_outb_up - tm_in_down > worst
  let worst = tm_outb_up - tm_in_down
end
let delay_ns = worst * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end

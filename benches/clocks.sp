clock generator and level shifters at the switch gates

.include circuits/clock_gen.spice
.include circuits/level_shifter.spice

.param period=500n
.param clock_delay=50n
.param reset_rise=400n
.csparam vhalf={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam period={period}
.csparam release={clock_delay+4*period}
.csparam clock_start={clock_delay}

* supplies ramp up with rst_n low, because the latches and the shifters give the
* operating point several solutions and it fails to converge at some corners
vavdd avdd 0 pwl(0 0 20n {vdd})
vdvdd dvdd 0 pwl(0 0 20n {vdd_logic})

* tester and controller drives through 200 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vdd_logic} {clock_delay} 1n 1n {period/2-1n} {period})
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 {reset_rise} 0 {reset_rise+1n} {vdd_logic})
rrst rst_source rst_n 200
vcmp cmp_source 0 pwl(0 0 {clock_delay+10n} 0 {clock_delay+11n} {vdd_logic})
rcmp cmp_source cmp_en 200

xclock clk rst_n cmp_en p1_logic p1a_logic p2_logic p2a_logic strobe_logic dvdd 0 clock_gen

xs1 p1_logic p1 p1b dvdd avdd 0 level_shifter
xs1a p1a_logic p1a p1ab dvdd avdd 0 level_shifter
xs2 p2_logic p2 p2b dvdd avdd 0 level_shifter
xs2a p2a_logic p2a p2ab dvdd avdd 0 level_shifter
xss strobe_logic strobe strobeb dvdd avdd 0 level_shifter

* switch-gate loads as hv gates, 2.2 fF per um of width at l=0.5u over the full swing at tt
* 0.25 pF on each p1 and p2 line
xg1 0 p1 0 0 sg13_hv_nmos w=113u l=0.5u ng=12
xg1b avdd p1b avdd avdd sg13_hv_pmos w=117u l=0.5u ng=12
xg2 0 p2 0 0 sg13_hv_nmos w=113u l=0.5u ng=12
xg2b avdd p2b avdd avdd sg13_hv_pmos w=117u l=0.5u ng=12
* 0.06 pF on each p1a and p2a line
xg1a 0 p1a 0 0 sg13_hv_nmos w=27u l=0.5u ng=3
xg1ab avdd p1ab avdd avdd sg13_hv_pmos w=28u l=0.5u ng=3
xg2a 0 p2a 0 0 sg13_hv_nmos w=27u l=0.5u ng=3
xg2ab avdd p2ab avdd avdd sg13_hv_pmos w=28u l=0.5u ng=3
* 0.05 pF on each strobe line
xgs 0 strobe 0 0 sg13_hv_nmos w=22.6u l=0.5u ng=2
xgsb avdd strobeb avdd avdd sg13_hv_pmos w=23.4u l=0.5u ng=2

* estimated wire loads of the gate lines
cw1 p1 0 20f
cw1b p1b 0 20f
cw2 p2 0 20f
cw2b p2b 0 20f
cw1a p1a 0 20f
cw1ab p1ab 0 20f
cw2a p2a 0 20f
cw2ab p2ab 0 20f
cws strobe 0 20f
cwsb strobeb 0 20f

.options method=gear
.tran 0.5n {clock_delay+6*period+50n}

.control
save p1 p1b p1a p1ab p2 p2b p2a p2ab strobe strobeb vavdd#branch vdvdd#branch
run

let window = $&release + 100n
let worst_gap = 1
let worst_advance = 1
let worst_edge = 0
let worst_phase = 1
let worst_lead = 1
let failures = 0

* gaps between the phases, out and outb, advanced lines included
foreach pair 1,2 2,1
  set ending = p1
  set starting = p2
  if $pair eq 2,1
    set ending = p2
    set starting = p1
  end
  let k = 1
  while k <= 2
    let tm_end = -1
    meas tran tm_end when v($ending)=$&vhalf fall=$&k td=$&window
    if tm_end < 0
      let failures = failures + 1
      break
    end
    let tm_from = tm_end - 200n
    let tm_endb = -1
    meas tran tm_endb when v({$ending}b)=$&vhalf rise=1 td=$&tm_from
    let tm_on = -1
    meas tran tm_on when v($starting)=$&vhalf rise=1 td=$&tm_from
    let tm_onb = -1
    meas tran tm_onb when v({$starting}b)=$&vhalf fall=1 td=$&tm_from
    let tm_ona = -1
    meas tran tm_ona when v({$starting}a)=$&vhalf rise=1 td=$&tm_from
    let tm_onab = -1
    meas tran tm_onab when v({$starting}ab)=$&vhalf fall=1 td=$&tm_from
    if tm_endb < 0 or tm_on < 0 or tm_onb < 0 or tm_ona < 0 or tm_onab < 0
      let failures = failures + 1
      break
    end
    let last_off = tm_end
    if tm_endb > last_off
      let last_off = tm_endb
    end
    let first_on = tm_on
    if tm_onb < first_on
      let first_on = tm_onb
    end
    if tm_ona < first_on
      let first_on = tm_ona
    end
    if tm_onab < first_on
      let first_on = tm_onab
    end
    if first_on - last_off < worst_gap
      let worst_gap = first_on - last_off
    end

    let tm_a = -1
    meas tran tm_a when v({$ending}a)=$&vhalf fall=1 td=$&tm_from
    let tm_ab = -1
    meas tran tm_ab when v({$ending}ab)=$&vhalf rise=1 td=$&tm_from
    if tm_a < 0 or tm_ab < 0
      let failures = failures + 1
      break
    end
    if tm_end - tm_a < worst_advance
      let worst_advance = tm_end - tm_a
    end
    if tm_endb - tm_ab < worst_advance
      let worst_advance = tm_endb - tm_ab
    end
    let k = k + 1
  end
end

* switch-gate edges
foreach node p1 p1b p1a p1ab p2 p2b p2a p2ab strobe strobeb
  let tm_rise = -1
  meas tran tm_rise trig v($node) val=$&v10 rise=1 td=$&window targ v($node) val=$&v90 rise=1 td=$&window
  let tm_fall = -1
  meas tran tm_fall trig v($node) val=$&v90 fall=1 td=$&window targ v($node) val=$&v10 fall=1 td=$&window
  if tm_rise <= 0 or tm_fall <= 0
    let failures = failures + 1
  end
  if tm_rise > worst_edge
    let worst_edge = tm_rise
  end
  if tm_fall > worst_edge
    let worst_edge = tm_fall
  end
end

* phase widths
foreach node p1 p2
  let tm_up = -1
  meas tran tm_up when v($node)=$&vhalf rise=1 td=$&window
  let tm_down = -1
  meas tran tm_down when v($node)=$&vhalf fall=1 td=$&tm_up
  if tm_up < 0 or tm_down < 0
    let failures = failures + 1
  else
    if tm_down - tm_up < worst_phase
      let worst_phase = tm_down - tm_up
    end
  end
end

* strobe ahead of phase 2 opening
let k = 1
while k <= 2
  let tm_strobe = -1
  meas tran tm_strobe when v(strobe)=$&vhalf rise=$&k td=$&window
  if tm_strobe < 0
    let failures = failures + 1
    break
  end
  let tm_from = tm_strobe - 200n
  let tm_open = -1
  meas tran tm_open when v(p2)=$&vhalf fall=1 td=$&tm_from
  let tm_openb = -1
  meas tran tm_openb when v(p2b)=$&vhalf rise=1 td=$&tm_from
  if tm_open < 0 or tm_openb < 0
    let failures = failures + 1
    break
  end
  if tm_openb < tm_open
    let tm_open = tm_openb
  end
  if tm_open - tm_strobe < worst_lead
    let worst_lead = tm_open - tm_strobe
  end
  let k = k + 1
end

* start-up hold
* p2a must stay high from reset until the fourth clock rise after rst_n and fall there, at its
* normal time, while p1a runs free, so both are high together in every phase 1 of the hold
* (x tied to vcm) and p1a is low in every phase 2 of it, the last one included (c2 closes
* the loop)
let hold_ok = 1
let tm_low2 = -1
meas tran tm_low2 min v(p2a) from=100n to=$&release
if tm_low2 < $&v90
  let hold_ok = 0
end
let tm_drop2 = -1
meas tran tm_drop2 when v(p2a)=$&vhalf fall=1 td=100n
if tm_drop2 < $&release or tm_drop2 > $&release + 30n
  let hold_ok = 0
end
let tm_free1 = -1
meas tran tm_free1 when v(p1a)=$&vhalf rise=3 td=100n
if tm_free1 < 0 or tm_free1 > $&release
  let hold_ok = 0
end
let k = 0
while k < 4
  let tm_from = $&clock_start + k * $&period + $&period/2 + 20n
  let tm_to = $&clock_start + (k + 1) * $&period - 10n
  let tm_high1 = -100
  meas tran tm_high1 max v(p1a) from=$&tm_from to=$&tm_to
  if tm_high1 < -1 or tm_high1 > $&v10
    let hold_ok = 0
  end
  let k = k + 1
end
let tm_drop1 = -1
meas tran tm_drop1 when v(p1a)=$&vhalf fall=1 td=$&release
if tm_drop1 < $&release + $&period/2 or tm_drop1 > $&release + $&period/2 + 30n
  let hold_ok = 0
end
let tm_running = -1
meas tran tm_running when v(p2)=$&vhalf fall=3 td=100n
if tm_running < 0 or tm_running > $&release
  let hold_ok = 0
end

* supply currents over two whole cycles after the release
let tm_to = $&release + 2 * $&period
let ia = 0
meas tran ia avg vavdd#branch from=$&release to=$&tm_to
let id = 0
meas tran id avg vdvdd#branch from=$&release to=$&tm_to

let gap_ns = worst_gap * 1e9
let advance_ns = worst_advance * 1e9
let edge_ns = worst_edge * 1e9
let phase_ns = worst_phase * 1e9
let lead_ns = worst_lead * 1e9
let avdd_ua = -ia * 1e6
let dvdd_ua = -id * 1e6
if failures > 0
  echo "error: $&failures timing measures failed"
  quit 1
end
echo "nonoverlap_ns = $&gap_ns"
echo "advance_ns = $&advance_ns"
echo "edge_ns = $&edge_ns"
echo "phase_ns = $&phase_ns"
echo "strobe_lead_ns = $&lead_ns"
echo "hold_ok = $&hold_ok"
if ia < 0
  echo "avdd_ua = $&avdd_ua"
end
if id < 0
  echo "dvdd_ua = $&dvdd_ua"
end
.endc
.end

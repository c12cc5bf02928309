* common test fixture of the whole stage
* the bench defines sinp, sinn (input sources, which start at 0 and follow the supply ramp, as
* a tester powered from the same rails does), the trim, pol and cmp_en drives, trst and ramp

.param period=500n edge=1n

* 1 pA per volt from every node to ground: at t = 0 every switch is off, and the capacitor
* plates that only switches reach have no other dc path, which klu finds singular at -40 c. it
* moves the charge on x (about 5 pf) by under 0.1 uv in a 250 ns phase. only the transient
* benches carry it, because it would pull the dc paths of the noise and stability decks
.options rshunt=1e12

* supplies
* avdd steps by supply_step at supply_step_at, in 20 ns. only the drift bench moves it, with its
* own .param lines, which come later in the deck and so take over
.param supply_step=0 supply_step_at=1
vavdd avdd_source 0 pwl(0 {ramp > 0 ? 0 : vdd} {ramp + 1p} {vdd} {supply_step_at} {vdd}
+ {supply_step_at + 20n} {vdd + supply_step})
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 pwl(0 {ramp > 0 ? 0 : vdd_logic} {ramp + 1p} {vdd_logic})
rdvdd dvdd_source dvdd 0.5
* board decoupling at the supply pins
cdecouple_avdd avdd 0 10n
cdecouple_dvdd dvdd 0 10n
vavss avss 0 0
vdvss dvss 0 0

* common-mode reference from the adc
vvcm vcm_source 0 pwl(0 {ramp > 0 ? 0 : vdd/2} {ramp + 1p} {vdd/2})
rvcm vcm_source vcm 20

* bias current into the pin, from a reference that powers up with the supply
ibias avdd ibias_pin pwl(0 0 {ramp} 10u)
ribias avdd ibias_pin 100meg

* clock, phase 1 while high
vclk clk_source 0 pulse(0 {vdd_logic} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200

* reset
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+edge} {vdd_logic})
rrst rst_source rst_n 1k

* inputs through the source resistance
rinp sinp inp 100
rinn sinn inn 100

* adc sampling switches, closed while clk is low; they close 20 ns after clk falls, once the
* stage's phase 2 is on, and open just after clk rises, ahead of the stage's own phase 2
vadc adc_gate 0 pulse(0 {vdd} {period/2+20n} {edge} {edge} {period/2-20.5n} {period})
vadcb adc_gateb 0 pulse({vdd} 0 {period/2+20n} {edge} {edge} {period/2-20.5n} {period})
radc adc_gate adc_g 50
radcb adc_gateb adc_gb 50
xadc_pn outp adc_g adcp avss sg13_hv_nmos w=10u l=0.45u ng=2
xadc_pp outp adc_gb adcp avdd sg13_hv_pmos w=20u l=0.4u ng=4
xadc_nn outn adc_g adcn avss sg13_hv_nmos w=10u l=0.45u ng=2
xadc_np outn adc_gb adcn avdd sg13_hv_pmos w=20u l=0.4u ng=4
xadc_cp adcp avss cap_cmim w=51.5u l=51.5u
xadc_cn adcn avss cap_cmim w=51.5u l=51.5u

* device under test
xdut inp inn outp outn vcm ibias_pin clk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 pol cmp_en
+ cmp_out avdd avss dvdd dvss loicds

loicds stability, loop gain of the ota, its boosters and the cmfb
* the operating point of these stages needs the tighter tolerance: at 1e-3 ngspice accepts a
* false point in the phase-2 stage at ss_cold
* sparse: the ac and operating-point analyses of this deck ran with it before klu was chosen for
* the transients, and with klu the ac run at tt had not ended after 10 minutes
.options reltol=1e-4 sparse

* one closed stage per phase
* the ota is placed as its five parts so that tian probes can break the booster loops,
* wired exactly as in the ota subcircuit
.subckt stage ph1=1 ph2=0

vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vavss avss 0 0
ibias avdd ibias 10u
ribias avdd ibias 100meg
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 100
vsig sig_s 0 {vdd/2}
rsig_p sig_s sig_p 100
rsig_n sig_s sig_n 100

* static phases
vp1 p1_s 0 {vdd*ph1}
vp1b p1b_s 0 {vdd*(1-ph1)}
vp2 p2_s 0 {vdd*ph2}
vp2b p2b_s 0 {vdd*(1-ph2)}
rp1 p1_s p1 1k
rp1a p1_s p1a 1k
rp1b p1b_s p1b 1k
rp1ab p1b_s p1ab 1k
rp2 p2_s p2 1k
rp2a p2_s p2a 1k
rp2b p2b_s p2b 1k
rp2ab p2b_s p2ab 1k

xbias ibias vbn vbp vcn vcp vrefn vrefp vguard avdd avss bias

xcore xp xn oap oan cmfb vbn vbp vguard gnp_c gnn_c gpp_c gpn_c snp snn spp spn avdd avss ota_core
xboost_np snp vrefn gnp_b vbn vbp vcn avdd avss ota_boost_n
xboost_nn snn vrefn gnn_b vbn vbp vcn avdd avss ota_boost_n
xboost_pp spp vrefp gpp_b vbn vbp vcp vguard avdd avss ota_boost_p
xboost_pn spn vrefp gpn_b vbn vbp vcp vguard avdd avss ota_boost_p

* tian probes, return side first
vpr_p outp oap dc 0 ac 0
ipr_p 0 oap dc 0 ac 0
vpr_n outn oan dc 0 ac 0
ipr_n 0 oan dc 0 ac 0
vpr_np gnp_c gnp_b dc 0 ac 0
ipr_np 0 gnp_b dc 0 ac 0
vpr_nn gnn_c gnn_b dc 0 ac 0
ipr_nn 0 gnn_b dc 0 ac 0
vpr_pp gpp_c gpp_b dc 0 ac 0
ipr_pp 0 gpp_b dc 0 ac 0
vpr_pn gpn_c gpn_b dc 0 ac 0
ipr_pn 0 gpn_b dc 0 ac 0

xcmfb outp outn vcm cmfb vbn p1 p1b p2 p2b avdd avss cmfb
xcds sig_p sig_n xp xn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss cds
* trim plates on quiet driver outputs
xtrim xp xn avss avss avss avss avss avss avss avss avss avss avss avss avss avss avss trim_array

* wiring of the drawn core, written from the extraction by scripts/stability.tcl
.include wire_loads.spice
* estimated wire from the core edge to the adc and comparator, as in the stage
cw_outp outp avss 30f
cw_outn outn avss 30f

* adc sampling load
xs_adc_pn outp p2 adc_p avss sg13_hv_nmos w=10u l=0.45u ng=2
xs_adc_pp outp p2b adc_p avdd sg13_hv_pmos w=20u l=0.4u ng=4
xs_adc_nn outn p2 adc_n avss sg13_hv_nmos w=10u l=0.45u ng=2
xs_adc_np outn p2b adc_n avdd sg13_hv_pmos w=20u l=0.4u ng=4
xc_adc_p adc_p avss cap_cmim w=51.6u l=51.6u
xc_adc_n adc_n avss cap_cmim w=51.6u l=51.6u
* the adc drives its own plates while this switch is open
rdc_adc_p adc_p vcm 1e9
rdc_adc_n adc_n vcm 1e9

* dc point only
* x and the cmfb gate have no dc path of their own. 1e12 h ties each at dc and is open from
* 1 hz up. resistors here (1e9 ohm) leave an op that fails to converge at reltol=1e-4. the
* cmfb one copies what the switched caps hold (vcm - vbn).
ldc_p xp outn 1e12
ldc_n xn outp 1e12
bdc_cm cm_dc 0 v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
ldc_cm cm_dc cmfb 1e12

.ends stage

xph1 stage ph1=1 ph2=0
xph2 stage ph1=0 ph2=1

.control
set noaskquit

* operating point of each stage
set before = $curplot
op
strcmp same $curplot $before
if $same = 0
  set failed
end
foreach c 1 2
  foreach node outp outn xp xn cmfb vcm
    let level = v(xph{$c}.{$node})
    echo "phase{$c}_{$node}_v = $&level"
  end
end

* differential (180) and common-mode (0) loops of both stages
* both sides are driven, half each, because the extracted wiring is not symmetric and a
* one-sided drive would mix the modes
foreach shift 180 0
  foreach c 1 2
    alter @v.xph{$c}.vpr_p[acmag] = 0.5
    alter @v.xph{$c}.vpr_n[acmag] = 0.5
    alter @v.xph{$c}.vpr_n[acphase] = $shift
  end
  set before = $curplot
  ac dec 10 100 3g
  strcmp same $curplot $before
  if $same = 0
    set failed
  end
  let k = cos($shift*pi/180)
  foreach c 1 2
    let tv_{$c} = -(v(xph{$c}.oap) + k*v(xph{$c}.oan))/(v(xph{$c}.outp) + k*v(xph{$c}.outn))
  end
  set plot_v = $curplot

  foreach c 1 2
    alter @v.xph{$c}.vpr_p[acmag] = 0
    alter @v.xph{$c}.vpr_n[acmag] = 0
    alter @i.xph{$c}.ipr_p[acmag] = 0.5
    alter @i.xph{$c}.ipr_n[acmag] = 0.5
    alter @i.xph{$c}.ipr_n[acphase] = $shift
  end
  set before = $curplot
  ac dec 10 100 3g
  strcmp same $curplot $before
  if $same = 0
    set failed
  end
  let k = cos($shift*pi/180)
  foreach c 1 2
    let ix = -(i(v.xph{$c}.vpr_p) + k*i(v.xph{$c}.vpr_n))
    let ti = (1 - ix)/ix
    let t = ({$plot_v}.tv_{$c}*ti - 1)/({$plot_v}.tv_{$c} + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fu = -1
    let ph = 999
    meas ac fu when tdb=0 fall=1
    if fu > 0
      meas ac ph find tph at=fu
    end
    if ph > 900
      set failed
    else
      let pm = 180 + ph
      set pm_{$shift}_{$c} = "$&pm"
      let fu_mhz = fu/1e6
      set fu_{$shift}_{$c} = "$&fu_mhz"
    end
    alter @i.xph{$c}.ipr_p[acmag] = 0
    alter @i.xph{$c}.ipr_n[acmag] = 0
  end
end

* booster loops: nmos (n) and pmos (p) cascode of the outp (p) and outn (n) side
* one loop at a time, because they couple through the cascode stack
foreach b np nn pp pn
  foreach c 1 2
    alter @v.xph{$c}.vpr_{$b}[acmag] = 1
  end
  set before = $curplot
  ac dec 10 100 3g
  strcmp same $curplot $before
  if $same = 0
    set failed
  end
  foreach c 1 2
    let tv_{$c} = -v(xph{$c}.g{$b}_b)/v(xph{$c}.g{$b}_c)
  end
  set plot_v = $curplot

  foreach c 1 2
    alter @v.xph{$c}.vpr_{$b}[acmag] = 0
    alter @i.xph{$c}.ipr_{$b}[acmag] = 1
  end
  set before = $curplot
  ac dec 10 100 3g
  strcmp same $curplot $before
  if $same = 0
    set failed
  end
  foreach c 1 2
    let ix = -i(v.xph{$c}.vpr_{$b})
    let ti = (1 - ix)/ix
    let t = ({$plot_v}.tv_{$c}*ti - 1)/({$plot_v}.tv_{$c} + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fu = -1
    let ph = 999
    meas ac fu when tdb=0 fall=1
    if fu > 0
      meas ac ph find tph at=fu
    end
    if ph > 900
      set failed
    else
      let pm = 180 + ph
      set pm_{$b}_{$c} = "$&pm"
    end
    alter @i.xph{$c}.ipr_{$b}[acmag] = 0
  end
end

if $?failed
  echo "error: a run or measure failed, no figures printed"
  quit 1
end

* worst margins
compose pm_all values $pm_180_1 $pm_180_2 $pm_np_1 $pm_np_2 $pm_nn_1 $pm_nn_2 $pm_pp_1 $pm_pp_2 $pm_pn_1 $pm_pn_2
compose pm_cm values $pm_0_1 $pm_0_2
compose pm_b values $pm_np_1 $pm_np_2 $pm_nn_1 $pm_nn_2 $pm_pp_1 $pm_pp_2 $pm_pn_1 $pm_pn_2
let pm_ota = vecmin(pm_all)
let pm_cmfb = vecmin(pm_cm)
let pm_booster = vecmin(pm_b)

echo "ota_pm_deg = $&pm_ota"
echo "cmfb_pm_deg = $&pm_cmfb"
echo "pm_phase1_deg = $pm_180_1"
echo "pm_phase2_deg = $pm_180_2"
echo "ugf_phase1_mhz = $fu_180_1"
echo "ugf_phase2_mhz = $fu_180_2"
echo "pm_booster_deg = $&pm_booster"
compose pm_np values $pm_np_1 $pm_np_2
compose pm_nn values $pm_nn_1 $pm_nn_2
compose pm_pp values $pm_pp_1 $pm_pp_2
compose pm_pn values $pm_pn_1 $pm_pn_2
foreach b np nn pp pn
  let pm_worst = vecmin(pm_{$b})
  echo "pm_booster_{$b}_deg = $&pm_worst"
end
echo "pm_cmfb_phase1_deg = $pm_0_1"
echo "pm_cmfb_phase2_deg = $pm_0_2"
.endc
.end

loicds stability, open-loop gain of the ota across the output swing
* the fixture runs in a deck of its own, because beside the two closed stages of
* benches/stability.sp gmin and source stepping failed at ss_cold and ngspice fell back to its
* transient operating point, though each part converges alone
.options reltol=1e-4 sparse

.param gain_fixture_on=1
.include benches/ota_gain.spice

.control
set noaskquit

* open-loop gain at -1.6, 0 and +1.6 V differential output
* an output that cannot reach its level opens the servo loop and reads as low gain
foreach level lo mid hi
  strcmp is_lo $level lo
  strcmp is_hi $level hi
  let target = 0
  if $is_lo = 0
    let target = -1.6
  end
  if $is_hi = 0
    let target = 1.6
  end
  alter @vgtarget[dc] = $&target
  set before = $curplot
  op
  strcmp same $curplot $before
  if $same = 0
    set failed
  end
  foreach node goutp goutn gvcm
    let level_v = v({$node})
    echo "gain_{$level}_{$node}_v = $&level_v"
  end
  set before = $curplot
  ac lin 1 1 1
  strcmp same $curplot $before
  if $same = 0
    set failed
  else
    let g = db((v(goutp) - v(goutn))/(v(gxp) - v(gxn)))
    set g_{$level} = "$&g"
  end
end

if $?failed
  echo "error: a run or measure failed, no figures printed"
  quit 1
end

echo "gain_low_db = $g_lo"
echo "gain_mid_db = $g_mid"
echo "gain_high_db = $g_hi"
.endc
.end

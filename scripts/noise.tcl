# input-referred noise estimate of the stage from .noise of each phase's network and kT/C
#
# phase 1: the charge frozen on x when 1a opens, as .noise of the charge that c1 and c2 hold
# against x, which takes in the c1 and c2 switches and the ota noise through the c3 loop
# phase 2: the output noise that the adc samples, as .noise across the adc's 4 pF behind its hv
# switch, the same load as the benches' fixture, with c2 in the loop; it takes in the input
# switch and the ota, band-limited by the load that the ota drives in phase 2. the adc switch's
# own noise is counted too, which errs high
# hold switch: kT of c3's 1a switch on c3 in series with the rest of x (c1, c2 and the trim plates)
# every term is differential and referred to the input through c1

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] command.tcl]
set command::name noise
namespace import command::*

proc run_ngspice {deck name} {
    set path [file join $::folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $::folder $name.log]
    if {[catch {exec ngspice -b $path >& $log}]} {
        fail "ngspice failed on $name, see $log"
    }
    set text [read_text $log]
    if {[regexp -line -nocase {^\s*(error|fatal)\b.*$} $text match]} {
        fail "ngspice reported '$match' on $name"
    }
}

set header [require_env SIGNOFF_HEADER]
set netlist_path [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set temperature [require_env SIGNOFF_TEMP]
set root [file normalize [file join [file dirname [info script]] ..]]

set netlist [read_text $netlist_path]
foreach cell {cds cds_side ota cmfb bias trim_array} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
        fail "the netlist has no $cell subcircuit"
    }
}
if {[catch {measure::cds_units $netlist} result]} {
    fail $result
}
lassign $result counts unit
lassign $unit unit_width unit_length
if {[catch {measure::trim_units $netlist} result]} {
    fail $result
}
lassign $result trim_count trim_unit
lassign $trim_unit trim_width trim_length

# unit capacitance as the kit simulates it at this corner
run_ngspice [join [list \
    "noise unit capacitance" \
    ".include $header" \
    "vunit top 0 dc 0 ac 1" \
    "xunit top 0 cap_cmim w=$unit_width l=$unit_length" \
    "vtrim trim_top 0 dc 0 ac 1" \
    "xtrim trim_top 0 cap_cmim w=$trim_width l=$trim_length" \
    ".control" \
    "ac lin 1 1meg 1meg" \
    "let unit_f = abs(i(vunit)) / (2 * pi * 1e6)" \
    "let trim_unit_f = abs(i(vtrim)) / (2 * pi * 1e6)" \
    "print unit_f trim_unit_f" \
    ".endc" \
    ".end"] \n] unit
set log [read_text [file join $folder unit.log]]
if {![regexp -line {^unit_f\s*=\s*(\S+)} $log -> unit_farad] || ![string is double -strict $unit_farad] || $unit_farad <= 0} {
    fail "no unit capacitance in unit.log"
}
if {![regexp -line {^trim_unit_f\s*=\s*(\S+)} $log -> trim_farad] || ![string is double -strict $trim_farad] || $trim_farad <= 0} {
    fail "no trim unit capacitance in unit.log"
}
set c1 [expr {[dict get $counts c1] * $unit_farad}]
set c2 [expr {[dict get $counts c2] * $unit_farad}]
set c3 [expr {[dict get $counts c3] * $unit_farad}]
set trim [expr {$trim_count * $trim_farad}]

# the stage's core, held in one phase
proc phase_deck {title phase1 output extra} {
    set high "{vdd}"
    if {$phase1} {
        lassign [list $high 0 0 $high] p1 p1b p2 p2b
    } else {
        lassign [list 0 $high $high 0] p1 p1b p2 p2b
    }
    return [join [list \
        $title \
        ".include $::header" \
        "* sparse, because ngspice has no noise analysis with klu" \
        ".options reltol=1e-4 sparse" \
        ".include $::netlist_path" \
        ".include $::root/circuits/core.spice" \
        "vavdd avdd 0 {vdd}" \
        "vavss avss 0 0" \
        "vvcm vcm 0 {vdd/2}" \
        "ibias avdd ibias_pin 10u" \
        "vinp inp 0 dc {vdd/2} ac 1" \
        "vinn inn 0 dc {vdd/2}" \
        "vp1 p1 0 $p1" \
        "vp1b p1b 0 $p1b" \
        "vp1a p1a 0 $p1" \
        "vp1ab p1ab 0 $p1b" \
        "vp2 p2 0 $p2" \
        "vp2b p2b 0 $p2b" \
        "vp2a p2a 0 $p2" \
        "vp2ab p2ab 0 $p2b" \
        "vtrim_low trim_low 0 0" \
        "xbias ibias_pin vbn vbp vcn vcp vrefn vrefp vguard avdd avss bias" \
        "xcore inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab" \
        "+ trim_low trim_low trim_low trim_low trim_low trim_low trim_low" \
        "+ trim_low trim_low trim_low trim_low trim_low trim_low trim_low avdd avss core" \
        "* dc paths for the floating x nodes; they set the operating point and make no noise" \
        "rdc_p xcore.xp vcm 1e12 noisy=0" \
        "rdc_n xcore.xn vcm 1e12 noisy=0" \
        "rdc_q1 xcore.xcds.xside_p.c3t vcm 1e12 noisy=0" \
        "rdc_q2 xcore.xcds.xside_n.c3t vcm 1e12 noisy=0" \
        $extra \
        ".control" \
        "noise $output vinp dec 20 1k 1g" \
        "setplot noise1" \
        "wrdata [file join $::folder [string map {" " _} [lindex $title 0]]].dat onoise_spectrum" \
        ".endc" \
        ".end"] \n]
}

# the trim plates rest on quiet lines through phase 1 and count with c1 and c2. the input pair's
# gate, about 0.3 pF per side (180 by 0.5 um), is left out: it would add at most 6% to the part
# of the charge that follows x
set charge "bcharge charge 0 v = ([expr {$c1 + $c2 + $trim}] * (v(xcore.xp) - v(xcore.xn))"
append charge " - $c1 * (v(xcore.xcds.xside_p.c1b) - v(xcore.xcds.xside_n.c1b))"
append charge " - $c2 * (v(xcore.xcds.xside_p.c2b) - v(xcore.xcds.xside_n.c2b))) / $c1"

run_ngspice [phase_deck "phase1 noise" 1 "v(charge)" $charge] phase1
# the adc of the fixture: hv switch closed in phase 2 and a 4 pF mim per side
set adc [join [list \
    "xadc_pn outp p2 adcp avss sg13_hv_nmos w=10u l=0.45u ng=2" \
    "xadc_pp outp p2b adcp avdd sg13_hv_pmos w=20u l=0.4u ng=4" \
    "xadc_nn outn p2 adcn avss sg13_hv_nmos w=10u l=0.45u ng=2" \
    "xadc_np outn p2b adcn avdd sg13_hv_pmos w=20u l=0.4u ng=4" \
    "xadc_cp adcp avss cap_cmim w=51.5u l=51.5u" \
    "xadc_cn adcn avss cap_cmim w=51.5u l=51.5u"] \n]
run_ngspice [phase_deck "phase2 noise" 0 "v(adcp,adcn)" $adc] phase2

proc integrated {name} {
    lassign [measure::read_columns [file join $::folder $name.dat] 2] frequencies densities
    if {[lindex $frequencies end] < 1e8} {
        fail "$name.dat stops at [lindex $frequencies end] Hz"
    }
    return [measure::integrate_noise $frequencies $densities]
}

if {[catch {measure::stage_noise $temperature $c1 $c2 $c3 $trim [integrated phase1] [integrated phase2]} terms]} {
    fail $terms
}

puts [format "c1_pf = %.4g" [expr {$c1 * 1e12}]]
puts [format "trim_pf = %.4g" [expr {$trim * 1e12}]]
puts [format "phase1_uvrms = %.4g" [expr {[dict get $terms phase1] * 1e6}]]
puts [format "phase2_uvrms = %.4g" [expr {[dict get $terms phase2] * 1e6}]]
puts [format "hold_switch_uvrms = %.4g" [expr {[dict get $terms hold] * 1e6}]]
puts [format "input_uvrms = %.4g" [expr {[dict get $terms total] * 1e6}]]

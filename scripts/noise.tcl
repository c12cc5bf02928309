# input-referred noise estimate of the stage from .noise of each phase's network and kT/C
#
# phase 1: the charge frozen on x when 1a opens, as .noise of the charge on the whole x node
# phase 2: the output noise that the adc samples, as .noise across the adc's 4 pF behind its hv
# switch, the same load as the benches' fixture, with c2 in the loop; it takes in the input
# switch and the ota, band-limited by the load that the ota drives in phase 2. the adc switch's
# own noise is counted too, which errs high
# hold switch: kT of c3's 1a switch on c3 in series with the rest of x (c1, c2 and the trim plates;
# the wiring and the gate would raise it by 0.5%)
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

# operating point of a phase deck, printed and held to vcm
proc operating_point {name} {
    set log [file join $::folder $name.log]
    if {[catch {measure::check_operating_point $log} message]} {
        fail $message
    }
    set text [read_text $log]
    set values {}
    foreach node {outp outn xp xn cmfb vcm} {
        if {[catch {measure::printed_value $text ${node}_v} value]} {
            fail "$name: $value"
        }
        dict set values $node $value
        if {$node ne "vcm"} {
            puts [format "%s_%s_v = %.4f" $name $node $value]
        }
    }
    if {[catch {measure::common_mode_offset [dict get $values outp] [dict get $values outn] \
            [dict get $values vcm] 0.05} message]} {
        fail "$name: $message"
    }
}

set header [require_env SIGNOFF_HEADER]
set netlist_path [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set temperature [require_env SIGNOFF_TEMP]

set netlist [read_text $netlist_path]
require_cells $netlist {cds cds_side bias trim_array}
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

# the extracted core with a current probe where c3's 1a switches meet x
set probed $netlist
foreach side {p n} {
    if {[catch {measure::probe_switch $probed core x$side xcds_xside_${side}_c3t x${side}_switch} probed]} {
        fail $probed
    }
}
set probed_path [file join $folder core_probed.spice]
set handle [open $probed_path w]
puts $handle $probed
close $handle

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
        ".include $::probed_path" \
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
        "* x and the cmfb gate have no dc path of their own. 1e12 h closes each loop at dc and is" \
        "* open from 1 hz up, and the servo holds the cmfb gate where its switched caps would" \
        "* (vcm - vbn below the output common mode). inductors and b sources make no noise" \
        "ldc_p xcore.xp outn 1e12" \
        "ldc_n xcore.xn outp 1e12" \
        "bdc_cm cm_dc 0 v = v(vbn) + 0.5 * (v(outp) + v(outn)) - v(vcm)" \
        "ldc_cm cm_dc xcore.cmfb 1e12" \
        $extra \
        ".control" \
        "op" \
        "let outp_v = v(outp)" \
        "let outn_v = v(outn)" \
        "let xp_v = v(xcore.xp)" \
        "let xn_v = v(xcore.xn)" \
        "let cmfb_v = v(xcore.cmfb)" \
        "let vcm_v = v(vcm)" \
        "print outp_v outn_v xp_v xn_v cmfb_v vcm_v" \
        "noise $output vinp dec 20 1k 1g" \
        "setplot noise1" \
        "wrdata [file join $::folder [string map {" " _} [lindex $title 0]]].dat onoise_spectrum" \
        ".endc" \
        ".end"] \n]
}

# phase 1 reads the charge of the whole x node, which in the extraction holds c1, c2, the trim
# plates, the wiring over its shield (0.31 pF per side) and the input pair's gate (about 0.3 pF).
# it is the integral of the current through c3's 1a switch, the only conducting path onto x in
# phase 1, so no capacitance of x has to be listed
set charge [measure::charge_readout charge v.xcore.vxp_switch v.xcore.vxn_switch $c1]
run_ngspice [phase_deck "phase1 noise" 1 "v(charge)" [join $charge \n]] phase1
operating_point phase1

# the adc of the fixture: hv switch closed in phase 2 and a 4 pF mim per side
set adc [join [list \
    "xadc_pn outp p2 adcp avss sg13_hv_nmos w=10u l=0.45u ng=2" \
    "xadc_pp outp p2b adcp avdd sg13_hv_pmos w=20u l=0.4u ng=4" \
    "xadc_nn outn p2 adcn avss sg13_hv_nmos w=10u l=0.45u ng=2" \
    "xadc_np outn p2b adcn avdd sg13_hv_pmos w=20u l=0.4u ng=4" \
    "xadc_cp adcp avss cap_cmim w=51.5u l=51.5u" \
    "xadc_cn adcn avss cap_cmim w=51.5u l=51.5u"] \n]
run_ngspice [phase_deck "phase2 noise" 0 "v(adcp,adcn)" $adc] phase2
operating_point phase2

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

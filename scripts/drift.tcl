# offset drift of the stage at a code loaded through TRIM_LOAD, and its change over the supply
# range
#
# benches/drift.sp runs once at -40 C and once at 105 C, each in its own ngspice process,
# because icarus inside d_cosim starts only once per process. the drift is hot minus cold over
# 145 K.

source [file join [file dirname [info script]] measure.tcl]

namespace eval drift {
    # the specification's analog supply range, in V
    variable supply_low 3.0
    variable supply_high 3.6
}

# Offset change in mV from the low to the high supply, from two readings given in
# either order, each a supply in V and an input-referred offset in mV.
proc drift::supply_shift_mv {first_v first_mv second_v second_mv} {
    foreach value [list $first_v $first_mv $second_v $second_mv] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "drift: supply shift needs numbers, got '$value'"
        }
    }
    if {abs($second_v - $first_v) < 1e-3} {
        error "drift: supply shift needs two different supplies"
    }
    if {$second_v > $first_v} {
        return [expr {double($second_mv) - $first_mv}]
    }
    return [expr {double($first_mv) - $second_mv}]
}

# Runs at a corner, each a name, temperature, supply and supply step. The run at the
# corner's temperature steps AVDD across the supply range after its first reading when the
# corner's supply is one end of the range, and that first reading then serves the drift too.
# Otherwise the step is a run of its own from the low end, at the corner's temperature.
proc drift::runs {corner_vdd corner_temperature} {
    variable supply_low
    variable supply_high
    foreach value [list $corner_vdd $corner_temperature] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "drift: the corner needs a supply and a temperature, got '$value'"
        }
    }
    if {abs($corner_vdd - $supply_low) < 1e-6} {
        set step [format %.6g [expr {$supply_high - $supply_low}]]
    } elseif {abs($corner_vdd - $supply_high) < 1e-6} {
        set step [format %.6g [expr {$supply_low - $supply_high}]]
    } else {
        set step {}
    }
    set runs {}
    set stepped 0
    foreach {name temperature} {cold -40 hot 105} {
        if {$step ne "" && abs($temperature - $corner_temperature) < 1e-6} {
            lappend runs [list $name $temperature $corner_vdd $step]
            set stepped 1
        } else {
            lappend runs [list $name $temperature $corner_vdd 0]
        }
    }
    if {!$stepped} {
        lappend runs [list supply $corner_temperature $supply_low [format %.6g [expr {$supply_high - $supply_low}]]]
    }
    return $runs
}

# the tests source this file for the procedures above
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

source [file join [file dirname [info script]] command.tcl]
set command::name drift
namespace import command::*

set header [require_env SIGNOFF_HEADER]
set netlist_path [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set root [file normalize [file join [file dirname [info script]] ..]]

set netlist [read_text $netlist_path]
require_cells $netlist {bias ota cmfb cds trim_array trim_drive clock_gen level_shifter control_shifter comparator}
set vvp [file join $root build rtl trim_ctrl.vvp]
if {![file readable $vvp]} {
    fail "the controller is not compiled ($vvp); run make rtl"
}
set corner_vdd [require_env SIGNOFF_VDD]
set corner_temperature [require_env SIGNOFF_TEMP]
if {![string is double -strict $corner_vdd] || ![string is double -strict $corner_temperature]} {
    fail "SIGNOFF_VDD '$corner_vdd' and SIGNOFF_TEMP '$corner_temperature' must be numbers"
}

# the deck with its includes made absolute and the controller's path filled in
set body {}
foreach line [split [read_text [file join $root benches drift.sp]] \n] {
    if {[regexp -nocase {^\.include\s+benches/controller\.spice\s*$} $line]} {
        append body [string map [list {$ROOT} $root] [read_text [file join $root benches controller.spice]]] \n
    } elseif {[regexp -nocase {^\.include\s+((circuits|benches)/\S+)\s*$} $line -> relative]} {
        append body ".include [file join $root $relative]\n"
    } else {
        append body $line \n
    }
}
set lines [split $body \n]
set title [lindex $lines 0]
set rest [join [lrange $lines 1 end] \n]
if {![string match "*\n.control\n*" "\n$rest"]} {
    fail "benches/drift.sp has no .control section"
}

set runs [drift::runs $corner_vdd $corner_temperature]
foreach run $runs {
    if {[lindex $run 3] != 0} {
        set stepped [lindex $run 0]
    }
}

set offsets {}
foreach run $runs {
    lassign $run name temperature supply supply_step
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist_path"
    set settings ".param vdd=$supply supply_step=$supply_step\n.control\noption temp=$temperature\n"
    puts $handle [string map [list "\n.control\n" "\n$settings"] "\n$rest"]
    close $handle
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log}]} {
        fail "ngspice failed at $temperature C, see $log"
    }
    set text [read_text $log]
    if {[regexp -line -nocase {^.*(timestep too small|error:|fatal|aborted).*$} $text match]} {
        fail "ngspice reported '[string trim $match]' at $temperature C, see $log"
    }
    if {[catch {measure::printed_value $text offset_mv} offset]} {
        fail "$offset at $temperature C, see $log"
    }
    dict set offsets $name $offset
    if {$name eq $stepped} {
        if {[catch {measure::printed_value $text stepped_mv} stepped_offset]} {
            fail "$stepped_offset at $temperature C, see $log"
        }
        set shift [drift::supply_shift_mv $supply $offset [expr {$supply + $supply_step}] $stepped_offset]
    }
}

set drift [measure::drift_uv_per_k -40 [dict get $offsets cold] 105 [dict get $offsets hot]]
puts [format "cold_mv = %.6g" [dict get $offsets cold]]
puts [format "hot_mv = %.6g" [dict get $offsets hot]]
puts [format "drift_uv_per_k = %.6g" $drift]
puts [format "supply_shift_mv = %.6g" $shift]

# offset drift of the stage at a code loaded through TRIM_LOAD
#
# runs benches/drift.sp once at each end of the temperature range, -40 and 105 C, each in its
# own ngspice process, because icarus inside d_cosim starts only once per process. each run
# prints the input-referred offset at the loaded code; the drift is hot minus cold over 145 K.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] command.tcl]
set command::name drift
namespace import command::*

set header [require_env SIGNOFF_HEADER]
set netlist_path [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set root [file normalize [file join [file dirname [info script]] ..]]

set netlist [read_text $netlist_path]
foreach cell {bias ota cmfb cds trim_array clock_gen level_shifter control_shifter comparator} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
        fail "the netlist has no $cell subcircuit"
    }
}
set vvp [file join $root build rtl trim_ctrl.vvp]
if {![file readable $vvp]} {
    fail "the controller is not compiled ($vvp); run make rtl"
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

set offsets {}
foreach {name temperature} {cold -40 hot 105} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist_path"
    puts $handle [string map [list "\n.control\n" "\n.control\noption temp=$temperature\n"] "\n$rest"]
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
}

set drift [measure::drift_uv_per_k -40 [dict get $offsets cold] 105 [dict get $offsets hot]]
puts [format "cold_mv = %.6g" [dict get $offsets cold]]
puts [format "hot_mv = %.6g" [dict get $offsets hot]]
puts [format "drift_uv_per_k = %.6g" $drift]

# the extracted core with the fingers of each transistor merged back into one device
#
# magic extracts every gate finger as its own device, which gives the core four times the
# transistors of its schematic and the whole-stage benches about half as much cpu time again.
# fingers in parallel (same gate, bulk, model and length, and the same two diffusion nets in
# either order) become one device with their widths, finger counts and junction areas summed;
# every other line, the wiring capacitance among them, is copied unchanged
#
#   tclsh scripts/merge_fingers.tcl extracted.spice merged.spice

source [file join [file dirname [info script]] measure.tcl]

namespace eval fingers {}

proc fingers::merge {text} {
    set order {}
    set groups [dict create]
    set output {}
    set index 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$} $line -> name drain gate source bulk model rest]} {
            lappend output [list line $line]
            continue
        }
        set parameters [dict create ng 1]
        foreach item $rest {
            if {![regexp {^([a-z_]+)=(\S+)$} [string tolower $item] -> key value]} {
                error "merge: cannot read '$item' of $name"
            }
            if {$key eq "pre_layout"} {
                continue
            }
            dict set parameters $key [measure::spice_number $value]
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "merge: $name has no $key"
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $parameters $key]} {
                dict set parameters $key 0.0
            }
        }
        set pair [lsort [list $drain $source]]
        set swapped [expr {[lindex $pair 0] ne $drain}]
        if {$swapped} {
            lassign [list [dict get $parameters as] [dict get $parameters ad]] ad as
            lassign [list [dict get $parameters ps] [dict get $parameters pd]] pd ps
            dict set parameters ad $ad
            dict set parameters as $as
            dict set parameters pd $pd
            dict set parameters ps $ps
        }
        set key [list $model [dict get $parameters l] $gate $bulk {*}$pair]
        if {[dict exists $groups $key]} {
            set group [dict get $groups $key]
            foreach sum {w ng ad as pd ps} {
                dict set group $sum [expr {[dict get $group $sum] + [dict get $parameters $sum]}]
            }
            dict set groups $key $group
        } else {
            dict set parameters name $name
            dict set groups $key $parameters
            lappend output [list device $key]
        }
    }
    set lines {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign $value model length gate bulk drain source
        set group [dict get $groups $value]
        lappend lines [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0" \
            [dict get $group name] $drain $gate $source $bulk $model [dict get $group w] $length \
            [expr {round([dict get $group ng])}] [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl extracted.spice merged.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set handle [open $source]
        set text [read $handle]
        close $handle
        if {![regexp -nocase {\.subckt\s} $text]} {
            error "merge: $source holds no subcircuit"
        }
        set merged [fingers::merge $text]
        set handle [open $target w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}

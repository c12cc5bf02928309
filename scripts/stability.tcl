# loop gains of the ota, its boosters and the cmfb with the drawn core's wiring, and the ota's
# open-loop gain across the output swing
#
# the loops break inside the core, where the extraction has no port, so benches/stability.sp
# keeps the ota, cmfb, cds network and trim array as schematics and this script adds every
# capacitor of the extracted core between the stage nets that its two nets correspond to.
# coupling capacitors stay coupling capacitors; those to avss, avdd and the trim plates (held
# by their drivers) load to ground.

source [file join [file dirname [info script]] measure.tcl]

namespace eval stability {
    # output common mode against vcm, in V
    variable common_mode_limit 0.05

    # extracted net to stage net, first match wins
    variable net_rules {
        {^xota_xcore_(\w+)$} {xcore.\1}
        {^xota_xboost_(np|nn|pp|pn)_(\w+)$} {xboost_\1.\2}
        {^xota_(g[np][np])$} {\1_c}
        {^xota_(s[np][np])$} {\1}
        {^xcmfb_(\w+)$} {xcmfb.\1}
        {^xcds_(xside_[pn])_(\w+)$} {xcds.\1.\2}
        {^inp$} sig_p
        {^inn$} sig_n
        {^plate_[pn][0-6]$} avss
        {^(xp|xn|outp|outn|cmfb|vcm|vbn|vbp|vcn|vcp|vrefn|vrefp|vguard|p[12]a?b?|avdd|avss)$} {\1}
    }

    # nets of the loops, each of which the extraction must hold
    variable required_nets {
        xp xn outp outn cmfb
        xota_spp xota_spn xota_snp xota_snn xota_gnp xota_gnn xota_gpp xota_gpn
        xota_xcore_tail xota_xcore_dnp xota_xcore_dnn
        xota_xboost_np_tail xota_xboost_np_fold_s xota_xboost_np_fold_r xota_xboost_np_mirror
        xota_xboost_nn_tail xota_xboost_nn_fold_s xota_xboost_nn_fold_r xota_xboost_nn_mirror
        xota_xboost_pp_tail xota_xboost_pp_fold_s xota_xboost_pp_fold_r xota_xboost_pp_mirror
        xota_xboost_pp_load
        xota_xboost_pn_tail xota_xboost_pn_fold_s xota_xboost_pn_fold_r xota_xboost_pn_mirror
        xota_xboost_pn_load
        xcmfb_top_p xcmfb_top_n xcmfb_bot_p xcmfb_bot_n
        xcds_xside_p_c1b xcds_xside_n_c1b xcds_xside_p_c2b xcds_xside_n_c2b
        xcds_xside_p_c3t xcds_xside_n_c3t
    }
}

# Lines of a netlist with continuations joined and comments dropped.
proc stability::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "stability: the netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }
    return $lines
}

# Subcircuits of a netlist as a dict from the lower-case name to its ports and its body lines.
proc stability::subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [netlist_lines $text] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "stability: subcircuit [lindex $fields 1] opens inside $name"
            }
            set name [lindex $fields 1]
            if {[dict exists $result $name]} {
                error "stability: the netlist holds subcircuit $name twice"
            }
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] < 0} {
                    lappend ports $field
                }
            }
            dict set result $name [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                error "stability: .ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne ""} {
            dict with result $name {
                lappend lines $fields
            }
        }
    }
    if {$name ne ""} {
        error "stability: subcircuit $name has no .ends"
    }
    return $result
}

# Capacitors of subcircuit `cell` as a list of {net net farad}. A capacitor line that
# is not exactly a name, two nets and a positive value is an error.
proc stability::parasitics {netlist cell} {
    set cell [string tolower $cell]
    set subcircuits [subcircuits $netlist]
    if {![dict exists $subcircuits $cell]} {
        error "stability: the netlist has no $cell subcircuit"
    }
    set capacitors {}
    foreach fields [dict get $subcircuits $cell lines] {
        if {[string index [lindex $fields 0] 0] ne "c"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "stability: cannot read capacitor line '[join $fields]' of $cell"
        }
        lassign $fields name first second text
        if {[catch {measure::spice_number $text} farad] || $farad <= 0} {
            error "stability: capacitor $name of $cell has the value '$text'"
        }
        if {$first eq $second} {
            continue
        }
        lappend capacitors [list $first $second $farad]
    }
    if {[llength $capacitors] == 0} {
        error "stability: $cell holds no capacitors, so it was extracted without them"
    }
    return $capacitors
}

# Total capacitance on each net, as a dict.
proc stability::net_totals {capacitors} {
    set totals [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second farad
        foreach net [list $first $second] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farad}]
            } else {
                dict set totals $net $farad
            }
        }
    }
    return $totals
}

# Stage net of an extracted net, from the first rule whose pattern it matches.
proc stability::map_net {net rules} {
    foreach {pattern replacement} $rules {
        if {[regexp $pattern $net]} {
            return [regsub $pattern $net $replacement]
        }
    }
    error "stability: no stage net for the extracted net $net"
}

# Capacitors between stage nets, parallel ones summed, as a sorted list of {net net farad}.
# Every required net must be in the extraction and every extracted net must map.
proc stability::wire_loads {capacitors rules required} {
    set totals [net_totals $capacitors]
    foreach net $required {
        if {![dict exists $totals $net]} {
            error "stability: the extraction has no net $net"
        }
    }
    set pairs [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second farad
        set pair [lsort [list [map_net $first $rules] [map_net $second $rules]]]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        if {[dict exists $pairs $pair]} {
            dict set pairs $pair [expr {[dict get $pairs $pair] + $farad}]
        } else {
            dict set pairs $pair $farad
        }
    }
    set loads {}
    foreach pair [lsort [dict keys $pairs]] {
        lappend loads [list {*}$pair [dict get $pairs $pair]]
    }
    return $loads
}

# Whether a net of the form instance.instance.net exists inside subcircuit `cell`,
# following each instance to its subcircuit.
proc stability::has_node {subcircuits cell path} {
    set parts [split [string tolower $path] .]
    foreach instance [lrange $parts 0 end-1] {
        if {![dict exists $subcircuits $cell]} {
            error "stability: no subcircuit $cell"
        }
        set next ""
        foreach fields [dict get $subcircuits $cell lines] {
            if {[lindex $fields 0] eq $instance} {
                foreach field [lreverse $fields] {
                    if {[string first = $field] < 0} {
                        set next $field
                        break
                    }
                }
            }
        }
        if {$next eq ""} {
            return 0
        }
        set cell $next
    }
    if {![dict exists $subcircuits $cell]} {
        error "stability: no subcircuit $cell"
    }
    set net [lindex $parts end]
    if {$net in [dict get $subcircuits $cell ports]} {
        return 1
    }
    foreach fields [dict get $subcircuits $cell lines] {
        if {[string index [lindex $fields 0] 0] ne "." && $net in [lrange $fields 1 end]} {
            return 1
        }
    }
    return 0
}

# Deck lines of the wire loads.
proc stability::load_lines {loads} {
    set lines {}
    set index 0
    foreach load $loads {
        lassign $load first second farad
        lappend lines [format "cwire_%d %s %s %.6g" [incr index] $first $second $farad]
    }
    return [join $lines \n]
}

# Output common mode of one stage less vcm, in V, from the operating point that the deck printed.
proc stability::stage_offset {text prefix} {
    foreach node {outp outn vcm} {
        set $node [measure::printed_value $text ${prefix}_${node}_v]
    }
    return [measure::common_mode_offset $outp $outn $vcm $stability::common_mode_limit]
}

# the tests source this file for the procedures above
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

source [file join [file dirname [info script]] command.tcl]
set command::name stability
namespace import command::*

set header [require_env SIGNOFF_HEADER]
set netlist_path [require_env SIGNOFF_NETLIST]
set folder [require_env SIGNOFF_DIR]
set root [file normalize [file join [file dirname [info script]] ..]]

set netlist [read_text $netlist_path]
require_cells $netlist {core bias ota_core ota_boost_n ota_boost_p cmfb cds cds_side trim_array}
set template [read_text [file join $root benches stability.sp]]

# wire loads
if {[catch {
    set capacitors [stability::parasitics $netlist core]
    set loads [stability::wire_loads $capacitors $stability::net_rules $stability::required_nets]
    set subcircuits [stability::subcircuits "$template\n$netlist"]
    foreach load $loads {
        foreach net [lrange $load 0 1] {
            if {![stability::has_node $subcircuits stage $net]} {
                error "the stage has no net $net for the extracted wiring"
            }
        }
    }
} message]} {
    fail $message
}
set loads_path [file join $folder wire_loads.spice]
set handle [open $loads_path w]
puts $handle [stability::load_lines $loads]
close $handle

# a deck with the corner's header and the netlist, its includes made absolute
proc write_deck {name text} {
    set lines [split $text \n]
    set body {}
    set marked 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+wire_loads\.spice\s*$} $line]} {
            append body ".include $::loads_path\n"
            incr marked
        } elseif {[regexp -nocase {^\.include\s+((circuits|benches)/\S+)\s*$} $line -> relative]} {
            append body ".include [file join $::root $relative]\n"
        } else {
            append body $line \n
        }
    }
    set path [file join $::folder $name.sp]
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $::header"
    puts $handle ".include $::netlist_path"
    puts -nonewline $handle $body
    close $handle
    return [list $path $marked]
}

proc run_deck {path} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path >& $log}]} {
        fail "ngspice failed on [file tail $path], see $log"
    }
    if {[catch {measure::check_operating_point $log} message]} {
        fail $message
    }
    set text [read_text $log]
    if {[regexp -line -nocase {^.*(error|fatal|timestep too small|singular matrix|no such vector|aborted).*$} $text match]} {
        fail "ngspice reported '[string trim $match]' in [file tail $log]"
    }
    return $text
}

proc printed {text name} {
    if {[catch {measure::printed_value $text $name} value]} {
        fail $value
    }
    return $value
}

lassign [write_deck loops $template] loops_path marked
if {$marked != 1} {
    fail "benches/stability.sp includes wire_loads.spice $marked times, expected once"
}
lassign [write_deck gain [read_text [file join $root benches stability_gain.sp]]] gain_path
set loops [run_deck $loops_path]
set gain [run_deck $gain_path]

# operating points
set offsets {}
foreach phase {1 2} {
    foreach node {outp outn xp xn cmfb} {
        puts [format "phase%d_%s_v = %.5g" $phase $node [printed $loops phase${phase}_${node}_v]]
    }
    if {[catch {stability::stage_offset $loops phase$phase} offset]} {
        fail "phase $phase stage: $offset"
    }
    puts [format "phase%d_cm_offset_mv = %.4g" $phase [expr {1e3 * $offset}]]
}
foreach level {lo mid hi} {
    if {[catch {
        measure::common_mode_offset [measure::printed_value $gain gain_${level}_goutp_v] \
            [measure::printed_value $gain gain_${level}_goutn_v] \
            [measure::printed_value $gain gain_${level}_gvcm_v] $stability::common_mode_limit
    } message]} {
        fail "gain fixture at level $level: $message"
    }
}

# extracted wiring of the loops' main nets
set totals [stability::net_totals $capacitors]
foreach net {xp xn outp outn cmfb xota_spp xota_spn xota_xcore_tail} {
    puts [format "wire_%s_ff = %.4g" [regsub {^xota_(xcore_)?} $net {}] [expr {1e15 * [dict get $totals $net]}]]
}
puts "wire_capacitors = [llength $loads]"

foreach name {ota_pm_deg cmfb_pm_deg pm_phase1_deg pm_phase2_deg ugf_phase1_mhz ugf_phase2_mhz
        pm_booster_deg pm_booster_np_deg pm_booster_nn_deg pm_booster_pp_deg pm_booster_pn_deg
        pm_cmfb_phase1_deg pm_cmfb_phase2_deg} {
    puts [format "%s = %.5g" $name [printed $loops $name]]
}
foreach name {gain_low_db gain_mid_db gain_high_db} {
    puts [format "%s = %.5g" $name [printed $gain $name]]
}

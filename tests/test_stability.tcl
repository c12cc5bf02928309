source [file join $root scripts stability.tcl]

proc stability_case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# capacitors of the extracted core

check::case stability_net_totals_known {
    # xp: 2 fF to avss, 1.5 and 0.5 fF to xn; outp: 10 fF to avss and 4 fF to outn on a
    # continuation line
    set totals [stability::net_totals [stability::parasitics [stability_case stability_core.spice] core]]
    check::near [expr {1e15 * [dict get $totals xp]}] 4.0 1e-9
    check::near [expr {1e15 * [dict get $totals xn]}] 2.0 1e-9
    check::near [expr {1e15 * [dict get $totals outp]}] 14.0 1e-9
    check::near [expr {1e15 * [dict get $totals xota_spp]}] 5.0 1e-9
    check::near [expr {1e15 * [dict get $totals xota_xcore_tail]}] 6.0 1e-9
    check::near [expr {1e15 * [dict get $totals avss]}] 19.0 1e-9
}

check::case stability_device_lines_are_not_wiring {
    # the mim and the transistor of the case carry no wiring capacitance
    set totals [stability::net_totals [stability::parasitics [stability_case stability_core.spice] core]]
    check::same [dict exists $totals xota_spn] 1
    check::near [expr {1e15 * [dict get $totals xota_spn]}] 3.0 1e-9
}

check::case stability_garbled_capacitor_fails {
    check::errors {stability::parasitics [stability_case stability_garbled.spice] core} "*cannot read capacitor line 'c4 outp outn'*"
}

check::case stability_capacitor_value_not_a_number_fails {
    check::errors {stability::parasitics [stability_case stability_bad_value.spice] core} "*c6 of core has the value '6e-15x'*"
}

check::case stability_extraction_without_capacitors_fails {
    check::errors {stability::parasitics [stability_case stability_no_capacitors.spice] core} "*extracted without them*"
}

check::case stability_missing_subcircuit_fails {
    check::errors {stability::parasitics [stability_case stability_core.spice] loicds} "*no loicds subcircuit*"
}

check::case spice_numbers_with_suffix {
    check::near [measure::spice_number 0.5f] 0.5e-15 1e-24
    check::near [measure::spice_number 1.2e-13] 1.2e-13 1e-24
    check::near [measure::spice_number 3MEG] 3e6 1e-6
    check::near [measure::spice_number 2m] 2e-3 1e-12
    check::errors {measure::spice_number 3x} "*not a number*"
    check::errors {measure::spice_number {}} "*not a number*"
}

# extracted nets on the stage

check::case stability_net_rules {
    set names {}
    foreach net {xota_xcore_tail xota_xboost_pp_fold_s xota_gpp xota_gnn xota_spn xcmfb_top_p
            xcds_xside_n_c3t inp plate_n6 outn p1ab} {
        lappend names [stability::map_net $net $stability::net_rules]
    }
    check::same $names {xcore.tail xboost_pp.fold_s gpp_c gnn_c spn xcmfb.top_p xcds.xside_n.c3t sig_p avss outn p1ab}
}

check::case stability_every_required_net_maps {
    foreach net $stability::required_nets {
        stability::map_net $net $stability::net_rules
    }
    check::pass
}

check::case stability_wire_loads_known {
    # parallel capacitors summed, coupling kept between its two nets, the trim plate's
    # capacitor to avss dropped because both ends are avss on the stage
    set capacitors [stability::parasitics [stability_case stability_core.spice] core]
    set loads {}
    foreach load [stability::wire_loads $capacitors $stability::net_rules {xp outp xota_spp}] {
        lassign $load first second farad
        lappend loads [list $first $second [format %.3g [expr {1e15 * $farad}]]]
    }
    check::same $loads {{avdd spp 2} {avss outp 10} {avss xcore.tail 6} {avss xp 2} {outn outp 4} {spn spp 3} {xn xp 2}}
}

check::case stability_missing_net_fails {
    set capacitors [stability::parasitics [stability_case stability_core.spice] core]
    check::errors {stability::wire_loads $capacitors $stability::net_rules {xp xota_gpp outp}} "*extraction has no net xota_gpp*"
}

check::case stability_unmapped_net_fails {
    set capacitors [stability::parasitics [stability_case stability_unnamed_net.spice] core]
    check::errors {stability::wire_loads $capacitors $stability::net_rules {xp}} "*no stage net for the extracted net a_120_36#*"
}

# stage nets that the loads land on

check::case stability_node_through_hierarchy {
    set subcircuits [stability::subcircuits [stability_case stability_stage.spice]]
    set found {}
    foreach path {xp avss xcore.tail xcore.inp xcds.xside_p.c1b} {
        lappend found [stability::has_node $subcircuits stage $path]
    }
    check::same $found {1 1 1 1 1}
}

check::case stability_missing_node_found {
    set subcircuits [stability::subcircuits [stability_case stability_stage.spice]]
    set found {}
    foreach path {tail xcore.tial xcds.xside_n.c1b xcds.xside_p.c2b} {
        lappend found [stability::has_node $subcircuits stage $path]
    }
    check::same $found {0 0 0 0}
}

# operating point

check::case stability_offset_known {
    check::near [stability::stage_offset "phase1_outp_v = 1.52\nphase1_outn_v = 1.50\nphase1_vcm_v = 1.5\n" phase1] 0.010 1e-9
}

check::case stability_offset_below_vcm {
    check::near [stability::stage_offset "phase2_outp_v = 1.46\nphase2_outn_v = 1.50\nphase2_vcm_v = 1.5\n" phase2] -0.020 1e-9
}

check::case stability_offset_high_fails {
    check::errors {stability::stage_offset "phase1_outp_v = 1.56\nphase1_outn_v = 1.55\nphase1_vcm_v = 1.5\n" phase1} "*55.0 mV from vcm*"
}

check::case stability_offset_low_fails {
    # the phase-1 stage of the transient fallback at ss_cold
    check::errors {stability::stage_offset "phase1_outp_v = 0.963\nphase1_outn_v = 0.963\nphase1_vcm_v = 1.5\n" phase1} "*-537.0 mV from vcm*"
}

check::case stability_offset_missing_fails {
    check::errors {stability::stage_offset "phase1_outp_v = 1.5\nphase1_vcm_v = 1.5\n" phase1} "*phase1_outn_v 0 times*"
}

check::case stability_offset_garbled_fails {
    check::errors {stability::stage_offset "phase1_outp_v = 1.5\nphase1_outn_v = nan\nphase1_vcm_v = 1.5\n" phase1} "*not a number*"
}

check::case stability_transient_op_fails {
    check::errors {measure::check_operating_point [file join $root tests cases stability_transient_op.txt]} "*transient operating point*"
}

# loop gains through the deck's own control section, on loops of two poles in ideal elements

source [file join $root tests kit.tcl]

# Phase margin in degrees and unity-gain frequency in Hz of a0 / ((1 + s/p1)(1 + s/p2)).
proc stability_two_poles {a0 p1 p2} {
    set low $p1
    set high [expr {$a0 * $p1}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($middle / $p1) ** 2) * (1 + ($middle / $p2) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set pi [expr {acos(-1)}]
    set margin [expr {180 - 180 / $pi * (atan($middle / $p1) + atan($middle / $p2))}]
    return [list $margin $middle]
}

set stability_folder [file join $root build tests stability]
file mkdir $stability_folder
kit::setup $stability_folder
set stability_loops_log ""

check::case stability_loops_run {
    set handle [open [file join $root benches stability.sp] r]
    set template [read $handle]
    close $handle
    set start [string first "\nxph1 stage" $template]
    if {$start < 0} {
        error "benches/stability.sp places no xph1 stage"
    }
    set deck [file join $::stability_folder loops.sp]
    set handle [open $deck w]
    puts $handle "stability loops of known margin"
    puts -nonewline $handle [stability_case stability_loops.spice]
    puts -nonewline $handle [string range $template $start end]
    close $handle
    set ::stability_loops_log [kit::ngspice $::stability_folder $deck]
    check::pass
}

foreach {name a0 p2} {
    pm_phase1_deg 1000 20e6
    pm_phase2_deg 1000 10e6
    pm_cmfb_phase1_deg 100 4e6
    pm_cmfb_phase2_deg 100 2e6
    cmfb_pm_deg 100 2e6
    pm_booster_np_deg 1000 30e6
    pm_booster_nn_deg 1000 10e6
    pm_booster_pp_deg 1000 8e6
    pm_booster_pn_deg 1000 50e6
    pm_booster_deg 1000 8e6
    ota_pm_deg 1000 8e6
} {
    check::case stability_loops_$name {
        set expected [lindex [stability_two_poles $a0 10e3 $p2] 0]
        check::near [measure::printed_value $stability_loops_log $name] $expected 0.5
    }
}

check::case stability_loops_unity_gain {
    set expected [expr {1e-6 * [lindex [stability_two_poles 1000 10e3 10e6] 1]}]
    check::near [measure::printed_value $stability_loops_log ugf_phase2_mhz] $expected [expr {0.02 * $expected}]
}

# the bench must fail, not print, without its netlist

proc stability_script {netlist} {
    set settings [list SIGNOFF_HEADER [file join $::stability_folder none.spice] SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR $::stability_folder]
    return [check::run_script [file join $::root scripts stability.tcl] $settings]
}

check::case stability_missing_netlist_fails {
    check::errors {stability_script [file join $root tests cases no_such_netlist.spice]} "*cannot read*"
}

check::case stability_netlist_without_schematics_fails {
    check::errors {stability_script [file join $root tests cases stability_core.spice]} "*the netlist has no bias subcircuit*"
}

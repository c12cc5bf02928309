source [file join $root tests kit.tcl]

set noise_folder [file join $root build tests noise]
set noise_header [kit::setup $noise_folder]

# an hv switch on a 1 pF mim, whose integrated noise is kT/C, 64.4 uV at 27 C
check::case noise_switch_recovers_ktc {
    set deck [file join $noise_folder switch.sp]
    set data [file join $noise_folder switch.dat]
    set handle [open $deck w]
    puts $handle "switch ktc"
    puts $handle ".include $noise_header"
    puts $handle "vin in 0 dc 1.65 ac 1"
    puts $handle "vgate gate 0 3.3"
    puts $handle "xswitch in gate top 0 sg13_hv_nmos w=2u l=0.45u"
    puts $handle "xcap top 0 cap_cmim w=25.78u l=25.78u"
    puts $handle ".control"
    puts $handle "noise v(top) vin dec 20 1 100g"
    puts $handle "setplot noise1"
    puts $handle "wrdata $data onoise_spectrum"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    kit::ngspice $noise_folder $deck
    lassign [measure::read_columns $data 2] frequencies densities
    set rms [measure::integrate_noise $frequencies $densities]
    # 25.78 um square is 1.0 pF with its edge
    check::near $rms 64.4e-6 6.44e-6
}

# the stage's estimate must fail, not print, without its netlist

proc noise_script {netlist} {
    set folder [file join $::noise_folder script]
    file mkdir $folder
    set settings [list SIGNOFF_HEADER $::noise_header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_TEMP 105 SPICE_USERINIT_DIR $::noise_folder]
    return [check::run_script [file join $::root scripts noise.tcl] $settings]
}

check::case noise_missing_netlist_fails {
    check::errors {noise_script [file join $root tests cases no_such_netlist.spice]} "*cannot read*"
}

check::case noise_garbled_netlist_fails {
    check::errors {noise_script [file join $root tests cases garbled_netlist.spice]} "*the netlist has no cds_side subcircuit*"
}

check::case noise_netlist_without_units_fails {
    check::errors {noise_script [file join $root tests cases cds_without_units.spice]} "*no c1 units*"
}

proc noise_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc noise_log {name text} {
    set path [file join $::noise_folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the decks reach x, its c3 switches and the cmfb gate by their extracted names, so a
# hierarchical core, or none, must stop the estimate
check::case noise_schematic_core_fails {
    check::errors {noise_script [file join $root tests cases noise_schematic_core.spice]} \
        "*core has no transistor between xp and xcds_xside_p_c3t*"
}

check::case noise_netlist_without_core_fails {
    regsub {\n\.subckt core .*\.ends core\n} [noise_text noise_schematic_core.spice] \n text
    check::errors {noise_script [noise_log no_core.spice $text]} "*0 core subcircuits*"
}

# the operating point of each phase deck

check::case noise_fallback_log_fails {
    check::errors {measure::check_operating_point [file join $root tests cases noise_op_fallback.txt]} \
        "*transient operating point*"
}

check::case noise_clean_log_passes {
    check::same [measure::check_operating_point [file join $root tests cases noise_op_clean.txt]] ""
}

check::case noise_lower_case_fallback_fails {
    set path [noise_log lower.log "circuit: phase1 noise\nnote: transient op started\nnote: transient op finished successfully\n"]
    check::errors {measure::check_operating_point $path} "*transient operating point*"
}

check::case noise_failed_stepping_fails {
    set path [noise_log stepping.log "Note: Starting source stepping\nWarning: source stepping failed\nCircuit: phase1 noise\n"]
    check::errors {measure::check_operating_point $path} "*source stepping failed*"
}

check::case noise_failed_gmin_stepping_fails {
    set path [noise_log gmin.log "Warning: True gmin stepping failed\nCircuit: phase1 noise\n"]
    check::errors {measure::check_operating_point $path} "*gmin stepping failed*"
}

check::case noise_missing_log_fails {
    check::errors {measure::check_operating_point [file join $root tests cases no_such.log]} "*no ngspice log*"
}

check::case noise_empty_log_fails {
    check::errors {measure::check_operating_point [noise_log empty.log ""]} "*empty*"
}

# a kit deck whose only fault is a plate without a dc path really falls back
check::case noise_fallback_deck_fails {
    set text [string map [list ".include header.spice" ".include $noise_header"] [noise_text noise_fallback.sp]]
    set log [noise_log fallback.log [kit::ngspice $noise_folder [noise_log fallback.sp $text]]]
    check::errors {measure::check_operating_point $log} "*transient operating point*"
}

# output common mode against vcm at 1.65 V. the outputs differ, so that a check of either
# output alone judges some of these cases the other way

check::case noise_common_mode_60_mv_high_fails {
    check::errors {measure::common_mode_offset 1.69 1.73 1.65 0.05} "*60.0 mV from vcm*"
}

check::case noise_common_mode_60_mv_low_fails {
    check::errors {measure::common_mode_offset 1.61 1.57 1.65 0.05} "*-60.0 mV from vcm*"
}

check::case noise_common_mode_40_mv_high_passes {
    check::near [measure::common_mode_offset 1.58 1.80 1.65 0.05] 0.04 1e-9
}

check::case noise_common_mode_40_mv_low_passes {
    check::near [measure::common_mode_offset 1.72 1.50 1.65 0.05] -0.04 1e-9
}

check::case noise_common_mode_garbled_fails {
    check::errors {measure::common_mode_offset 1.65 nan 1.65 0.05} "*numbers*"
}

# current probe on the switches that reach x

set probe_netlist [join {
    ".subckt core a b"
    "X1 c3 p1a xp avss sg13_hv_nmos w=1u l=0.45u"
    "X2 xp p1ab c3 avdd sg13_hv_pmos w=2u"
    "+ l=0.4u"
    "X3 xp c3 cap_cmim w=1u l=1u"
    "X4 spn xp tail avss sg13_hv_nmos w=180u l=0.5u"
    "X5 c3 p2a vcm avss sg13_hv_nmos w=1u l=0.45u"
    ".ends core"
    ".subckt other xp c3"
    "X9 c3 p1a xp avss sg13_hv_nmos w=1u l=0.45u"
    ".ends other"
} \n]

check::case noise_probe_moves_both_switches {
    check::same [measure::probe_switch $probe_netlist core xp c3 xp_switch] [join {
        ".subckt core a b"
        "X1 c3 p1a xp_switch avss sg13_hv_nmos w=1u l=0.45u"
        "X2 xp_switch p1ab c3 avdd sg13_hv_pmos w=2u l=0.4u"
        "X3 xp c3 cap_cmim w=1u l=1u"
        "X4 spn xp tail avss sg13_hv_nmos w=180u l=0.5u"
        "X5 c3 p2a vcm avss sg13_hv_nmos w=1u l=0.45u"
        "vxp_switch xp xp_switch 0"
        ".ends core"
        ".subckt other xp c3"
        "X9 c3 p1a xp avss sg13_hv_nmos w=1u l=0.45u"
        ".ends other"
    } \n]
}

check::case noise_probe_without_switch_fails {
    check::errors {measure::probe_switch $probe_netlist core xn c3 xn_switch} "*no transistor between xn and c3*"
}

check::case noise_probe_without_cell_fails {
    check::errors {measure::probe_switch $probe_netlist cds xp c3 xp_switch} "*0 cds subcircuits*"
}

check::case noise_probe_name_taken_fails {
    check::errors {measure::probe_switch $probe_netlist core xp c3 spn} "*already has a net spn*"
}

check::case noise_readout_needs_capacitance {
    check::errors {measure::charge_readout charge v1 v2 0} "*positive capacitance*"
}

# two hv switches, one in each terminal order, onto 1 pF mims: the charge that each passes is
# kT C, so the readout over 1 pF gives kT/C of both sides, 91.0 uV at 27 C. a common input
# passes equal charge on both sides, which the readout must cancel
set pair_netlist [measure::probe_switch [join {
    ".subckt pair in gate"
    "xswitch_p in gate top_p 0 sg13_hv_nmos w=2u l=0.45u"
    "xcap_p top_p 0 cap_cmim w=25.78u l=25.78u"
    "xswitch_n top_n gate in 0 sg13_hv_nmos w=2u l=0.45u"
    "xcap_n top_n 0 cap_cmim w=25.78u l=25.78u"
    ".ends pair"
} \n] pair top_p in top_p_switch]
set pair_netlist [measure::probe_switch $pair_netlist pair top_n in top_n_switch]
set pair_data [file join $noise_folder pair.dat]
set pair_deck [noise_log pair.sp [join [concat \
    [list "charge probe" ".include $noise_header" $pair_netlist] \
    [list "vin in 0 dc 1.65 ac 1" "vgate gate 0 3.3" "xpair in gate pair"] \
    [measure::charge_readout charge v.xpair.vtop_p_switch v.xpair.vtop_n_switch 1e-12] \
    [list ".control" "ac lin 1 10k 10k" "let common_v = abs(v(charge))" "print common_v" \
        "noise v(charge) vin dec 20 1k 100g" "setplot noise1" "wrdata $pair_data onoise_spectrum" \
        ".endc" ".end"]] \n]]
set pair_output [kit::ngspice $noise_folder $pair_deck]

check::case noise_charge_probe_recovers_ktc_of_both_sides {
    lassign [measure::read_columns $pair_data 2] frequencies densities
    check::near [measure::integrate_noise $frequencies $densities] 91.0e-6 4.5e-6
}

check::case noise_charge_probe_cancels_common_charge {
    check::near [measure::printed_value $pair_output common_v] 0 0.01
}

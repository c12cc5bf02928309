source [file join $root scripts measure.tcl]

# drift: hot minus cold over the temperature span, in uV/K

check::case drift_known_slope {
    # +0.1 mV at -40 C and +0.245 mV at 105 C is 1 uV/K
    check::near [measure::drift_uv_per_k -40 0.1 105 0.245] 1.0 1e-9
}

check::case drift_falling_offset_is_negative {
    check::near [measure::drift_uv_per_k -40 0.245 105 0.1] -1.0 1e-9
}

check::case drift_swapped_temperatures_fail {
    check::errors {measure::drift_uv_per_k 105 0.245 -40 0.1} "*hot temperature above*"
}

check::case drift_garbled_offset_fails {
    check::errors {measure::drift_uv_per_k -40 nan 105 0.1} "*needs numbers*"
}

# supply shift: offset at the high supply minus offset at the low one, in mV

source [file join $root scripts drift.tcl]

check::case supply_shift_known_answer {
    # +9.50 mV at 3.0 V and +9.53 mV at 3.6 V
    check::near [drift::supply_shift_mv 3.0 9.50 3.6 9.53] 0.03 1e-9
}

check::case supply_shift_high_supply_first {
    # the run that starts at 3.6 V reads the high supply first
    check::near [drift::supply_shift_mv 3.6 9.53 3.0 9.50] 0.03 1e-9
}

check::case supply_shift_falling_offset_is_negative {
    check::near [drift::supply_shift_mv 3.0 9.53 3.6 9.50] -0.03 1e-9
}

check::case supply_shift_same_supply_fails {
    check::errors {drift::supply_shift_mv 3.3 9.50 3.3 9.53} "*two different supplies*"
}

check::case supply_shift_garbled_offset_fails {
    check::errors {drift::supply_shift_mv 3.0 9.50 3.6 -nan} "*needs numbers*"
}

# runs at each corner: the run at the corner's temperature carries the supply step when the
# corner's supply is an end of the range, so only a corner at neither end needs a third run

check::case drift_runs_low_supply_hot {
    check::same [drift::runs 3.0 105] {{cold -40 3.0 0} {hot 105 3.0 0.6}}
}

check::case drift_runs_low_supply_cold {
    check::same [drift::runs 3.0 -40] {{cold -40 3.0 0.6} {hot 105 3.0 0}}
}

check::case drift_runs_high_supply_steps_down {
    check::same [drift::runs 3.6 -40] {{cold -40 3.6 -0.6} {hot 105 3.6 0}}
}

check::case drift_runs_typical_adds_supply_run {
    check::same [drift::runs 3.3 27] {{cold -40 3.3 0} {hot 105 3.3 0} {supply 27 3.0 0.6}}
}

check::case drift_runs_end_supply_at_room_adds_supply_run {
    check::same [drift::runs 3.6 27] {{cold -40 3.6 0} {hot 105 3.6 0} {supply 27 3.0 0.6}}
}

check::case drift_runs_garbled_corner_fails {
    check::errors {drift::runs 3.3 nan} "*needs a supply and a temperature*"
}

# values printed by ngspice

check::case printed_value_read {
    check::near [measure::printed_value "x\noffset_mv = -1.5e-03\ny" offset_mv] -1.5e-3 1e-15
}

check::case printed_value_missing_fails {
    check::errors {measure::printed_value "offset_out = 1\n" offset_mv} "*0 times*"
}

check::case printed_value_twice_fails {
    check::errors {measure::printed_value "offset_mv = 1\noffset_mv = 2\n" offset_mv} "*2 times*"
}

check::case printed_value_garbled_fails {
    check::errors {measure::printed_value "offset_mv = nan\n" offset_mv} "*not a number*"
}

# the drift script must fail, not print, without its netlist

set drift_folder [file join $root build tests drift]
file mkdir $drift_folder

proc drift_script {netlist} {
    set settings [list SIGNOFF_HEADER [file join $::drift_folder none.spice] SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR $::drift_folder SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27]
    return [check::run_script [file join $::root scripts drift.tcl] $settings]
}

check::case drift_missing_netlist_fails {
    check::errors {drift_script [file join $root tests cases no_such_netlist.spice]} "*cannot read*"
}

check::case drift_garbled_netlist_fails {
    check::errors {drift_script [file join $root tests cases garbled_netlist.spice]} "*has no bias subcircuit*"
}

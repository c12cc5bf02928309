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

namespace eval kit {}

# ngspice set-up for tests that simulate on the kit, at the typical corner

proc kit::setup {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} {
        error "no ihp-sg13g2 kit under $::env(PDK_ROOT)"
    }
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach library [lsort [glob -directory [file join $kit osdi] *.osdi]] {
        puts $handle "osdi $library"
    }
    close $handle

    set header [file join $folder header.spice]
    set handle [open $header w]
    set models [file join $kit models]
    puts $handle ".lib $models/cornerMOShv.lib mos_tt"
    puts $handle ".lib $models/cornerMOSlv.lib mos_tt"
    puts $handle ".lib $models/cornerCAP.lib cap_typ"
    puts $handle ".lib $models/cornerRES.lib res_typ"
    puts $handle ".temp 27"
    puts $handle ".param vdd=3.3"
    close $handle
    return $header
}

proc kit::ngspice {folder deck} {
    set status [catch {check::with_env [list SPICE_USERINIT_DIR $folder] {exec ngspice -b $deck 2>@1}} output]
    if {$status} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    return $output
}

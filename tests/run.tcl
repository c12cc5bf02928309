set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]

set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}
foreach path $files {
    source $path
}
exit [check::finish [file join $root tests misses.txt]]

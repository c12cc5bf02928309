# figures of a bench from the samples that its deck wrote in SIGNOFF_DIR
source [file join [file dirname [info script]] measure.tcl]

set full_scale 1.6
set gain 4.0

proc samples {bench {vectors 0}} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    # wrdata in a plot without a scale writes index and value for each vector
    set columns [measure::read_columns [file join $::env(SIGNOFF_DIR) $bench.dat] [expr {2 * $vectors}]]
    set result {}
    foreach {index values} $columns {
        lappend result $values
    }
    return $result
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc post_function {} {
    lassign [samples function] inputs outputs
    report error_pct_fs [measure::fit_error_pct $inputs $outputs $::gain $::full_scale]
    set offsets {}
    foreach input $inputs output $outputs {
        lappend offsets [expr {$output - $::gain * $input}]
    }
    report output_offset_mv [expr {1e3 * [measure::mean $offsets]}]
}

proc post_gain {} {
    lassign [samples gain] input_steps output_steps
    report error_pct [measure::slope_error_pct $input_steps $output_steps $::gain]
}

proc post_settle {} {
    lassign [samples settle] starts ends finals
    report error_pct [measure::settle_error_pct $starts $ends $finals]
    report_coupling
}

proc post_core_settle {} {
    lassign [samples core_settle] starts ends finals
    report error_pct [measure::settle_error_pct $starts $ends $finals]
    report_coupling
}

# net x-to-output coupling of the extracted core that the run simulated
proc report_coupling {} {
    set path [file join $::env(SIGNOFF_DIR) cells.spice]
    if {[catch {open $path} handle]} {
        error "no netlist $path"
    }
    set netlist [read $handle]
    close $handle
    set coupling [measure::coupling_ff $netlist]
    report coupling_p_ff [dict get $coupling p]
    report coupling_n_ff [dict get $coupling n]
}

# outputs within 1 mV and x within 5 mV of their final values in both runs, counted from the
# rise of reset; the two rail starts must differ in their first two samples, or the clamps did
# not hold. the common mode of x is restored only through c3, about seven cycles a time
# constant, and may still be moving at the end of the run: its approach is then extrapolated
proc post_startup {} {
    lassign [samples startup 8] times resets low_out low_xp low_xn high_out high_xp high_xn
    set reset [lindex $resets 0]
    set after [lmap time $times {expr {$time - $reset}}]
    set worst 0.0
    foreach values [list $low_out $high_out] {
        set worst [expr {max($worst, [measure::settle_time $after $values 1e-3])}]
    }
    foreach values [list $low_xp $low_xn $high_xp $high_xn] {
        set worst [expr {max($worst, [measure::settle_time_extrapolated $after $values 5e-3])}]
    }
    report settle_us $worst
    report first_difference_v [measure::first_difference [list $low_out $low_xp $low_xn] [list $high_out $high_xp $high_xn] 2]
}

set bench [lindex $argv 0]
if {[info commands post_$bench] eq ""} {
    puts stderr "post: no figures for bench '$bench'"
    exit 2
}
if {[catch {post_$bench} message]} {
    puts stderr "post: $message"
    exit 1
}

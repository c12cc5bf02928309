# figures of a bench from the samples that its deck wrote in SIGNOFF_DIR
source [file join [file dirname [info script]] measure.tcl]

set full_scale 1.6
set gain 4.0

proc samples {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    # wrdata in a plot without a scale writes index and value for each vector
    set columns [measure::read_columns [file join $::env(SIGNOFF_DIR) $bench.dat]]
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
}

# outputs within 1 mV and x within 5 mV of their final values, from both starting rails
proc post_startup {} {
    lassign [samples startup] times low_out low_xp low_xn high_out high_xp high_xn
    set worst 0.0
    foreach {values tolerance} [list $low_out 1e-3 $low_xp 5e-3 $low_xn 5e-3 $high_out 1e-3 $high_xp 5e-3 $high_xn 5e-3] {
        set worst [expr {max($worst, [measure::settle_time $times $values $tolerance])}]
    }
    report settle_us $worst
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

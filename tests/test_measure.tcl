source [file join $root scripts measure.tcl]

set cases [file join $root tests cases]

# fit against 4 x input

check::case fit_known_residual {
    # 10 mV offset everywhere and 1.6 mV extra on the middle sample
    set residual [measure::fit_error_pct {-0.4 0.0 0.4} {-1.59 0.0116 1.61} 4.0 1.6]
    # mean error 0.010533, worst residual 1.0667 mV of 1.6 V
    check::near $residual 0.06667 0.0005
}

check::case fit_offset_only_is_zero {
    check::near [measure::fit_error_pct {-0.4 -0.1 0.2 0.4} {-1.55 -0.35 0.85 1.65} 4.0 1.6] 0.0 1e-9
}

check::case fit_unequal_counts_fail {
    check::errors {measure::fit_error_pct {-0.4 0.4} {-1.6} 4.0 1.6} "*equal count*"
}

# gain slope

check::case slope_worst_first {
    check::near [measure::slope_error_pct {0.8 0.8} {3.2096 3.2032} 4.0] 0.3 1e-6
}

check::case slope_worst_last {
    check::near [measure::slope_error_pct {0.8 0.8} {3.2032 3.2096} 4.0] 0.3 1e-6
}

check::case slope_low_gain_counts {
    # a gain 0.3% low is as bad as one 0.3% high
    check::near [measure::slope_error_pct {-0.8} {-3.1904} 4.0] 0.3 1e-6
}

check::case slope_zero_step_fails {
    check::errors {measure::slope_error_pct {0.0} {1.0} 4.0} "*zero*"
}

# settling

check::case settle_rising {
    check::near [measure::settle_error_pct {0.0} {1.5992} {1.6}] 0.05 1e-9
}

check::case settle_falling_worst_last {
    check::near [measure::settle_error_pct {0.0 0.0} {1.5999 -1.5984} {1.6 -1.6}] 0.1 1e-9
}

check::case settle_falling_worst_first {
    check::near [measure::settle_error_pct {0.0 0.0} {-1.5984 1.5999} {-1.6 1.6}] 0.1 1e-9
}

check::case settle_overshoot_counts {
    check::near [measure::settle_error_pct {0.0} {1.6008} {1.6}] 0.05 1e-9
}

check::case settle_start_and_final_not_swapped {
    # start and final given the wrong way round read as a 100% error
    check::near [measure::settle_error_pct {1.6} {1.5992} {0.0}] 99.95 1e-6
}

check::case settle_zero_step_fails {
    check::errors {measure::settle_error_pct {1.0} {1.0} {1.0}} "*zero*"
}

# phase margin of an integrator with one pole: 60 deg at 1 MHz

proc loop_gain {sign} {
    set fc 1e6
    set f2 [expr {$fc / tan(acos(-1.0) / 6.0)}]
    set f0 [expr {$fc * sqrt(1.0 + pow($fc / $f2, 2))}]
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set decade 3.0} {$decade <= 9.0} {set decade [expr {$decade + 0.05}]} {
        set f [expr {pow(10.0, $decade)}]
        # T = f0 / (j f) / (1 + j f / f2)
        set denominator_real [expr {-$f * $f / $f2}]
        set denominator_imag $f
        set norm [expr {$denominator_real ** 2 + $denominator_imag ** 2}]
        lappend frequencies $f
        lappend reals [expr {$sign * $f0 * $denominator_real / $norm}]
        lappend imaginaries [expr {-$sign * $f0 * $denominator_imag / $norm}]
    }
    return [list $frequencies $reals $imaginaries]
}

check::case phase_margin_known {
    lassign [loop_gain 1] frequencies reals imaginaries
    check::near [lindex [measure::phase_margin $frequencies $reals $imaginaries] 0] 60.0 0.3
}

check::case phase_margin_crossing {
    lassign [loop_gain 1] frequencies reals imaginaries
    check::near [lindex [measure::phase_margin $frequencies $reals $imaginaries] 1] 1e6 2e4
}

check::case phase_margin_positive_feedback {
    lassign [loop_gain -1] frequencies reals imaginaries
    check::near [lindex [measure::phase_margin $frequencies $reals $imaginaries] 0] -120.0 0.3
}

check::case phase_margin_no_crossing_fails {
    check::errors {measure::phase_margin {1 10 100} {10 5 2} {0 0 0}} "*never falls*"
}

# noise integration

check::case noise_white {
    # 4 nV/rtHz over 1 MHz is 4 uV
    check::near [measure::integrate_noise {0 1e6} {4e-9 4e-9}] 4e-6 1e-9
}

check::case noise_rc_recovers_ktc {
    set kt [expr {1.380649e-23 * 300.0}]
    set resistance 1e3
    set capacitance 1e-12
    set corner [expr {1.0 / (2.0 * acos(-1.0) * $resistance * $capacitance)}]
    set frequencies {}
    set densities {}
    for {set decade 0.0} {$decade <= 12.0} {set decade [expr {$decade + 0.02}]} {
        set f [expr {pow(10.0, $decade)}]
        lappend frequencies $f
        lappend densities [expr {sqrt(4.0 * $kt * $resistance / (1.0 + pow($f / $corner, 2)))}]
    }
    check::near [measure::integrate_noise $frequencies $densities] [expr {sqrt($kt / $capacitance)}] [expr {0.01 * sqrt($kt / $capacitance)}]
}

check::case noise_falling_frequency_fails {
    check::errors {measure::integrate_noise {10 1} {1e-9 1e-9}} "*rise*"
}

check::case ktc_one_picofarad {
    # kT/C of 1 pF at 27 C is 64.4 uV
    check::near [measure::ktc_referred 27 1e-12 1e-12] 64.36e-6 0.05e-6
}

check::case ktc_referred_through_larger_cap {
    check::near [measure::ktc_referred 27 1e-12 4e-12] 16.09e-6 0.02e-6
}

# data files

check::case read_known_file {
    set columns [measure::read_columns [file join $cases two_columns.dat] 2]
    check::near [lindex $columns 1 2] -1.5 1e-12
}

check::case read_missing_file_fails {
    check::errors {measure::read_columns [file join $cases no_such_file.dat]} "*no data file*"
}

check::case read_garbled_file_fails {
    check::errors {measure::read_columns [file join $cases garbled.dat]} "*not a number*"
}

check::case read_ragged_file_fails {
    check::errors {measure::read_columns [file join $cases ragged.dat]} "*fields*"
}

check::case read_nan_fails {
    check::errors {measure::read_columns [file join $cases nan.dat]} "*not a number*"
}

check::case read_empty_file_fails {
    check::errors {measure::read_columns [file join $cases empty.dat]} "*no data*"
}

# settling time

check::case settle_time_known {
    check::near [measure::settle_time {0.5 1.0 1.5 2.0 2.5} {0.3 0.1 0.0105 0.0101 0.0100} 0.001] 1.5 1e-12
}

check::case settle_time_late_glitch_counts {
    check::near [measure::settle_time {0.5 1.0 1.5 2.0 2.5 3.0} {0.01 0.01 0.02 0.01 0.01 0.01} 0.001] 2.0 1e-12
}

check::case settle_time_unsettled_fails {
    check::errors {measure::settle_time {0.5 1.0 1.5} {0.3 0.2 0.1} 0.001} "*not settled*"
}

# noise estimate of the stage

set handle [open [file join $root tests cases noise_units.spice]]
set units_netlist [read $handle]
close $handle

check::case cds_units_counted {
    lassign [measure::cds_units $units_netlist] counts unit
    set found [list [dict get $counts c1] [dict get $counts c2] [dict get $counts c3] $unit]
    check::same $found {16 4 2 {12.86u 12.86u}}
}

check::case trim_units_counted_on_one_side {
    lassign [measure::trim_units $units_netlist] count unit
    check::same [list $count $unit] {64 {1.15u 1.15u}}
}

check::case trim_units_missing_fails {
    check::errors {measure::trim_units ".subckt cds_side a b\n.ends"} "*no trim_array*"
}

# 4, 1 and 0.5 pF with 0.14 pF of trim plates at 105 C: the phase-2 output
# noise comes back through the gain of 4, and the hold switch's kT on 0.456 pF
# through c1, once per side
set known_terms [measure::stage_noise 105 4e-12 1e-12 0.5e-12 0.14e-12 50e-6 100e-6]

check::case stage_noise_phase2_through_gain {
    check::near [dict get $known_terms phase2] 25.0e-6 0.1e-6
}

check::case stage_noise_hold_through_c1_both_sides {
    check::near [dict get $known_terms hold] 17.24e-6 0.05e-6
}

check::case stage_noise_total {
    check::near [dict get $known_terms total] 58.50e-6 0.1e-6
}

check::case stage_noise_without_trim_plates {
    set terms [measure::stage_noise 105 4e-12 1e-12 0.5e-12 0 50e-6 100e-6]
    check::near [dict get $terms hold] 17.21e-6 0.02e-6
}

check::case stage_noise_negative_term_fails {
    check::errors {measure::stage_noise 105 4e-12 1e-12 0.5e-12 0 -1e-6 100e-6} "*negative*"
}

check::case first_difference_known {
    check::near [measure::first_difference {{0 1 5} {2 2 2}} {{0.5 1 0} {2 4 9}} 2] 2.0 1e-12
}

check::case first_difference_either_order {
    check::near [measure::first_difference {{0.5 1 0} {2 4 9}} {{0 1 5} {2 2 2}} 2] 2.0 1e-12
}

check::case first_difference_short_record_fails {
    check::errors {measure::first_difference {{0}} {{1}} 2} "*fewer than 2*"
}

check::case first_difference_garbled_fails {
    check::errors {measure::first_difference {{0 x}} {{1 2}} 2} "*not a number*"
}

# x-to-output coupling: xp carries 0.3 fF to outn and 0.1 fF to outp in two pieces, written in
# both node orders; xn carries 0.1 fF to outp and 0.25 fF to outn
set coupling_netlist ".subckt core xp xn outp outn
Cw1 outn xp 3e-16
Cw2 xp outp 0.5e-16
Cw3 outp xp 0.5e-16
Cw4 xn outp 1e-16
Cw5 outn xn 2.5e-16
Cw6 xp avss 9e-15
.ends"

check::case coupling_same_side_less_cross_side {
    check::near [dict get [measure::coupling_ff $coupling_netlist] p] 0.2 1e-9
}

check::case coupling_negative_when_cross_side_larger {
    check::near [dict get [measure::coupling_ff $coupling_netlist] n] -0.15 1e-9
}

check::case coupling_without_core_fails {
    check::errors {measure::coupling_ff ".subckt cds a b\n.ends"} "*no core*"
}

check::case coupling_garbled_value_fails {
    check::errors {measure::coupling_ff ".subckt core xp outn\nC1 xp outn 1f\n.ends"} "*not a number*"
}

# a node 64 mV from its final value that halves its distance every 0.5 us comes within 5 mV
# four samples after the last, 2.0 us later
check::case settle_extrapolated_geometric {
    check::near [measure::settle_time_extrapolated {0.5 1.0 1.5 2.0} {1.088 1.344 1.472 1.536} 0.005] 4.0 1e-9
}

check::case settle_extrapolated_falling {
    check::near [measure::settle_time_extrapolated {0.5 1.0 1.5 2.0} {2.112 1.856 1.728 1.664} 0.005] 4.0 1e-9
}

check::case settle_extrapolated_settled_inside_run {
    check::near [measure::settle_time_extrapolated {0.5 1.0 1.5 2.0 2.5} {0.3 0.1 0.0105 0.0101 0.0100} 0.001] 1.5 1e-12
}

check::case settle_extrapolated_diverging_fails {
    check::errors {measure::settle_time_extrapolated {0.5 1.0 1.5 2.0} {1.6 1.61 1.63 1.67} 0.005} "*not approaching*"
}

check::case settle_extrapolated_uneven_ratio_fails {
    check::errors {measure::settle_time_extrapolated {0.5 1.0 1.5 2.0} {1.5 1.58 1.6 1.61} 0.005} "*not approaching*"
}

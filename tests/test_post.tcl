# figures printed by scripts/post.tcl from sample files of known content

proc post_figure {bench folder name} {
    set status [catch {check::with_env [list SIGNOFF_DIR $folder] {exec tclsh [file join $::root scripts post.tcl] $bench 2>@1}} output]
    if {$status} {
        error "post failed: $output"
    }
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

set post_cases [file join $root tests cases post]

check::case post_function_error {
    check::near [post_figure function $post_cases error_pct_fs] 0.06667 0.0005
}

check::case post_gain_error {
    check::near [post_figure gain $post_cases error_pct] 0.3 1e-4
}

check::case post_settle_error {
    check::near [post_figure settle $post_cases error_pct] 0.05 1e-6
}

check::case post_missing_samples_fail {
    check::errors {post_figure function [file join $root tests cases no_such_folder] error_pct_fs} "*no data file*"
}

check::case post_unknown_bench_fails {
    check::errors {post_figure nobench $post_cases error_pct} "*no figures*"
}

# start-up: the output of the low rail start settles 1.55 us after reset rises at 0.45 us and
# that of the high start 0.55 us after it; the second folder swaps them, at 1.05 and 2.05 us
check::case post_startup_low_start_worst {
    check::near [post_figure startup $post_cases settle_us] 1.55 1e-9
}

check::case post_startup_high_start_worst {
    check::near [post_figure startup [file join $root tests cases post_high_worst] settle_us] 2.05 1e-9
}

check::case post_startup_rail_starts_differ {
    check::near [post_figure startup $post_cases first_difference_v] 3.3 1e-9
}

check::case post_startup_rail_starts_differ_at_output {
    check::near [post_figure startup [file join $root tests cases post_high_worst] first_difference_v] 0.41 1e-9
}

check::case post_startup_three_run_layout_fails {
    check::errors {post_figure startup [file join $root tests cases post_three_runs] settle_us} "*24 columns, expected 16*"
}

check::case post_settle_coupling_from_netlist {
    check::near [post_figure settle $post_cases coupling_p_ff] 0.02 1e-9
}

check::case post_core_settle_error {
    check::near [post_figure core_settle $post_cases error_pct] 0.05 1e-6
}

check::case post_settle_without_netlist_fails {
    check::errors {post_figure settle [file join $root tests cases post_no_netlist] error_pct} "*no netlist*"
}

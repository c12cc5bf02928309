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

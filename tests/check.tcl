namespace eval check {
    variable passed 0
    variable failed {}
    variable current ""
}

proc check::case {name body} {
    variable current
    set current $name
    if {[catch {uplevel 1 $body} message]} {
        fail "error: $message"
        return
    }
}

proc check::pass {} {
    variable passed
    variable current
    incr passed
    puts "pass  $current"
}

proc check::fail {message} {
    variable failed
    variable current
    lappend failed $current
    puts "FAIL  $current: $message"
}

proc check::near {actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        fail "got $actual, expected $expected within $tolerance"
    } else {
        pass
    }
}

proc check::same {actual expected} {
    if {$actual ne $expected} {
        fail "got '$actual', expected '$expected'"
    } else {
        pass
    }
}

proc check::errors {body pattern} {
    if {[catch {uplevel 1 $body} message]} {
        if {[string match $pattern $message]} {
            pass
        } else {
            fail "error '$message' does not match '$pattern'"
        }
    } else {
        fail "no error, expected '$pattern'"
    }
}

# Cases listed in misses.txt are known misses: printed, but they do not fail the run.
proc check::finish {misses_path} {
    variable passed
    variable failed
    set listed {}
    if {[file readable $misses_path]} {
        set handle [open $misses_path r]
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {$line ne "" && [string index $line 0] ne "#"} {
                lappend listed [lindex [split $line] 0]
            }
        }
        close $handle
    }
    set unlisted 0
    foreach name $failed {
        if {$name in $listed} {
            puts "listed miss: $name"
        } else {
            incr unlisted
        }
    }
    puts "[set passed] passed, [llength $failed] failed"
    return [expr {$unlisted > 0}]
}

# Runs a command with some environment variables set, and puts them back after.
proc check::with_env {settings body} {
    set previous {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend previous $name 1 $::env($name)
        } else {
            lappend previous $name 0 {}
        }
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $body} result options]
    foreach {name existed value} $previous {
        if {$existed} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Runs a script of scripts/ in tclsh with the given environment and returns what it printed;
# a script that exits with an error raises what it printed as the error.
proc check::run_script {script settings} {
    set status [catch {with_env $settings {exec tclsh $script 2>@1}} output]
    if {$status} {
        error $output
    }
    return $output
}

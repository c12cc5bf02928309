namespace eval measure {
    namespace export *
}

# reading ngspice files

# Text of a file, which must be readable; what names the kind of file in the error.
proc measure::read_file {path what} {
    if {![file readable $path]} {
        error "measure: no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Value of a spice number, with or without its scale suffix.
proc measure::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} [string tolower $text] -> mantissa suffix]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "measure: '$text' is not a number"
}

# Returns the columns of a whitespace table as lists. Every row must hold the
# same count of numbers, and an empty or unreadable file is an error.
proc measure::read_columns {path {expected 0}} {
    set text [read_file $path "data file"]

    set columns {}
    set width 0
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {$width == 0} {
            set width [llength $fields]
            for {set i 0} {$i < $width} {incr i} {
                lappend columns {}
            }
        } elseif {[llength $fields] != $width} {
            error "measure: row $row of $path has [llength $fields] fields, expected $width"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "measure: row $row of $path holds '$field', which is not a number"
            }
            lset columns $i [concat [lindex $columns $i] [list [expr {double($field)}]]]
            incr i
        }
    }
    if {$row == 0} {
        error "measure: $path holds no data"
    }
    if {$expected > 0 && $width != $expected} {
        error "measure: $path has $width columns, expected $expected"
    }
    return $columns
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::max_abs {values} {
    if {[llength $values] == 0} {
        error "measure: maximum of nothing"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# transfer against an ideal gain

# Largest deviation of the outputs from gain x input after the mean offset is
# removed, in % of the full scale.
proc measure::fit_error_pct {inputs outputs gain full_scale} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 2} {
        error "measure: fit needs two or more pairs of equal count"
    }
    set errors {}
    foreach input $inputs output $outputs {
        lappend errors [expr {$output - $gain * $input}]
    }
    set offset [mean $errors]
    set residuals {}
    foreach error_value $errors {
        lappend residuals [expr {$error_value - $offset}]
    }
    return [expr {100.0 * [max_abs $residuals] / $full_scale}]
}

# Gain error in % from pairs of (input step, output step), the worst of all.
proc measure::slope_error_pct {input_steps output_steps gain} {
    if {[llength $input_steps] != [llength $output_steps] || [llength $input_steps] == 0} {
        error "measure: slope needs input and output steps of equal count"
    }
    set errors {}
    foreach input_step $input_steps output_step $output_steps {
        if {abs($input_step) < 1e-9} {
            error "measure: input step of zero"
        }
        lappend errors [expr {100.0 * ($output_step / ($gain * $input_step) - 1.0)}]
    }
    return [max_abs $errors]
}

# settling

# Error of each step at the end of its phase against its settled value, in %
# of the step, the worst of all.
proc measure::settle_error_pct {starts ends finals} {
    if {[llength $starts] != [llength $ends] || [llength $starts] != [llength $finals] || [llength $starts] == 0} {
        error "measure: settling needs starts, ends and finals of equal count"
    }
    set errors {}
    foreach start $starts end $ends final $finals {
        set step [expr {$final - $start}]
        if {abs($step) < 1e-6} {
            error "measure: step of zero"
        }
        lappend errors [expr {100.0 * ($end - $final) / $step}]
    }
    return [max_abs $errors]
}

# loop gain

# Phase margin in degrees of a loop gain T given as frequency, real and
# imaginary parts, with the closed loop 1 / (1 + T). Returns the margin at the
# first fall of |T| through 1 and the frequency of that crossing.
proc measure::phase_margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "measure: loop gain needs frequency, real and imaginary columns of equal count"
    }
    set pi [expr {acos(-1.0)}]
    set previous_magnitude {}
    set previous_phase {}
    set unwrapped_previous {}
    set offset 0.0
    set index 0
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi + $offset}]
        if {$unwrapped_previous ne ""} {
            while {$phase - $unwrapped_previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $unwrapped_previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        if {$index == 0 && $magnitude <= 1.0} {
            error "measure: loop gain starts at or below 1, no crossing to judge"
        }
        if {$previous_magnitude ne "" && $previous_magnitude > 1.0 && $magnitude <= 1.0} {
            set weight [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossing_phase [expr {$unwrapped_previous + $weight * ($phase - $unwrapped_previous)}]
            set crossing [expr {exp(log($previous_frequency) + $weight * (log($frequency) - log($previous_frequency)))}]
            # a dc phase of 0 (positive T) is the reference for negative feedback
            set margin [expr {180.0 + $crossing_phase}]
            while {$margin > 180.0} {
                set margin [expr {$margin - 360.0}]
            }
            return [list $margin $crossing]
        }
        set previous_magnitude $magnitude
        set previous_frequency $frequency
        set unwrapped_previous $phase
        incr index
    }
    error "measure: loop gain never falls through 1"
}

# noise

# Integral of a noise density (V/rtHz) over frequency by the trapezoid rule on
# the power, returned in V rms.
proc measure::integrate_noise {frequencies densities} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $densities] != $count} {
        error "measure: noise needs frequency and density columns of equal count"
    }
    set total 0.0
    set previous_frequency {}
    foreach frequency $frequencies density $densities {
        if {$density < 0} {
            error "measure: negative noise density at $frequency Hz"
        }
        set power [expr {$density * $density}]
        if {$previous_frequency ne ""} {
            if {$frequency <= $previous_frequency} {
                error "measure: frequencies must rise"
            }
            set total [expr {$total + 0.5 * ($power + $previous_power) * ($frequency - $previous_frequency)}]
        }
        set previous_frequency $frequency
        set previous_power $power
    }
    return [expr {sqrt($total)}]
}

# Charge noise kT C frozen on a node, referred to an input through the
# sampling capacitance, in V rms.
proc measure::ktc_referred {temperature_c capacitance reference} {
    if {$capacitance <= 0 || $reference <= 0} {
        error "measure: capacitances must be positive"
    }
    set boltzmann 1.380649e-23
    set kelvin [expr {$temperature_c + 273.15}]
    return [expr {sqrt($boltzmann * $kelvin * $capacitance) / $reference}]
}

proc measure::root_sum_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Time of the first sample after which every sample stays within the tolerance
# of the last one. The last three samples must agree, or the run is too short
# to tell.
proc measure::settle_time {times values tolerance} {
    set count [llength $times]
    if {$count < 3 || [llength $values] != $count} {
        error "measure: settling time needs three or more samples of equal count"
    }
    set final [lindex $values end]
    foreach value [lrange $values end-2 end] {
        if {abs($value - $final) > $tolerance} {
            error "measure: not settled by the last sample"
        }
    }
    set settled [lindex $times end]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $tolerance} {
            break
        }
        set settled [lindex $times $index]
    }
    return $settled
}

# Offset drift in uV/K between two temperatures, from input-referred offsets
# in mV, hot minus cold over their difference in temperature.
proc measure::drift_uv_per_k {cold_c cold_mv hot_c hot_mv} {
    foreach value [list $cold_c $cold_mv $hot_c $hot_mv] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measure: drift needs numbers, got '$value'"
        }
    }
    if {$hot_c <= $cold_c} {
        error "measure: drift needs the hot temperature above the cold one"
    }
    return [expr {1e3 * ($hot_mv - $cold_mv) / ($hot_c - $cold_c)}]
}

# The value that an ngspice log prints as 'name = value', which must appear
# exactly once and be a finite number.
proc measure::printed_value {text name} {
    set matches [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $matches] != 2} {
        error "measure: the log prints $name [expr {[llength $matches] / 2}] times, expected once"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "measure: the log prints $name as '$value', which is not a number"
    }
    return [expr {double($value)}]
}

# noise estimate of the stage

# Unit counts of the cds capacitors of one side (c1, c2, c3) and their unit
# size, read from the cds_side subcircuit.
proc measure::cds_units {netlist} {
    if {![regexp -nocase {\.subckt\s+cds_side\s[^\n]*\n(.*?)\n\.ends} $netlist -> body]} {
        error "the netlist has no cds_side subcircuit"
    }
    set counts [dict create c1 0 c2 0 c3 0]
    set unit {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*x(c[123])_\d+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $line -> name width length]} {
            dict incr counts [string tolower $name]
            set size [list $width $length]
            if {$unit eq ""} {
                set unit $size
            } elseif {$unit ne $size} {
                error "cds units differ in size ($unit against $size)"
            }
        }
    }
    dict for {name count} $counts {
        if {$count == 0} {
            error "the netlist has no $name units"
        }
    }
    return [list $counts $unit]
}

# Count of trim units on xp and their unit size, read from the trim_array
# subcircuit and its trim_units_N groups of trim_units_1.
proc measure::trim_units {netlist} {
    if {![regexp -nocase {\.subckt\s+trim_array\s[^\n]*\n(.*?)\n\.ends} $netlist -> body]} {
        error "the netlist has no trim_array subcircuit"
    }
    set count 0
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*x\S+\s+xp\s+\S+\s+\S+\s+trim_units_(\d+)\s*$} $line -> units]} {
            incr count $units
        }
    }
    if {$count == 0} {
        error "the trim array has no units on xp"
    }
    if {![regexp -nocase {\.subckt\s+trim_units_1\s[^\n]*\n(.*?)\n\.ends} $netlist -> unit_body]
        || ![regexp -nocase -line {^\s*x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $unit_body -> width length]} {
        error "the netlist has no trim_units_1 with one cap_cmim"
    }
    return [list $count [list $width $length]]
}

# Input-referred terms of the stage's noise, all differential, in V rms:
# phase 1 as already referred by its deck, the phase-2 output noise through
# the gain c1/c2, and kT of c3's 1a switch on c3 in series with the rest of x
# (c1, c2 and the trim plates), on each side, through c1.
proc measure::stage_noise {temperature_c c1 c2 c3 trim phase1 phase2_output} {
    foreach value [list $c1 $c2 $c3] {
        if {$value <= 0} {
            error "measure: capacitances must be positive"
        }
    }
    if {$trim < 0 || $phase1 < 0 || $phase2_output < 0} {
        error "measure: the trim capacitance and the noise terms cannot be negative"
    }
    set rest [expr {$c1 + $c2 + $trim}]
    set series [expr {$c3 * $rest / ($c3 + $rest)}]
    set phase2 [expr {$phase2_output * $c2 / $c1}]
    set hold [expr {sqrt(2.0) * [measure::ktc_referred $temperature_c $series $c1]}]
    set total [measure::root_sum_square [list $phase1 $phase2 $hold]]
    return [dict create phase1 $phase1 phase2 $phase2 hold $hold total $total]
}

# An ngspice log that shows a failed gmin or source stepping, or the transient
# operating point that ngspice falls back to after them, is an error, because
# the small-signal analyses that follow are linearised wherever it stopped.
proc measure::check_operating_point {path} {
    set text [read_file $path "ngspice log"]
    if {[string trim $text] eq ""} {
        error "measure: the ngspice log $path is empty"
    }
    if {[regexp -nocase -line {^.*transient op.*$} $text line]} {
        error "measure: ngspice fell back to a transient operating point in [file tail $path] ([string trim $line])"
    }
    if {[regexp -nocase -line {^.*(gmin|source) stepping failed.*$} $text line]} {
        error "measure: ngspice reports '[string trim $line]' in [file tail $path]"
    }
}

# Output common mode less VCM, in V, which must lie within the limit.
proc measure::common_mode_offset {outp outn vcm limit} {
    foreach value [list $outp $outn $vcm $limit] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measure: common mode needs numbers, got '$value'"
        }
    }
    set offset [expr {0.5 * ($outp + $outn) - $vcm}]
    if {abs($offset) > $limit} {
        error [format "measure: the output common mode lies %.1f mV from vcm, more than %.1f mV" \
            [expr {1e3 * $offset}] [expr {1e3 * $limit}]]
    }
    return $offset
}

# The netlist with the terminal on net `from` of every MOS between `from` and
# `to` in subcircuit `cell` moved onto a new net `probe`, which a zero-volt
# source v<probe> joins to `from`. Its current is then the current from `from`
# into those transistors. Continuation lines are joined.
proc measure::probe_switch {netlist cell from to probe} {
    set lines {}
    foreach line [split $netlist \n] {
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $line
        }
    }

    set result {}
    set inside 0
    set found 0
    set moved 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set inside 1
            incr found
        } elseif {$inside && $first eq ".ends"} {
            if {$moved == 0} {
                error "measure: $cell has no transistor between $from and $to"
            }
            lappend result "v$probe $from $probe 0"
            set inside 0
        } elseif {$inside && $first ne "" && [string index $first 0] ne "*"} {
            if {[lsearch -nocase -exact [lrange $fields 1 end] $probe] >= 0} {
                error "measure: $cell already has a net $probe"
            }
            if {[string index $first 0] in {m x} && [llength $fields] >= 6
                && [regexp -nocase {^sg13_\w*mos$} [lindex $fields 5]]} {
                lassign [lrange $fields 1 3] drain gate source
                if {[string equal -nocase $drain $from] && [string equal -nocase $source $to]} {
                    lset fields 1 $probe
                    incr moved
                } elseif {[string equal -nocase $source $from] && [string equal -nocase $drain $to]} {
                    lset fields 3 $probe
                    incr moved
                }
                set line [join $fields]
            }
        }
        lappend result $line
    }
    if {$found != 1} {
        error "measure: the netlist holds $found $cell subcircuits, expected one"
    }
    if {$inside} {
        error "measure: $cell has no .ends"
    }
    return [join $result \n]
}

# Deck lines that integrate the current of source `positive` less that of
# `negative` onto a capacitance, so that the voltage of `node` is the charge
# that they carried over that capacitance. None of them makes noise. The
# inductor takes the dc leakage of the probed devices: on 1e12 ohm instead,
# that leakage stopped the operating point of the stage's phase-1 deck.
proc measure::charge_readout {node positive negative capacitance} {
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "measure: the readout needs a positive capacitance, got '$capacitance'"
    }
    return [list \
        "f${node}_p 0 $node $positive 1" \
        "f${node}_n $node 0 $negative 1" \
        "c$node $node 0 $capacitance" \
        "l$node $node 0 1e12"]
}

# Largest difference between two runs over the first samples of each of their
# records, which are paired in order.
proc measure::first_difference {first second count} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "measure: the two runs need the same records"
    }
    set largest 0.0
    foreach one $first other $second {
        if {[llength $one] < $count || [llength $other] < $count} {
            error "measure: a record holds fewer than $count samples"
        }
        foreach a [lrange $one 0 $count-1] b [lrange $other 0 $count-1] {
            if {![string is double -strict $a] || ![string is double -strict $b]} {
                error "measure: '$a' or '$b' is not a number"
            }
            set largest [expr {max($largest, abs($a - $b))}]
        }
    }
    return $largest
}

# Net coupling from each x to the output that its c2 feeds back from, less
# the coupling to the other output, in fF, summed over the capacitors of the
# core subcircuit (xp is fed back from outn, xn from outp).
proc measure::coupling_ff {netlist} {
    if {![regexp -nocase {\.subckt\s+core\s[^\n]*\n(.*?)\n\.ends} $netlist -> body]} {
        error "measure: the netlist has no core subcircuit"
    }
    set totals [dict create xp,outn 0.0 xp,outp 0.0 xn,outp 0.0 xn,outn 0.0]
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set pair [lsort [list [string tolower $first] [string tolower $second]]]
        set key [lindex $pair 1],[lindex $pair 0]
        if {![dict exists $totals $key]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "measure: capacitor value '$value' between $first and $second is not a number"
        }
        dict set totals $key [expr {[dict get $totals $key] + $value}]
    }
    return [dict create \
        p [expr {1e15 * ([dict get $totals xp,outn] - [dict get $totals xp,outp])}] \
        n [expr {1e15 * ([dict get $totals xn,outp] - [dict get $totals xn,outn])}]]
}

# Settling time as settle_time gives it when the samples settle inside the run.
# A node that is still moving at the end of the run but approaches its final
# value geometrically, by the same ratio between each of its last four samples
# (within 20%), is extrapolated: the final value and the time at which it comes
# within the tolerance follow from that ratio.
proc measure::settle_time_extrapolated {times values tolerance} {
    if {![catch {measure::settle_time $times $values $tolerance} settled]} {
        return $settled
    }
    set count [llength $times]
    if {$count < 4 || [llength $values] != $count} {
        error "measure: extrapolated settling needs four or more samples of equal count"
    }
    lassign [lrange $values end-3 end] v0 v1 v2 v3
    set d1 [expr {$v1 - $v0}]
    set d2 [expr {$v2 - $v1}]
    set d3 [expr {$v3 - $v2}]
    if {$d1 == 0 || $d2 == 0} {
        error "measure: not settled by the last sample, and not approaching geometrically"
    }
    set first [expr {$d2 / $d1}]
    set ratio [expr {$d3 / $d2}]
    if {$ratio <= 0 || $ratio >= 1 || $first <= 0 || $first >= 1 || abs($ratio - $first) > 0.2 * $first} {
        error "measure: not settled by the last sample, and not approaching geometrically"
    }
    set step [expr {[lindex $times end] - [lindex $times end-1]}]
    set final [expr {$v3 + $d3 * $ratio / (1.0 - $ratio)}]
    set left [expr {abs($v3 - $final)}]
    set samples [expr {ceil(log($left / $tolerance) / log(1.0 / $ratio))}]
    return [expr {[lindex $times end] + $samples * $step}]
}

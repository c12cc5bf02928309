# LU.b and wide-metal spacing from scripts/rules.tcl, on small GDS files that the test
# writes itself into a temporary folder

source [file join $root scripts rules.tcl]

namespace eval gds_writer {
    variable dbu_um 0.001
    # layer and datatype numbers typed in from the kit's layer properties
    variable layers {
        activ {1 0} psd {14 0} nwell {31 0} pwell_block {46 21} cont {6 0} gatpoly {5 0}
        metal1 {8 0} metal2 {10 0} metal3 {30 0} topmetal2 {134 0}
    }
}

proc gds_writer::record {type datatype {payload ""}} {
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds_writer::text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

proc gds_writer::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0 ** 56)}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc gds_writer::db {um} {
    variable dbu_um
    return [expr {round($um / $dbu_um)}]
}

proc gds_writer::xy {points} {
    set values {}
    foreach value $points {
        lappend values [db $value]
    }
    return [record 0x10 3 [binary format I* $values]]
}

proc gds_writer::layer {name} {
    variable layers
    lassign [dict get $layers $name] layer datatype
    return [record 0x0d 2 [binary format S $layer]][record 0x0e 2 [binary format S $datatype]]
}

# rectangle in um
proc gds_writer::box {name x1 y1 x2 y2} {
    return [polygon $name [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
}

proc gds_writer::polygon {name points} {
    lappend points {*}[lrange $points 0 1]
    return [record 0x08 0][layer $name][xy $points][record 0x11 0]
}

proc gds_writer::path {name width type points} {
    return [record 0x09 0][layer $name][record 0x21 2 [binary format S $type]][record 0x0f 3 [binary format I [db $width]]][xy $points][record 0x11 0]
}

proc gds_writer::sref {cell x y {angle 0} {mirror 0}} {
    set element [record 0x0a 0][record 0x12 6 [text $cell]]
    if {$angle != 0 || $mirror} {
        append element [record 0x1a 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
        append element [record 0x1c 5 [real8 $angle]]
    }
    return $element[xy [list $x $y]][record 0x11 0]
}

proc gds_writer::aref {cell columns rows x y column_pitch row_pitch} {
    set corner_x [expr {$x + $columns * $column_pitch}]
    set corner_y [expr {$y + $rows * $row_pitch}]
    return [record 0x0b 0][record 0x12 6 [text $cell]][record 0x13 2 [binary format SS $columns $rows]][xy [list $x $y $corner_x $y $x $corner_y]][record 0x11 0]
}

# cells is a list of name and elements
proc gds_writer::library {cells} {
    variable dbu_um
    set data [record 0x00 2 [binary format S 600]]
    append data [record 0x01 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 0x02 6 [text rules]]
    append data [record 0x03 5 [real8 $dbu_um][real8 [expr {$dbu_um * 1e-6}]]]
    foreach {name elements} $cells {
        append data [record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append data [record 0x06 6 [text $name]]
        append data $elements
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    return $data
}

proc gds_writer::save {name data} {
    set path [file join $::rules_folder $name]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# one cell of rectangles, each {layer x1 y1 x2 y2} in um
proc gds_writer::layout {name rectangles} {
    set elements ""
    foreach rectangle $rectangles {
        append elements [box {*}$rectangle]
    }
    return [save $name.gds [library [list top $elements]]]
}

# substrate tie of 1 x 1 um with one contact, lower left corner at x y
proc gds_writer::tie {x y} {
    set x2 [expr {$x + 1.0}]
    set y2 [expr {$y + 1.0}]
    return [list [list activ $x $y $x2 $y2] [list psd [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]] \
        [list cont [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]]
}

# running the script

set rules_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file mkdir $rules_folder

proc rules_run {args} {
    set status [catch {exec tclsh [file join $::root scripts rules.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
    }
    return [list $code $output]
}

proc rules_figure {output name} {
    if {![regexp -line "^$name (\\S+)$" $output -> value]} {
        return ""
    }
    return $value
}

# Checks the exit code, figures as name value pairs (a number is compared within 0.002) and
# glob patterns that some output line must match.
proc rules_expect {result code figures {patterns {}}} {
    lassign $result actual output
    set problems {}
    if {$actual != $code} {
        lappend problems "exit $actual, expected $code"
    }
    foreach {name expected} $figures {
        set value [rules_figure $output $name]
        if {[regexp {^-?[0-9.]+$} $expected] && [string is double -strict $value] && $value ni {inf Inf}} {
            if {abs($value - $expected) > 0.002} {
                lappend problems "$name $value, expected $expected"
            }
        } elseif {$value ne $expected} {
            lappend problems "$name '$value', expected '$expected'"
        }
    }
    foreach pattern $patterns {
        set found 0
        foreach line [split $output \n] {
            if {[string match $pattern $line]} {
                set found 1
            }
        }
        if {!$found} {
            lappend problems "no line matches '$pattern'"
        }
    }
    if {[llength $problems]} {
        check::fail "[join $problems {; }]\n$output"
    } else {
        check::pass
    }
}

proc rules_layout {name rectangles} {
    return [rules_run [gds_writer::layout $name $rectangles]]
}

# LU.b: one N+ area, and ties with a contact at the given lower left corners

proc nplus_with_ties {name nplus ties {more {}}} {
    set rectangles [list [list activ {*}$nplus]]
    foreach {x y} $ties {
        lappend rectangles {*}[gds_writer::tie $x $y]
    }
    return [rules_layout $name [concat $rectangles $more]]
}

check::case rules_lu_b_tie_at_15um_passes {
    # farthest corner 15 um from the tie, nearest edge 14 um
    rules_expect [nplus_with_ties lu_b_15 {0 0 1 1} {15 0}] 0 {lu_b_violations 0 lu_b_worst_um 15.0 lu_b_nplus_areas 1 lu_b_substrate_ties 1}
}

check::case rules_lu_b_tie_at_25um_fails {
    rules_expect [nplus_with_ties lu_b_25 {0 0 1 1} {25 0}] 1 {lu_b_violations 1 lu_b_worst_um 25.0} \
        {{LU.b N+Activ at (0.000, *) um: 25.000 um from the nearest substrate tie*}}
}

check::case rules_lu_b_far_corner_fails {
    # nearest corner (8, 1) is 15 um from the tie at (20, 10), farthest (0, 0) is 22.36 um
    rules_expect [nplus_with_ties lu_b_corner {0 0 8 1} {20 10}] 1 {lu_b_violations 1 lu_b_worst_um 22.361} \
        {{LU.b N+Activ at (0.000, 0.000) um: 22.361 um*}}
}

check::case rules_lu_b_middle_between_ties_fails {
    # ties 5 and 6 um beyond the ends of a 30 um strip; its middle lies 20.5 um from both
    rules_expect [nplus_with_ties lu_b_middle {0 0 30 1} {-6 0 36 0}] 1 {lu_b_violations 1 lu_b_worst_um 20.5} \
        {{LU.b N+Activ at (15.500, *) um: 20.500 um*}}
}

check::case rules_lu_b_middle_between_ties_passes {
    # the same strip with the far tie 1 um nearer: 20 um in the middle is within the rule
    rules_expect [nplus_with_ties lu_b_middle_20 {0 0 30 1} {-6 0 35 0}] 0 {lu_b_violations 0 lu_b_worst_um 20.0}
}

check::case rules_lu_b_worst_first {
    # areas 19 and 9 um from the tie
    rules_expect [nplus_with_ties lu_b_order_a {0 0 1 1} {19 0} {{activ 10 0 11 1}}] 0 {lu_b_worst_um 19.0 lu_b_nplus_areas 2}
}

check::case rules_lu_b_worst_last {
    rules_expect [rules_layout lu_b_order_b [concat {{activ 10 0 11 1}} [gds_writer::tie 19 0] {{activ 0 0 1 1}}]] 0 \
        {lu_b_worst_um 19.0 lu_b_nplus_areas 2}
}

check::case rules_lu_b_tap_without_contact_is_no_tie {
    set bare {{activ 5 0 6 1} {psd 4.8 -0.2 6.2 1.2}}
    rules_expect [nplus_with_ties lu_b_bare_tap {0 0 1 1} {25 0} $bare] 1 \
        {lu_b_worst_um 25.0 lu_b_substrate_ties 1 lu_b_taps_without_contact 1}
}

check::case rules_lu_b_nwell_and_pplus_not_counted {
    # N+ in an NWell, N+ under PWell.block and P+ far from any tie are not N+ in PWell
    set others {{activ 100 0 101 1} {nwell 99 -1 102 2} {activ 0 100 1 101} {pwell_block -1 99 2 102} {activ 100 100 101 101} {psd 99 99 102 102}}
    rules_expect [nplus_with_ties lu_b_wells {0 0 1 1} {5 0} $others] 0 {lu_b_violations 0 lu_b_worst_um 5.0 lu_b_nplus_areas 1}
}

check::case rules_lu_b_without_any_tie_fails {
    rules_expect [rules_layout lu_b_no_tie {{activ 0 0 1 1}}] 1 {lu_b_violations 1 lu_b_worst_um inf lu_b_substrate_ties 0} \
        {{LU.b * no substrate tie with a contact*}}
}

check::case rules_lu_b_array_copies_measured {
    # three columns at a 10 um pitch; the third copy reaches 23 um from the tie at x = -3 to -2
    set child [gds_writer::box activ 0 0 1 1]
    set top [gds_writer::aref cell 3 1 0 0 10 5]
    foreach rectangle [gds_writer::tie -3 0] {
        append top [gds_writer::box {*}$rectangle]
    }
    set path [gds_writer::save lu_b_array.gds [gds_writer::library [list cell $child top $top]]]
    rules_expect [rules_run $path] 1 {lu_b_worst_um 23.0 lu_b_nplus_areas 3} {{LU.b N+Activ at (21.000, *}}
}

# Metal1 beside a 0.5 um wide line, 2 um long

check::case rules_m1_space_025_passes {
    rules_expect [rules_layout m1_025 {{metal1 0 0 0.5 2} {metal1 0.75 0 0.95 2}}] 0 {wide_metal_violations 0}
}

check::case rules_m1_space_020_fails {
    rules_expect [rules_layout m1_020 {{metal1 0 0 0.5 2} {metal1 0.7 0 0.9 2}}] 1 {wide_metal_violations 1} \
        {{M1.e Metal1 from (0.500, 0.000) to (0.700, 2.000) um: space 0.200 um over a run of 2.000 um*}}
}

check::case rules_m1_wide_line_second_fails {
    # the narrow line written first and placed left of the wide one
    rules_expect [rules_layout m1_020_swapped {{metal1 -0.4 0 -0.2 2} {metal1 0 0 0.5 2}}] 1 {wide_metal_violations 1} \
        {{M1.e Metal1 from (-0.200, 0.000) to (0.000, 2.000) um: space 0.200 um*}}
}

check::case rules_m1_space_at_limit_passes {
    rules_expect [rules_layout m1_022 {{metal1 0 0 0.5 2} {metal1 0.72 0 0.92 2}}] 0 {wide_metal_violations 0}
}

check::case rules_m1_short_run_passes {
    rules_expect [rules_layout m1_short {{metal1 0 0 0.5 2} {metal1 0.7 0.6 0.9 1.4}}] 0 {wide_metal_violations 0}
}

check::case rules_m1_run_of_exactly_1um_passes {
    rules_expect [rules_layout m1_run_1 {{metal1 0 0 0.5 2} {metal1 0.7 0.5 0.9 1.5}}] 0 {wide_metal_violations 0}
}

check::case rules_m1_line_of_exactly_03_is_not_wide {
    rules_expect [rules_layout m1_03 {{metal1 0 0 0.3 2} {metal1 0.5 0 0.7 2}}] 0 {wide_metal_violations 0}
}

check::case rules_m1_abutting_halves_merge {
    # two 0.25 um lines that abut make one 0.5 um line
    rules_expect [rules_layout m1_halves {{metal1 0 0 0.25 2} {metal1 0.25 0 0.5 2} {metal1 0.7 0 0.9 2}}] 1 {wide_metal_violations 1}
}

check::case rules_m1_overlapping_pieces_merge {
    rules_expect [rules_layout m1_overlap {{metal1 0 0 0.3 1.2} {metal1 0.2 0.8 0.5 2} {metal1 0 0.8 0.3 2} {metal1 0.2 0 0.5 1.2} {metal1 0.7 0 0.9 2}}] 1 \
        {wide_metal_violations 1} {{M1.e * space 0.200 um over a run of 2.000 um*}}
}

check::case rules_m1_manhattan_polygon_split {
    # an L of a 0.5 um wide arm, 2 um tall, and a 2 um foot
    set polygon [gds_writer::polygon metal1 {0 0 2 0 2 0.5 0.5 0.5 0.5 2.5 0 2.5}]
    append polygon [gds_writer::box metal1 0.7 0.7 0.9 2.5]
    set path [gds_writer::save m1_polygon.gds [gds_writer::library [list top $polygon]]]
    rules_expect [rules_run $path] 1 {wide_metal_violations 1} {{M1.e * space 0.200 um over a run of 1.800 um*}}
}

check::case rules_m1_path_measured {
    set elements [gds_writer::path metal1 0.5 0 {0.25 0 0.25 2}]
    append elements [gds_writer::box metal1 0.7 0 0.9 2]
    set path [gds_writer::save m1_path.gds [gds_writer::library [list top $elements]]]
    rules_expect [rules_run $path] 1 {wide_metal_violations 1} {{M1.e * space 0.200 um over a run of 2.000 um*}}
}

check::case rules_m1_rotated_instance {
    # the child's vertical line turns horizontal, from x = 8 to 10, under the narrow line
    set child [gds_writer::box metal1 0 0 0.5 2]
    set top [gds_writer::sref cell 10 0 90][gds_writer::box metal1 8 0.7 10 0.9]
    set path [gds_writer::save m1_rotated.gds [gds_writer::library [list cell $child top $top]]]
    rules_expect [rules_run $path] 1 {wide_metal_violations 1} {{M1.e Metal1 from (8.000, 0.500) to (10.000, 0.700) um*}}
}

check::case rules_m1_mirrored_instance {
    # mirrored first, the line lands from x = 10 to 12 instead
    set child [gds_writer::box metal1 0 0 0.5 2]
    set top [gds_writer::sref cell 10 0 90 1][gds_writer::box metal1 10 0.7 12 0.9]
    set path [gds_writer::save m1_mirrored.gds [gds_writer::library [list cell $child top $top]]]
    rules_expect [rules_run $path] 1 {wide_metal_violations 1} {{M1.e Metal1 from (10.000, 0.500) to (12.000, 0.700) um*}}
}

check::case rules_m1_five_nanometre_units {
    set gds_writer::dbu_um 0.005
    set result [rules_layout m1_units {{metal1 0 0 0.5 2} {metal1 0.7 0 0.9 2}}]
    set gds_writer::dbu_um 0.001
    rules_expect $result 1 {wide_metal_violations 1} {{M1.e * space 0.200 um over a run of 2.000 um*}}
}

# Metal3 beside a 0.5 um wide line

check::case rules_m3_space_023_fails {
    rules_expect [rules_layout m3_023 {{metal3 0 0 0.5 2} {metal3 0.73 0 0.93 2}}] 1 {wide_metal_violations 1} \
        {{M3.e Metal3 * space 0.230 um*}}
}

check::case rules_m3_space_025_passes {
    rules_expect [rules_layout m3_025 {{metal3 0 0 0.5 2} {metal3 0.75 0 0.95 2}}] 0 {wide_metal_violations 0}
}

# a 12 um wide Metal2 line over a 12 um run

check::case rules_m2_ten_micron_space_05_fails {
    rules_expect [rules_layout m2_05 {{metal2 0 0 12 12} {metal2 12.5 0 12.8 12}}] 1 {wide_metal_violations 1} \
        {{M2.f Metal2 * space 0.500 um over a run of 12.000 um*}}
}

check::case rules_m2_ten_micron_space_065_passes {
    rules_expect [rules_layout m2_065 {{metal2 0 0 12 12} {metal2 12.65 0 12.95 12}}] 0 {wide_metal_violations 0}
}

# TopMetal2 beside a 6 um wide line

check::case rules_tm2_60um_run_fails {
    rules_expect [rules_layout tm2_60 {{topmetal2 0 0 6 60} {topmetal2 10 0 12 60}}] 1 {wide_metal_violations 1} \
        {{TM2.bR TopMetal2 * space 4.000 um over a run of 60.000 um*}}
}

check::case rules_tm2_40um_run_passes {
    rules_expect [rules_layout tm2_40 {{topmetal2 0 0 6 40} {topmetal2 10 0 12 40}}] 0 {wide_metal_violations 0}
}

# layouts that cannot be measured

check::case rules_non_manhattan_polygon_fails {
    set elements [gds_writer::polygon metal1 {0 0 2 0 2.5 0.5 0 0.5}]
    set path [gds_writer::save m1_angle.gds [gds_writer::library [list top $elements]]]
    rules_expect [rules_run $path] 2 {} {{*not Manhattan*}}
}

check::case rules_non_manhattan_on_other_layer_ignored {
    set elements [gds_writer::polygon gatpoly {0 0 2 0 2.5 0.5 0 0.5}]
    append elements [gds_writer::box metal1 0 0 0.5 2]
    set path [gds_writer::save poly_angle.gds [gds_writer::library [list top $elements]]]
    rules_expect [rules_run $path] 0 {wide_metal_violations 0}
}

check::case rules_missing_file_fails {
    rules_expect [rules_run [file join $rules_folder no_such.gds]] 2 {} {{rules: ERROR*no file*}}
}

check::case rules_truncated_file_fails {
    set data [gds_writer::library [list top [gds_writer::box metal1 0 0 0.5 2]]]
    set path [gds_writer::save truncated.gds [string range $data 0 end-9]]
    rules_expect [rules_run $path] 2 {} {{rules: ERROR*}}
}

check::case rules_garbled_record_fails {
    # the XY record of the box turned into an odd length
    set data [gds_writer::library [list top [gds_writer::box metal1 0 0 0.5 2]]]
    set at [string first [binary format Sucucu 44 0x10 3] $data]
    set path [gds_writer::save garbled.gds [string replace $data $at [expr {$at + 1}] [binary format S 43]]]
    rules_expect [rules_run $path] 2 {} {{rules: ERROR*garbled*}}
}

check::case rules_unknown_record_fails {
    # a record of type 0x60 just before the end of the box
    set end [gds_writer::record 0x11 0]
    set box [string map [list $end [gds_writer::record 0x60 0]$end] [gds_writer::box metal1 0 0 0.5 2]]
    set path [gds_writer::save unknown.gds [gds_writer::library [list top $box]]]
    rules_expect [rules_run $path] 2 {} {{rules: ERROR*unknown record type 0x60*}}
}

check::case rules_text_file_fails {
    set handle [open [file join $rules_folder text.gds] w]
    puts $handle "not a layout"
    close $handle
    rules_expect [rules_run [file join $rules_folder text.gds]] 2 {} {{rules: ERROR*}}
}

check::case rules_library_without_cell_fails {
    set path [gds_writer::save empty.gds [gds_writer::library {}]]
    rules_expect [rules_run $path] 2 {} {{rules: ERROR*no cell*}}
}

check::case rules_undefined_child_fails {
    set path [gds_writer::save orphan.gds [gds_writer::library [list top [gds_writer::sref nowhere 0 0]]]]
    rules_expect [rules_run $path] 2 {} {{rules: ERROR*nowhere*}}
}

check::case rules_two_top_cells_need_a_name {
    set path [gds_writer::save two_tops.gds [gds_writer::library [list one [gds_writer::box metal1 0 0 0.5 2] two [gds_writer::box metal1 0 0 0.5 2]]]]
    rules_expect [rules_run $path] 2 {} {{rules: ERROR*several top cells*}}
}

check::case rules_named_cell_measured {
    set path [gds_writer::save named.gds [gds_writer::library [list one [gds_writer::box metal1 0 0 0.5 2] two [gds_writer::box activ 0 0 1 1]]]]
    rules_expect [rules_run -cell two $path] 1 {lu_b_violations 1 lu_b_nplus_areas 1}
}

check::case rules_unreadable_layer_map_fails {
    set path [gds_writer::layout layer_map {{metal1 0 0 0.5 2}}]
    rules_expect [rules_run -layers [file join $rules_folder no_such.lyp] $path] 2 {} {{rules: ERROR*layer map*}}
}

check::case rules_layer_map_without_layer_fails {
    set handle [open [file join $rules_folder partial.lyp] w]
    puts $handle "<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source></properties></layer-properties>"
    close $handle
    set path [gds_writer::layout layer_map {{metal1 0 0 0.5 2}}]
    rules_expect [rules_run -layers [file join $rules_folder partial.lyp] $path] 2 {} {{rules: ERROR*has no Activ.drawing*}}
}

check::case rules_kit_layer_map_read {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set map [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set path [gds_writer::layout kit_map [concat {{activ 0 0 1 1}} [gds_writer::tie 25 0]]]
    rules_expect [rules_run -layers $map $path] 1 {lu_b_violations 1 lu_b_worst_um 25.0}
}

check::case rules_layers_match_the_kit {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [rules::read_lyp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
    set differ {}
    dict for {key layer} $rules::layer_numbers {
        if {[dict get $kit $key] ne $layer} {
            lappend differ "$key $layer, kit [dict get $kit $key]"
        }
    }
    if {[llength $differ]} {
        check::fail [join $differ {; }]
    } else {
        check::pass
    }
}

file delete -force $rules_folder

# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/core.gds and the .mag files of its cells

set build [file normalize build/layout]
file mkdir $build
foreach stale [glob -nocomplain -directory $build *.mag] {
    file delete $stale
}
cd $build
drc off
units microns

# an error must stop make, and magic would otherwise go on to its prompt
if {[catch {

    # grid and painting

    proc snap {value} {
        return [format %.3f [expr {round($value * 200.0) / 200.0}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
        if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
        box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
        paint $layer
    }

    proc hwire {layer y x1 x2 width} {
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc vwire {layer x y1 y2 width} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    proc pad {layer x y size} {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # metal layers by number, 6 is TopMetal1
    set metal {0 m1 m2 m3 m4 m5 m6}
    set cut {0 via1 via2 via3 via4 via5}

    # one cut between metal n and n+1, with pads of a legal area on both metals
    proc cut {n x y} {
        set lower [lindex $::metal $n]
        set upper [lindex $::metal [expr {$n + 1}]]
        if {$n == 5} {
            pad $lower $x $y 0.62
            pad $upper $x $y 1.64
            pad via5 $x $y 0.62
        } else {
            pad $lower $x $y 0.4
            pad $upper $x $y 0.4
            pad [lindex $::cut $n] $x $y 0.2
        }
    }

    proc stack {from to x y} {
        for {set n $from} {$n < $to} {incr n} {
            cut $n $x $y
        }
    }

    proc place {cell x y} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y
    }

    # device cells from the kit's generators

    set mos_params {guard 1 conn_gates 1 gate_to_polycont 0.6 doports 0}

    proc mos_cell {type w l nf} {
        set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
        if {[info exists ::cell_box($name)]} {
            return $name
        }
        load $name -silent
        box values 0 0 0 0
        set generator [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set params [dict merge [sg13g2::${generator}_defaults] $::mos_params [list w $w l $l nf $nf]]
        sg13g2::${generator}_draw $params
        set ::ring_box($name) [property FIXED_BBOX]
        select top cell
        set ::cell_box($name) [box values]
        select clear
        return $name
    }

    # cap_surround 0 on the smallest unit, because its contact cut needs the whole 1.15 um plate
    proc cap_cell {w} {
        set name [string map {. p} "mim_w$w"]
        if {[info exists ::cell_box($name)]} {
            return $name
        }
        load $name -silent
        box values 0 0 0 0
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $w doports 0]]
        if {$w < 2.0} {
            dict set params cap_surround 0
        }
        sg13g2::cap_cmim_draw $params
        select top cell
        set ::cell_box($name) [box values]
        select clear
        return $name
    }

    # devices, row by row from the bottom; upper names the terminal on the upper strap

    set rows {}

    proc row {} {
        lappend ::rows {}
    }

    proc mos {name type w l nf d g s {upper d} {gate up} {ring down}} {
        set finger [expr {$w / double($nf)}]
        if {$finger == int($finger)} {set finger [expr {int($finger)}]}
        set device [dict create name $name type $type w $finger l $l nf $nf \
            d $d g $g s $s upper $upper gate $gate ring $ring]
        set last [expr {[llength $::rows] - 1}]
        lset ::rows $last [concat [lindex $::rows $last] [list $device]]
    }

    proc body {type} {
        return [expr {$type eq "n" ? "avss" : "avdd"}]
    }

    # cds and cmfb switches
    row
    foreach side {p n} in {inp inn} out {outn outp} {
        mos sw_in_n_$side n 8 0.45 2 $in p2 c1b_$side
        mos sw_in_p_$side p 16 0.4 4 $in p2b c1b_$side
        mos sw_c1cm_n_$side n 4 0.45 1 vcm p1 c1b_$side
        mos sw_c1cm_p_$side p 8 0.4 2 vcm p1b c1b_$side
        mos sw_c2out_n_$side n 4 0.45 1 $out p2 c2b_$side
        mos sw_c2out_p_$side p 8 0.4 2 $out p2b c2b_$side
        mos sw_c2cm_n_$side n 2 0.45 1 vcm p1 c2b_$side
        mos sw_c2cm_p_$side p 4 0.4 1 vcm p1b c2b_$side
        mos sw_c3cm_n_$side n 1 0.45 1 vcm p2a c3t_$side
        mos sw_c3cm_p_$side p 2 0.4 1 vcm p2ab c3t_$side
    }
    foreach side {p n} {
        mos sw_ref_t_$side n 1 0.45 1 top_$side p2 vbn
        mos sw_ref_bn_$side n 1 0.45 1 bot_$side p2 vcm
        mos sw_ref_bp_$side p 2 0.4 1 bot_$side p2b vcm
        mos sw_sh_t_$side n 1 0.45 1 top_$side p1 cmfb
    }
    foreach side {p n} out {outp outn} {
        mos sw_sh_bn_$side n 1 0.45 1 bot_$side p1 $out
        mos sw_sh_bp_$side p 2 0.4 1 bot_$side p1b $out
    }

    # tail and gain boosters
    row
    mos tail n 340 1 34 tail vbn avss
    foreach booster {np nn} sense {snp snn} out {gnp gnn} {
        set t bn${booster}
        mos ${t}_tail p 3.2 0.5 1 ${t}_tail vbp avdd
        mos ${t}_sense p 10 0.5 1 ${t}_fold_s $sense ${t}_tail s
        mos ${t}_ref p 10 0.5 1 ${t}_fold_r vrefn ${t}_tail s
        mos ${t}_sink_s n 6 1 1 ${t}_fold_s vbn avss s
        mos ${t}_sink_r n 6 1 1 ${t}_fold_r vbn avss s
        mos ${t}_cas_s n 3 0.5 1 $out vcn ${t}_fold_s
        mos ${t}_cas_r n 3 0.5 1 ${t}_mirror vcn ${t}_fold_r
        mos ${t}_load_s p 4 1 1 $out ${t}_mirror avdd
        mos ${t}_load_r p 4 1 1 ${t}_mirror ${t}_mirror avdd
    }

    # in both kinds of booster the upper strap of each device is chosen so that every net inside
    # the booster leaves the row on one side only and stays a short track in one channel. a net
    # that leaves on both sides gets a trunk, and the long tracks to the trunks coupled the
    # folding nodes by up to 48 fF and cost the booster loops about 20 degrees of phase margin
    foreach booster {pp pn} sense {spp spn} out {gpp gpn} {
        set t bp${booster}
        mos ${t}_tail n 6 1 1 ${t}_tail vbn avss
        mos ${t}_sense n 10 0.5 1 ${t}_fold_s $sense ${t}_tail s
        mos ${t}_ref n 10 0.5 1 ${t}_fold_r vrefp ${t}_tail s
        mos ${t}_src_s p 4.8 0.5 1 ${t}_fold_s vbp avdd s
        mos ${t}_src_r p 4.8 0.5 1 ${t}_fold_r vbp avdd s
        mos ${t}_cas_s p 3 0.5 1 $out vcp ${t}_fold_s
        mos ${t}_cas_r p 3 0.5 1 ${t}_mirror vcp ${t}_fold_r
        mos ${t}_guard n 3 0.5 1 $out vguard ${t}_load
        mos ${t}_load_s n 3 1 1 ${t}_load ${t}_mirror avss s
        mos ${t}_load_r n 3 1 1 ${t}_mirror ${t}_mirror avss
    }

    # nmos sinks and cascodes
    row
    mos sinkp n 90 1 9 snp vbn avss s down
    mos cmp n 80 1 8 snp cmfb avss s down
    mos ncasp n 120 0.5 12 dnp gnp snp
    mos ncasn n 120 0.5 12 dnn gnn snn
    mos cmn n 80 1 8 snn cmfb avss s down
    mos sinkn n 90 1 9 snn vbn avss s down

    # nmos guards
    row
    mos gdp n 160 0.5 16 outp vguard dnp d down
    mos gdn n 160 0.5 16 outn vguard dnn d down

    # pmos sources and cascodes
    row
    mos srcp p 240 0.5 30 spp vbp avdd d down
    mos casp p 200 0.5 20 outp gpp spp s down
    mos casn p 200 0.5 20 outn gpn spn s down
    mos srcn p 240 0.5 30 spn vbp avdd d down

    # input pair as a b b a with dummies, and the c3 switches that open onto x
    row
    mos sw_c3x_n_p n 1 0.45 1 xp p1a c3t_p d down
    mos sw_c3x_p_p p 2 0.4 1 xp p1ab c3t_p d down
    mos dummy_l n 20 0.5 2 avss avss avss d up
    mos inp_a n 90 0.5 9 spn xp tail s up
    mos inn_a n 90 0.5 9 spp xn tail s up
    mos inn_b n 90 0.5 9 spp xn tail s up
    mos inp_b n 90 0.5 9 spn xp tail s up
    mos dummy_r n 20 0.5 2 avss avss avss d up
    mos sw_c3x_p_n p 2 0.4 1 xn p1ab c3t_n d down
    mos sw_c3x_n_n n 1 0.45 1 xn p1a c3t_n d down

    # device cells and row widths

    set device_gap 1.2
    set row_widths {}
    foreach devices $rows {
        set width 0.0
        foreach device $devices {
            dict with device {
                set cell [mos_cell $type $w $l $nf]
            }
            lassign $cell_box($cell) x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + $device_gap}]
        }
        lappend row_widths [expr {$width - $device_gap}]
    }

    # stubs: each device terminal leaves on metal3, up or down, to a metal4 track of its
    # channel. channel r lies below row r, so channel [llength $rows] is above the top row.
    # a stub is {net x y row dir device alternatives kind}, with y relative to the row centre

    set stubs {}
    set straps {}
    set device_centre [dict create]

    proc add_stub {net x y row dir device alternatives kind} {
        lappend ::stubs [list $net $x $y $row $dir $device $alternatives $kind]
    }

    proc farthest {candidates taken} {
        set best [lindex $candidates 0]
        set best_distance -1
        foreach candidate $candidates {
            set distance 1e9
            foreach x $taken {
                set distance [expr {min($distance, abs($candidate - $x))}]
            }
            if {$distance > $best_distance} {
                set best $candidate
                set best_distance $distance
            }
        }
        return $best
    }

    proc place_row {index x_left} {
        set x $x_left
        set placed {}
        foreach device [lindex $::rows $index] {
            dict with device {}
            set cell [mos_cell $type $w $l $nf]
            lassign $::cell_box($cell) bx1 by1 bx2 by2
            lassign $::ring_box($cell) rx1 ry1 rx2 ry2
            set cx [expr {$x - $bx1}]
            set x [expr {$cx + $bx2 + $::device_gap}]
            dict set device cell $cell
            dict set device cx $cx
            lappend placed $device

            set pitch [expr {$l + 0.38}]
            set strips {d {} s {}}
            for {set k 0} {$k <= $nf} {incr k} {
                dict lappend strips [expr {$k % 2 ? "s" : "d"}] [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            }
            if {$nf == 1} {
                set fingers [list [expr {$cx - $pitch / 2.0 + 0.12}] [expr {$cx + $pitch / 2.0 - 0.12}]]
            } else {
                set fingers {}
                for {set k 0} {$k < $nf} {incr k} {
                    lappend fingers [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
                }
            }
            set lower [expr {$upper eq "d" ? "s" : "d"}]
            set id "$index:$name"
            dict set ::device_centre $id [list $cx $nf]
            set strap_y [expr {$w / 4.0}]
            set gate_y [expr {$w / 2.0 + 0.6}]
            set corners [list [expr {$cx + $rx1}] [expr {$cx + $rx2}]]

            lappend ::straps [list $index [dict get $strips $upper] $strap_y $w]
            lappend ::straps [list $index [dict get $strips $lower] [expr {-$strap_y}] $w]

            # stubs in each direction: strap first, then the gate and the ring as far from it as they go
            foreach dir {up down} {
                set sign [expr {$dir eq "up" ? 1 : -1}]
                set terminal [expr {$dir eq "up" ? $upper : $lower}]
                set candidates [dict get $strips $terminal]
                set taken [list [lindex $candidates 0]]
                add_stub [set $terminal] [lindex $candidates 0] [expr {$sign * $strap_y}] $index $dir $id $candidates strap
                if {$gate eq $dir} {
                    set xg [farthest $fingers $taken]
                    lappend taken $xg
                    add_stub $g $xg [expr {$sign * $gate_y}] $index $dir $id $fingers gate
                }
                if {$ring eq $dir} {
                    set xr [farthest $corners $taken]
                    add_stub [body $type] $xr [expr {$sign * $ry2}] $index $dir $id $corners ring
                }
            }
        }
        lset ::rows $index $placed
    }

    # capacitor arrays, x absolute and y above the array base. a unit is
    # {cx dy w top bottom mode}: mode island takes the top plate down beside the unit,
    # mode x leaves it to the x wiring on TopMetal1

    set units {}
    set cds_w 12.86
    set cds_gap_x 5.0
    set cds_gap_y 8.0
    set cds_px [expr {$cds_w + $cds_gap_x}]
    set cds_py [expr {$cds_w + $cds_gap_y}]
    set trim_w 1.15
    set trim_px 4.0
    set trim_py 3.2
    set array_margin 2.0

    # trim units of each side: pairs about the centre, weighted by the ruler sequence so that
    # every bit keeps its centroid on the centre of its own array
    proc trim_order {} {
        set order {}
        for {set r 0} {$r < 4} {incr r} {
            for {set c 0} {$c < 8} {incr c} {
                lappend order [list $r [expr {$r % 2 ? 7 - $c : $c}]]
            }
        }
        set bits {}
        set index 0
        foreach position $order {
            incr index
            set zeros 0
            while {($index >> $zeros) % 2 == 0} {incr zeros}
            lappend bits [list $position [expr {6 - $zeros}]]
        }
        return $bits
    }

    proc trim_array {side x0} {
        set grid [dict create]
        foreach entry [trim_order] {
            lassign $entry position bit
            lassign $position r c
            set mirror [list [expr {7 - $r}] [expr {7 - $c}]]
            if {$bit == 1} {
                dict set grid $position 0
                dict set grid $mirror 1
            } else {
                dict set grid $position $bit
                dict set grid $mirror $bit
            }
        }
        dict for {position bit} $grid {
            lassign $position r c
            set cx [expr {$x0 + $c * $::trim_px}]
            set dy [expr {$::array_margin + 1.2 + $r * $::trim_py}]
            lappend ::units [list $cx $dy $::trim_w x$side plate_$side$bit x]
        }
    }

    set trim_p_x0 0.0
    trim_array p $trim_p_x0
    set trim_top [expr {$array_margin + 1.2 + 7 * $trim_py + 1.175}]

    set xp_bar [expr {$trim_p_x0 + 7 * $trim_px + 4.3}]
    set cds_x0 [expr {$xp_bar + 6.0 + $cds_w / 2.0}]

    # inner 4 x 11 units of both sides, point-symmetric about the centre, in a ring of dummies.
    # c3 sits in the centre column with only xn units beside it, so xn sees both outputs
    # alike and xp sees neither
    set cds_rows {
        {a b a b b N b a b a b}
        {a b a P2 N2 P N2 P2 a b a}
        {a b a P2 N2 P N2 P2 a b a}
        {b a b a b N b b a b a}
    }
    set cds_kinds {
        a  {xp c1b_p x}
        b  {xn c1b_n x}
        P2 {xp c2b_p x}
        N2 {xn c2b_n x}
        P  {c3t_p outn island}
        N  {c3t_n outp island}
        D  {avss avss island}
    }
    for {set r -1} {$r <= 4} {incr r} {
        for {set c -1} {$c <= 11} {incr c} {
            if {$r < 0 || $r > 3 || $c < 0 || $c > 10} {
                set kind D
            } else {
                set kind [lindex $cds_rows [expr {3 - $r}] $c]
            }
            lassign [dict get $cds_kinds $kind] top bottom mode
            set cx [expr {$cds_x0 + ($c + 1) * $cds_px}]
            set dy [expr {$array_margin + $cds_w / 2.0 + ($r + 1) * $cds_py}]
            lappend units [list $cx $dy $cds_w $top $bottom $mode]
        }
    }
    set cds_right [expr {$cds_x0 + 12 * $cds_px + $cds_w / 2.0}]
    set xn_bar [expr {$cds_right + 3.2}]

    set trim_n_x0 [expr {$xn_bar + 3.8}]
    trim_array n $trim_n_x0

    # cmfb capacitors
    set x [expr {$trim_n_x0 + 7 * $trim_px + 1.675 + 5.0}]
    foreach {w top bottom} {20 top_p bot_p 11.55 cmfb outp 11.55 cmfb outn 20 top_n bot_n} {
        set cx [expr {$x + $w / 2.0}]
        lappend units [list $cx [expr {$array_margin + 10.0}] $w $top $bottom island]
        set x [expr {$cx + $w / 2.0 + 5.0}]
    }
    set arrays_right [expr {$x - 5.0 + 1.1}]

    # connection points of each unit: the bottom plate through a tab on its lower right corner,
    # the top plate through an island in the gap on its left
    proc unit_points {unit} {
        lassign $unit cx dy w top bottom mode
        set half [expr {$w / 2.0}]
        set points [list [list $bottom [expr {$cx + $half + 0.95}] [expr {$dy - $half}] tab]]
        if {$mode eq "island"} {
            set gap [expr {$w > 5 ? 2.5 : 1.6}]
            lappend points [list $top [expr {$cx - $half - $gap}] [expr {$dy - 0.7}] island]
        }
        return $points
    }

    # every track and line of a switched plate of c1, c2 or c3 runs between grounded ones,
    # because charge coupled onto these plates reaches x
    set switched {c1b_p c2b_p c3t_p c1b_n c2b_n c3t_n}

    proc shielded {order} {
        set result {}
        foreach net $order {
            set sensitive [expr {$net in $::switched}]
            if {$sensitive && [lindex $result end] ni {avss shield}} {
                lappend result shield
            }
            if {$net eq "avss" && [lindex $result end] eq "shield"} {
                set result [lreplace $result end end]
            }
            lappend result $net
            if {$sensitive} {
                lappend result shield
            }
        }
        return $result
    }

    # metal3 lines under each unit column, one a net, with a grounded line beside each
    # switched plate
    proc line_position {cx w index} {
        if {$w < 5} {
            return [expr {$cx - 1.5 + $index * 0.5}]
        }
        return [expr {$cx - $w / 2.0 + 0.6 + $index * 0.8}]
    }

    proc line_x {cx w net} {
        return [line_position $cx $w [lsearch -exact [dict get $::lines [list $cx $w]] $net]]
    }

    # trim lines keep the order of the bits, so that every column has the same pattern
    set lines [dict create]
    foreach unit $units {
        lassign $unit cx dy w
        set key [list $cx $w]
        if {$w < 5} {
            if {![dict exists $lines $key]} {
                set side [string index [lindex $unit 3] 1]
                dict set lines $key [lmap bit {0 1 2 3 4 5 6} {string cat plate_ $side $bit}]
            }
            continue
        }
        foreach point [unit_points $unit] {
            set net [lindex $point 0]
            if {![dict exists $lines $key] || $net ni [dict get $lines $key]} {
                dict lappend lines $key $net
            }
        }
    }
    dict for {key nets} $lines {
        dict set lines $key [shielded $nets]
    }

    set drops {}
    set column_top [dict create]
    foreach unit $units {
        lassign $unit cx dy w
        set key [list $cx $w]
        foreach point [unit_points $unit] {
            lassign $point net px py kind
            lappend drops [list $net [line_x $cx $w $net] $px $py $kind $w]
            if {![dict exists $column_top $key] || [dict get $column_top $key] < $py} {
                dict set column_top $key $py
            }
        }
    }

    # rows centred under the cds array

    set centre [expr {$cds_x0 + 6 * $cds_px}]
    set nrows [llength $rows]
    for {set index 0} {$index < $nrows} {incr index} {
        place_row $index [expr {$centre - [lindex $row_widths $index] / 2.0}]
    }
    set x_channel $nrows
    set array_channel [expr {$nrows + 1}]

    # channel contents: for every channel the nets from below (up stubs), from above
    # (down stubs and array lines) and any extra points that a track must reach

    proc stub_channel {stub} {
        lassign $stub net x y row dir
        return [expr {$dir eq "up" ? $row + 1 : $row}]
    }

    set channel_nets [dict create]
    proc channel_add {channel net side} {
        if {![dict exists $::channel_nets $channel $net]} {
            dict set ::channel_nets $channel $net {}
        }
        set sides [dict get $::channel_nets $channel $net]
        if {$side ni $sides} {
            dict set ::channel_nets $channel $net [lappend sides $side]
        }
    }
    foreach stub $stubs {
        lassign $stub net x y row dir
        channel_add [stub_channel $stub] $net [expr {$dir eq "up" ? "below" : "above"}]
    }
    foreach drop $drops {
        channel_add $array_channel [lindex $drop 0] above
    }

    # nets that leave their channel get a metal5 trunk on the right; so do the ports
    set ports {inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab avdd avss}
    set local_ports {}
    foreach side {p n} {
        foreach bit {0 1 2 3 4 5 6} {
            lappend local_ports plate_$side$bit
        }
    }
    set count [dict create]
    dict for {channel nets} $channel_nets {
        foreach net [dict keys $nets] {
            dict incr count $net
        }
    }
    set trunk_nets {}
    foreach net [lsort [dict keys $count]] {
        if {$net in {xp xn} || $net in $local_ports} continue
        if {[dict get $count $net] > 1 || $net in $ports} {
            lappend trunk_nets $net
        }
    }
    foreach net $ports {
        if {![dict exists $count $net]} {
            error "port $net reaches no channel"
        }
    }
    dict for {net n} $count {
        if {$n == 1 && $net ni $ports && $net ni $local_ports && $net ni {xp xn}} {
            set total 0
            foreach stub $stubs {
                if {[lindex $stub 0] eq $net} {incr total}
            }
            foreach drop $drops {
                if {[lindex $drop 0] eq $net} {incr total}
            }
            if {$total < 2} {
                error "net $net has a single connection"
            }
        }
    }

    proc is_power {net} {
        return [expr {$net in {avss avdd}}]
    }

    # track order: nets from below at the bottom, shared nets next, nets from above on top.
    # the x channel is fixed, with x between grounded shields
    proc track_order {channel} {
        if {$channel == $::x_channel} {
            return {avss tail avss xp avss xn avss}
        }
        set below {}
        set both {}
        set above {}
        dict for {net sides} [dict get $::channel_nets $channel] {
            if {[llength $sides] == 2} {
                lappend both $net
            } elseif {$sides eq "below"} {
                lappend below $net
            } else {
                lappend above $net
            }
        }
        return [shielded [concat [lsort $below] [lsort $both] [lsort $above]]]
    }

    proc track_width {net} {
        return [expr {[is_power $net] ? 0.8 : 0.4}]
    }
    set track_space 0.5
    set channel_margin 1.0

    # vertical plan from the bottom: channel 0, row 0, channel 1, ..., x channel, array channel
    set y $channel_margin
    set tracks [dict create]
    set row_y {}
    for {set channel 0} {$channel <= $array_channel} {incr channel} {
        set order [track_order $channel]
        set previous 0.0
        set entries {}
        foreach net $order {
            set width [track_width $net]
            if {$net eq "shield"} {
                set net avss
                set width 0.4
            }
            if {$previous > 0} {
                set y [expr {$y + $previous / 2.0 + $track_space + $width / 2.0}]
            } else {
                set y [expr {$y + $width / 2.0}]
            }
            lappend entries [list $net [snap $y] $width]
            set previous $width
        }
        dict set tracks $channel $entries
        set y [expr {$y + $previous / 2.0 + $channel_margin}]
        if {$channel < $nrows} {
            set half 0.0
            foreach device [lindex $rows $channel] {
                lassign $cell_box([dict get $device cell]) x1 y1 x2 y2
                set half [expr {max($half, $y2)}]
            }
            set centre_y [snap [expr {$y + $half}]]
            lappend row_y $centre_y
            set y [expr {$centre_y + $half + $channel_margin}]
        }
    }
    set array_base [expr {$y + 1.0}]

    # the track a stub ends on: the first one of its net that it meets
    proc stub_track {stub} {
        lassign $stub net x y row dir
        set channel [stub_channel $stub]
        set found {}
        foreach entry [dict get $::tracks $channel] {
            if {[lindex $entry 0] eq $net} {
                lappend found [lindex $entry 1]
            }
        }
        if {$found eq ""} {
            error "no track for $net in channel $channel"
        }
        return [expr {$dir eq "up" ? [tcl::mathfunc::min {*}$found] : [tcl::mathfunc::max {*}$found]}]
    }

    # stub clashes: two stubs of different nets in one channel must not share x where their
    # spans overlap, and stubs of one device in one direction keep apart

    proc stub_span {stub} {
        lassign $stub net x y row dir
        set start [expr {[lindex $::row_y $row] + $y}]
        set end [stub_track $stub]
        return [list [expr {min($start, $end) - 0.3}] [expr {max($start, $end) + 0.3}]]
    }

    proc clashes {index x} {
        set stub [lindex $::stubs $index]
        lassign $stub net - y row dir device
        set channel [stub_channel $stub]
        lassign [stub_span $stub] low high
        set found {}
        set other_index -1
        foreach other $::stubs {
            incr other_index
            if {$other_index == $index} continue
            lassign $other other_net other_x - - other_dir other_device
            if {$other_device eq $device && $other_dir eq $dir} {
                if {abs($other_x - $x) < 0.55} {lappend found $other_index}
                continue
            }
            if {[stub_channel $other] != $channel} continue
            if {abs($other_x - $x) >= 0.7} continue
            if {$other_net eq $net && abs($other_x - $x) < 0.001} continue
            lassign [stub_span $other] other_low other_high
            if {$other_high > $low && $other_low < $high} {
                lappend found $other_index
            }
        }
        return $found
    }

    for {set pass 0} {$pass < 4} {incr pass} {
        set moved 0
        for {set index 0} {$index < [llength $stubs]} {incr index} {
            set stub [lindex $stubs $index]
            if {[clashes $index [lindex $stub 1]] eq ""} continue
            foreach x [lsort -real [lindex $stub 6]] {
                if {[clashes $index $x] eq ""} {
                    lset stubs $index 1 $x
                    incr moved
                    break
                }
            }
        }
        if {$moved == 0} break
    }
    set unresolved {}
    for {set index 0} {$index < [llength $stubs]} {incr index} {
        if {[clashes $index [lindex $stubs $index 1]] ne ""} {
            lappend unresolved [lrange [lindex $stubs $index] 0 5]
        }
    }
    if {$unresolved ne ""} {
        error "stubs clash: [join $unresolved \n]"
    }

    # drawing starts here

    foreach unit $units {
        cap_cell [lindex $unit 2]
    }
    load core -silent

    # devices and their straps
    for {set index 0} {$index < $nrows} {incr index} {
        foreach device [lindex $rows $index] {
            place [dict get $device cell] [dict get $device cx] [lindex $row_y $index]
        }
    }
    foreach strap $straps {
        lassign $strap index strips y w
        set y [expr {[lindex $row_y $index] + $y}]
        foreach x $strips {
            pad m2 $x $y 0.3
            pad via2 $x $y 0.2
        }
        set x1 [expr {[tcl::mathfunc::min {*}$strips] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$strips] + 0.2}]
        hwire m3 $y $x1 $x2 [expr {min(0.4, $w / 4.0)}]
    }

    # stubs and the points that each track must reach
    set points [dict create]
    proc reach {channel net x} {
        dict lappend ::points [list $channel $net] $x
    }
    foreach stub $stubs {
        lassign $stub net x y row dir device alternatives kind
        set y [expr {[lindex $row_y $row] + $y}]
        switch $kind {
            gate {
                # the pad reaches over the generator's own pad at the finger centre
                lassign [dict get $device_centre $device] centre fingers
                if {$fingers > 1} {set centre $x}
                set x1 [expr {min($x, $centre) - 0.15}]
                set x2 [expr {max($x, $centre) + 0.15}]
                rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
                pad m3 $x $y 0.3
                pad via2 $x $y 0.2
            }
            ring {
                stack 1 3 $x $y
            }
        }
        set track [stub_track $stub]
        set end [expr {$dir eq "up" ? $track + 0.2 : $track - 0.2}]
        vwire m3 $x $y $end 0.28
        cut 3 $x $track
        reach [stub_channel $stub] $net $x
    }

    # capacitor units and their connections down to the array channel
    proc bus_y {net} {
        foreach entry [dict get $::tracks $::array_channel] {
            if {[lindex $entry 0] eq $net} {
                return [lindex $entry 1]
            }
        }
        error "no bus for $net"
    }

    proc line_cut {x y width} {
        rect m3 [expr {$x - $width / 2.0}] [expr {$y - 0.2}] [expr {$x + $width / 2.0}] [expr {$y + 0.2}]
        pad m4 $x $y 0.3
        pad via3 $x $y 0.2
    }

    foreach unit $units {
        lassign $unit cx dy w top bottom mode
        set cy [expr {$array_base + $dy}]
        set half [expr {$w / 2.0}]
        place [cap_cell $w] $cx $cy

        # bottom plate tab, clear of the mim by more than the via4 spacing
        rect m5 [expr {$cx + $half + 0.5}] [expr {$cy - $half - 0.6}] \
            [expr {$cx + $half + 1.1}] [expr {$cy - $half + 0.5}]

        if {$mode eq "island"} {
            set gap [expr {$w > 5 ? 2.5 : 1.6}]
            set xi [expr {$cx - $half - $gap}]
            rect m5 [expr {$xi - 0.5}] [expr {$cy - 1.1}] [expr {$xi + 0.5}] [expr {$cy + 0.9}]
            cut 5 $xi [expr {$cy + 0.35}]
            rect m6 $xi [expr {$cy + 0.35 - 0.82}] [expr {$cx - $half + 1.0}] [expr {$cy + 0.35 + 0.82}]
        }
    }

    set line_points [dict create]
    foreach drop $drops {
        lassign $drop net lx px py kind w
        set py [expr {$array_base + $py}]
        cut 4 $px $py
        hwire m4 $py $px $lx 0.4
        dict lappend line_points [list $lx $net $w] $py
    }
    dict for {key ys} $line_points {
        lassign $key lx net w
        set width [expr {$w < 5 ? 0.24 : 0.3}]
        set bus [bus_y $net]
        vwire m3 $lx [expr {$bus - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $width
        foreach py $ys {
            line_cut $lx $py $width
        }
        line_cut $lx $bus $width
        reach $array_channel $net $lx
    }

    # grounded lines run as high as the highest drop of their column
    set bus [bus_y avss]
    dict for {key nets} $lines {
        set index 0
        foreach net $nets {
            if {$net eq "shield"} {
                set lx [line_position {*}$key $index]
                vwire m3 $lx [expr {$bus - 0.2}] [expr {$array_base + [dict get $column_top $key] + 0.2}] 0.3
                line_cut $lx $bus 0.3
                reach $array_channel avss $lx
            }
            incr index
        }
    }

    # where a switched line passes under a unit of the other side, a grounded metal4 strip
    # between the two covers it and its grounded neighbours, clear of the drops at the unit's
    # lower edge and at its island
    proc plate_side {net} {
        switch -glob $net {
            outn - *_p {return p}
            outp - *_n {return n}
        }
        return ""
    }
    dict for {key ys} $line_points {
        lassign $key lx net w
        if {$net ni $switched} continue
        set line_top [tcl::mathfunc::max {*}$ys]
        foreach unit $units {
            lassign $unit cx dy uw top bottom mode
            if {$uw != $w || abs($lx - $cx) > $w / 2.0} continue
            if {[plate_side $bottom] in [list "" [plate_side $net]]} continue
            set cy [expr {$array_base + $dy}]
            set half [expr {$w / 2.0}]
            if {$cy > $line_top} continue
            set bands [list [expr {$cy - $half + 0.55}] [expr {$cy + $half + 0.6}]]
            if {$mode eq "island"} {
                set bands [list [lindex $bands 0] [expr {$cy - 1.25}] [expr {$cy - 0.15}] [lindex $bands 1]]
            }
            foreach {y1 y2} $bands {
                rect m4 [expr {$lx - 0.95}] $y1 [expr {$lx + 0.95}] $y2
                foreach side {-0.8 0.8} {
                    pad via3 [expr {$lx + $side}] [expr {($y1 + $y2) / 2.0}] 0.2
                }
            }
        }
    }

    # x on TopMetal1: stubs from the units to tracks in the row gaps, bars down the sides of
    # the cds array, the trim plates in columns, and a grounded metal5 shield under all of it

    proc cds_row_y {r} {
        return [expr {$::array_base + $::array_margin + $::cds_w / 2.0 + ($r + 1) * $::cds_py}]
    }
    proc gap_track {k} {
        set low [expr {[cds_row_y [expr {$k - 1}]] + $::cds_w / 2.0}]
        set high [expr {[cds_row_y $k] - $::cds_w / 2.0}]
        return [list [expr {($low + $high) / 2.0}] $low $high]
    }

    # the gaps take xn and xp in turn, so the two never run side by side; every row has a
    # gap of each above or below it
    set x_tracks [dict create]
    foreach unit $units {
        lassign $unit cx dy w top bottom mode
        if {$mode ne "x" || $w < 5} continue
        set cy [expr {$array_base + $dy}]
        set r [expr {int(round(($dy - $array_margin - $w / 2.0) / $cds_py)) - 1}]
        set k [expr {($r % 2 == 0) == ($top eq "xp") ? $r + 1 : $r}]
        set y [lindex [gap_track $k] 0]
        if {$k > $r} {
            rect m6 [expr {$cx - 1.0}] [expr {$cy + $w / 2.0 - 1.0}] [expr {$cx + 1.0}] [expr {$y + 0.82}]
        } else {
            rect m6 [expr {$cx - 1.0}] [expr {$y - 0.82}] [expr {$cx + 1.0}] [expr {$cy - $w / 2.0 + 1.0}]
        }
        dict lappend x_tracks [list $top $y] $cx
    }
    set xp_top 0
    set xn_top 0
    dict for {key xs} $x_tracks {
        lassign $key net y
        if {$net eq "xp"} {
            hwire m6 $y [expr {$xp_bar - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] 1.64
            set xp_top [expr {max($xp_top, $y)}]
        } else {
            hwire m6 $y [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$xn_bar + 1.0}] 1.64
            set xn_top [expr {max($xn_top, $y)}]
        }
    }

    # xn takes three gap tracks and xp two, so xp gets one more length over a shield of its
    # own above the top dummy row. the length is set from the extraction of make layout, where
    # 158 um leaves the summed wiring capacitance of xp and xn within 0.1 fF
    set balance_length 158.0
    set balance_y [lindex [gap_track 5] 0]
    set balance_end [expr {$xp_bar + $balance_length}]
    hwire m6 $balance_y [expr {$xp_bar - 1.0}] $balance_end 1.64
    set xp_top $balance_y

    # trim plates: a TopMetal1 column over each column of units, joined along the top to the bar
    set trim_bar [expr {$array_base + $trim_top + 1.6}]
    foreach x0 [list $trim_p_x0 $trim_n_x0] bar [list $xp_bar $xn_bar] {
        for {set c 0} {$c < 8} {incr c} {
            set cx [expr {$x0 + $c * $trim_px}]
            vwire m6 $cx [expr {$array_base + $array_margin + 1.2 - 0.82}] [expr {$trim_bar + 0.82}] 1.64
        }
        set x_last [expr {$x0 + 7 * $trim_px}]
        hwire m6 $trim_bar [expr {min($x0, $bar) - 0.82}] [expr {max($x_last, $bar) + 0.82}] 1.64
    }

    # bars down to the x channel, where x drops to metal4
    foreach net {xp xn} bar [list $xp_bar $xn_bar] top [list $xp_top $xn_top] {
        foreach entry [dict get $tracks $x_channel] {
            if {[lindex $entry 0] eq $net} {set y [lindex $entry 1]}
        }
        rect m5 [expr {$bar - 0.31}] [expr {$y - 0.31}] [expr {$bar + 0.31}] [expr {$y + 1.11}]
        cut 4 $bar $y
        cut 5 $bar [expr {$y + 0.8}]
        rect m6 [expr {$bar - 1.0}] [expr {$y + 0.8 - 0.82}] [expr {$bar + 1.0}] \
            [expr {max($top, $trim_bar) + 0.82}]
        reach $x_channel $net $bar
    }

    # shield: metal5 under the bars from the array channel up, across every row gap and under
    # the balance track
    set shield_bottom [expr {[lindex [dict get $tracks $array_channel] 0 1] - 0.5}]
    set shield_top [lindex [gap_track 4] 2]
    foreach bar [list $xp_bar $xn_bar] top [list [lindex [gap_track 5] 2] $shield_top] {
        rect m5 [expr {$bar - 1.5}] $shield_bottom [expr {$bar + 1.5}] [expr {$top - 1.3}]
        reach $array_channel avss $bar
        set avss_bus [bus_y avss]
        cut 4 $bar $avss_bus
    }
    for {set k 0} {$k <= 4} {incr k} {
        lassign [gap_track $k] - low high
        rect m5 [expr {$xp_bar - 1.5}] [expr {$low + 1.3}] [expr {$xn_bar + 1.5}] [expr {$high - 1.3}]
    }
    lassign [gap_track 5] - low high
    rect m5 [expr {$xp_bar - 1.5}] [expr {$low + 1.3}] [expr {$balance_end + 1.5}] [expr {$high - 1.3}]

    # grounded metal5 walls between the bottom plates of neighbouring columns, beside the
    # wide plate at its 0.6 um space and clear of the islands, joined by the row gap shields
    set plate_half [expr {$cds_w / 2.0 + 0.6}]
    set wall_low [expr {[cds_row_y -1] - $plate_half}]
    set wall_high [expr {[cds_row_y 4] + $plate_half}]
    for {set c -1} {$c < 11} {incr c} {
        set x2 [expr {$cds_x0 + ($c + 2) * $cds_px - $plate_half - 0.6}]
        rect m5 [expr {$x2 - 0.5}] $wall_low $x2 $wall_high
    }

    # metal5 trunks on the right
    set right $arrays_right
    foreach devices $rows {
        set device [lindex $devices end]
        lassign $cell_box([dict get $device cell]) x1 y1 x2 y2
        set right [expr {max($right, [dict get $device cx] + $x2)}]
    }
    set left [expr {$trim_p_x0 - 2.0}]
    foreach devices $rows {
        set device [lindex $devices 0]
        lassign $cell_box([dict get $device cell]) x1 y1 x2 y2
        set left [expr {min($left, [dict get $device cx] + $x1)}]
    }

    proc trunk_width {net} {
        return [expr {[is_power $net] ? 2.0 : 0.5}]
    }

    # ground first, then the switched plates with a grounded metal5 stripe beside each
    set trunk_order [list avss]
    foreach net $switched {
        if {$net in $trunk_nets} {
            lappend trunk_order shield $net
        }
    }
    lappend trunk_order shield
    foreach net $trunk_nets {
        if {$net ni $trunk_order} {
            lappend trunk_order $net
        }
    }
    set trunk_x [dict create]
    set shield_x {}
    set x [expr {$right + 3.0}]
    foreach net $trunk_order {
        set width [expr {$net eq "shield" ? 0.5 : [trunk_width $net]}]
        set x [expr {$x + $width / 2.0}]
        if {$net eq "shield"} {
            lappend shield_x $x
        } else {
            dict set trunk_x $net $x
        }
        set x [expr {$x + $width / 2.0 + 0.6}]
    }

    # metal4 tracks, each from its first to its last point, or on to its trunk
    set trunk_span [dict create]
    set shield_top [tcl::mathfunc::max {*}$shield_x]
    dict for {channel entries} $tracks {
        set spans {}
        foreach entry $entries {
            lassign $entry net y width
            set xs {}
            if {[dict exists $points [list $channel $net]]} {
                set xs [dict get $points [list $channel $net]]
            }
            if {($channel == $x_channel && $net ni {xp xn}) || $net in $local_ports} {
                lappend xs [expr {$left + 0.5}]
            }
            if {[dict exists $trunk_x $net]} {
                set xt [dict get $trunk_x $net]
                lappend xs $xt
                dict lappend trunk_span $net $y
                if {[is_power $net]} {
                    pad m4 $xt $y $width
                    pad m5 $xt $y $width
                    pad via4 $xt $y [expr {$width - 0.2}]
                } else {
                    cut 4 $xt $y
                }
            }
            if {[llength $xs] < 2 && ![dict exists $trunk_x $net]} {
                error "track $net in channel $channel has one point"
            }
            lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }

        # ground tracks cover the switched tracks beside them and reach every trunk stripe
        set index 0
        foreach entry $entries span $spans {
            lassign $entry net y width
            lassign $span x1 x2
            if {$net eq "avss"} {
                foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
                    if {[lindex $entries $neighbour 0] in $switched} {
                        lassign [lindex $spans $neighbour] n1 n2
                        set x1 [expr {min($x1, $n1)}]
                        set x2 [expr {max($x2, $n2)}]
                    }
                }
                set x2 [expr {max($x2, $shield_top)}]
                foreach stripe $shield_x {
                    cut 4 $stripe $y
                }
            }
            hwire m4 $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $width
            incr index
        }
    }

    # grounded stripes beside the switched trunks, across every ground track
    set shield_low 1e9
    set shield_high -1e9
    foreach net $switched {
        if {[dict exists $trunk_span $net]} {
            set ys [dict get $trunk_span $net]
            set shield_low [expr {min($shield_low, [tcl::mathfunc::min {*}$ys] - 0.5)}]
            set shield_high [expr {max($shield_high, [tcl::mathfunc::max {*}$ys] + 1.0)}]
        }
    }
    foreach avss_y [dict get $trunk_span avss] {
        set shield_low [expr {min($shield_low, $avss_y - 0.2)}]
        set shield_high [expr {max($shield_high, $avss_y + 0.2)}]
    }
    foreach stripe $shield_x {
        vwire m5 $stripe $shield_low $shield_high 0.5
    }

    dict for {net ys} $trunk_span {
        set xt [dict get $trunk_x $net]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        vwire m5 $xt [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] $top [trunk_width $net]
        if {$net in $ports} {
            box values [snap [expr {$xt - 0.1}]] [snap [expr {$top - 0.7}]] [snap [expr {$xt + 0.1}]] [snap [expr {$top - 0.5}]]
            label $net c m5
            select area label
            port make
            select clear
        }
    }

    # trim plate ports on their buses, at the left end
    foreach net $local_ports {
        set y [bus_y $net]
        set x [expr {[tcl::mathfunc::min {*}[dict get $points [list $array_channel $net]]]}]
        box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
        label $net c m4
        select area label
        port make
        select clear
    }

} message]} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}

# write out
select top cell
puts "core: [box values]"
foreach cell [concat [array names cell_box] core] {
    load $cell
    save $cell
}
load core
gds write core.gds
quit -noprompt

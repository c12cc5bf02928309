# latch-up tie distance and wide-metal spacing of an SG13G2 layout, on its flattened GDS

namespace eval rules {
    # Layer and datatype numbers under their names in the kit's KLayout layer properties.
    # N+ active is Activ under neither pSD nor nSD.block, and P+ active is Activ under pSD,
    # as the kit's DRC deck derives them. PWell is wherever neither NWell nor PWell.block is
    # drawn. The deck also takes a 1 nm ring at the edge of DigiSub out of PWell, which is
    # left out here.
    variable layer_names {
        activ       Activ.drawing
        psd         pSD.drawing
        nsd_block   nSD.block
        nwell       NWell.drawing
        pwell_block PWell.block
        cont        Cont.drawing
        metal1      Metal1.drawing
        metal2      Metal2.drawing
        metal3      Metal3.drawing
        metal4      Metal4.drawing
        metal5      Metal5.drawing
        topmetal2   TopMetal2.drawing
        ind         IND.drawing
    }
    variable layer_numbers {
        activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21 cont 6/0
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0 ind 27/0
    }

    # LU.b of the SG13G2 layout rules, section 7.2 (Latch-up Guidelines): max. space from any
    # portion of N+ Activ inside PWell to a pSD-PWell tie is 20 um. A tie is P+ Activ in PWell
    # that holds at least one Cont, because a tap without a contact ties nothing. The kit's
    # deck takes every P+ Activ in PWell, so this reading is stricter. Whether the contact
    # reaches the ground net is not known without extraction and is not checked.
    variable lu_b_um 20.0

    # M1.e and M1.f (section 5.16, Metal1), Mn.e and Mn.f (5.17, Metal(n=2-5)) and TM2.bR
    # (5.25, TopMetal2, a recommended rule) of the SG13G2 layout rules, with the values of the
    # kit's DRC deck. Each row is rule, space, width and parallel run in um. The space applies
    # beside the part of a line wider than the width, where the two edges face each other over
    # more than the run. TopMetal2 inside IND does not count as wide, as in the deck.
    variable wide_rules {
        metal1    Metal1    {M1.e 0.22 0.3 1.0   M1.f 0.6 10.0 10.0}
        metal2    Metal2    {M2.e 0.24 0.39 1.0  M2.f 0.6 10.0 10.0}
        metal3    Metal3    {M3.e 0.24 0.39 1.0  M3.f 0.6 10.0 10.0}
        metal4    Metal4    {M4.e 0.24 0.39 1.0  M4.f 0.6 10.0 10.0}
        metal5    Metal5    {M5.e 0.24 0.39 1.0  M5.f 0.6 10.0 10.0}
        topmetal2 TopMetal2 {TM2.bR 5.0 5.0 50.0}
    }

    variable record_names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR 0x06 STRNAME
        0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF 0x0c TEXT 0x0d LAYER
        0x0e DATATYPE 0x0f WIDTH 0x10 XY 0x11 ENDEL 0x12 SNAME 0x13 COLROW 0x14 TEXTNODE
        0x15 NODE 0x16 TEXTTYPE 0x17 PRESENTATION 0x18 SPACING 0x19 STRING 0x1a STRANS
        0x1b MAG 0x1c ANGLE 0x1d UINTEGER 0x1e USTRING 0x1f REFLIBS 0x20 FONTS 0x21 PATHTYPE
        0x22 GENERATIONS 0x23 ATTRTABLE 0x24 STYPTABLE 0x25 STRTYPE 0x26 ELFLAGS 0x27 ELKEY
        0x28 LINKTYPE 0x29 LINKKEYS 0x2a NODETYPE 0x2b PROPATTR 0x2c PROPVALUE 0x2d BOX
        0x2e BOXTYPE 0x2f PLEX 0x30 BGNEXTN 0x31 ENDEXTN 0x32 TAPENUM 0x33 TAPECODE
        0x34 STRCLASS 0x35 RESERVED 0x36 FORMAT 0x37 MASK 0x38 ENDMASKS 0x39 LIBDIRSIZE
        0x3a SRFNAME 0x3b LIBSECUR
    }

    # data type of each record (0 none, 1 bits, 2 int16, 3 int32, 5 real8, 6 string)
    variable record_types {
        HEADER 2 BGNLIB 2 LIBNAME 6 UNITS 5 ENDLIB 0 BGNSTR 2 STRNAME 6 ENDSTR 0 BOUNDARY 0
        PATH 0 SREF 0 AREF 0 TEXT 0 LAYER 2 DATATYPE 2 WIDTH 3 XY 3 ENDEL 0 SNAME 6 COLROW 2
        TEXTNODE 0 NODE 0 TEXTTYPE 2 PRESENTATION 1 STRING 6 STRANS 1 MAG 5 ANGLE 5
        REFLIBS 6 FONTS 6 PATHTYPE 2 GENERATIONS 2 ATTRTABLE 6 STRTYPE 2 ELFLAGS 1 ELKEY 3
        NODETYPE 2 PROPATTR 2 PROPVALUE 6 BOX 0 BOXTYPE 2 PLEX 3 BGNEXTN 3 ENDEXTN 3
        TAPENUM 2 TAPECODE 2 STRCLASS 1 FORMAT 2 MASK 6 ENDMASKS 0 LIBDIRSIZE 2 SRFNAME 6
        LIBSECUR 2
    }
}

# layer map

# Appends low..high to a sorted flat list of disjoint intervals, joining it to the last one
# where they overlap or touch.
proc rules::append_interval {name low high} {
    upvar 1 $name result
    if {[llength $result] && $low <= [lindex $result end]} {
        if {$high > [lindex $result end]} {
            lset result end $high
        }
    } else {
        lappend result $low $high
    }
}

proc rules::read_lyp {path} {
    variable layer_names
    if {[catch {open $path r} handle]} {
        error "cannot read layer map $path: $handle"
    }
    set text [read $handle]
    close $handle
    set sources {}
    foreach {- name source} [regexp -all -inline {<name>([^<]*)</name>\s*<source>([^<]*)</source>} $text] {
        if {[regexp {^\s*(\d+)/(\d+)} $source -> layer datatype]} {
            dict set sources [string trim $name] "[scan $layer %d]/[scan $datatype %d]"
        }
    }
    if {[dict size $sources] == 0} {
        error "layer map $path holds no layer with a name and a source"
    }
    set numbers {}
    foreach {key name} $layer_names {
        if {![dict exists $sources $name]} {
            error "layer map $path has no $name"
        }
        dict set numbers $key [dict get $sources $name]
    }
    return $numbers
}

# GDS reading

proc rules::gds_real {data offset} {
    binary scan $data @${offset}Wu word
    set sign [expr {$word >> 63}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

proc rules::read_gds {path wanted} {
    variable record_names
    variable record_types
    foreach {code name} $record_names {
        set names([expr {$code}]) $name
        if {[dict exists $record_types $name]} {
            set types([expr {$code}]) [dict get $record_types $name]
        }
    }
    if {![file exists $path]} {
        error "no file $path"
    }
    if {[catch {open $path rb} handle]} {
        error "cannot read $path: $handle"
    }
    set data [read $handle]
    close $handle

    set size [string length $data]
    set pos 0
    set state start
    set cells {}
    set dbu_um ""
    set layers {}
    set cell ""
    set element {}
    while {$pos < $size} {
        if {$state eq "done"} {
            # tape padding after ENDLIB is zeros
            if {[string trim [string range $data $pos end] \0] ne ""} {
                error "data after ENDLIB at byte $pos of $path"
            }
            break
        }
        if {$pos + 4 > $size} {
            error "truncated record at byte $pos of $path"
        }
        binary scan $data @${pos}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "garbled record length $length at byte $pos of $path"
        }
        if {$pos + $length > $size} {
            error "truncated record at byte $pos of $path ($length bytes, [expr {$size - $pos}] left)"
        }
        if {![info exists names($type)]} {
            error "unknown record type [format 0x%02x $type] at byte $pos of $path"
        }
        set name $names($type)
        if {[info exists types($type)] && $types($type) != $datatype} {
            error "garbled $name record (data type $datatype) at byte $pos of $path"
        }
        set body [expr {$pos + 4}]
        set count [expr {$length - 4}]

        switch -- $state {
            start {
                if {$name ne "HEADER"} {
                    error "$path is not a GDS file (starts with $name)"
                }
                set state header
            }
            header {
                switch -- $name {
                    BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK -
                    ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR {}
                    UNITS {
                        if {$count != 16} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        set meters [gds_real $data [expr {$body + 8}]]
                        if {!($meters > 1e-13 && $meters < 1e-3)} {
                            error "database unit of $meters m in the UNITS record of $path"
                        }
                        set dbu_um [expr {$meters * 1e6}]
                    }
                    BGNSTR - ENDLIB {
                        if {$dbu_um eq ""} {
                            error "no UNITS before the $name record at byte $pos of $path"
                        }
                        set state lib
                        continue
                    }
                    default {
                        error "unexpected $name record at byte $pos of $path"
                    }
                }
            }
            lib {
                switch -- $name {
                    BGNSTR {
                        set state structure
                        set cell ""
                    }
                    ENDLIB {
                        set state done
                    }
                    default {
                        error "unexpected $name record at byte $pos of $path"
                    }
                }
            }
            structure {
                switch -- $name {
                    STRNAME {
                        set cell [string trimright [string range $data $body [expr {$body + $count - 1}]] \0]
                        if {$cell eq ""} {
                            error "empty cell name at byte $pos of $path"
                        }
                        if {[dict exists $cells $cell]} {
                            error "cell $cell defined twice in $path"
                        }
                        dict set cells $cell {}
                    }
                    STRCLASS {}
                    BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                        if {$cell eq ""} {
                            error "$name record at byte $pos of $path comes before the cell name"
                        }
                        set element [dict create kind $name at $pos]
                        set state element
                    }
                    ENDSTR {
                        if {$cell eq ""} {
                            error "cell without a name before byte $pos of $path"
                        }
                        set state lib
                    }
                    default {
                        error "unexpected $name record at byte $pos of $path"
                    }
                }
            }
            element {
                switch -- $name {
                    LAYER - DATATYPE - TEXTTYPE - BOXTYPE - NODETYPE - PATHTYPE {
                        if {$count != 2} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        binary scan $data @${body}Su value
                        dict set element $name $value
                    }
                    WIDTH - BGNEXTN - ENDEXTN {
                        if {$count != 4} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        binary scan $data @${body}I value
                        dict set element $name $value
                    }
                    XY {
                        if {$count == 0 || $count % 8} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        binary scan $data @${body}I[expr {$count / 4}] points
                        dict set element XY $points
                    }
                    SNAME {
                        dict set element SNAME [string trimright [string range $data $body [expr {$body + $count - 1}]] \0]
                    }
                    STRANS {
                        if {$count != 2} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        binary scan $data @${body}Su value
                        dict set element STRANS $value
                    }
                    MAG - ANGLE {
                        if {$count != 8} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        dict set element $name [gds_real $data $body]
                    }
                    COLROW {
                        if {$count != 4} {
                            error "garbled $name record at byte $pos of $path"
                        }
                        binary scan $data @${body}SuSu columns rows
                        dict set element COLROW [list $columns $rows]
                    }
                    ELFLAGS - PLEX - PRESENTATION - STRING - PROPATTR - PROPVALUE {}
                    ENDEL {
                        set record [add_element $cell $element $wanted $path]
                        switch -- [lindex $record 0] {
                            shapes {
                                set layer [lindex $record 1]
                                if {![info exists shapes($cell,$layer)]} {
                                    dict lappend layers $cell $layer
                                }
                                lappend shapes($cell,$layer) {*}[lindex $record 2]
                            }
                            instance {
                                lappend instances($cell) [lindex $record 1]
                            }
                        }
                        set element {}
                        set state structure
                    }
                    default {
                        error "unexpected $name record at byte $pos of $path inside [dict get $element kind]"
                    }
                }
            }
        }
        incr pos $length
    }
    if {$state ne "done"} {
        error "$path ends before ENDLIB (truncated)"
    }
    if {[dict size $cells] == 0} {
        error "no cell in $path"
    }
    foreach cell [dict keys $cells] {
        set content {}
        if {[dict exists $layers $cell]} {
            foreach layer [dict get $layers $cell] {
                dict set content $layer $shapes($cell,$layer)
            }
        }
        set placed {}
        if {[info exists instances($cell)]} {
            set placed $instances($cell)
        }
        dict set cells $cell [list shapes $content instances $placed]
    }
    return [list $dbu_um $cells]
}

# Returns {shapes layer rectangles}, {instance placement} or nothing for an element that is
# not measured.
proc rules::add_element {cell element wanted path} {
    set kind [dict get $element kind]
    set at "[string tolower $kind] at byte [dict get $element at] in cell $cell of $path"
    switch -- $kind {
        BOUNDARY - PATH - BOX {
            foreach field [list LAYER [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}] XY] {
                if {![dict exists $element $field]} {
                    error "$at has no $field"
                }
            }
            set layer "[dict get $element LAYER]/[dict get $element [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]]"
            if {![dict exists $wanted $layer]} {
                return ""
            }
            set points [dict get $element XY]
            switch -- $kind {
                BOUNDARY - BOX {
                    set rectangles [polygon_rectangles $points "$at on [dict get $wanted $layer]"]
                }
                PATH {
                    set rectangles [path_rectangles $element "$at on [dict get $wanted $layer]"]
                }
            }
            return [list shapes $layer $rectangles]
        }
        SREF - AREF {
            if {![dict exists $element SNAME] || ![dict exists $element XY]} {
                error "$at has no SNAME or XY"
            }
            set strans [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
            if {$strans & 0x0006} {
                error "$at uses an absolute magnification or angle, which is not handled"
            }
            set mirror [expr {($strans & 0x8000) != 0}]
            set magnification [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1.0}]
            set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0.0}]
            set quarter [expr {round($angle / 90.0)}]
            if {abs($angle - 90.0 * $quarter) > 1e-9} {
                error "$at is rotated by $angle degrees; only multiples of 90 are handled"
            }
            set quarter [expr {$quarter % 4}]
            if {!($magnification > 0.0)} {
                error "$at has a magnification of $magnification"
            }
            set points [dict get $element XY]
            set origins {}
            if {$kind eq "SREF"} {
                if {[llength $points] != 2} {
                    error "$at needs one point"
                }
                set origins $points
            } else {
                if {[llength $points] != 6 || ![dict exists $element COLROW]} {
                    error "$at needs COLROW and three points"
                }
                lassign [dict get $element COLROW] columns rows
                if {$columns < 1 || $rows < 1} {
                    error "$at has $columns columns and $rows rows"
                }
                lassign $points x0 y0 x1 y1 x2 y2
                for {set row 0} {$row < $rows} {incr row} {
                    for {set column 0} {$column < $columns} {incr column} {
                        lappend origins \
                            [expr {$x0 + round(double($x1 - $x0) * $column / $columns) + round(double($x2 - $x0) * $row / $rows)}] \
                            [expr {$y0 + round(double($y1 - $y0) * $column / $columns) + round(double($y2 - $y0) * $row / $rows)}]
                    }
                }
            }
            return [list instance [list [dict get $element SNAME] $mirror $magnification $quarter $origins]]
        }
        default {
            return ""
        }
    }
}

# Manhattan polygon split into horizontal slabs, by even-odd crossing of its vertical edges
proc rules::polygon_rectangles {points where} {
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "$where has only $count points"
    }
    if {[lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
        error "$where is not closed"
    }
    if {$count == 5} {
        lassign $points xa ya xb yb xc yc xd yd
        if {($xa == $xb && $yb == $yc && $xc == $xd && $yd == $ya) || ($ya == $yb && $xb == $xc && $yc == $yd && $xd == $xa)} {
            set x1 [expr {min($xa, $xc)}]
            set x2 [expr {max($xa, $xc)}]
            set y1 [expr {min($ya, $yc)}]
            set y2 [expr {max($ya, $yc)}]
            if {$x1 == $x2 || $y1 == $y2} {
                return {}
            }
            return [list $x1 $y1 $x2 $y2]
        }
    }
    set verticals {}
    set ys {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa == $xb} {
            if {$ya != $yb} {
                lappend verticals [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
            }
        } elseif {$ya != $yb} {
            error "$where is not Manhattan (edge from $xa,$ya to $xb,$yb in database units); only Manhattan polygons are measured"
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set verticals [lsort -integer -index 0 $verticals]
    set rectangles {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set y1 [lindex $ys $i]
        set y2 [lindex $ys [expr {$i + 1}]]
        set crossings {}
        foreach edge $verticals {
            lassign $edge x low high
            if {$low <= $y1 && $high >= $y2} {
                lappend crossings $x
            }
        }
        foreach {xa xb} $crossings {
            if {$xb ne "" && $xa < $xb} {
                lappend rectangles $xa $y1 $xb $y2
            }
        }
    }
    return $rectangles
}

proc rules::path_rectangles {element where} {
    set type [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
    set width [expr {[dict exists $element WIDTH] ? abs([dict get $element WIDTH]) : 0}]
    if {$width == 0} {
        return {}
    }
    if {$width % 2} {
        error "$where has an odd width of $width database units, which is not handled"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 {
            set start 0
            set end 0
        }
        2 {
            set start $half
            set end $half
        }
        4 {
            set start [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
            set end [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
        }
        default {
            error "$where has path type $type (round ends), which is not handled"
        }
    }
    set points [dict get $element XY]
    set count [expr {[llength $points] / 2}]
    set rectangles {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where has a segment that is not Manhattan; only Manhattan paths are measured"
        }
        # inner joints extend by half the width to fill the corner
        set before [expr {$i == 0 ? $start : $half}]
        set after [expr {$i == $count - 2 ? $end : $half}]
        if {$xa == $xb && $ya == $yb} {
            continue
        }
        if {$ya == $yb} {
            set sign [expr {$xb > $xa ? 1 : -1}]
            set x1 [expr {$xa - $sign * $before}]
            set x2 [expr {$xb + $sign * $after}]
            lappend rectangles [expr {min($x1, $x2)}] [expr {$ya - $half}] [expr {max($x1, $x2)}] [expr {$ya + $half}]
        } else {
            set sign [expr {$yb > $ya ? 1 : -1}]
            set y1 [expr {$ya - $sign * $before}]
            set y2 [expr {$yb + $sign * $after}]
            lappend rectangles [expr {$xa - $half}] [expr {min($y1, $y2)}] [expr {$xa + $half}] [expr {max($y1, $y2)}]
        }
    }
    return $rectangles
}

# flattening

proc rules::top_cell {cells requested} {
    if {$requested ne ""} {
        if {![dict exists $cells $requested]} {
            error "no cell $requested in the file"
        }
        return $requested
    }
    set used {}
    dict for {name cell} $cells {
        foreach instance [dict get $cell instances] {
            dict set used [lindex $instance 0] 1
        }
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {![dict exists $used $name]} {
            lappend tops $name
        }
    }
    if {[llength $tops] == 0} {
        error "no top cell: every cell is placed in another"
    }
    if {[llength $tops] > 1} {
        error "several top cells ([join $tops {, }]); name one with -cell"
    }
    return [lindex $tops 0]
}

proc rules::transform {rectangles mirror magnification quarter dx dy} {
    set result {}
    set scaled [expr {$magnification != 1.0}]
    foreach {x1 y1 x2 y2} $rectangles {
        if {$mirror} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
        }
        if {$scaled} {
            set values {}
            foreach value [list $x1 $y1 $x2 $y2] {
                set product [expr {$value * $magnification}]
                if {abs($product - round($product)) > 1e-6} {
                    error "magnification $magnification puts a shape off the database grid"
                }
                lappend values [expr {round($product)}]
            }
            lassign $values x1 y1 x2 y2
        }
        switch -- $quarter {
            0 { lappend result [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] }
            1 { lappend result [expr {$dx - $y2}] [expr {$x1 + $dy}] [expr {$dx - $y1}] [expr {$x2 + $dy}] }
            2 { lappend result [expr {$dx - $x2}] [expr {$dy - $y2}] [expr {$dx - $x1}] [expr {$dy - $y1}] }
            3 { lappend result [expr {$y1 + $dx}] [expr {$dy - $x2}] [expr {$y2 + $dx}] [expr {$dy - $x1}] }
        }
    }
    return $result
}

proc rules::flatten {cells name {trail {}}} {
    variable flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {$name in $trail} {
        error "cell $name places itself ([join [concat $trail $name] { > }])"
    }
    if {![dict exists $cells $name]} {
        error "cell [lindex $trail end] places $name, which is not in the file"
    }
    set shapes [dict get $cells $name shapes]
    foreach instance [dict get $cells $name instances] {
        lassign $instance child mirror magnification quarter origins
        set content [flatten $cells $child [concat $trail $name]]
        dict for {layer rectangles} $content {
            foreach {dx dy} $origins {
                dict lappend shapes $layer {*}[transform $rectangles $mirror $magnification $quarter $dx $dy]
            }
        }
    }
    set flat($name) $shapes
    return $shapes
}

# rectilinear regions
#
# A region is a list of bands {y1 y2 xs}, sorted by y, where xs is a sorted list of
# disjoint x intervals x1 x2 x3 x4 ... that do not touch. Bands that touch and hold the same
# intervals are joined, so the form is canonical. Coordinates are integers.

proc rules::append_band {bandsName y1 y2 xs} {
    upvar 1 $bandsName bands
    if {[llength $xs] == 0} {
        return
    }
    if {[llength $bands]} {
        lassign [lindex $bands end] last_y1 last_y2 last_xs
        if {$last_y2 == $y1 && $last_xs eq $xs} {
            lset bands end 1 $y2
            return
        }
    }
    lappend bands [list $y1 $y2 $xs]
}

proc rules::region_from_rectangles {rectangles} {
    set ys {}
    foreach {x1 y1 x2 y2} $rectangles {
        if {$x1 < $x2 && $y1 < $y2} {
            lappend starts($y1) [list $x1 $x2 $y2]
            lappend ys $y1 $y2
        }
    }
    set ys [lsort -integer -unique $ys]
    set bands {}
    set active {}
    set last [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set y [lindex $ys $i]
        set next [lindex $ys [expr {$i + 1}]]
        set kept {}
        foreach entry $active {
            if {[lindex $entry 2] > $y} {
                lappend kept $entry
            }
        }
        if {[info exists starts($y)]} {
            lappend kept {*}$starts($y)
        }
        set active $kept
        if {[llength $active] == 0} {
            continue
        }
        set xs {}
        set low ""
        foreach entry [lsort -integer -index 0 $active] {
            lassign $entry x1 x2
            if {$low eq ""} {
                set low $x1
                set high $x2
            } elseif {$x1 <= $high} {
                if {$x2 > $high} {
                    set high $x2
                }
            } else {
                lappend xs $low $high
                set low $x1
                set high $x2
            }
        }
        lappend xs $low $high
        append_band bands $y $next $xs
    }
    return $bands
}

proc rules::region_rectangles {region} {
    set rectangles {}
    foreach band $region {
        lassign $band y1 y2 xs
        foreach {x1 x2} $xs {
            lappend rectangles $x1 $y1 $x2 $y2
        }
    }
    return $rectangles
}

proc rules::combine_intervals {operation xa xb} {
    set na [llength $xa]
    set nb [llength $xb]
    switch -- $operation {
        and {
            set result {}
            set i 0
            set j 0
            while {$i < $na && $j < $nb} {
                set a2 [lindex $xa [expr {$i + 1}]]
                set b2 [lindex $xb [expr {$j + 1}]]
                set low [expr {max([lindex $xa $i], [lindex $xb $j])}]
                set high [expr {min($a2, $b2)}]
                if {$low < $high} {
                    lappend result $low $high
                }
                if {$a2 < $b2} {
                    incr i 2
                } else {
                    incr j 2
                }
            }
            return $result
        }
        or {
            if {$na == 0} {
                return $xb
            }
            if {$nb == 0} {
                return $xa
            }
            set result {}
            set i 0
            set j 0
            while {$i < $na || $j < $nb} {
                if {$j >= $nb || ($i < $na && [lindex $xa $i] <= [lindex $xb $j])} {
                    set low [lindex $xa $i]
                    set high [lindex $xa [expr {$i + 1}]]
                    incr i 2
                } else {
                    set low [lindex $xb $j]
                    set high [lindex $xb [expr {$j + 1}]]
                    incr j 2
                }
                append_interval result $low $high
            }
            return $result
        }
        not {
            if {$na == 0 || $nb == 0} {
                return $xa
            }
            set result {}
            set j 0
            foreach {low high} $xa {
                while {$j < $nb && [lindex $xb [expr {$j + 1}]] <= $low} {
                    incr j 2
                }
                set k $j
                while {$k < $nb && [lindex $xb $k] < $high} {
                    set b1 [lindex $xb $k]
                    if {$b1 > $low} {
                        lappend result $low $b1
                    }
                    set low [expr {max($low, [lindex $xb [expr {$k + 1}]])}]
                    if {$low >= $high} {
                        break
                    }
                    incr k 2
                }
                if {$low < $high} {
                    lappend result $low $high
                }
            }
            return $result
        }
    }
    error "unknown interval operation $operation"
}

proc rules::region_boolean {operation a b} {
    if {[llength $b] == 0} {
        if {$operation eq "and"} {
            return {}
        }
        return $a
    }
    if {[llength $a] == 0} {
        if {$operation eq "or"} {
            return $b
        }
        return {}
    }
    set ys {}
    foreach band [concat $a $b] {
        lappend ys [lindex $band 0] [lindex $band 1]
    }
    set ys [lsort -integer -unique $ys]
    set na [llength $a]
    set nb [llength $b]
    set ia 0
    set ib 0
    set bands {}
    set last [expr {[llength $ys] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set y [lindex $ys $k]
        while {$ia < $na && [lindex $a $ia 1] <= $y} {
            incr ia
        }
        while {$ib < $nb && [lindex $b $ib 1] <= $y} {
            incr ib
        }
        set xa {}
        if {$ia < $na && [lindex $a $ia 0] <= $y} {
            set xa [lindex $a $ia 2]
        }
        set xb {}
        if {$ib < $nb && [lindex $b $ib 0] <= $y} {
            set xb [lindex $b $ib 2]
        }
        append_band bands $y [lindex $ys [expr {$k + 1}]] [combine_intervals $operation $xa $xb]
    }
    return $bands
}

proc rules::region_grow {region left bottom right top} {
    set rectangles {}
    foreach {x1 y1 x2 y2} [region_rectangles $region] {
        lappend rectangles [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 + $right}] [expr {$y2 + $top}]
    }
    return [region_from_rectangles $rectangles]
}

proc rules::region_box {region} {
    set x1 [lindex $region 0 2 0]
    set x2 [lindex $region 0 2 end]
    foreach band $region {
        set xs [lindex $band 2]
        if {[lindex $xs 0] < $x1} {
            set x1 [lindex $xs 0]
        }
        if {[lindex $xs end] > $x2} {
            set x2 [lindex $xs end]
        }
    }
    return [list $x1 [lindex $region 0 0] $x2 [lindex $region end 1]]
}

proc rules::region_transpose {region} {
    set rectangles {}
    foreach band $region {
        lassign $band y1 y2 xs
        foreach {x1 x2} $xs {
            lappend rectangles $y1 $x1 $y2 $x2
        }
    }
    return [region_from_rectangles $rectangles]
}

# each interval less width at its right end, where more than width remains
proc rules::region_shrink {region width} {
    set bands {}
    foreach band $region {
        lassign $band y1 y2 xs
        set kept {}
        foreach {x1 x2} $xs {
            if {$x2 - $x1 > $width} {
                lappend kept $x1 [expr {$x2 - $width}]
            }
        }
        append_band bands $y1 $y2 $kept
    }
    return $bands
}

# Parts of a region wider than width in both directions, which is an opening by a square of
# that width, the same parts that the kit's deck finds with a shrink and a grow. A part
# exactly width wide vanishes.
proc rules::region_wide {region width} {
    if {[llength $region] == 0} {
        return {}
    }
    lassign [region_box $region] x1 y1 x2 y2
    if {$x2 - $x1 <= $width || $y2 - $y1 <= $width} {
        return {}
    }
    if {[llength $region] == 1 && [llength [lindex $region 0 2]] == 2} {
        return $region
    }

    # A wide part needs bands wider than width, touching one another over more than width.
    set height 0
    set top ""
    set tall 0
    foreach band $region {
        lassign $band low high xs
        set wide 0
        foreach {left right} $xs {
            if {$right - $left > $width} {
                set wide 1
                break
            }
        }
        if {!$wide} {
            set top ""
            continue
        }
        if {$top eq $low} {
            incr height [expr {$high - $low}]
        } else {
            set height [expr {$high - $low}]
        }
        set top $high
        if {$height > $width} {
            set tall 1
            break
        }
    }
    if {!$tall} {
        return {}
    }

    # Lower left corners of the squares that fit, eroded across the bands and then across
    # the bands of the transposed region, which is the erosion upwards.
    set corners [region_transpose [region_shrink $region $width]]
    set corners [region_transpose [region_shrink $corners $width]]
    return [region_grow $corners 0 0 $width $width]
}

# Boundary edges of a region in a dict keyed {h|v normal coordinate}, each a sorted list of
# disjoint intervals; normal +1 means the outside lies towards larger coordinates.
proc rules::region_edges {region} {
    set edges {}
    set previous {}
    foreach band $region {
        lassign $band y1 y2 xs
        if {[llength $previous] && [lindex $previous 1] == $y1} {
            set below [lindex $previous 2]
            set top [combine_intervals not $below $xs]
            set bottom [combine_intervals not $xs $below]
        } else {
            if {[llength $previous]} {
                dict lappend edges [list h 1 [lindex $previous 1]] {*}[lindex $previous 2]
            }
            set top {}
            set bottom $xs
        }
        if {[llength $top]} {
            dict lappend edges [list h 1 $y1] {*}$top
        }
        if {[llength $bottom]} {
            dict lappend edges [list h -1 $y1] {*}$bottom
        }
        foreach {x1 x2} $xs {
            dict lappend vertical [list v -1 $x1] $y1 $y2
            dict lappend vertical [list v 1 $x2] $y1 $y2
        }
        set previous $band
    }
    if {[llength $previous]} {
        dict lappend edges [list h 1 [lindex $previous 1]] {*}[lindex $previous 2]
    }
    if {[info exists vertical]} {
        dict for {key intervals} $vertical {
            dict set edges $key [join_intervals $intervals]
        }
    }
    return $edges
}

proc rules::join_intervals {intervals} {
    if {[llength $intervals] == 2} {
        return $intervals
    }
    set pairs {}
    foreach {low high} $intervals {
        lappend pairs [list $low $high]
    }
    set result {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair low high
        append_interval result $low $high
    }
    return $result
}

# Groups of rectangles that overlap or touch, as lists of their indices, found through a
# grid of buckets.
proc rules::rectangle_groups {rectangles} {
    set count [expr {[llength $rectangles] / 4}]
    if {$count == 0} {
        return {}
    }
    lassign [lrange $rectangles 0 3] xmin ymin xmax ymax
    foreach {x1 y1 x2 y2} $rectangles {
        if {$x1 < $xmin} { set xmin $x1 }
        if {$y1 < $ymin} { set ymin $y1 }
        if {$x2 > $xmax} { set xmax $x2 }
        if {$y2 > $ymax} { set ymax $y2 }
    }
    set pitch [expr {max(1, int(2.0 * max($xmax - $xmin, $ymax - $ymin) / sqrt($count)))}]
    set i 0
    foreach {x1 y1 x2 y2} $rectangles {
        set parent($i) $i
        set box($i) [list $x1 $y1 $x2 $y2]
        set c2 [expr {($x2 - $xmin) / $pitch}]
        set r1 [expr {($y1 - $ymin) / $pitch}]
        set r2 [expr {($y2 - $ymin) / $pitch}]
        for {set c [expr {($x1 - $xmin) / $pitch}]} {$c <= $c2} {incr c} {
            for {set r $r1} {$r <= $r2} {incr r} {
                if {[info exists bucket($c,$r)]} {
                    foreach j $bucket($c,$r) {
                        lassign $box($j) u1 v1 u2 v2
                        if {$u1 <= $x2 && $x1 <= $u2 && $v1 <= $y2 && $y1 <= $v2} {
                            set a $i
                            while {$parent($a) != $a} {
                                set parent($a) $parent($parent($a))
                                set a $parent($a)
                            }
                            set b $j
                            while {$parent($b) != $b} {
                                set parent($b) $parent($parent($b))
                                set b $parent($b)
                            }
                            if {$a != $b} {
                                set parent($a) $b
                            }
                        }
                    }
                }
                lappend bucket($c,$r) $i
            }
        }
        incr i
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {$parent($a) != $a} {
            set a $parent($a)
        }
        dict lappend groups $a $i
    }
    return [dict values $groups]
}

proc rules::pick_rectangles {rectangles indices} {
    set result {}
    foreach i $indices {
        lappend result {*}[lrange $rectangles [expr {4 * $i}] [expr {4 * $i + 3}]]
    }
    return $result
}

# LU.b

namespace eval rules {
    variable tie_pitch 1
    variable tie_range {0 0 0 0}
    variable tie_list {}
    variable tie_cell
}

proc rules::index_ties {rectangles pitch} {
    variable tie_pitch
    variable tie_range
    variable tie_list
    variable tie_cell
    array unset tie_cell
    set tie_pitch $pitch
    set tie_list $rectangles
    set cmin ""
    foreach {x1 y1 x2 y2} $rectangles {
        set c1 [expr {int(floor(double($x1) / $pitch))}]
        set c2 [expr {int(floor(double($x2) / $pitch))}]
        set r1 [expr {int(floor(double($y1) / $pitch))}]
        set r2 [expr {int(floor(double($y2) / $pitch))}]
        for {set c $c1} {$c <= $c2} {incr c} {
            for {set r $r1} {$r <= $r2} {incr r} {
                lappend tie_cell($c,$r) $x1 $y1 $x2 $y2
            }
        }
        if {$cmin eq ""} {
            lassign [list $c1 $r1 $c2 $r2] cmin rmin cmax rmax
        } else {
            set cmin [expr {min($cmin, $c1)}]
            set rmin [expr {min($rmin, $r1)}]
            set cmax [expr {max($cmax, $c2)}]
            set rmax [expr {max($rmax, $r2)}]
        }
    }
    if {$cmin ne ""} {
        set tie_range [list $cmin $rmin $cmax $rmax]
    }
}

# Nearest indexed tie to a point as {distance x1 y1 x2 y2}, in database units; the distance
# is Inf when there is no tie.
proc rules::nearest_tie {x y} {
    variable tie_pitch
    variable tie_range
    variable tie_list
    variable tie_cell
    set best Inf
    set nearest {}
    if {[llength $tie_list] <= 64} {
        foreach {x1 y1 x2 y2} $tie_list {
            set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
            set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
            set d [expr {$dx * $dx + $dy * $dy}]
            if {$d < $best} {
                set best $d
                set nearest [list $x1 $y1 $x2 $y2]
            }
        }
        return [list [expr {sqrt($best)}] {*}$nearest]
    }
    lassign $tie_range cmin rmin cmax rmax
    set c0 [expr {int(floor($x / $tie_pitch))}]
    set r0 [expr {int(floor($y / $tie_pitch))}]
    for {set ring 0} {1} {incr ring} {
        for {set c [expr {max($c0 - $ring, $cmin)}]} {$c <= min($c0 + $ring, $cmax)} {incr c} {
            if {abs($c - $c0) == $ring} {
                set rows {}
                for {set r [expr {max($r0 - $ring, $rmin)}]} {$r <= min($r0 + $ring, $rmax)} {incr r} {
                    lappend rows $r
                }
            } else {
                set rows {}
                foreach r [list [expr {$r0 - $ring}] [expr {$r0 + $ring}]] {
                    if {$r >= $rmin && $r <= $rmax} {
                        lappend rows $r
                    }
                }
            }
            foreach r $rows {
                if {[info exists tie_cell($c,$r)]} {
                    foreach {x1 y1 x2 y2} $tie_cell($c,$r) {
                        set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
                        set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
                        set d [expr {$dx * $dx + $dy * $dy}]
                        if {$d < $best} {
                            set best $d
                            set nearest [list $x1 $y1 $x2 $y2]
                        }
                    }
                }
            }
        }
        # every cell beyond this ring lies at least ring pitches away
        if {$best <= ($ring * $tie_pitch) ** 2} {
            break
        }
        if {$c0 - $ring <= $cmin && $c0 + $ring >= $cmax && $r0 - $ring <= $rmin && $r0 + $ring >= $rmax} {
            break
        }
    }
    return [list [expr {sqrt($best)}] {*}$nearest]
}

# Distance from the centre of a box to the nearest tie, and a bound that no point of the box
# exceeds: the farthest corner from that tie, or the centre's distance plus half the diagonal.
proc rules::box_bounds {x1 y1 x2 y2} {
    set x [expr {0.5 * ($x1 + $x2)}]
    set y [expr {0.5 * ($y1 + $y2)}]
    lassign [nearest_tie $x $y] d u1 v1 u2 v2
    if {$d == Inf} {
        return [list Inf Inf]
    }
    set corner 0.0
    foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set ex [expr {max($u1 - $cx, 0.0, $cx - $u2)}]
        set ey [expr {max($v1 - $cy, 0.0, $cy - $v2)}]
        set corner [expr {max($corner, hypot($ex, $ey))}]
    }
    return [list $d [expr {min($corner, $d + 0.5 * hypot($x2 - $x1, $y2 - $y1))}]]
}

# Largest distance from any point of the rectangles to the nearest tie, within tolerance, by
# splitting boxes until no box can beat the best point found; a box is dropped once its
# bound is no more than floor. Points between two ties can lie farther than every corner.
proc rules::farthest_point {rectangles floor tolerance} {
    set best -1.0
    set point {}
    foreach {x1 y1 x2 y2} $rectangles {
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set d [lindex [nearest_tie $x $y] 0]
            if {$d > $best} {
                set best $d
                set point [list $x $y]
            }
        }
    }
    if {$best == Inf} {
        return [list $best $point]
    }
    set stack {}
    foreach {x1 y1 x2 y2} $rectangles {
        lappend stack [list $x1 $y1 $x2 $y2]
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2
        set stack [lreplace $stack end end]
        lassign [box_bounds $x1 $y1 $x2 $y2] d bound
        set x [expr {0.5 * ($x1 + $x2)}]
        set y [expr {0.5 * ($y1 + $y2)}]
        if {$d > $best} {
            set best $d
            set point [list $x $y]
        }
        if {$bound <= max($best, $floor) + $tolerance || hypot($x2 - $x1, $y2 - $y1) <= $tolerance} {
            continue
        }
        lappend stack [list $x1 $y1 $x $y] [list $x $y1 $x2 $y] [list $x1 $y $x $y2] [list $x $y $x2 $y2]
    }
    return [list $best $point]
}

proc rules::check_lu_b {layout dbu_um} {
    variable lu_b_um
    foreach key {activ psd nsd_block nwell pwell_block cont} {
        set region($key) [region_from_rectangles [layer_rectangles $layout $key]]
    }

    set wells [region_boolean or $region(nwell) $region(pwell_block)]
    set nplus [region_boolean not $region(activ) [region_boolean or $region(psd) $region(nsd_block)]]
    set nplus [region_boolean not $nplus $wells]
    set ptap [region_boolean not [region_boolean and $region(activ) $region(psd)] $wells]

    # taps that hold a contact; each contact piece lies inside one tap, so it joins no two
    set taps [region_rectangles $ptap]
    set tap_rectangles [expr {[llength $taps] / 4}]
    set contacts [region_rectangles [region_boolean and $ptap $region(cont)]]
    set ties {}
    set tap_count 0
    set tie_count 0
    foreach group [rectangle_groups [concat $taps $contacts]] {
        incr tap_count
        set own {}
        foreach i $group {
            if {$i < $tap_rectangles} {
                lappend own $i
            }
        }
        if {[llength $own] < [llength $group]} {
            incr tie_count
            lappend ties {*}[pick_rectangles $taps $own]
        }
    }
    index_ties $ties [expr {max(1, int(10.0 / $dbu_um))}]

    set limit [expr {$lu_b_um / $dbu_um}]
    set tolerance [expr {max(1.0, 0.001 / $dbu_um)}]
    set rectangles [region_rectangles $nplus]
    set areas [rectangle_groups $rectangles]

    # areas in falling order of their bound, so that most are dropped unmeasured
    set order {}
    foreach group $areas {
        set area [pick_rectangles $rectangles $group]
        set x1 Inf
        set y1 Inf
        set x2 -Inf
        set y2 -Inf
        foreach {u1 v1 u2 v2} $area {
            set x1 [expr {min($x1, $u1)}]
            set y1 [expr {min($y1, $v1)}]
            set x2 [expr {max($x2, $u2)}]
            set y2 [expr {max($y2, $v2)}]
        }
        lappend order [list [lindex [box_bounds $x1 $y1 $x2 $y2] 1] $area]
    }
    set worst 0.0
    set violations {}
    foreach entry [lsort -real -decreasing -index 0 $order] {
        lassign $entry bound area
        set floor [expr {min($worst, $limit)}]
        if {$bound <= $floor} {
            continue
        }
        lassign [farthest_point $area $floor $tolerance] distance point
        if {$distance > $worst} {
            set worst $distance
        }
        if {$distance > $limit + 1e-6} {
            lassign $point x y
            if {$distance == Inf} {
                set text "no substrate tie with a contact in the layout"
            } else {
                set text [format "%.3f um from the nearest substrate tie" [expr {$distance * $dbu_um}]]
            }
            lappend violations [format "LU.b N+Activ at (%.3f, %.3f) um: %s, limit %g um" \
                [expr {$x * $dbu_um}] [expr {$y * $dbu_um}] $text $lu_b_um]
        }
    }
    return [list $violations [expr {$worst * $dbu_um}] [llength $areas] $tie_count $tap_count]
}

# wide-metal spacing

# Boundary edges of one merged shape, or with a width, of its parts wider than that width
# (less the excluded region). A large shape is cut into tiles with a margin, because the
# bands of one region grow with the product of its rectangles and its distinct coordinates.
proc rules::shape_edges {shape width excluded} {
    lassign $shape rectangles region x1 y1 x2 y2
    if {$width > 0 && ($x2 - $x1 <= $width || $y2 - $y1 <= $width)} {
        return {}
    }
    set count [expr {[llength $rectangles] / 4}]
    if {$count <= 300} {
        if {$width == 0} {
            return [region_edges $region]
        }
        if {[llength $excluded]} {
            set region [region_boolean not $region $excluded]
        }
        return [region_edges [region_wide $region $width]]
    }

    set pitch [expr {max(int(sqrt(double($x2 - $x1) * ($y2 - $y1) * 100.0 / $count)), 4 * $width, 1)}]
    set margin [expr {2 * $width + 2}]
    set columns [expr {($x2 + 1 - $x1) / $pitch + 1}]
    set rows [expr {($y2 + 1 - $y1) / $pitch + 1}]
    foreach {u1 v1 u2 v2} $rectangles {
        set c2 [expr {min($columns - 1, ($u2 + $margin - $x1) / $pitch)}]
        set r1 [expr {max(0, ($v1 - $margin - $y1) / $pitch)}]
        set r2 [expr {min($rows - 1, ($v2 + $margin - $y1) / $pitch)}]
        for {set c [expr {max(0, ($u1 - $margin - $x1) / $pitch)}]} {$c <= $c2} {incr c} {
            for {set r $r1} {$r <= $r2} {incr r} {
                lappend tile($c,$r) $u1 $v1 $u2 $v2
            }
        }
    }

    set edges {}
    foreach key [array names tile] {
        lassign [split $key ,] c r
        set tx1 [expr {$x1 + $c * $pitch}]
        set ty1 [expr {$y1 + $r * $pitch}]
        set tx2 [expr {$tx1 + $pitch}]
        set ty2 [expr {$ty1 + $pitch}]
        set region [region_from_rectangles $tile($key)]
        set frame [list [list [expr {$ty1 - 1}] [expr {$ty2 + 1}] [list [expr {$tx1 - 1}] [expr {$tx2 + 1}]]]]
        if {$width > 0} {
            set reach [list [list [expr {$ty1 - $margin}] [expr {$ty2 + $margin}] [list [expr {$tx1 - $margin}] [expr {$tx2 + $margin}]]]]
            set region [region_boolean and $region $reach]
            if {[llength $excluded]} {
                set region [region_boolean not $region $excluded]
            }
            set region [region_wide $region $width]
        }
        # only edges inside the tile count, so the cut itself leaves none
        dict for {edge intervals} [region_edges [region_boolean and $region $frame]] {
            lassign $edge orientation normal coordinate
            if {$orientation eq "v"} {
                set inside [expr {$coordinate >= $tx1 && $coordinate < $tx2}]
                set span [list $ty1 $ty2]
            } else {
                set inside [expr {$coordinate >= $ty1 && $coordinate < $ty2}]
                set span [list $tx1 $tx2]
            }
            if {$inside} {
                dict lappend edges $edge {*}[combine_intervals and $intervals $span]
            }
        }
    }
    dict for {edge intervals} $edges {
        dict set edges $edge [join_intervals $intervals]
    }
    return $edges
}

proc rules::check_wide_metal {layout dbu_um} {
    variable wide_rules
    set violations {}
    set exclusion [region_from_rectangles [layer_rectangles $layout ind]]
    foreach {key layer_name rows} $wide_rules {
        set rectangles [layer_rectangles $layout $key]
        if {[llength $rectangles] == 0} {
            continue
        }
        set shapes {}
        set edges {}
        foreach group [rectangle_groups $rectangles] {
            set pieces [pick_rectangles $rectangles $group]
            lassign $pieces x1 y1 x2 y2
            foreach {u1 v1 u2 v2} $pieces {
                set x1 [expr {min($x1, $u1)}]
                set y1 [expr {min($y1, $v1)}]
                set x2 [expr {max($x2, $u2)}]
                set y2 [expr {max($y2, $v2)}]
            }
            # small shapes keep their region for every width
            set region {}
            if {[llength $pieces] <= 4 * 300} {
                set region [region_from_rectangles $pieces]
            }
            set shape [list $pieces $region $x1 $y1 $x2 $y2]
            lappend shapes $shape
            dict for {edge intervals} [shape_edges $shape 0 {}] {
                dict lappend edges $edge {*}$intervals
            }
        }

        # facing lines, sorted by coordinate, for each orientation and normal, each with its
        # intervals sorted and the list of their starts
        set lines {}
        dict for {edge intervals} $edges {
            lassign $edge orientation normal coordinate
            dict lappend lines [list $orientation $normal] $coordinate
            set intervals [lsort -integer -stride 2 -index 0 $intervals]
            set starts {}
            foreach {low high} $intervals {
                lappend starts $low
            }
            dict set edges $edge [list $starts $intervals]
        }
        dict for {side coordinates} $lines {
            dict set lines $side [lsort -integer -unique $coordinates]
        }

        foreach {rule space width run} $rows {
            set space_db [expr {$space / $dbu_um}]
            set width_db [expr {int(floor($width / $dbu_um + 1e-9))}]
            set run_db [expr {$run / $dbu_um}]
            set found {}
            set excluded {}
            if {$key eq "topmetal2"} {
                set excluded $exclusion
            }
            foreach shape $shapes {
                # The edges of the wide part are measured, not those of the metal, so a run
                # continues past a short stub on the wide line, as in the kit's deck.
                dict for {edge portions} [shape_edges $shape $width_db $excluded] {
                    lassign $edge orientation normal coordinate
                    set side [list $orientation [expr {-$normal}]]
                    if {![dict exists $lines $side]} {
                        continue
                    }
                    set candidates [dict get $lines $side]
                    set index [lsearch -sorted -integer -bisect $candidates $coordinate]
                    if {$normal > 0} {
                        set index [expr {$index + 1}]
                        set step 1
                    } else {
                        set step -1
                        if {$index >= 0 && [lindex $candidates $index] == $coordinate} {
                            incr index -1
                        }
                    }
                    while {$index >= 0 && $index < [llength $candidates]} {
                        set other [lindex $candidates $index]
                        set gap [expr {abs($other - $coordinate)}]
                        if {$gap >= $space_db - 1e-6} {
                            break
                        }
                        lassign [dict get $edges [list $orientation [expr {-$normal}] $other]] starts intervals
                        foreach {a1 a2} $portions {
                            # intervals are disjoint, so their ends rise with their starts
                            for {set i [lsearch -sorted -integer -bisect $starts [expr {int(ceil($a2 - $run_db)) - 1}]]} {$i >= 0} {incr i -1} {
                                set b1 [lindex $intervals [expr {2 * $i}]]
                                set b2 [lindex $intervals [expr {2 * $i + 1}]]
                                if {$b2 - $a1 <= $run_db} {
                                    break
                                }
                                set low [expr {max($a1, $b1)}]
                                set high [expr {min($a2, $b2)}]
                                if {$high - $low > $run_db + 1e-6} {
                                    set near [expr {min($coordinate, $other)}]
                                    set far [expr {max($coordinate, $other)}]
                                    if {$orientation eq "v"} {
                                        set box [list $near $low $far $high]
                                    } else {
                                        set box [list $low $near $high $far]
                                    }
                                    dict set found $box [list $gap [expr {$high - $low}]]
                                }
                            }
                        }
                        incr index $step
                    }
                }
            }
            dict for {box measure} $found {
                lassign $box x1 y1 x2 y2
                lassign $measure gap length
                lappend violations [format "%s %s from (%.3f, %.3f) to (%.3f, %.3f) um: space %.3f um over a run of %.3f um beside a line wider than %g um, limit %g um" \
                    $rule $layer_name [expr {$x1 * $dbu_um}] [expr {$y1 * $dbu_um}] [expr {$x2 * $dbu_um}] [expr {$y2 * $dbu_um}] \
                    [expr {$gap * $dbu_um}] [expr {$length * $dbu_um}] $width $space]
            }
        }
    }
    return $violations
}

# main

proc rules::layer_rectangles {layout key} {
    variable numbers
    set layer [dict get $numbers $key]
    if {[dict exists $layout $layer]} {
        return [dict get $layout $layer]
    }
    return {}
}

proc rules::run {arguments} {
    variable layer_numbers
    variable numbers
    variable flat
    array unset flat

    set cell ""
    set map ""
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -cell { set arguments [lassign $arguments cell] }
            -layers { set arguments [lassign $arguments map] }
            default {
                if {$path ne "" || [string match -* $argument]} {
                    error "usage: rules.tcl ?-cell NAME? ?-layers FILE.lyp? FILE.gds"
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        error "usage: rules.tcl ?-cell NAME? ?-layers FILE.lyp? FILE.gds"
    }
    set numbers $layer_numbers
    if {$map ne ""} {
        set numbers [read_lyp $map]
    }
    set wanted {}
    dict for {key layer} $numbers {
        dict set wanted $layer $key
    }

    lassign [read_gds $path $wanted] dbu_um cells
    set top [top_cell $cells $cell]
    set layout [flatten $cells $top]

    set shape_counts {}
    dict for {key layer} $numbers {
        lappend shape_counts "$key [expr {[llength [layer_rectangles $layout $key]] / 4}]"
    }
    lassign [check_lu_b $layout $dbu_um] lu_b worst areas ties taps
    set wide [check_wide_metal $layout $dbu_um]

    foreach line [concat $lu_b $wide] {
        puts $line
    }
    puts "cell $top"
    puts "rectangles [join $shape_counts {, }]"
    puts "lu_b_nplus_areas $areas"
    puts "lu_b_substrate_ties $ties"
    puts "lu_b_taps_without_contact [expr {$taps - $ties}]"
    puts "lu_b_violations [llength $lu_b]"
    puts "wide_metal_violations [llength $wide]"
    if {$worst == Inf} {
        puts "lu_b_worst_um inf"
    } else {
        puts [format "lu_b_worst_um %.3f" $worst]
    }
    set total [expr {[llength $lu_b] + [llength $wide]}]
    if {$total == 1} {
        puts "rules: FAIL, one violation in cell $top of $path"
        return 1
    } elseif {$total} {
        puts "rules: FAIL, $total violations in cell $top of $path"
        return 1
    }
    puts "rules: pass, LU.b and wide-metal spacing hold in cell $top of $path"
    return 0
}

# exit 1 on a violation, 2 when the layout cannot be measured
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::run $argv} status]} {
        puts "rules: ERROR, cannot measure: $status"
        exit 2
    }
    exit $status
}

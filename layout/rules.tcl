# Latch-up and wide-line spacing checks

namespace eval rules {
    # GDS layer and datatype of every layer read, from the kit's layer map
    variable layers {
        Activ       {1 0}
        nSDblock    {7 21}
        Metal1      {8 0}
        Metal2      {10 0}
        pSD         {14 0}
        IND         {27 0}
        Metal3      {30 0}
        NWell       {31 0}
        PWellblock  {46 21}
        Metal4      {50 0}
        Metal5      {67 0}
        TopMetal2   {134 0}
    }

    # Rule, layer, width above, space below, run above (um)
    variable wide_rules {
        M1.e   Metal1    0.3  0.22 1.0
        M1.f   Metal1    10.0 0.6  10.0
        M2.e   Metal2    0.39 0.24 1.0
        M2.f   Metal2    10.0 0.6  10.0
        M3.e   Metal3    0.39 0.24 1.0
        M3.f   Metal3    10.0 0.6  10.0
        M4.e   Metal4    0.39 0.24 1.0
        M4.f   Metal4    10.0 0.6  10.0
        M5.e   Metal5    0.39 0.24 1.0
        M5.f   Metal5    10.0 0.6  10.0
        TM2.bR TopMetal2 5.0  5.0  50.0
    }

    variable lu_b_limit 20.0

    # The farthest-point search stops refining a cell once its bound is this close
    variable lu_b_tolerance 0.005
    variable lu_b_cell_limit 200000
}

# Stop with an input error
proc rules::fail {message} {
    return -code error -errorcode {RULES INPUT} $message
}

# Rectangle regions
#
# A region is a list of rectangles {x1 y1 x2 y2} in integer database units.
# Every operation returns disjoint rectangles cut into horizontal slabs, each
# slab interval as wide as possible, and slabs with the same interval joined.

namespace eval region {}

# Combine two regions with or, and, not
proc region::combine {op first second} {
    set items {}
    set ys {}
    foreach rect $first {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $x2 && $y1 < $y2} {
            lappend items [list $y1 $y2 $x1 $x2 0]
            lappend ys $y1 $y2
        }
    }
    foreach rect $second {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $x2 && $y1 < $y2} {
            lappend items [list $y1 $y2 $x1 $x2 1]
            lappend ys $y1 $y2
        }
    }
    if {![llength $items]} {
        return {}
    }
    set ys [lsort -integer -unique $ys]
    set items [lsort -integer -index 0 $items]
    set count [llength $items]
    set next 0
    set active {}
    set open [dict create]
    set result {}

    for {set slab 0} {$slab < [llength $ys] - 1} {incr slab} {
        set low [lindex $ys $slab]

        # update the rectangles crossing this slab
        set kept {}
        foreach item $active {
            if {[lindex $item 1] > $low} {
                lappend kept $item
            }
        }
        set active $kept
        while {$next < $count && [lindex $items $next 0] <= $low} {
            lappend active [lindex $items $next]
            incr next
        }

        # sweep the slab in x
        set events {}
        foreach item $active {
            lassign $item - - x1 x2 tag
            lappend events [list $x1 $tag 1] [list $x2 $tag -1]
        }
        set events [lsort -integer -index 0 $events]
        set intervals {}
        set inside 0
        set counts [list 0 0]
        set total [llength $events]
        set k 0
        while {$k < $total} {
            set x [lindex $events $k 0]
            while {$k < $total && [lindex $events $k 0] == $x} {
                lassign [lindex $events $k] - tag delta
                lset counts $tag [expr {[lindex $counts $tag] + $delta}]
                incr k
            }
            lassign $counts in_first in_second
            switch -- $op {
                or {set now [expr {$in_first > 0 || $in_second > 0}]}
                and {set now [expr {$in_first > 0 && $in_second > 0}]}
                not {set now [expr {$in_first > 0 && $in_second == 0}]}
                default {error "unknown region operation $op"}
            }
            if {$now && !$inside} {
                set start $x
                set inside 1
            } elseif {!$now && $inside} {
                lappend intervals [list $start $x]
                set inside 0
            }
        }

        # join with the slab below where the interval repeats
        set continued [dict create]
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set continued $interval [dict get $open $interval]
                dict unset open $interval
            } else {
                dict set continued $interval $low
            }
        }
        dict for {interval start} $open {
            lappend result [list [lindex $interval 0] $start [lindex $interval 1] $low]
        }
        set open $continued
    }

    set top [lindex $ys end]
    dict for {interval start} $open {
        lappend result [list [lindex $interval 0] $start [lindex $interval 1] $top]
    }
    return $result
}

proc region::merge {rects} {
    return [combine or $rects {}]
}

# Swap x and y
proc region::transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return [merge $result]
}

proc region::bbox {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} {set left $x1}
        if {$y1 < $bottom} {set bottom $y1}
        if {$x2 > $right} {set right $x2}
        if {$y2 > $top} {set top $y2}
    }
    return [list $left $bottom $right $top]
}

# Keep the parts of a region wider than a width
#
# This is an opening with a square of side width: erode by the square, then
# grow back. A line exactly the width erodes to nothing, so only lines wider
# than the width survive, as in the kit's size-down and size-up derivation.
proc region::wider {rects width} {
    if {![llength $rects]} {
        return {}
    }
    lassign [bbox $rects] left bottom right top
    set margin [expr {$width + 1}]
    set frame [list [expr {$left - $margin}] [expr {$bottom - $margin}] \
        [expr {$right + $margin}] [expr {$top + $margin}]]
    set outside [combine not [list $frame] $rects]

    # erode
    set grown {}
    foreach rect $outside {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $width}] [expr {$y1 - $width}] $x2 $y2]
    }
    set core [combine not [list [list $left $bottom $right $top]] $grown]

    # grow back
    set result {}
    foreach rect $core {
        lassign $rect x1 y1 x2 y2
        lappend result [list $x1 $y1 [expr {$x2 + $width}] [expr {$y2 + $width}]]
    }
    return [merge $result]
}

# Join collinear touching edges {x y1 y2}
proc region::join_edges {edges} {
    set edges [lsort -integer -index 0 [lsort -integer -index 1 $edges]]
    set result {}
    set last {}
    foreach edge $edges {
        lassign $edge x y1 y2
        if {[llength $last] && [lindex $last 0] == $x && $y1 <= [lindex $last 2]} {
            if {$y2 > [lindex $last 2]} {
                lset last 2 $y2
            }
        } else {
            if {[llength $last]} {
                lappend result $last
            }
            set last $edge
        }
    }
    if {[llength $last]} {
        lappend result $last
    }
    return $result
}

# Find the left and right boundary edges of a merged region
proc region::sides {rects} {
    set left {}
    set right {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend left [list $x1 $y1 $y2]
        lappend right [list $x2 $y1 $y2]
    }
    return [list [join_edges $left] [join_edges $right]]
}

# Keep the parts of the first edges that lie on the second edges
proc region::common_edges {first second} {
    set by_x [dict create]
    foreach edge $second {
        lassign $edge x y1 y2
        dict lappend by_x $x [list $y1 $y2]
    }
    set result {}
    foreach edge $first {
        lassign $edge x y1 y2
        if {![dict exists $by_x $x]} {
            continue
        }
        foreach span [dict get $by_x $x] {
            lassign $span low high
            set low [expr {max($low, $y1)}]
            set high [expr {min($high, $y2)}]
            if {$high > $low} {
                lappend result [list $x $low $high]
            }
        }
    }
    return $result
}

# Remove spans from a list of spans
proc region::cut_spans {spans cuts} {
    foreach cut $cuts {
        lassign $cut cut_low cut_high
        set kept {}
        foreach span $spans {
            lassign $span low high
            if {$cut_high <= $low || $cut_low >= $high} {
                lappend kept $span
                continue
            }
            if {$low < $cut_low} {
                lappend kept [list $low $cut_low]
            }
            if {$cut_high < $high} {
                lappend kept [list $cut_high $high]
            }
        }
        set spans $kept
    }
    return $spans
}

# GDSII reader

namespace eval gds {
    # Record type: name and data type (0 none, 1 bits, 2 int16, 3 int32, 5 real, 6 string)
    variable records {
        0x00 {HEADER 2}       0x01 {BGNLIB 2}       0x02 {LIBNAME 6}
        0x03 {UNITS 5}        0x04 {ENDLIB 0}       0x05 {BGNSTR 2}
        0x06 {STRNAME 6}      0x07 {ENDSTR 0}       0x08 {BOUNDARY 0}
        0x09 {PATH 0}         0x0A {SREF 0}         0x0B {AREF 0}
        0x0C {TEXT 0}         0x0D {LAYER 2}        0x0E {DATATYPE 2}
        0x0F {WIDTH 3}        0x10 {XY 3}           0x11 {ENDEL 0}
        0x12 {SNAME 6}        0x13 {COLROW 2}       0x15 {NODE 0}
        0x16 {TEXTTYPE 2}     0x17 {PRESENTATION 1} 0x19 {STRING 6}
        0x1A {STRANS 1}       0x1B {MAG 5}          0x1C {ANGLE 5}
        0x1F {REFLIBS 6}      0x20 {FONTS 6}        0x21 {PATHTYPE 2}
        0x22 {GENERATIONS 2}  0x23 {ATTRTABLE 6}    0x26 {ELFLAGS 1}
        0x2A {NODETYPE 2}     0x2B {PROPATTR 2}     0x2C {PROPVALUE 6}
        0x2D {BOX 0}          0x2E {BOXTYPE 2}      0x2F {PLEX 3}
        0x30 {BGNEXTN 3}      0x31 {ENDEXTN 3}      0x32 {TAPENUM 2}
        0x33 {TAPECODE 2}     0x34 {STRCLASS 1}     0x36 {FORMAT 2}
        0x37 {MASK 6}         0x38 {ENDMASKS 0}     0x39 {LIBDIRSIZE 2}
        0x3A {SRFNAME 6}      0x3B {LIBSECUR 2}
    }
    variable kinds {}
    dict for {code entry} $records {
        dict set kinds [expr {$code}] $entry
    }
    unset code entry

    variable dbu_um 0
    variable cells {}
    variable shapes
    variable refs
    variable flat
    variable busy
}

# Eight-byte excess-64 real
proc gds::real {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**($exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

proc gds::um {value} {
    variable dbu_um
    return [format %.3f [expr {$value * $dbu_um}]]
}

# Rectangles of a Manhattan polygon (nonzero winding)
proc gds::polygon_rects {xy where} {
    set count [expr {[llength $xy] / 2}]
    if {$count < 4 || [lrange $xy 0 1] ne [lrange $xy end-1 end]} {
        rules::fail "$where: polygon is not closed or has fewer than 3 corners"
    }
    set verticals {}
    set ys {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 == $x1 && $y0 != $y1} {
            lappend verticals [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] \
                [expr {$y1 > $y0 ? 1 : -1}]]
            lappend ys $y0 $y1
        } elseif {$x0 != $x1 && $y0 != $y1} {
            rules::fail "$where: non-Manhattan edge from ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um"
        }
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set low [lindex $ys $i]
        set high [lindex $ys $i+1]
        set crossing {}
        foreach edge $verticals {
            lassign $edge x y1 y2 direction
            if {$y1 <= $low && $y2 >= $high} {
                lappend crossing [list $x $direction]
            }
        }
        set winding 0
        foreach edge [lsort -integer -index 0 $crossing] {
            lassign $edge x direction
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set start $x
            } elseif {$before != 0 && $winding == 0 && $x > $start} {
                lappend rects [list $start $low $x $high]
            }
        }
    }
    return $rects
}

# Rectangles of a Manhattan path
proc gds::path_rects {xy width type begin_extension end_extension where} {
    if {$width < 0} {
        rules::fail "$where: absolute path width is not supported"
    }
    if {$width == 0} {
        return {}
    }
    if {$width % 2} {
        rules::fail "$where: path width [um $width] um is an odd number of database units"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 {set begin_extension 0; set end_extension 0}
        2 {set begin_extension $half; set end_extension $half}
        4 {}
        default {rules::fail "$where: path type $type is not supported (0, 2 and 4 are)"}
    }

    # drop repeated points
    set points {}
    foreach {x y} $xy {
        if {![llength $points] || [lrange $points end-1 end] ne [list $x $y]} {
            lappend points $x $y
        }
    }
    set segments [expr {[llength $points] / 2 - 1}]
    if {$segments < 1} {
        rules::fail "$where: path has fewer than two distinct points"
    }

    # extend inner joints by half the width to fill the corners
    set rects {}
    for {set i 0} {$i < $segments} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set head [expr {$i == 0 ? $begin_extension : $half}]
        set tail [expr {$i == $segments - 1 ? $end_extension : $half}]
        if {$y0 == $y1} {
            set step [expr {$x1 > $x0 ? 1 : -1}]
            set xa [expr {$x0 - $step * $head}]
            set xb [expr {$x1 + $step * $tail}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y0 - $half}] \
                [expr {max($xa, $xb)}] [expr {$y0 + $half}]]
        } elseif {$x0 == $x1} {
            set step [expr {$y1 > $y0 ? 1 : -1}]
            set ya [expr {$y0 - $step * $head}]
            set yb [expr {$y1 + $step * $tail}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($ya, $yb)}] \
                [expr {$x0 + $half}] [expr {max($ya, $yb)}]]
        } else {
            rules::fail "$where: non-Manhattan path segment from ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um"
        }
    }
    return $rects
}

# Placement matrix {a b c d} of a reference
proc gds::placement {element where} {
    set flags [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
    set magnification [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1.0}]
    set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0.0}]
    if {$flags & 0x0006} {
        rules::fail "$where: absolute magnification or angle is not supported"
    }
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        rules::fail "$where: reference at $angle degrees is not Manhattan"
    }
    switch -- [expr {$quarter % 4}] {
        0 {set matrix {1 0 0 1}}
        1 {set matrix {0 -1 1 0}}
        2 {set matrix {-1 0 0 -1}}
        3 {set matrix {0 1 -1 0}}
    }

    # mirror about x before the rotation
    if {$flags & 0x8000} {
        lassign $matrix a b c d
        set matrix [list $a [expr {-$b}] $c [expr {-$d}]]
    }
    if {$magnification != 1.0} {
        set matrix [lmap value $matrix {expr {$value * $magnification}}]
    }
    return $matrix
}

# Finish one element
proc gds::element {cell element index} {
    variable shapes
    variable refs
    variable wanted
    set kind [dict get $element kind]
    set where "cell $cell, element $index ($kind)"
    foreach field [dict get {
        BOUNDARY {LAYER DATATYPE XY} BOX {LAYER BOXTYPE XY} PATH {LAYER DATATYPE XY}
        SREF {SNAME XY} AREF {SNAME COLROW XY} TEXT {LAYER TEXTTYPE XY} NODE {LAYER NODETYPE XY}
    } $kind] {
        if {![dict exists $element $field]} {
            rules::fail "$where: no $field record"
        }
    }
    set xy [dict get $element XY]

    switch -- $kind {
        BOUNDARY - BOX - PATH {
            set type [dict get $element [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]]
            set key [list [dict get $element LAYER] $type]
            if {![dict exists $wanted $key]} {
                return
            }

            # keep the outline and cut it into rectangles only if the cell is used
            if {$kind eq "PATH"} {
                set outline [list path $xy]
                foreach {field default} {WIDTH 0 PATHTYPE 0 BGNEXTN 0 ENDEXTN 0} {
                    lappend outline [expr {[dict exists $element $field] ? [dict get $element $field] : $default}]
                }
            } else {
                set outline [list polygon $xy]
            }
            lappend outline $where
            dict lappend shapes($cell) [dict get $wanted $key] $outline
        }
        SREF - AREF {
            set matrix [placement $element $where]
            lassign $xy x0 y0
            if {$kind eq "SREF"} {
                if {[llength $xy] != 2} {
                    rules::fail "$where: reference needs one point"
                }
                set offsets [list [list $x0 $y0]]
            } else {
                lassign [dict get $element COLROW] columns rows
                if {[llength $xy] != 6 || $columns < 1 || $rows < 1} {
                    rules::fail "$where: array needs three points and at least one column and row"
                }
                lassign $xy - - xc yc xr yr
                set steps {}
                foreach {dx dy number} [list [expr {$xc - $x0}] [expr {$yc - $y0}] $columns \
                        [expr {$xr - $x0}] [expr {$yr - $y0}] $rows] {
                    if {$dx % $number || $dy % $number} {
                        rules::fail "$where: array pitch is not on the database grid"
                    }
                    lappend steps [expr {$dx / $number}] [expr {$dy / $number}]
                }
                lassign $steps column_x column_y row_x row_y
                set offsets {}
                for {set row 0} {$row < $rows} {incr row} {
                    for {set column 0} {$column < $columns} {incr column} {
                        lappend offsets [list [expr {$x0 + $column * $column_x + $row * $row_x}] \
                            [expr {$y0 + $column * $column_y + $row * $row_y}]]
                    }
                }
            }
            lappend refs($cell) [list [dict get $element SNAME] $matrix $offsets $where]
        }
    }
}

# Read a GDSII file into cells, keeping the wanted layers
proc gds::read {path layers} {
    variable kinds
    variable dbu_um
    variable cells
    variable shapes
    variable refs
    variable wanted
    variable flat
    variable busy
    array unset shapes
    array unset refs
    array unset flat
    array unset busy
    set cells {}
    set wanted [dict create]
    dict for {name key} $layers {
        dict set wanted $key $name
    }

    if {![file isfile $path]} {
        rules::fail "missing file $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]

    set offset 0
    set cell {}
    set element {}
    set index 0
    set started 0
    set ended 0
    while {!$ended} {
        if {$offset + 4 > $size} {
            rules::fail "$path: truncated at byte $offset (no ENDLIB record)"
        }
        binary scan $data @${offset}Sucucu length code type
        if {!$started && $code != 0} {
            rules::fail "$path: not a GDSII file (no HEADER record)"
        }
        if {$length < 4 || $length % 2} {
            rules::fail "$path: garbled record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            rules::fail "$path: truncated record at byte $offset"
        }
        if {![dict exists $kinds $code]} {
            rules::fail "$path: unknown record type [format 0x%02X $code] at byte $offset"
        }
        lassign [dict get $kinds $code] name expected
        if {$type != $expected} {
            rules::fail "$path: $name record at byte $offset has data type $type, not $expected"
        }
        set payload [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set at $offset
        incr offset $length

        # decode the payload
        switch -- $type {
            1 - 2 {binary scan $payload S* values}
            3 {binary scan $payload I* values}
            5 {
                set values {}
                for {set i 0} {$i + 8 <= [string length $payload]} {incr i 8} {
                    lappend values [real [string range $payload $i [expr {$i + 7}]]]
                }
            }
            6 {set values [string trimright $payload "\0"]}
            default {set values {}}
        }
        if {$type == 1} {
            set values [expr {[lindex $values 0] & 0xffff}]
        }

        switch -- $name {
            HEADER {
                set started 1
            }
            UNITS {
                if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                    rules::fail "$path: garbled UNITS record"
                }
                set dbu_um [expr {[lindex $values 1] * 1e6}]
            }
            BGNSTR {
                if {$cell ne "" || $dbu_um <= 0} {
                    rules::fail "$path: structure at byte $at starts inside another or before UNITS"
                }
                set cell "\0"
            }
            STRNAME {
                if {$cell ne "\0"} {
                    rules::fail "$path: STRNAME at byte $at is not after BGNSTR"
                }
                if {$values in $cells} {
                    rules::fail "$path: cell $values is defined twice"
                }
                set cell $values
                lappend cells $cell
                set refs($cell) {}
                set shapes($cell) {}
                set index 0
            }
            ENDSTR {
                if {$cell eq "" || $element ne ""} {
                    rules::fail "$path: ENDSTR at byte $at outside a structure or inside an element"
                }
                set cell {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    rules::fail "$path: $name at byte $at outside a structure or inside an element"
                }
                set element [dict create kind $name]
                incr index
            }
            ENDEL {
                if {$element eq ""} {
                    rules::fail "$path: ENDEL at byte $at outside an element"
                }
                element $cell $element $index
                set element {}
            }
            ENDLIB {
                if {$cell ne ""} {
                    rules::fail "$path: ENDLIB at byte $at inside a structure"
                }
                set ended 1
            }
            LAYER - DATATYPE - BOXTYPE - TEXTTYPE - NODETYPE - WIDTH - PATHTYPE - BGNEXTN -
            ENDEXTN - SNAME - COLROW - XY - STRANS - MAG - ANGLE - PRESENTATION - STRING -
            ELFLAGS - PLEX - PROPATTR - PROPVALUE {
                if {$element eq ""} {
                    rules::fail "$path: $name at byte $at outside an element"
                }
                if {$name in {LAYER DATATYPE BOXTYPE WIDTH PATHTYPE BGNEXTN ENDEXTN STRANS MAG ANGLE}} {
                    if {[llength $values] != 1} {
                        rules::fail "$path: garbled $name record at byte $at"
                    }
                }
                if {$name eq "XY" && ([llength $values] % 2 || ![llength $values])} {
                    rules::fail "$path: garbled XY record at byte $at"
                }
                dict set element $name $values
            }
        }
    }
    return $cells
}

# Cells that no other cell references
#
# KLayout keeps library and PCell context in a cell of its own that refers to
# the cells it describes and holds no layout, so that cell is passed over.
proc gds::tops {} {
    variable cells
    variable refs
    set context {$$$CONTEXT_INFO$$$}
    set used {}
    foreach cell $cells {
        if {$cell eq $context} {
            continue
        }
        foreach ref $refs($cell) {
            lappend used [lindex $ref 0]
        }
    }
    set result {}
    foreach cell $cells {
        if {$cell ni $used && $cell ne $context} {
            lappend result $cell
        }
    }
    return $result
}

# Flattened rectangles of a cell, by layer name
proc gds::flatten {cell} {
    variable cells
    variable shapes
    variable refs
    variable flat
    variable busy
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {$cell ni $cells} {
        rules::fail "reference to undefined cell $cell"
    }
    if {[info exists busy($cell)]} {
        rules::fail "cell $cell contains itself"
    }
    set busy($cell) 1

    set result [dict create]
    dict for {layer outlines} $shapes($cell) {
        set rects {}
        foreach outline $outlines {
            if {[lindex $outline 0] eq "path"} {
                lappend rects {*}[path_rects {*}[lrange $outline 1 end]]
            } else {
                lappend rects {*}[polygon_rects {*}[lrange $outline 1 end]]
            }
        }
        dict set result $layer $rects
    }
    foreach ref $refs($cell) {
        lassign $ref child matrix offsets where
        lassign $matrix a b c d
        set whole [expr {$a == round($a) && $b == round($b) && $c == round($c) && $d == round($d)}]
        if {$whole} {
            lassign [lmap value $matrix {expr {entier($value)}}] a b c d
        }
        dict for {layer rects} [flatten $child] {
            set placed {}
            foreach offset $offsets {
                lassign $offset tx ty
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    set corners [list \
                        [expr {$a * $x1 + $b * $y1 + $tx}] [expr {$c * $x1 + $d * $y1 + $ty}] \
                        [expr {$a * $x2 + $b * $y2 + $tx}] [expr {$c * $x2 + $d * $y2 + $ty}]]
                    if {!$whole} {
                        foreach value $corners {
                            if {$value != round($value)} {
                                rules::fail "$where: magnified shape of $child is off the database grid"
                            }
                        }
                        set corners [lmap value $corners {expr {entier(round($value))}}]
                    }
                    lassign $corners u1 v1 u2 v2
                    lappend placed [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                        [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
                }
            }
            dict lappend result $layer {*}$placed
        }
    }

    unset busy($cell)
    set flat($cell) $result
    return $result
}

# LU.b
#
# The kit's DRC deck (its common derivations and section 7.2, Latch-up) takes
# N+ active as Activ outside pSD and nSD:block, and a substrate tie (ptap) as
# Activ inside pSD, both in PWell, which is the chip outside NWell and
# PWell:block. DigiSub is left out because it only removes a 1 nm ring at its
# own border. The deck flags an N+ shape only when no part of it reaches a tie
# grown by 20 um. Here every point of the N+ area must lie within 20 um of a
# tie, which is stricter and is what the product specification asks for.

# Greatest distance from any point of a cell to a rectangle, which is at a
# corner because the distance to a rectangle is convex
proc rules::corner_gap {cell rect} {
    lassign $cell x1 y1 x2 y2
    lassign $rect u1 v1 u2 v2
    set dx [expr {max($u1 - $x1, $x2 - $u2, 0)}]
    set dy [expr {max($v1 - $y1, $y2 - $v2, 0)}]
    return [expr {hypot($dx, $dy)}]
}

# Upper bound of the distance to the nearest tie over a cell
proc rules::cell_bound {cell near} {
    set upper Inf
    foreach tie $near {
        set upper [expr {min($upper, [corner_gap $cell $tie])}]
    }
    return $upper
}

# Least distance between two rectangles
proc rules::rect_gap {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    return [expr {hypot(max($u1 - $x2, 0, $x1 - $u2), max($v1 - $y2, 0, $y1 - $v2))}]
}

# Bucket the ties on a square grid
proc rules::tie_grid {ties size} {
    set grid [dict create]
    set number 0
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                dict lappend grid "$i $j" $number
            }
        }
        incr number
    }
    return $grid
}

# Ties in the buckets that a rectangle grown by a distance meets
proc rules::ties_within {grid size ties rect distance} {
    lassign $rect x1 y1 x2 y2
    set reach [expr {entier(ceil($distance))}]
    set i1 [expr {($x1 - $reach) / $size}]
    set i2 [expr {($x2 + $reach) / $size}]
    set j1 [expr {($y1 - $reach) / $size}]
    set j2 [expr {($y2 + $reach) / $size}]
    if {($i2 - $i1 + 1) * ($j2 - $j1 + 1) > [dict size $grid]} {
        return $ties
    }
    set found [dict create]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            if {[dict exists $grid "$i $j"]} {
                foreach number [dict get $grid "$i $j"] {
                    dict set found $number 1
                }
            }
        }
    }
    return [lmap number [dict keys $found] {lindex $ties $number}]
}

# Farthest point of a rectangle from its nearest tie
#
# The distance to the nearest tie is the least of several convex functions, so
# its maximum can lie inside the rectangle (between two ties), not only at a
# corner. Branch and bound on the rectangle finds it: a cell's upper bound is
# the least over ties of its corner distance, and its lower bound is the
# distance at its corners and center. Returns an upper bound at most the
# tolerance above the true value, and the farthest point found.
proc rules::farthest {rect near tolerance} {
    variable lu_b_cell_limit
    lassign $rect x1 y1 x2 y2
    set best -1.0
    set point [list $x1 $y1]
    set ceiling 0.0
    set cells 0
    set stack [list $rect]
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        incr cells
        lassign $cell c1 d1 c2 d2

        set upper [cell_bound $cell $near]
        foreach {x y} [list $c1 $d1 $c2 $d1 $c1 $d2 $c2 $d2 \
                [expr {($c1 + $c2) / 2}] [expr {($d1 + $d2) / 2}]] {
            set value Inf
            foreach tie $near {
                lassign $tie u1 v1 u2 v2
                set value [expr {min($value, hypot(max($u1 - $x, 0, $x - $u2), max($v1 - $y, 0, $y - $v2)))}]
            }
            if {$value > $best} {
                set best $value
                set point [list $x $y]
            }
        }

        # prune, or split the way that lowers the bound most
        set width [expr {$c2 - $c1}]
        set height [expr {$d2 - $d1}]
        if {$upper <= $best + $tolerance || ($width <= 1 && $height <= 1) || $cells > $lu_b_cell_limit} {
            set ceiling [expr {max($ceiling, $upper)}]
            continue
        }
        set across_x [list $c1 $d1 [expr {($c1 + $c2) / 2}] $d2 [expr {($c1 + $c2) / 2}] $d1 $c2 $d2]
        set across_y [list $c1 $d1 $c2 [expr {($d1 + $d2) / 2}] $c1 [expr {($d1 + $d2) / 2}] $c2 $d2]
        if {$height <= 1} {
            set halves $across_x
        } elseif {$width <= 1} {
            set halves $across_y
        } else {
            set bound_x [expr {max([cell_bound [lrange $across_x 0 3] $near], [cell_bound [lrange $across_x 4 7] $near])}]
            set bound_y [expr {max([cell_bound [lrange $across_y 0 3] $near], [cell_bound [lrange $across_y 4 7] $near])}]
            set halves [expr {$bound_x <= $bound_y ? $across_x : $across_y}]
        }
        lappend stack [lrange $halves 0 3] [lrange $halves 4 7]
    }
    if {$cells > $lu_b_cell_limit} {
        puts "LU.b search stopped after $lu_b_cell_limit cells, the figure is its upper bound"
    }
    return [list [expr {max($best, $ceiling)}] {*}$point]
}

proc rules::lu_b {layout} {
    variable lu_b_limit
    variable lu_b_tolerance
    set dbu [set ::gds::dbu_um]
    set wells [region::merge [concat [dict get $layout NWell] [dict get $layout PWellblock]]]
    set nplus [region::combine not [dict get $layout Activ] \
        [concat [dict get $layout pSD] [dict get $layout nSDblock] $wells]]
    set ties [region::combine not \
        [region::combine and [dict get $layout Activ] [dict get $layout pSD]] $wells]
    puts "LU.b: [llength $nplus] N+ active rectangles outside NWell, [llength $ties] substrate tie rectangles"

    set violations {}
    if {![llength $nplus]} {
        puts "LU.b: no N+ active outside NWell, so the rule holds"
        return [list 0.0 $violations]
    }
    if {![llength $ties]} {
        foreach rect $nplus {
            lassign $rect x1 y1 x2 y2
            lappend violations "LU.b N+Activ at [gds::um $x1] [gds::um $y1] [gds::um $x2] [gds::um $y2] (no substrate tie in the layout)"
        }
        return [list Inf $violations]
    }

    set size [expr {max(1, entier(round(10.0 / $dbu)))}]
    set grid [tie_grid $ties $size]
    set tolerance [expr {max(1.0, $lu_b_tolerance / $dbu)}]
    set figure 0.0
    foreach rect $nplus {

        # find some tie, then every tie that can be the nearest to a point
        set reach $size
        while {![llength [set found [ties_within $grid $size $ties $rect $reach]]]} {
            set reach [expr {2 * $reach}]
        }
        set bound Inf
        foreach tie $found {
            set bound [expr {min($bound, [corner_gap $rect $tie])}]
        }
        set near {}
        foreach tie [ties_within $grid $size $ties $rect $bound] {
            if {[rect_gap $rect $tie] <= $bound} {
                lappend near $tie
            }
        }

        lassign [farthest $rect $near $tolerance] distance x y
        set distance [expr {$distance * $dbu}]
        set figure [expr {max($figure, $distance)}]
        if {$distance > $lu_b_limit} {
            lappend violations [format "LU.b N+Activ at %s %s (%.3f um from the nearest substrate tie, limit %g um)" \
                [gds::um $x] [gds::um $y] $distance $lu_b_limit]
        }
    }
    return [list $figure $violations]
}

# Wide-line spacing
#
# The rules and values are those of the kit's DRC deck, sections 5.16 (M1.e,
# M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR, a recommended rule there). The
# wide part of a layer is its opening by the width, so metal counts as wide
# where a square just over the width fits in the merged shape. A gap starts at
# an edge of the wide part that is also an edge of the metal and ends at the
# first facing metal edge. The run is the length over which the two edges face
# each other with nothing between them, so a shape inside the gap cuts it
# short. As in the deck, TopMetal2 inside IND is never taken as wide.

# Index edges {x y1 y2} by x
proc rules::edges_at {edges} {
    set at [dict create]
    foreach edge $edges {
        lassign $edge x y1 y2
        dict lappend at $x [list $y1 $y2]
    }
    return $at
}

# Gaps across x narrower than space and longer than run, as {x1 y1 x2 y2}
proc rules::facing_gaps {rects wide space run} {
    lassign [region::sides $rects] lefts rights
    lassign [region::sides $wide] wide_lefts wide_rights
    set at_lefts [edges_at $lefts]
    set at_rights [edges_at $rights]
    set xs_lefts [lsort -integer [dict keys $at_lefts]]
    set xs_rights [lsort -integer [dict keys $at_rights]]

    # right edges of wide metal look right, left edges look left
    set gaps [dict create]
    foreach {edges xs at step} [list \
            [region::common_edges $wide_rights $rights] $xs_lefts $at_lefts 1 \
            [region::common_edges $wide_lefts $lefts] $xs_rights $at_rights -1] {
        foreach edge $edges {
            lassign $edge origin low high
            set open [list [list $low $high]]

            # find the nearest facing edge position
            set position [lsearch -integer -sorted -bisect $xs $origin]
            if {$step > 0} {
                incr position
            } elseif {$position >= 0 && [lindex $xs $position] == $origin} {
                incr position -1
            }

            # walk outward, letting nearer edges shade farther ones
            for {} {$position >= 0 && $position < [llength $xs]} {incr position $step} {
                set x [lindex $xs $position]
                if {abs($x - $origin) >= $space || ![llength $open]} {
                    break
                }
                set spans [dict get $at $x]
                foreach span $spans {
                    lassign $span y1 y2
                    foreach piece $open {
                        lassign $piece p1 p2
                        set seen_low [expr {max($y1, $p1)}]
                        set seen_high [expr {min($y2, $p2)}]
                        if {$seen_high - $seen_low > $run} {
                            dict set gaps [list [expr {min($origin, $x)}] $seen_low \
                                [expr {max($origin, $x)}] $seen_high] 1
                        }
                    }
                }
                set open [region::cut_spans $open $spans]
            }
        }
    }
    return [dict keys $gaps]
}

proc rules::wide_space {layout} {
    variable wide_rules
    set dbu [set ::gds::dbu_um]
    set violations {}
    set merged [dict create]
    foreach {rule layer width space run} $wide_rules {
        if {![dict exists $merged $layer]} {
            dict set merged $layer [region::merge [dict get $layout $layer]]
        }
        set rects [dict get $merged $layer]
        if {![llength $rects]} {
            continue
        }

        # put the rule values on the database grid
        set values {}
        foreach value [list $width $space $run] {
            set units [expr {$value / $dbu}]
            if {abs($units - round($units)) > 1e-6} {
                fail "$rule value $value um is off the database grid"
            }
            lappend values [expr {entier(round($units))}]
        }
        lassign $values width_units space_units run_units

        set candidates $rects
        if {$layer eq "TopMetal2"} {
            set candidates [region::combine not $rects [dict get $layout IND]]
        }
        set wide [region::wider $candidates $width_units]
        puts "$rule on $layer: [llength $rects] rectangles, [llength $wide] wider than $width um"
        if {![llength $wide]} {
            continue
        }

        # measure across x, then across y on the transposed layer
        set found [dict create]
        foreach gap [facing_gaps $rects $wide $space_units $run_units] {
            lassign $gap x1 y1 x2 y2
            dict set found $gap [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
        foreach gap [facing_gaps [region::transpose $rects] [region::transpose $wide] $space_units $run_units] {
            lassign $gap y1 x1 y2 x2
            dict set found [list $x1 $y1 $x2 $y2] [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
        }
        dict for {gap size} $found {
            lassign $gap x1 y1 x2 y2
            lassign $size across along
            lappend violations [format "%s %s at %s %s %s %s (space %.3f um over a run of %.3f um, rule %g um)" \
                $rule $layer [gds::um $x1] [gds::um $y1] [gds::um $x2] [gds::um $y2] \
                [expr {$across * $dbu}] [expr {$along * $dbu}] $space]
        }
    }
    return $violations
}

# Command line

proc rules::main {arguments} {
    variable layers
    set usage "usage: tclsh layout/rules.tcl GDSFILE \[--top CELL\]"
    set path {}
    set top {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--top"} {
            if {![llength $arguments]} {
                fail $usage
            }
            set arguments [lassign $arguments top]
        } elseif {$path eq "" && ![string match -* $argument]} {
            set path $argument
        } else {
            fail $usage
        }
    }
    if {$path eq ""} {
        fail $usage
    }

    # read and flatten
    puts "reading $path"
    set cells [gds::read $path $layers]
    if {$top eq ""} {
        set tops [gds::tops]
        if {[llength $tops] != 1} {
            fail "no top cell: [llength $tops] cells are not referenced ([join $tops {, }]), choose one with --top"
        }
        set top [lindex $tops 0]
    } elseif {$top ni $cells} {
        fail "no top cell: $path has no cell $top"
    }
    puts "top cell $top of [llength $cells] cells, database unit [expr {$gds::dbu_um * 1000}] nm"
    set layout [gds::flatten $top]
    foreach name [dict keys $layers] {
        if {![dict exists $layout $name]} {
            dict set layout $name {}
        }
        puts "$name: [llength [dict get $layout $name]] rectangles after flattening"
    }

    # measure
    lassign [lu_b $layout] figure lu_b_violations
    set wide_violations [wide_space $layout]

    foreach line [concat $lu_b_violations $wide_violations] {
        puts "violation $line"
    }
    if {$figure == Inf} {
        set figure inf
    } else {
        set figure [format %.3f $figure]
    }
    puts "lu_b_max_um = $figure"
    puts "lu_b_violations = [llength $lu_b_violations]"
    puts "wide_space_violations = [llength $wide_violations]"
    return [expr {[llength $lu_b_violations] + [llength $wide_violations] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} status options]} {
        puts stderr "error: $status"
        if {[dict get $options -errorcode] ne {RULES INPUT}} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 2
    }
    exit $status
}

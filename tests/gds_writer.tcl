# GDSII writer for test layouts

namespace eval gds_writer {
    # Layer and datatype, from the kit's layer map
    variable layers {
        Activ      {1 0}
        nSD        {7 0}
        nSDblock   {7 21}
        Metal1     {8 0}
        Metal2     {10 0}
        pSD        {14 0}
        IND        {27 0}
        Metal3     {30 0}
        NWell      {31 0}
        PWellblock {46 21}
        Metal4     {50 0}
        Metal5     {67 0}
        TopMetal1  {126 0}
        TopMetal2  {134 0}
    }
}

proc gds_writer::dbu {value} {
    return [expr {entier(round($value * 1000.0))}]
}

# Eight-byte excess-64 real
proc gds_writer::real {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2.0**56))}]
    return [binary format W [expr {(($sign | $exponent) << 56) | $mantissa}]]
}

proc gds_writer::record {code type {payload {}}} {
    if {[string length $payload] % 2} {
        append payload "\0"
    }
    return [binary format Sucucu [expr {[string length $payload] + 4}] $code $type]$payload
}

proc gds_writer::int16 {code args} {
    return [record $code 2 [binary format S* $args]]
}

proc gds_writer::int32 {code args} {
    return [record $code 3 [binary format I* $args]]
}

proc gds_writer::points {coordinates} {
    return [int32 0x10 {*}[lmap value $coordinates {dbu $value}]]
}

proc gds_writer::layer {name} {
    variable layers
    if {![dict exists $layers $name]} {
        error "unknown layer $name"
    }
    return [dict get $layers $name]
}

# Transform records of a placement
proc gds_writer::placement {options} {
    lassign $options angle mirror
    set text {}
    if {$angle ne "" || $mirror ne ""} {
        append text [record 0x1A 1 [binary format Su [expr {$mirror eq "mirror" ? 0x8000 : 0}]]]
        if {$angle ne "" && $angle != 0} {
            append text [record 0x1C 5 [real $angle]]
        }
    }
    return $text
}

# Read a case file into {top NAME cells {NAME {line ...} ...}}
#
# A case file holds one item a line, with coordinates in um:
#
#   top NAME                           top cell, later lines go into it
#   cell NAME                          another cell, later lines go into it
#   LAYER x1 y1 x2 y2                  rectangle
#   poly LAYER x y x y ...             polygon, closed by the writer
#   path LAYER WIDTH TYPE x y x y ...  path
#   sref CELL x y [ANGLE [mirror]]     placement
#   aref CELL x y COLUMNS ROWS DX DY   array, not rotated
#
# Lines starting with # are comments.
proc gds_writer::read_case {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set top {}
    set cells [dict create]
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            top - cell {
                set current [lindex $words 1]
                if {[lindex $words 0] eq "top"} {
                    set top $current
                }
                dict set cells $current {}
            }
            default {
                if {$current eq ""} {
                    error "$path:$number: item before any top or cell line"
                }
                dict lappend cells $current $words
            }
        }
    }
    if {$top eq ""} {
        error "$path: no top line"
    }
    return [dict create top $top cells $cells]
}

# Write a case file as a GDSII file
proc gds_writer::write {case_path gds_path} {
    set case [read_case $case_path]
    set data [int16 0x00 600]
    append data [int16 0x01 2000 1 1 0 0 0 2000 1 1 0 0 0]
    append data [record 0x02 6 LUFBALUN]
    append data [record 0x03 5 "[real 1e-3][real 1e-9]"]

    dict for {cell items} [dict get $case cells] {
        append data [int16 0x05 2000 1 1 0 0 0 2000 1 1 0 0 0]
        append data [record 0x06 6 $cell]
        foreach words $items {
            set arguments [lrange $words 1 end]
            switch -- [lindex $words 0] {
                poly {
                    set coordinates [lrange $arguments 1 end]
                    lassign [layer [lindex $arguments 0]] number type
                    append data [record 0x08 0] [int16 0x0D $number] [int16 0x0E $type]
                    append data [points [concat $coordinates [lrange $coordinates 0 1]]] [record 0x11 0]
                }
                path {
                    lassign $arguments name width pathtype
                    lassign [layer $name] number type
                    append data [record 0x09 0] [int16 0x0D $number] [int16 0x0E $type]
                    append data [int16 0x21 $pathtype] [int32 0x0F [dbu $width]]
                    append data [points [lrange $arguments 3 end]] [record 0x11 0]
                }
                sref {
                    lassign $arguments child x y
                    append data [record 0x0A 0] [record 0x12 6 $child]
                    append data [placement [lrange $arguments 3 end]]
                    append data [points [list $x $y]] [record 0x11 0]
                }
                aref {
                    lassign $arguments child x y columns rows dx dy
                    append data [record 0x0B 0] [record 0x12 6 $child]
                    append data [int16 0x13 $columns $rows]
                    append data [points [list $x $y \
                        [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]]
                    append data [record 0x11 0]
                }
                default {
                    lassign $arguments x1 y1 x2 y2
                    lassign [layer [lindex $words 0]] number type
                    append data [record 0x08 0] [int16 0x0D $number] [int16 0x0E $type]
                    append data [points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
                    append data [record 0x11 0]
                }
            }
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]

    set channel [open $gds_path wb]
    puts -nonewline $channel $data
    close $channel
    return [dict get $case top]
}

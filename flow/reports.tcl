# Flow report parsers

namespace eval flowreport {}

proc flowreport::error {message} {
    return -code error -errorcode MEASURE $message
}

proc flowreport::read {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc flowreport::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

proc flowreport::count {value what} {
    if {![string is entier -strict $value] || $value < 0} {
        error "$what '$value' is not a count"
    }
    return $value
}

# Text under one "== NAME" header of the checks log
proc flowreport::section {text name} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^== (.*)$} $line -> header]} {
            set inside [expr {$header eq $name}]
            if {$inside} {
                incr found
            }
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "the checks log has [expr {$found ? {more than one} : {no}}] section '$name'"
    }
    return [join $lines \n]
}

proc flowreport::check_units {text} {
    if {![regexp -line {^\s*time\s+(\S+)\s*$} $text -> unit]} {
        error "the units report gives no time unit"
    }
    if {$unit ne "1ns"} {
        error "the time unit is $unit, not 1ns"
    }
}

# Least slack of the paths in a report_checks listing
proc flowreport::worst_slack {text} {
    if {[regexp -line {^\s*No paths found} $text]} {
        error "the timing report found no paths"
    }
    set worst {}
    foreach line [split $text \n] {
        if {![string match *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            error "unparsed slack line '[string trim $line]'"
        }
        number $value slack

        # reject a label that contradicts the sign
        if {($value < 0) != ($state eq "VIOLATED")} {
            error "slack $value is labelled $state"
        }

        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "the timing report has no slack"
    }
    return $worst
}

proc flowreport::antenna_violations {text} {
    set counts [regexp -all -inline -line {\[INFO ANT-0002\] Found (\S+) net violations\.} $text]
    if {[llength $counts] != 2} {
        error "the antenna report has [expr {[llength $counts] / 2}] net violation counts, not one"
    }
    if {![regexp {\[INFO ANT-0001\] Found \S+ pin violations\.} $text]} {
        error "the antenna report has no pin violation count"
    }
    return [count [lindex $counts 1] "antenna violation count"]
}

# Violations in the detailed router's report, checked against its log
proc flowreport::drc_violations {report log} {
    set listed [regexp -all -line {^violation type:} $report]
    set stated [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.} $log]
    if {$stated eq ""} {
        error "the routing log states no violation count"
    }
    set last [count [lindex $stated end] "routing violation count"]
    if {$last != $listed} {
        error "the routing log ends with $last violations but the report lists $listed"
    }
    return $listed
}

proc flowreport::core_area {text} {
    if {![regexp -line {^Core area (\S+) um\^2$} $text -> area]} {
        error "the area report gives no core area"
    }
    number $area "core area"
    if {$area <= 0} {
        error "core area $area is not positive"
    }
    return $area
}

# Count and area of the standard cells, less fill, tap and endcap cells
proc flowreport::cell_usage {text} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "Cell type report:*" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^\s+\S} $line] || [llength $words] < 3} {
            break
        }
        set name [join [lrange $words 0 end-2]]
        lassign [lrange $words end-1 end] number area
        dict set rows $name [list [count $number "$name count"] [number $area "$name area"]]
    }
    if {![dict exists $rows Total]} {
        error "the cell usage report has no Total row"
    }
    lassign [dict get $rows Total] cells area

    # check that the rows add up to the total
    set count_sum 0
    set area_sum 0.0
    dict for {name row} $rows {
        if {$name ne "Total"} {
            incr count_sum [lindex $row 0]
            set area_sum [expr {$area_sum + [lindex $row 1]}]
        }
    }
    if {$count_sum != $cells} {
        error "the cell usage rows add up to $count_sum cells, not the Total of $cells"
    }
    if {abs($area_sum - $area) > 0.01 * [dict size $rows]} {
        error [format "the cell usage rows add up to %.2f um^2, not the Total of %.2f um^2" $area_sum $area]
    }

    foreach physical {"Fill cell" "Tap cell" "Endcap cell"} {
        if {[dict exists $rows $physical]} {
            lassign [dict get $rows $physical] number part
            set cells [expr {$cells - $number}]
            set area [expr {$area - $part}]
        }
    }
    if {$cells <= 0} {
        error "the cell usage report leaves $cells standard cells"
    }
    return [list $cells $area]
}

# Two-tone intercept
source [file join [file dirname [info script]] measure.tcl]

namespace eval iip3 {
    variable source_ohm 50.0
    variable im3_window {2.5 3.5}
    variable fundamental_window {0.9 1.1}
    variable spot_tolerance 0.1
    variable tie 0.01
}

# Remove the settling drift
# The bias still settles from the tones' turn-on during the window, and a tone
# whose amplitude drifts leaks into the neighbouring bins, which are the IM3
# bins. Each sample is therefore corrected by its change over the span before
# it, taken as linear and referred to the centre of the window. The steady
# part repeats after a whole number of common periods and is left unchanged.
proc iip3::steady {times now before centre span} {
    return [lmap time $times value $now previous $before {
        expr {$value - ($time - $centre) / $span * ($value - $previous)}
    }]
}

# Read one record into tone amplitudes, in volts
proc iip3::record {path f1 f2 from to} {
    set table [measure::read_data $path]
    set times [measure::scale $table time]
    set span [expr {$to - $from}]
    set frequencies [list f1 $f1 f2 $f2 low [expr {2 * $f1 - $f2}] high [expr {2 * $f2 - $f1}]]

    # Pick the window and the span before it
    foreach {name frequency} $frequencies {
        set rows [measure::window $times $from $to $frequency]
        set earlier [measure::window $times [expr {$from - $span}] $from $frequency]
    }
    if {[llength $rows] != [llength $earlier]} {
        measure::fail "$path: window holds [llength $rows] samples, the span before it [llength $earlier]"
    }
    set window [measure::pick $times $rows]
    set centre [expr {0.5 * ($from + $to)}]
    foreach name {v_out v_in v_emf} {
        set values [measure::column $table $name]
        set wave($name) [steady $window [measure::pick $values $rows] [measure::pick $values $earlier] $centre $span]
    }

    # Take the tones and products
    set result [dict create path [file tail $path]]
    foreach {name frequency} $frequencies {
        dict set result out_$name [measure::magnitude [measure::dft $window $wave(v_out) $frequency]]
    }
    foreach name {f1 f2} {
        set frequency [dict get $frequencies $name]
        dict set result emf_$name [measure::magnitude [measure::dft $window $wave(v_emf) $frequency]]
        dict set result in_$name [measure::magnitude [measure::dft $window $wave(v_in) $frequency]]
    }
    return $result
}

# Levels in dB of one record
# Pin is the available power per tone from the 50 ohm source, A^2/(8 R).
# The fundamental is the weaker output tone and IM3 the stronger product.
proc iip3::levels {record} {
    variable source_ohm
    set path [dict get $record path]
    set emf1 [dict get $record emf_f1]
    set emf2 [dict get $record emf_f2]
    if {$emf1 <= 0 || $emf2 <= 0} {
        measure::fail "$path: no tone at the source"
    }
    set mismatch [measure::db20 [measure::ratio $emf1 $emf2 "tone ratio"]]
    if {abs($mismatch) > 0.1} {
        measure::fail "$path: the source tones differ by [format %.3f $mismatch] dB, at most 0.1 dB"
    }
    set power [expr {($emf1 * $emf1 + $emf2 * $emf2) / 2.0 / (8.0 * $source_ohm)}]
    set fundamental [lindex [measure::least [list [dict get $record out_f1] [dict get $record out_f2]]] 0]
    set product [lindex [measure::greatest [list [dict get $record out_low] [dict get $record out_high]]] 0]
    dict set record pin_dbm [measure::db10 [expr {$power / 1e-3}]]
    dict set record fundamental_db [measure::db20 $fundamental]
    dict set record im3_db [measure::db20 $product]
    dict set record gain_db [measure::db20 [measure::ratio [dict get $record out_f1] [dict get $record in_f1] "gain"]]
    return $record
}

proc iip3::slope {rise low high} {
    return [expr {($high - $low) / $rise}]
}

proc iip3::inside {value window} {
    lassign $window low high
    return [expr {$value >= $low && $value <= $high}]
}

# Intercept of one record, Pin + (P1 - P3) / 2
proc iip3::intercept {record} {
    return [expr {[dict get $record pin_dbm] + ([dict get $record fundamental_db] - [dict get $record im3_db]) / 2.0}]
}

# Slopes between neighbouring levels, lowest first
proc iip3::pairs {records} {
    variable im3_window
    variable fundamental_window
    set pairs {}
    foreach lower [lrange $records 0 end-1] upper [lrange $records 1 end] {
        set rise [expr {[dict get $upper pin_dbm] - [dict get $lower pin_dbm]}]
        if {$rise < 1.0} {
            measure::fail "records [dict get $lower path] and [dict get $upper path] lie [format %.3f $rise] dB apart, at least 1 dB is needed"
        }
        set im3 [slope $rise [dict get $lower im3_db] [dict get $upper im3_db]]
        set fundamental [slope $rise [dict get $lower fundamental_db] [dict get $upper fundamental_db]]
        lappend pairs [dict create lower $lower upper $upper im3 $im3 fundamental $fundamental \
            in_window [expr {[inside $im3 $im3_window] && [inside $fundamental $fundamental_window]}]]
    }
    return $pairs
}

proc iip3::describe {pair} {
    return [format "%.2f to %.2f dBm" [dict get $pair lower pin_dbm] [dict get $pair upper pin_dbm]]
}

# Choose the lowest pair inside both windows
# Without one, fall back to the pair whose IM3 slope is nearest 3 among
# those whose fundamental slope is in its window (among all pairs if none
# is), the lower pair when two are within 0.01 dB/dB of each other.
proc iip3::choose {pairs} {
    variable fundamental_window
    variable tie
    foreach pair $pairs {
        if {[dict get $pair in_window]} {
            return $pair
        }
    }
    set candidates [lmap pair $pairs {
        if {![inside [dict get $pair fundamental] $fundamental_window]} {
            continue
        }
        set pair
    }]
    set among "the pairs whose fundamental slope is within [join $fundamental_window { to }]"
    if {![llength $candidates]} {
        set candidates $pairs
        set among "every pair"
    }

    # Keep the lower pair unless a later one is nearer 3 by more than the
    # tie margin, because equal slopes differ in their last digits.
    set chosen [lindex $candidates 0]
    foreach pair [lrange $candidates 1 end] {
        if {abs([dict get $pair im3] - 3.0) < abs([dict get $chosen im3] - 3.0) - $tie} {
            set chosen $pair
        }
    }
    dict set chosen among $among
    return $chosen
}

# Intercept at one named level, from that record alone
proc iip3::spot {records text} {
    variable spot_tolerance
    if {![regexp {^([a-z0-9_]+)=(.+)$} $text -> name level]} {
        measure::fail "--spot '$text' must be NAME=DBM"
    }
    set level [measure::number $level "--spot $name level"]
    set found [lmap record $records {
        if {abs([dict get $record pin_dbm] - $level) > $spot_tolerance} {
            continue
        }
        set record
    }]
    if {[llength $found] != 1} {
        measure::fail "[llength $found] records lie within $spot_tolerance dB of [format %g $level] dBm per tone for --spot $name, exactly one is needed"
    }
    set record [lindex $found 0]
    set intercept [intercept $record]
    measure::note [format "spot %s: %s at %.2f dBm per tone gives IIP3 %.3f dBm" \
        $name [dict get $record path] [dict get $record pin_dbm] $intercept]
    return [list iip3_${name}_dbm $intercept]
}

measure::run {
    set options [measure::options $argv {--f1 {} --f2 {} --from {} --to {}} {--record --spot}]
    set f1 [measure::option_number $options --f1]
    set f2 [measure::option_number $options --f2]
    set from [measure::option_number $options --from]
    set to [measure::option_number $options --to]
    set paths [dict get $options --record]
    if {$f1 <= 0 || $f2 <= $f1 || 2 * $f1 - $f2 <= 0} {
        measure::fail "tones --f1 $f1 and --f2 $f2 must satisfy 0 < 2 f1 - f2 < f1 < f2"
    }
    if {[llength $paths] < 2} {
        measure::fail "at least two --record files are needed, got [llength $paths]"
    }
    measure::check_bias

    # Measure every record
    set records {}
    foreach path $paths {
        set record [iip3::levels [iip3::record [measure::input $path] $f1 $f2 $from $to]]
        measure::note [format "%s: pin %.3f dBm per tone, tones out %.6g and %.6g V, IM3 %.2f dBc at 2f1-f2 and %.2f dBc at 2f2-f1, gain %.3f dB" \
            [dict get $record path] [dict get $record pin_dbm] [dict get $record out_f1] [dict get $record out_f2] \
            [measure::db20 [expr {[dict get $record out_low] / [dict get $record out_f1]}]] \
            [measure::db20 [expr {[dict get $record out_high] / [dict get $record out_f2]}]] \
            [dict get $record gain_db]]
        lappend records $record
    }
    set records [lmap pair [lsort -real -index 0 [lmap record $records {list [dict get $record pin_dbm] $record}]] {
        lindex $pair 1
    }]

    # Report the slopes between neighbouring levels
    set pairs [iip3::pairs $records]
    foreach pair $pairs {
        measure::note [format "slope %s: IM3 %.3f dB/dB, fundamental %.4f dB/dB%s" [iip3::describe $pair] \
            [dict get $pair im3] [dict get $pair fundamental] [expr {[dict get $pair in_window] ? "" : ", outside the window"}]]
    }

    # Choose the pair and extrapolate from its lower level
    set chosen [iip3::choose $pairs]
    set windows "an IM3 slope within [join $iip3::im3_window { to }] and a fundamental slope within [join $iip3::fundamental_window { to }]"
    if {[dict get $chosen in_window]} {
        measure::note "chosen pair [iip3::describe $chosen], the lowest with $windows"
    } else {
        measure::note [format "no pair has %s, so the fallback pair %s is used, whose IM3 slope %.3f is nearest 3 among %s" \
            $windows [iip3::describe $chosen] [dict get $chosen im3] [dict get $chosen among]]
    }
    set lower [dict get $chosen lower]
    measure::figure iip3_dbm [iip3::intercept $lower]
    measure::figure im3_slope [dict get $chosen im3]
    measure::figure fundamental_slope [dict get $chosen fundamental]
    measure::figure pin_low_dbm [dict get $lower pin_dbm]
    measure::figure pin_high_dbm [dict get $chosen upper pin_dbm]
    measure::figure slope_in_window [dict get $chosen in_window]
    measure::figure gain_db [dict get [lindex $records 0] gain_db]

    # Take the intercepts at the named levels
    foreach text [dict get $options --spot] {
        measure::figure {*}[iip3::spot $records $text]
    }
}

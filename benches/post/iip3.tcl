# Two-tone intercept
source [file join [file dirname [info script]] measure.tcl]

namespace eval iip3 {
    variable source_ohm 50.0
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

measure::run {
    set options [measure::options $argv {--f1 {} --f2 {} --from {} --to {}} {--record}]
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

    # Check the slopes between neighbouring levels
    foreach lower [lrange $records 0 end-1] upper [lrange $records 1 end] {
        set rise [expr {[dict get $upper pin_dbm] - [dict get $lower pin_dbm]}]
        set between "between [format %.2f [dict get $lower pin_dbm]] and [format %.2f [dict get $upper pin_dbm]] dBm"
        if {$rise < 1.0} {
            measure::fail "records [dict get $lower path] and [dict get $upper path] lie [format %.3f $rise] dB apart, at least 1 dB is needed"
        }
        set im3 [iip3::slope $rise [dict get $lower im3_db] [dict get $upper im3_db]]
        set fundamental [iip3::slope $rise [dict get $lower fundamental_db] [dict get $upper fundamental_db]]
        measure::note [format "slope %s: IM3 %.3f dB/dB, fundamental %.4f dB/dB" $between $im3 $fundamental]
        if {$im3 < 2.5 || $im3 > 3.5} {
            measure::fail "IM3 slope [format %.3f $im3] dB/dB $between is outside 2.5 to 3.5, so the levels are not in the weak-signal region"
        }
        if {$fundamental < 0.9 || $fundamental > 1.1} {
            measure::fail "fundamental slope [format %.4f $fundamental] dB/dB $between is outside 0.9 to 1.1"
        }
    }

    # Extrapolate from the lowest level
    set lowest [lindex $records 0]
    set highest [lindex $records end]
    set span [expr {[dict get $highest pin_dbm] - [dict get $lowest pin_dbm]}]
    measure::figure iip3_dbm [expr {[dict get $lowest pin_dbm] + ([dict get $lowest fundamental_db] - [dict get $lowest im3_db]) / 2.0}]
    measure::figure im3_slope [iip3::slope $span [dict get $lowest im3_db] [dict get $highest im3_db]]
    measure::figure fundamental_slope [iip3::slope $span [dict get $lowest fundamental_db] [dict get $highest fundamental_db]]
    measure::figure gain_db [dict get $lowest gain_db]
}

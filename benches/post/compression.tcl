# Input 1 dB compression
source [file join [file dirname [info script]] measure.tcl]

namespace eval compression {
    variable source_ohm 50.0
}

# Read one level into its available power, gains, the DC block's mean
# current and RFIN's mean in the window
# The gain is taken over the pin voltage, as in every other bench, and set
# against the available power of the EMF. The gain over the EMF falls later,
# because the pin's share of the EMF grows with the level, and is noted.
proc compression::level {path frequency from to} {
    variable source_ohm
    set table [measure::read_data $path]
    set times [measure::scale $table time]
    set rows [measure::window $times $from $to $frequency]
    set window [measure::pick $times $rows]
    foreach name {v_out v_in v_emf} {
        set amplitude($name) [measure::magnitude [measure::dft $window [measure::pick [measure::column $table $name] $rows] $frequency]]
    }
    if {$amplitude(v_emf) <= 0} {
        measure::fail "$path: no tone at the source"
    }
    set power [expr {$amplitude(v_emf) * $amplitude(v_emf) / (8.0 * $source_ohm)}]
    return [dict create path [file tail $path] \
        block_a [measure::average $times [measure::column $table i_block] $from $to] \
        rfin_v [measure::average $times [measure::column $table v_in] $from $to] \
        pin_dbm [measure::db10 [expr {$power / 1e-3}]] \
        emf_gain_db [measure::db20 [measure::ratio $amplitude(v_out) $amplitude(v_emf) "gain over the EMF"]] \
        gain_db [measure::db20 [measure::ratio $amplitude(v_out) $amplitude(v_in) "gain over the pin"]]]
}

# Give the power at which the gain has fallen 1 dB below the lowest level's,
# interpolated between the two levels that bracket the fall
proc compression::point {mode levels} {
    set lowest [lindex $levels 0]
    set reference [dict get $lowest gain_db]
    set previous {}
    foreach level $levels {
        set drop [expr {$reference - [dict get $level gain_db]}]
        if {$drop >= 1.0} {
            set low_power [dict get $previous pin_dbm]
            set low_drop [expr {$reference - [dict get $previous gain_db]}]
            set high_power [dict get $level pin_dbm]
            return [expr {$low_power + (1.0 - $low_drop) * ($high_power - $low_power) / ($drop - $low_drop)}]
        }
        set previous $level
    }
    measure::fail [format "%s gain: no level falls 1 dB, the highest (%.2f dBm) falls %.3f dB" \
        $mode [dict get $level pin_dbm] $drop]
}

# Check the spacing of the levels and that the lowest is small-signal
proc compression::check_levels {mode levels} {
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        set rise [expr {[dict get $upper pin_dbm] - [dict get $lower pin_dbm]}]
        if {$rise < 0.5} {
            measure::fail [format "%s gain: levels %s and %s lie %.3f dB apart, at least 0.5 dB is needed" \
                $mode [dict get $lower path] [dict get $upper path] $rise]
        }
    }
    set first [expr {[dict get [lindex $levels 0] gain_db] - [dict get [lindex $levels 1] gain_db]}]
    if {abs($first) > 0.3} {
        measure::fail [format "%s gain: the two lowest levels differ by %.3f dB, so the lowest is not small-signal" \
            $mode $first]
    }
}

measure::run {
    set options [measure::options $argv {--freq 1e9 --from {} --to {} --block-tol {}} {--mode}]
    set frequency [measure::option_number $options --freq]
    set from [measure::option_number $options --from]
    set to [measure::option_number $options --to]
    set block_tol [measure::option_number $options --block-tol]
    if {$block_tol <= 0} {
        measure::fail "--block-tol must be above 0"
    }
    set modes [dict get $options --mode]
    if {![llength $modes]} {
        measure::fail "option --mode is required"
    }
    measure::check_bias

    foreach mode $modes {
        if {![regexp {^([a-z]+)=([0-9]+)$} $mode -> name count] || $count < 2} {
            measure::fail "--mode must be NAME=COUNT with at least 2 levels, not '$mode'"
        }

        # Measure every level
        set levels {}
        for {set index 1} {$index <= $count} {incr index} {
            set level [compression::level [measure::input compression_${name}_$index.dat] $frequency $from $to]
            lappend levels [list [dict get $level pin_dbm] $level]
        }
        set levels [lmap pair [lsort -real -index 0 $levels] {lindex $pair 1}]
        set reference [dict get [lindex $levels 0] gain_db]
        set rfin_reference [dict get [lindex $levels 0] rfin_v]
        foreach level $levels {
            measure::note [format "%s %s: %.3f dBm available, gain %.3f dB, fall %.3f dB, gain over the EMF %.3f dB, RFIN mean %+.1f mV, DC block %.2f uA" \
                $name [dict get $level path] [dict get $level pin_dbm] [dict get $level gain_db] \
                [expr {$reference - [dict get $level gain_db]}] [dict get $level emf_gain_db] \
                [expr {1e3 * ([dict get $level rfin_v] - $rfin_reference)}] [expr {1e6 * [dict get $level block_a]}]]
        }

        # A level whose DC block still charges is not at its steady state
        foreach level $levels {
            if {abs([dict get $level block_a]) > $block_tol} {
                measure::fail [format "%s gain: %s: the DC block carries %.3g uA on average in the window, more than %.3g uA, so the level is not at its steady state" \
                    $name [dict get $level path] [expr {1e6 * [dict get $level block_a]}] [expr {1e6 * $block_tol}]]
            }
        }
        compression::check_levels $name $levels

        # Take the figures of the mode
        measure::figure p1db_${name}_dbm [compression::point $name $levels]
        measure::figure gain_${name}_db [dict get [lindex $levels 0] gain_db]
        measure::figure drop_${name}_db [expr {$reference - [dict get [lindex $levels end] gain_db]}]
    }
}

# Power-down current, wake and gain-step settling
source [file join [file dirname [info script]] measure.tcl]

namespace eval modes {
    variable keys {off_from off_to burst_first burst_period burst_count burst_from burst_to
        tone_end logic_level}
}

# Read the schedule that the deck wrote
proc modes::schedule {path} {
    variable keys
    set table [measure::read_table $path]
    set schedule {}
    foreach name [measure::text_column $table name] value [measure::column $table value] {
        dict set schedule $name $value
    }
    foreach key $keys {
        if {![dict exists $schedule $key]} {
            measure::fail "$path has no row $key"
        }
    }
    dict with schedule {
        if {!($off_from < $off_to && $off_to <= $burst_first
                && $burst_from < $burst_to && $burst_to <= $burst_period && $burst_count >= 1
                && $burst_first + $burst_count * $burst_period < $tone_end && $logic_level > 0)} {
            measure::fail "$path does not give off, wake and tone in that order"
        }
    }
    return $schedule
}

# Find PD falling, GL rising and falling, and check them against the schedule
proc modes::edges {schedule times pd gl} {
    dict with schedule {}
    set pd_fall [measure::crossing_after PD $times $pd $logic_level fall $off_to]
    set gl_rise [measure::crossing_after GL $times $gl $logic_level rise $pd_fall]
    set gl_fall [measure::crossing_after GL $times $gl $logic_level fall $gl_rise]
    set wake_end [expr {$burst_first + $burst_count * $burst_period}]
    if {!($pd_fall <= $burst_first && $wake_end <= $gl_rise && $gl_fall < $tone_end)} {
        measure::fail [format "PD falls at %.6g s, GL rises at %.6g s and falls at %.6g s, out of order with the first burst at %.6g s, the last ending at %.6g s and the tone ending at %.6g s" \
            $pd_fall $gl_rise $gl_fall $burst_first $wake_end $tone_end]
    }
    return [list $pd_fall $gl_rise $gl_fall]
}

# Give the time at which READY first rises between an edge and the next
# READY may drop a little before or after its own edge, since it changes on
# the same clock as GL. A READY that never rises there counts from the edge
# itself if it is high at the next edge, and fails if it is low.
proc modes::ready {times ready level edge next} {
    foreach time [measure::crossings $times $ready $level rise] {
        if {$time > $edge && $time < $next} {
            return $time
        }
    }
    if {[measure::value_at $times $ready $next] < $level} {
        measure::fail [format "READY is low at %.6g s, after the edge at %.6g s" $next $edge]
    }
    return $edge
}

# Gain in dB of each window, output tone over input tone
proc modes::gains {times output input starts length frequency} {
    return [lmap start $starts {
        set end [expr {$start + $length}]
        set out [measure::magnitude [measure::tone $times $output $start $end $frequency]]
        set in [measure::magnitude [measure::tone $times $input $start $end $frequency]]
        measure::db20 [measure::ratio $out $in "gain at [format %.6g $start] s"]
    }]
}

# Settle one stretch of whole windows from an edge up to the next
proc modes::step {name times output input from to window count frequency band} {
    set windows [expr {int(floor(($to - $from) / $window * (1 + 1e-9)))}]
    set starts {}
    for {set index 0} {$index < $windows} {incr index} {
        lappend starts [expr {$from + $index * $window}]
    }
    set gains [gains $times $output $input $starts $window $frequency]
    return [measure::settle_windows $name $starts $gains $band $count $from]
}

measure::run {
    set options [measure::options $argv {--freq 1e9 --window {} --wake-band {} --step-band {}
        --ready-band {} --final-bursts {} --final-span {}}]
    set frequency [measure::option_number $options --freq]
    set window [measure::option_number $options --window]
    set wake_band [measure::option_number $options --wake-band]
    set step_band [measure::option_number $options --step-band]
    set ready_band [measure::option_number $options --ready-band]
    set final_bursts [measure::option_number $options --final-bursts]
    set final_span [measure::option_number $options --final-span]
    set final_windows [expr {int(round($final_span / $window))}]
    if {$final_bursts != int($final_bursts) || $final_bursts < 1 || $final_windows < 1} {
        measure::fail "--final-bursts must be a whole number and --final-span at least one window"
    }
    set final_bursts [expr {int($final_bursts)}]
    measure::check_bias

    set schedule [modes::schedule [measure::input schedule.dat]]
    set table [measure::read_data [measure::input modes.dat]]
    set times [measure::scale $table time]
    set output [measure::column $table v_out]
    set input [measure::column $table v_in]
    set supply [lmap current [measure::column $table i_vdd] {expr {-$current}}]
    set ready [measure::column $table v_ready]
    measure::note "modes.dat holds [llength $times] samples"

    # Find the control block's edges
    set level [dict get $schedule logic_level]
    lassign [modes::edges $schedule $times [measure::column $table v_pd] [measure::column $table v_gl]] \
        pd_fall gl_rise gl_fall
    measure::note [format "edges: PD falls at %.4f us, GL rises at %.4f us and falls at %.4f us" \
        [expr {1e6 * $pd_fall}] [expr {1e6 * $gl_rise}] [expr {1e6 * $gl_fall}]]

    # Average the supply current with PD high
    set off [measure::average $times $supply [dict get $schedule off_from] [dict get $schedule off_to]]
    measure::figure off_current_ua [expr {1e6 * $off}]

    # Time the wake over the bursts
    set starts {}
    for {set index 0} {$index < [dict get $schedule burst_count]} {incr index} {
        lappend starts [expr {[dict get $schedule burst_first] + $index * [dict get $schedule burst_period]
            + [dict get $schedule burst_from]}]
    }
    set length [expr {[dict get $schedule burst_to] - [dict get $schedule burst_from]}]
    set gains [modes::gains $times $output $input $starts $length $frequency]
    lassign [measure::settle_windows wake $starts $gains $wake_band $final_bursts $pd_fall] wake high
    set wake_ready [lindex [measure::settle_windows wake $starts $gains $ready_band $final_bursts $pd_fall] 0]
    measure::note [format "wake: %d bursts, high gain %.3f dB, first %.3f dB" [llength $gains] $high [lindex $gains 0]]
    measure::figure wake_us [expr {1e6 * $wake}]

    # Time both gain steps
    set tone_end [dict get $schedule tone_end]
    lassign [modes::step "GL rise" $times $output $input $gl_rise $gl_fall $window $final_windows $frequency $step_band] \
        rise low
    lassign [modes::step "GL fall" $times $output $input $gl_fall $tone_end $window $final_windows $frequency $step_band] \
        fall settled_high
    set rise_ready [lindex [modes::step "GL rise" $times $output $input $gl_rise $gl_fall $window $final_windows \
        $frequency $ready_band] 0]
    set fall_ready [lindex [modes::step "GL fall" $times $output $input $gl_fall $tone_end $window $final_windows \
        $frequency $ready_band] 0]

    # Time READY against the gain
    set margins {}
    foreach name {wake rise fall} edge [list $pd_fall $gl_rise $gl_fall] next [list $gl_rise $gl_fall [lindex $times end]] \
            settle [list $wake_ready $rise_ready $fall_ready] {
        set since [modes::ready $times $ready $level $edge $next]
        lappend margins [expr {$since - $edge - $settle}]
        measure::note [format "READY after %s: %.1f ns after its edge, gain within the ready band at %.1f ns" \
            $name [expr {1e9 * ($since - $edge)}] [expr {1e9 * $settle}]]
        if {$name eq "wake"} {
            measure::figure ready_wake_us [expr {1e6 * ($since - $edge)}]
        }
    }
    measure::note [format "steps: low gain %.3f dB, high gain again %.3f dB" $low $settled_high]
    measure::figure step_rise_ns [expr {1e9 * $rise}]
    measure::figure step_fall_ns [expr {1e9 * $fall}]
    measure::figure step_settle_ns [expr {1e9 * max($rise, $fall)}]
    measure::figure gain_high_db $high
    measure::figure gain_low_db $low
    measure::figure ready_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$margins]}]
}

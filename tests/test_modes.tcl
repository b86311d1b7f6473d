# Power-down and gain-step measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post measure.tcl]
cd $root

source [file join $root tests helpers.tcl]

section "uneven transients" {
    set times {0 1 3 4 8}
    set values {0 2 6 8 16}
    near average_line {measure::average $times $values 0.5 7.5} 8.0 1e-12
    near average_step {measure::average {0 1 1 2} {0 0 3 3} 0 2} 1.5 1e-12
    near average_inside {measure::average {0 10} {1 3} 2 4} 1.6 1e-12
    fails average_outside {measure::average $times $values -1 2} "*not inside the transient*"
    fails average_empty {measure::average $times $values 2 2} "*is empty*"

    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 300} {incr index} {
        set time [expr {$index * 0.04e-9 + 0.005e-9 * sin($index)}]
        lappend times $time
        lappend values [expr {0.5 + 0.2 * cos(2 * $pi * 1e9 * $time - 0.3)}]
    }
    set tone [measure::tone $times $values 2e-9 10e-9 1e9]
    near tone_magnitude {measure::magnitude $tone} 0.2 2e-3
    near tone_angle {measure::angle $tone} [expr {-0.3 * 180 / $pi}] 0.5
    fails tone_fraction {measure::tone $times $values 2e-9 9.5e-9 1e9} "*whole number of periods*"
    fails tone_coarse {measure::tone $times $values 2e-9 10e-9 4e9} "*more than an eighth of a period*"
    fails tone_outside {measure::tone $times $values 2e-9 20e-9 1e9} "*not inside the transient*"

    set starts {0 1 2 3 4 5 6 7}
    same settle_from_above {measure::settle_windows a $starts {9 5 1.6 0.8 1.2 1 1 1} 0.5 3 0} {3.0 1.0}
    same settle_from_below {measure::settle_windows a $starts {-9 -5 0.4 1.3 0.9 1 1 1} 0.5 3 0.5} {2.5 1.0}
    same settle_inside {measure::settle_windows a $starts {1.2 0.9 1 1 1 1 1 1} 0.5 3 0} {0.0 1.0}
    same settle_late_edge {measure::settle_windows a $starts {1 1 1 1 1 1 1 1} 0.5 3 2} {0.0 1.0}
    fails settle_never {measure::settle_windows a $starts {1 1 1 1 1 1 1.5 1} 0.5 3 0} "a never settles*"
    fails settle_short {measure::settle_windows a {0 1 2} {1 1 1} 0.5 3 0} "*at least 4*"
    fails settle_unequal {measure::settle_windows a {0 1 2 3} {1 1 1} 0.5 2 0} "*4 windows and 3 values*"
}

section "edges" {
    set times {0 1 2 3 4 5}
    set values {0 0.4 1.2 1.2 0 0}
    same crossings_rise {measure::crossings $times $values 0.6 rise} {1.25}
    same crossings_fall {measure::crossings $times $values 0.6 fall} {3.5}
    same crossings_none {measure::crossings $times $values 1.5 rise} {}
    same crossings_two {measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise} {0.5 2.5}
    near crossing_after_second {measure::crossing_after a {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1} 2.5 1e-12
    fails crossing_after_none {measure::crossing_after PD $times $values 0.6 fall 4} "PD: no fall through 0.6 after 4 s"
    fails crossings_direction {measure::crossings $times $values 0.6 up} "*rise or fall*"
    near value_between {measure::value_at $times $values 3.75} 0.3 1e-12
    near value_on_sample {measure::value_at $times $values 2} 1.2 1e-12
    fails value_outside {measure::value_at $times $values 6} "*not inside the transient*"
    near value_at_end {measure::value_at {0 1 2} {0 1 3} 2} 3 1e-12
}

section "modes post script" {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * 1e9}]
    set high 14.0
    set low 2.0
    set level 0.6
    set schedule [dict create off_from 0.2e-6 off_to 0.4e-6 burst_first 0.5e-6 \
        burst_period 100e-9 burst_count 10 burst_from 4e-9 burst_to 8e-9 tone_end 1.92e-6 logic_level $level]
    set edges [dict create pd_fall 0.49e-6 gl_rise 1.6e-6 gl_fall 1.76e-6]
    set readies [dict create wake 1.5e-6 rise 150e-9 fall 140e-9]
    set arguments {--freq 1e9 --window 2e-9 --wake-band 1 --step-band 0.5 --ready-band 1 --final-bursts 3
        --final-span 20e-9}

    # Gain in dB after an edge, held for whole windows
    # Each step is {from gain}, from in seconds after the edge. The index of
    # the window is rounded up by a millionth, so a sample on a boundary takes
    # the new gain.
    proc held {steps edge window time} {
        set index [expr {floor(($time - $edge) / $window + 1e-6)}]
        set gain [lindex $steps 0 1]
        foreach step $steps {
            lassign $step from value
            if {$index >= round($from / $window)} {
                set gain $value
            }
        }
        return $gain
    }

    # Step from one gain to another: outside 1 dB until outer, 0.8 dB short
    # until inner, 0.3 dB short for 20 ns more, then settled
    proc approach {old new outer inner} {
        set sign [expr {$new < $old ? 1.0 : -1.0}]
        return [list [list 0 $old] [list $outer [expr {$new + 0.8 * $sign}]] \
            [list $inner [expr {$new + 0.3 * $sign}]] [list [expr {$inner + 20e-9}] $new]]
    }

    # Logic level of a 100 ps ramp centred on each edge, high before the first
    # when first is high
    proc logic {time edges first} {
        set state $first
        foreach edge $edges {
            set share [expr {min(1.0, max(0.0, ($time - $edge) / 100e-12 + 0.5))}]
            set state [expr {abs($state - $share)}]
            if {$share < 1.0} {
                break
            }
        }
        return [expr {2 * $::level * $state}]
    }

    # Write a run folder
    # The off window carries a supply current rising from 0.4 to 0.6 uA on
    # uneven samples, after a start-up spike. Each burst has its own gain, and
    # the continuous tone follows the rise and fall steps. PD falls once, GL
    # falls with it, rises and falls, and READY follows its own edges, with
    # samples placed on every edge.
    proc modes_case {name bursts rise fall {schedule {}} {edges {}} {ready {}}} {
        foreach {variable default} {schedule ::schedule edges ::edges ready ::ready_edges} {
            if {[set $variable] eq ""} {
                set $variable [set $default]
            }
        }
        set directory [case $name]
        write_file [file join $directory bias.dat] "name measured design\ncore 5.1e-05 5e-05\ni1 1.5e-3 1.5e-3\ni2 6.4e-3 6.4e-3\n"
        set text "name value\n"
        dict for {key value} $schedule {
            append text "$key $value\n"
        }
        write_file [file join $directory schedule.dat] $text
        dict with schedule {}
        dict with edges {}
        set times {}

        foreach time {0.1e-6 0.15e-6 0.18e-6 0.23e-6 0.24e-6 0.3e-6 0.37e-6 0.41e-6 0.45e-6} {
            lappend times $time
        }
        foreach edge [concat [list $pd_fall] $ready] {
            foreach offset {-50e-12 0 50e-12} {
                lappend times [expr {$edge + $offset}]
            }
        }
        set index 0
        foreach gain $bursts {
            set start [expr {$burst_first + $index * $burst_period}]
            for {set sample 0} {$sample <= 400} {incr sample} {
                lappend times [expr {$start + $sample * 25e-12}]
            }
            incr index
        }
        set first [expr {$gl_rise - 20e-9}]
        set count [expr {round(($tone_end + 2e-9 - $first) / 25e-12)}]
        for {set sample 0} {$sample <= $count} {incr sample} {
            lappend times [expr {$first + $sample * 25e-12}]
        }

        set rows {}
        set previous -1
        foreach time [lsort -real $times] {
            if {$time - $previous < 1e-13} {
                continue
            }
            set previous $time
            if {$time < $burst_first} {
                set current [expr {$time < 0.16e-6 ? -5e-3 : -(0.4e-6 + 0.2e-6 * ($time - 0.2e-6) / 0.2e-6)}]
                set row [list $time 0.0 0.0 $current]
            } else {
                set gain $::high
                set index [expr {int(floor(($time - $burst_first) / $burst_period))}]
                if {$time < $gl_rise && $index >= 0 && $index < [llength $bursts]} {
                    set gain [lindex $bursts $index]
                } elseif {$time >= $gl_rise && $time < $gl_fall} {
                    set gain [held $rise $gl_rise 2e-9 $time]
                } elseif {$time >= $gl_fall} {
                    set gain [held $fall $gl_fall 2e-9 $time]
                }
                set row [tone_row $time $gain]
            }
            lappend row [logic $time [list $pd_fall] 1] [logic $time [list $pd_fall $gl_rise $gl_fall] 1] \
                [logic $time $ready 0]
            lappend rows $row
        }
        write_table [file join $directory modes.dat] {time v_out v_in i_vdd v_pd v_gl v_ready} $rows
        return $directory
    }

    proc tone_row {time gain} {
        set phase [expr {$::omega * $time}]
        return [list $time [expr {0.3 + 0.01 * pow(10, $gain / 20.0) * sin($phase + 0.7)}] \
            [expr {0.5 + 0.01 * sin($phase)}] -9e-3]
    }

    # READY edges: high after the wake, low 10 ns after each GL edge (or at
    # another offset from it) and high again after the given delay
    proc ready_edges {wake rise fall {drop 10e-9}} {
        dict with ::edges {}
        return [list $wake [expr {$gl_rise + $drop}] [expr {$gl_rise + $rise}] \
            [expr {$gl_fall + $drop}] [expr {$gl_fall + $fall}]]
    }
    set ready_edges [ready_edges 1.5e-6 150e-9 140e-9]

    # Wake: bursts 1.5 dB short (outside 1 dB) up to burst 4, 0.8 dB short
    # (inside) at burst 5, so the wake ends at burst 5's window, 514 ns after
    # PD falls. A wake band of 0.5 dB would give 614 ns. READY at 1.5 us
    # leaves 496 ns.
    set bursts [lmap offset {-40 -40 -20 -3 -1.5 -0.8 0 0 0 0} {expr {$high + $offset}}]
    set slow_rise [approach $high $low 20e-9 100e-9]
    set fast_rise [approach $high $low 10e-9 60e-9]
    set slow_fall [approach $low $high 20e-9 100e-9]
    set fast_fall [approach $low $high 10e-9 60e-9]

    # Check both edge directions with the worse edge in either order
    # The margins are 140 and 120 ns with the fall worse, 120 and 140 ns with
    # the rise worse.
    set directory [modes_case modes_fall_worse $bursts $fast_rise $slow_fall]
    post_figures modes_fall_worse modes $directory $arguments [dict create off_current_ua 0.5 wake_us 0.514 \
        step_rise_ns 60 step_fall_ns 100 step_settle_ns 100 gain_high_db $high gain_low_db $low \
        ready_wake_us 1.01 ready_margin_ns 120] 1e-6
    set directory [modes_case modes_rise_worse $bursts $slow_rise $fast_fall {} {} [ready_edges 1.5e-6 140e-9 150e-9]]
    post_figures modes_rise_worse modes $directory $arguments [dict create \
        step_rise_ns 100 step_fall_ns 60 step_settle_ns 100 gain_high_db $high gain_low_db $low ready_margin_ns 120] 1e-6

    # Check READY against the wake, early READY and READY that never drops
    # READY 50 ns after the wake settles gives 50 ns. READY 15 ns after GL
    # rises, 10 ns after the gain is within 1 dB, gives 5 ns. A READY that
    # stays high across both edges counts from the edge, 10 ns early.
    set directory [modes_case modes_ready_wake $bursts $fast_rise $fast_fall {} {} [ready_edges 1.054e-6 150e-9 150e-9]]
    post_figures modes_ready_wake modes $directory $arguments [dict create ready_wake_us 0.564 ready_margin_ns 50] 1e-6
    set directory [modes_case modes_ready_early $bursts $fast_rise $fast_fall {} {} [ready_edges 1.5e-6 15e-9 150e-9]]
    post_figures modes_ready_early modes $directory $arguments [dict create ready_margin_ns 5] 1e-6
    # READY dropping 5 ns before each GL edge, as when GL's wire is the
    # slower, gives the same margins as dropping after it
    set directory [modes_case modes_ready_drops_first $bursts $fast_rise $slow_fall {} {} [ready_edges 1.5e-6 150e-9 140e-9 -5e-9]]
    post_figures modes_ready_drops_first modes $directory $arguments [dict create ready_wake_us 1.01 ready_margin_ns 120] 1e-6
    set directory [modes_case modes_ready_stays $bursts $fast_rise $fast_fall {} {} [list 1.5e-6]]
    post_figures modes_ready_stays modes $directory $arguments [dict create ready_margin_ns -10] 1e-6
    set directory [modes_case modes_ready_low $bursts $fast_rise $fast_fall {} {} [lrange $ready_edges 0 3]]
    post_fails modes_ready_low modes $directory $arguments "*READY is low at*after the edge at 1.76e-06 s*"
    # Check that the ready band is the one given: 0.5 dB moves the fall's
    # settling to 60 ns, so its margin to 80 ns
    set directory [modes_case modes_band $bursts $fast_rise $fast_fall]
    post_figures modes_band modes $directory [lreplace $arguments 9 9 0.5] [dict create ready_margin_ns 80] 1e-6

    # Check that a gain already inside its band settles at the edge
    set still [list [list 0 $low]]
    set directory [modes_case modes_inside [lrepeat 10 $high] $still [list [list 0 $high]]]
    post_figures modes_inside modes $directory $arguments [dict create wake_us 0.014 step_rise_ns 0 \
        step_settle_ns 0 gain_low_db $low] 1e-6

    # Check that a gain still moving at the end fails
    set ringing [list [list 0 $low] [list 10e-9 13] [list 150e-9 15] [list 152e-9 13] [list 154e-9 15] [list 156e-9 13]]
    set directory [modes_case modes_ringing $bursts $fast_rise $ringing]
    post_fails modes_ringing modes $directory $arguments "*GL fall never settles*"
    set directory [modes_case modes_late_wake [lmap offset {-40 -40 -40 -40 -40 -20 -10 -2 -1 0} {expr {$high + $offset}}] \
        $fast_rise $fast_fall]
    post_fails modes_late_wake modes $directory $arguments "*wake never settles*"

    # Check the options, the schedule, the edges and the bias
    set directory [modes_case modes_checks $bursts $fast_rise $fast_fall]
    post_fails modes_no_band modes $directory {--window 2e-9 --wake-band 1 --ready-band 1 --final-bursts 3 --final-span 20e-9} \
        "*--step-band is required*"
    post_fails modes_no_ready_band modes $directory {--window 2e-9 --wake-band 1 --step-band 0.5 --final-bursts 3 --final-span 20e-9} \
        "*--ready-band is required*"
    post_fails modes_fraction modes $directory {--window 2.5e-9 --wake-band 1 --step-band 0.5 --ready-band 1 --final-bursts 3
        --final-span 20e-9} "*whole number of periods*"
    set directory [modes_case modes_order $bursts $fast_rise $fast_fall [dict replace $schedule off_to 0.6e-6]]
    post_fails modes_order modes $directory $arguments "*in that order*"
    set directory [modes_case modes_early_gain $bursts $fast_rise $fast_fall {} [dict replace $edges gl_rise 1.4e-6]]
    post_fails modes_early_gain modes $directory $arguments "*out of order*"
    set directory [modes_case modes_no_row $bursts $fast_rise $fast_fall]
    garble [file join $directory schedule.dat] {logic_level [^\n]*\n} {}
    post_fails modes_no_row modes $directory $arguments "*schedule.dat has no row logic_level*"
    set directory [modes_case modes_bias $bursts $fast_rise $fast_fall]
    write_file [file join $directory bias.dat] "name measured design\ncore 5.1e-05 5e-05\ni1 0.6e-3 1.5e-3\n"
    post_fails modes_bias modes $directory $arguments "*bias i1 is outside*"

    # Check that a missing or garbled input fails
    set directory [modes_case modes_missing $bursts $fast_rise $fast_fall]
    file delete [file join $directory modes.dat]
    post_fails modes_missing modes $directory $arguments "*missing file*modes.dat*"
    set directory [modes_case modes_no_schedule $bursts $fast_rise $fast_fall]
    file delete [file join $directory schedule.dat]
    post_fails modes_no_schedule modes $directory $arguments "*missing file*schedule.dat*"
    set directory [modes_case modes_garbled $bursts $fast_rise $fast_fall]
    garble [file join $directory modes.dat] {\n (\S+) (\S+)} "\n \\1 0.3-"
    post_fails modes_garbled modes $directory $arguments "*modes.dat line 2*not a number*"
    set directory [modes_case modes_garbled_schedule $bursts $fast_rise $fast_fall]
    garble [file join $directory schedule.dat] {tone_end \S+} {tone_end 1.92e-6s}
    post_fails modes_garbled_schedule modes $directory $arguments "*not a number*"
    set directory [modes_case modes_no_ready $bursts $fast_rise $fast_fall]
    garble [file join $directory modes.dat] { v_ready} { v_other}
    post_fails modes_no_ready modes $directory $arguments "*has no column v_ready*"
    set directory [modes_case modes_gap $bursts $fast_rise $fast_fall]
    set path [file join $directory modes.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_file $path [regsub -all {\n 5\.05[0-9]+e-07[^\n]*} $text {}]
    post_fails modes_gap modes $directory $arguments "*more than an eighth of a period*"
}

finish

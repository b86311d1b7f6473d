# Two-tone measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post measure.tcl]
cd $root

source [file join $root tests helpers.tcl]

section "iip3 post script" {
    set pi [expr {acos(-1)}]
    set omega1 [expr {2 * $pi * 1e9}]
    set omega2 [expr {2 * $pi * 1.02e9}]
    set omega_low [expr {2 * $pi * 0.98e9}]
    set omega_high [expr {2 * $pi * 1.04e9}]

    # EMF amplitude per tone for an available power in dBm from 50 ohm
    proc emf {dbm} {
        return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    }

    # Write a record from 15 to 115 ns like the bench's, with the EMF, half
    # of it at the pin and the output that a shape gives
    proc two_tone_record {path amplitude shape {ratio 1.0}} {
        set rows {}
        for {set index 0} {$index <= 4000} {incr index} {
            set time [expr {15e-9 + $index * 25e-12}]
            set emf [expr {$amplitude * (sin($::omega1 * $time) + $ratio * sin($::omega2 * $time))}]
            lappend rows [list $time [{*}$shape $time $emf $amplitude] [expr {0.5 * $emf}] $emf]
        }
        write_table $path {time v_out v_in v_emf} $rows
    }

    proc two_tone_case {name levels shapes {ratio 1.0}} {
        set directory [case $name]
        set index 0
        foreach level $levels shape $shapes {
            incr index
            two_tone_record [file join $directory two_tone_$index.dat] [emf $level] $shape $ratio
        }
        return $directory
    }

    # y = a1 x + a3 x^3 of the EMF
    proc cubic {a1 a3 time emf amplitude} {
        return [expr {$a1 * $emf + $a3 * $emf * $emf * $emf}]
    }

    # Both tones with their own gains, and each IM3 product as k A^order
    proc spectrum {gain1 gain2 low high order time emf amplitude} {
        set scale [expr {pow($amplitude, $order)}]
        return [expr {$gain1 * $amplitude * sin($::omega1 * $time) + $gain2 * $amplitude * sin($::omega2 * $time)
            + $low * $scale * cos($::omega_low * $time + 0.4) + $high * $scale * cos($::omega_high * $time - 1.1)}]
    }

    # The same with the tones drifting by 1% per 50 ns and a baseband ramp
    proc drifting {gain1 gain2 low high order time emf amplitude} {
        set drift [expr {1 + 0.01 * ($time - 90e-9) / 50e-9}]
        set tones [expr {$drift * $amplitude * ($gain1 * sin($::omega1 * $time) + $gain2 * sin($::omega2 * $time))}]
        set products [expr {pow($amplitude, $order) * ($low * cos($::omega_low * $time + 0.4) + $high * cos($::omega_high * $time - 1.1))}]
        return [expr {$tones + $products + 2e-3 * ($time - 15e-9) / 50e-9}]
    }

    # Fundamental growing as the square root of the EMF, IM3 as its cube
    proc squashed {time emf amplitude} {
        set gain [expr {6.0 * sqrt([emf -40] / $amplitude)}]
        return [expr {$gain * $emf + 40.0 * pow($amplitude, 3) * cos($::omega_low * $time)}]
    }

    # Intercept of a spectrum shape at one level, Pin + 10 log(gain / (k A^2))
    proc intercept {level gain product} {
        return [expr {$level + 10 * log10($gain / ($product * pow([emf $level], 2)))}]
    }

    # Records whose IM3 coefficient k steps so that each pair has a given slope
    proc sloped {levels slopes {gain 6.0}} {
        set product 50.0
        set shapes [list [list spectrum $gain $gain $product $product 3]]
        foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] slope $slopes {
            set product [expr {$product * pow(10, ($slope - 3.0) * ($upper - $lower) / 20.0)}]
            lappend shapes [list spectrum $gain $gain $product $product 3]
        }
        return $shapes
    }

    proc coefficient {shape} {
        return [lindex $shape 3]
    }

    # Expect a line of the post script's output to match a pattern
    proc post_says {name directory arguments pattern} {
        set result [post iip3 $directory {*}$arguments]
        set found [lsearch -all [dict get $result lines] $pattern]
        report [expr {[dict get $result status] == 0 && [llength $found] > 0}] $name \
            "exit [dict get $result status], no line matches '$pattern'"
    }

    set window {--f1 1e9 --f2 1.02e9 --from 65e-9 --to 115e-9}
    set records {--record two_tone_1.dat --record two_tone_2.dat --record two_tone_3.dat}
    set arguments [concat $window $records]
    set levels {-40 -35 -30}

    # Check a cubic against its closed form, tight enough for a factor of 2
    # in amplitude or power and for IM3 swapped with the fundamental
    set a1 6.0
    set a3 -40.0
    set low [emf -40]
    set next [emf -35]
    set fundamental_low [expr {abs($a1 * $low + 2.25 * $a3 * pow($low, 3))}]
    set fundamental_next [expr {abs($a1 * $next + 2.25 * $a3 * pow($next, 3))}]
    set product_low [expr {abs(0.75 * $a3 * pow($low, 3))}]
    set expected [dict create \
        iip3_dbm [expr {-40 + 10 * log10($fundamental_low / $product_low)}] \
        im3_slope 3.0 \
        fundamental_slope [expr {20 * log10($fundamental_next / $fundamental_low) / 5.0}] \
        pin_low_dbm -40.0 pin_high_dbm -35.0 slope_in_window 1 \
        gain_db [expr {20 * log10($fundamental_low / (0.5 * $low))}]]
    set cubic [list cubic $a1 $a3]
    set directory [two_tone_case iip3_cubic $levels [list $cubic $cubic $cubic]]
    post_figures iip3_cubic iip3 $directory $arguments $expected 1e-3

    # Check the textbook intercept, A^2 = 4 a1 / (3 |a3|) or -3.01 dBm, which
    # the lowest level reaches within its small compression
    post_figures iip3_cubic_intercept iip3 $directory $arguments [dict create iip3_dbm -3.0103] 0.05
    post_says iip3_cubic_chosen $directory $arguments "chosen pair -40.00 to -35.00 dBm, the lowest with*"

    # Check that the worse IM3 product and the weaker tone are taken in either order
    set unequal_iip3 [intercept -40 5.5 50.0]
    foreach {name shape gain} [list \
            low_worse {spectrum 6.0 5.5 50.0 20.0 3} [expr {20 * log10(12.0)}] \
            high_worse {spectrum 5.5 6.0 20.0 50.0 3} [expr {20 * log10(11.0)}]] {
        set directory [two_tone_case iip3_$name $levels [list $shape $shape $shape]]
        post_figures iip3_$name iip3 $directory $arguments [dict create iip3_dbm $unequal_iip3 \
            im3_slope 3.0 fundamental_slope 1.0 gain_db $gain] 1e-3
    }

    # Check that a record given out of order is sorted by level
    set shape {spectrum 6.0 5.5 50.0 20.0 3}
    set directory [two_tone_case iip3_unsorted {-35 -30 -40} [list $shape $shape $shape]]
    post_figures iip3_unsorted iip3 $directory $arguments [dict create iip3_dbm $unequal_iip3 im3_slope 3.0 \
        pin_low_dbm -40.0 pin_high_dbm -35.0] 1e-3

    # Check that a linear drift of the tones and of the baseband is removed
    set shape {drifting 6.0 5.5 50.0 20.0 3}
    set directory [two_tone_case iip3_drift $levels [list $shape $shape $shape]]
    post_figures iip3_drift iip3 $directory $arguments [dict create iip3_dbm $unequal_iip3 \
        im3_slope 3.0 fundamental_slope 1.0] 1e-3

    # Check that a first pair at slope 2.4 gives way to a later one at 3.0
    set four {-40 -35 -30 -25}
    set four_records [concat $window $records {--record two_tone_4.dat}]
    set shapes [sloped $four {2.4 3.0 3.0}]
    set directory [two_tone_case iip3_later_pair $four $shapes]
    post_figures iip3_later_pair iip3 $directory $four_records [dict create \
        iip3_dbm [intercept -35 6.0 [coefficient [lindex $shapes 1]]] im3_slope 3.0 fundamental_slope 1.0 \
        pin_low_dbm -35.0 pin_high_dbm -30.0 slope_in_window 1] 1e-3

    # Check that the lowest pair in the window is kept when a later one misses
    set shapes [sloped $four {3.0 2.4 3.0}]
    set directory [two_tone_case iip3_first_pair $four $shapes]
    post_figures iip3_first_pair iip3 $directory $four_records [dict create \
        iip3_dbm [intercept -40 6.0 50.0] im3_slope 3.0 pin_low_dbm -40.0 pin_high_dbm -35.0 slope_in_window 1] 1e-3

    # Check that a pair at slope 3 with a compressing fundamental is passed over
    set product 50.0
    set squeezed [expr {6.0 * pow(10, -1.0 / 20)}]
    set directory [two_tone_case iip3_compressing $levels [list \
        [list spectrum 6.0 6.0 $product $product 3] [list spectrum $squeezed $squeezed $product $product 3] \
        [list spectrum $squeezed $squeezed $product $product 3]]]
    post_figures iip3_compressing iip3 $directory $arguments [dict create \
        iip3_dbm [intercept -35 $squeezed $product] im3_slope 3.0 fundamental_slope 1.0 \
        pin_low_dbm -35.0 slope_in_window 1] 1e-3

    # Check the fallback, the pair nearest slope 3, in both orders
    set shapes [sloped $levels {2.0 4.2}]
    set directory [two_tone_case iip3_fallback_first $levels $shapes]
    post_figures iip3_fallback_first iip3 $directory $arguments [dict create \
        iip3_dbm [intercept -40 6.0 50.0] im3_slope 2.0 pin_low_dbm -40.0 pin_high_dbm -35.0 slope_in_window 0] 1e-3
    post_says iip3_fallback_first_stated $directory $arguments \
        "no pair has an IM3 slope within 2.5 to 3.5*fallback pair -40.00 to -35.00 dBm*slope 2.000*"
    set shapes [sloped $levels {4.2 2.0}]
    set directory [two_tone_case iip3_fallback_second $levels $shapes]
    post_figures iip3_fallback_second iip3 $directory $arguments [dict create \
        iip3_dbm [intercept -35 6.0 [coefficient [lindex $shapes 1]]] im3_slope 2.0 \
        pin_low_dbm -35.0 pin_high_dbm -30.0 slope_in_window 0] 1e-3

    # Check that the fallback prefers a fundamental slope near 1
    set squeezed [expr {6.0 * pow(10, -2.5 / 20)}]
    set weaker [expr {50.0 * pow(10, -5.0 / 20)}]
    set directory [two_tone_case iip3_fallback_fundamental $levels [list \
        {spectrum 6.0 6.0 50.0 50.0 3} [list spectrum $squeezed $squeezed 50.0 50.0 3] \
        [list spectrum $squeezed $squeezed $weaker $weaker 3]]]
    post_figures iip3_fallback_fundamental iip3 $directory $arguments [dict create \
        iip3_dbm [intercept -35 $squeezed 50.0] im3_slope 2.0 fundamental_slope 1.0 \
        pin_low_dbm -35.0 slope_in_window 0] 1e-3

    # Check that equal slopes away from 3 fall back to the lowest pair
    set shape {spectrum 6.0 6.0 0.05 0.05 1}
    set directory [two_tone_case iip3_slope_one $levels [list $shape $shape $shape]]
    post_figures iip3_slope_one iip3 $directory $arguments [dict create \
        im3_slope 1.0 pin_low_dbm -40.0 slope_in_window 0] 1e-3
    set directory [two_tone_case iip3_squashed $levels {squashed squashed squashed}]
    post_figures iip3_squashed iip3 $directory $arguments [dict create \
        im3_slope 3.0 fundamental_slope 0.5 pin_low_dbm -40.0 slope_in_window 0] 1e-3
    post_says iip3_squashed_stated $directory $arguments "*fallback pair -40.00 to -35.00 dBm*among every pair"

    # Check the intercept at one named level against the record at that level
    set spot_levels {-40 -30 -20}
    set louder [expr {50.0 * pow(10, 6.0 / 20)}]
    set directory [two_tone_case iip3_spot $spot_levels [list \
        {spectrum 6.0 6.0 50.0 50.0 3} {spectrum 6.0 6.0 50.0 50.0 3} [list spectrum 6.0 6.0 $louder $louder 3]]]
    set spot [concat $arguments {--spot m20=-20}]
    post_figures iip3_spot iip3 $directory $spot [dict create \
        iip3_dbm [intercept -40 6.0 50.0] iip3_m20_dbm [intercept -20 6.0 $louder] pin_low_dbm -40.0] 1e-3
    near iip3_spot_known {expr {[intercept -20 6.0 $louder] - [intercept -40 6.0 50.0]}} -3.0 1e-9
    post_fails iip3_spot_absent iip3 $directory [concat $arguments {--spot m25=-25}] \
        "*0 records lie within 0.1 dB of -25 dBm per tone for --spot m25*"
    post_fails iip3_spot_unnamed iip3 $directory [concat $arguments {--spot -20}] "*--spot '-20' must be NAME=DBM*"
    post_fails iip3_spot_garbled iip3 $directory [concat $arguments {--spot m20=-2O}] "*--spot m20 level is not a number*"

    # Check the records, the source and the window
    set directory [two_tone_case iip3_unequal_tones $levels [list $cubic $cubic $cubic] 1.05]
    post_fails iip3_unequal_tones iip3 $directory $arguments "*source tones differ by*"
    set directory [two_tone_case iip3_same_level {-40 -40} [list $cubic $cubic]]
    post_fails iip3_same_level iip3 $directory [concat $window {--record two_tone_1.dat --record two_tone_2.dat}] \
        "*at least 1 dB is needed*"
    post_fails iip3_one_record iip3 $directory [concat $window {--record two_tone_1.dat}] "*at least two --record*"
    set directory [two_tone_case iip3_early $levels [list $cubic $cubic $cubic]]
    post_fails iip3_no_earlier_span iip3 $directory [concat {--f1 1e9 --f2 1.02e9 --from 15e-9 --to 65e-9} $records] \
        "*not inside the transient*"
    post_fails iip3_fraction iip3 $directory [concat {--f1 1e9 --f2 1.02e9 --from 65e-9 --to 100e-9} $records] \
        "*whole number of periods*"

    # Check that a missing or garbled input fails
    set directory [two_tone_case iip3_missing $levels [list $cubic $cubic $cubic]]
    file delete [file join $directory two_tone_2.dat]
    post_fails iip3_missing iip3 $directory $arguments "*missing file*two_tone_2.dat*"
    set directory [two_tone_case iip3_no_bias $levels [list $cubic $cubic $cubic]]
    file delete [file join $directory bias.dat]
    post_fails iip3_no_bias iip3 $directory $arguments "*missing file*bias.dat*"
    set directory [two_tone_case iip3_no_column $levels [list $cubic $cubic $cubic]]
    garble [file join $directory two_tone_3.dat] {v_emf} {v_src}
    post_fails iip3_no_column iip3 $directory $arguments "*two_tone_3.dat has no column v_emf*"
    set directory [two_tone_case iip3_garbled $levels [list $cubic $cubic $cubic]]
    garble [file join $directory two_tone_1.dat] {\n (\S+) (\S+)} "\n \\1 0.0.1"
    post_fails iip3_garbled iip3 $directory $arguments "*two_tone_1.dat line 2*not a number*"
}

finish

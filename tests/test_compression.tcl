# Compression measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post measure.tcl]
cd $root

source [file join $root tests helpers.tcl]

section "compression post script" {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * 1e9}]

    # EMF amplitude for an available power in dBm from 50 ohm
    proc emf {dbm} {
        return [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    }

    # Fundamental of a sine of amplitude a clipped at +-c, over a
    proc clip_share {amplitude level} {
        if {$amplitude <= $level} {
            return 1.0
        }
        set ratio [expr {$level / $amplitude}]
        return [expr {2.0 / acos(-1) * (asin($ratio) + $ratio * sqrt(1.0 - $ratio * $ratio))}]
    }

    # Gain fall in dB of the clipped stage at a level
    proc clip_fall {dbm clip} {
        return [expr {-20.0 * log10([clip_share [expr {0.5 * [emf $dbm]}] $clip])}]
    }

    # Solve the fall for 1 dB by bisection
    proc clip_point {clip} {
        set low -60.0
        set high 30.0
        for {set step 0} {$step < 100} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[clip_fall $middle $clip] < 1.0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return $low
    }

    # Interpolate the fall between two levels as the script must
    proc bracket {levels clip} {
        set previous {}
        foreach level $levels {
            set fall [clip_fall $level $clip]
            if {$fall >= 1.0} {
                set low_fall [clip_fall $previous $clip]
                return [expr {$previous + (1.0 - $low_fall) * ($level - $previous) / ($fall - $low_fall)}]
            }
            set previous $level
        }
        error "no bracket"
    }

    # The pin at half the EMF, clipped at +-c, then a gain, an offset and a
    # second harmonic at the output
    proc clipped {gain clip time emf} {
        set pin [expr {0.5 * $emf}]
        set limited [expr {max(-$clip, min($clip, $pin))}]
        return [expr {0.02 + $gain * $limited + 0.01 * $gain * $pin * $pin * cos(2 * $::omega * $time)}]
    }

    # Gain growing with the level, the wrong way for compression
    proc expanding {gain clip time emf} {
        set pin [expr {0.5 * $emf}]
        return [expr {$gain * $pin * (1.0 + 0.1 * $pin * $pin / ($clip * $clip))}]
    }

    # Write one level from 4 to 9 ns like the bench's, 10 ps apart
    # The DC block's current carries the tone, 2 mA, around a mean of block
    # amperes, which must average out over the window's whole periods.
    proc record {path dbm shape {block 1e-6}} {
        set amplitude [emf $dbm]
        set rows {}
        for {set index 0} {$index <= 500} {incr index} {
            set time [expr {4e-9 + $index * 10e-12}]
            set source [expr {$amplitude * sin($::omega * $time)}]
            set current [expr {$block + 2e-3 * cos($::omega * $time)}]
            lappend rows [list $time [{*}$shape $time $source] [expr {0.5 * $source}] $source $current]
        }
        write_table $path {time v_out v_in v_emf i_block} $rows
    }

    # Make a run folder with the levels of each mode
    proc compression_case {name modes} {
        set directory [case $name]
        foreach {mode levels shape} $modes {
            set index 0
            foreach level $levels {
                incr index
                record [file join $directory compression_${mode}_$index.dat] $level $shape
            }
        }
        return $directory
    }

    set high_levels {-30 -20 -15 -12 -10 -9 -8 -6}
    set low_levels {-20 -14 -9 -6 -4 -3 -2 0}
    set high_clip [expr {0.5 * [emf -9.3] / 1.259542}]
    set low_clip [expr {0.5 * [emf -3.4] / 1.259542}]
    set high_shape [list clipped 6.0 $high_clip]
    set low_shape [list clipped 1.5 $low_clip]
    set arguments {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 5e-6 --mode high=8 --mode low=8}
    set modes [list high $high_levels $high_shape low $low_levels $low_shape]

    # Check a hard clip against its closed form
    # The interpolated point is checked to 1e-3 dB, which catches a factor of
    # 2 in the available power (3 dB) or the gain taken over the EMF against
    # the pin's (no shift here, but the pin is half the EMF), and the true
    # point to 0.1 dB. A fall taken with its sign swapped finds no bracket.
    set directory [compression_case compression $modes]
    set expected [dict create \
        p1db_high_dbm [bracket $high_levels $high_clip] \
        p1db_low_dbm [bracket $low_levels $low_clip] \
        gain_high_db [expr {20 * log10(6.0)}] \
        gain_low_db [expr {20 * log10(1.5)}]]
    post_figures compression_clip compression $directory $arguments $expected 1e-3

    # Check the last level's fall, to 0.01 dB because the clip's sampled
    # corners alias into the fundamental deep in compression
    post_figures compression_clip_fall compression $directory $arguments \
        [dict create drop_high_db [clip_fall -6 $high_clip] drop_low_db [clip_fall 0 $low_clip]] 0.01
    post_figures compression_clip_true compression $directory $arguments \
        [dict create p1db_high_dbm [clip_point $high_clip] p1db_low_dbm [clip_point $low_clip]] 0.1
    near compression_closed_form {clip_point $high_clip} -9.3 1e-3

    # Check one mode alone and levels written out of order
    set directory [compression_case compression_unsorted [list low {-6 -20 -3 -9 0 -14 -4 -2} $low_shape]]
    post_figures compression_unsorted compression $directory {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 5e-6 --mode low=8} \
        [dict create p1db_low_dbm [bracket $low_levels $low_clip]] 1e-3

    # Check that a gain that only grows, or never falls 1 dB, fails
    set directory [compression_case compression_expanding [list high $high_levels [list expanding 6.0 $high_clip] \
        low $low_levels $low_shape]]
    post_fails compression_expanding compression $directory $arguments "*high gain: no level falls 1 dB*"
    set directory [compression_case compression_no_bracket [list high $high_levels $high_shape \
        low {-20 -14 -9 -7 -6 -5 -4.4 -3.8} $low_shape]]
    post_fails compression_no_bracket compression $directory $arguments "*low gain: no level falls 1 dB*"

    # Check the levels
    set directory [compression_case compression_compressed [list high {-10 -9 -8 -7} $high_shape]]
    post_fails compression_compressed compression $directory {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 5e-6 --mode high=4} \
        "*two lowest levels differ by*not small-signal*"
    set directory [compression_case compression_close [list high {-30 -20 -20.2 -10 -8} $high_shape]]
    post_fails compression_close compression $directory {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 5e-6 --mode high=5} \
        "*lie 0.200 dB apart*"
    post_fails compression_one_level compression $directory {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 5e-6 --mode high=1} \
        "*at least 2 levels*"
    post_fails compression_no_mode compression $directory {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 5e-6} "*--mode is required*"
    post_fails compression_fraction compression $directory {--freq 1e9 --from 4e-9 --to 8.5e-9 --block-tol 5e-6 --mode high=5} \
        "*whole number of periods*"

    # Check that a level whose DC block still charges fails, in either
    # direction, while one under the tolerance passes
    foreach {label block} {plus 8e-6 minus -8e-6} {
        set directory [compression_case compression_block_$label $modes]
        record [file join $directory compression_low_5.dat] -4 $low_shape $block
        post_fails compression_block_$label compression $directory $arguments \
            "*low gain: compression_low_5.dat: the DC block carries [format %.3g [expr {1e6 * $block}]] uA*not at its steady state*"
    }
    set directory [compression_case compression_block_inside $modes]
    record [file join $directory compression_high_2.dat] -20 $high_shape -4e-6
    post_figures compression_block_inside compression $directory $arguments \
        [dict create p1db_high_dbm [bracket $high_levels $high_clip]] 1e-3
    post_fails compression_no_tolerance compression $directory {--freq 1e9 --from 4e-9 --to 9e-9 --mode high=8} \
        "*--block-tol*"
    post_fails compression_zero_tolerance compression $directory \
        {--freq 1e9 --from 4e-9 --to 9e-9 --block-tol 0 --mode high=8} "*--block-tol must be above 0*"

    # Check that a missing or garbled input fails
    set directory [compression_case compression_missing $modes]
    file delete [file join $directory compression_low_8.dat]
    post_fails compression_missing compression $directory $arguments "*missing file*compression_low_8.dat*"
    set directory [compression_case compression_no_bias $modes]
    file delete [file join $directory bias.dat]
    post_fails compression_no_bias compression $directory $arguments "*missing file*bias.dat*"
    set directory [compression_case compression_low_supply $modes]
    write_file [file join $directory bias.dat] "name measured design\ncore 5.1e-05 5.0e-05\nsupply_low 2e-3 9.4e-3\n"
    post_fails compression_low_supply compression $directory $arguments "*bias supply_low*"
    set directory [compression_case compression_garbled $modes]
    garble [file join $directory compression_high_3.dat] {\n (\S+) (\S+)} "\n \\1 0.0.1"
    post_fails compression_garbled compression $directory $arguments "*compression_high_3.dat line 2*not a number*"
    set directory [compression_case compression_no_column $modes]
    garble [file join $directory compression_high_2.dat] {v_emf} {v_src}
    post_fails compression_no_column compression $directory $arguments "*compression_high_2.dat has no column v_emf*"
    set directory [compression_case compression_no_block $modes]
    garble [file join $directory compression_low_3.dat] {i_block} {i_port}
    post_fails compression_no_block compression $directory $arguments "*compression_low_3.dat has no column i_block*"
}

finish

# AC post script tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post measure.tcl]
cd $root

source [file join $root tests helpers.tcl]

set header {frequency re_p im_p re_n im_n re_in im_in re_zin im_zin}
set frequencies {0.28e9 0.299e9 0.3e9 0.7e9 1e9 1.6e9 2.5e9 2.501e9 2.6e9}
set low_bias "name measured design\ncore 5.1e-05 5.0e-05\nsupply 6.5e-03 6.8e-03\n"

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# Write a sweep from |OUTP|/|OUTN| at each frequency, 1 where none is given
# OUTN has magnitude 1 and lags OUTP by 180 degrees, both turning with
# frequency, over a pin of magnitude 1, so the gain is 20 log(1 + ratio).
# Impedances given by frequency replace the 75 ohm input.
proc sweep_file {path ratios {impedances {}}} {
    set rows {}
    foreach frequency $::frequencies {
        set ratio [expr {[dict exists $ratios $frequency] ? [dict get $ratios $frequency] : 1.0}]
        set zin [expr {[dict exists $impedances $frequency] ? [dict get $impedances $frequency] : {75 0}}]
        set turn [expr {-90.0 * $frequency / 1e9}]
        lappend rows [list $frequency {*}[polar $ratio $turn] {*}[polar 1.0 [expr {$turn - 180}]] \
            {*}[polar 1.0 [expr {$turn / 2}]] {*}$zin]
    }
    write_table $path $::header $rows
}

# Make a run folder with a high-gain sweep and, if given, a low-gain one
proc ac_case {name ratios {low_ratios {}}} {
    set directory [case $name]
    sweep_file [file join $directory ac.dat] $ratios
    if {[llength $low_ratios]} {
        sweep_file [file join $directory ac_low.dat] $low_ratios
        write_file [file join $directory bias_low.dat] $::low_bias
        write_file [file join $directory lowgain.dat] "name value\nrfin_shift_mv 0.5\n"
    }
    return $directory
}

proc db {ratio} {
    return [expr {20 * log10($ratio)}]
}

# Check that a run names the frequency of its worst value in a note line
proc noted {name script directory arguments text} {
    set result [post $script $directory {*}$arguments]
    set found [expr {[dict get $result status] == 0 && [lsearch -exact [dict get $result lines] $text] >= 0}]
    report $found $name "exit [dict get $result status], no line '$text'"
}

# Points from 1 MHz to 0.1 GHz outside the band carry the largest excursions,
# which must be passed over
set outside {0.28e9 0.1 0.299e9 8 2.501e9 0.125 2.6e9 10}

section "high-gain balance across the band" {
    puts "edges and inside"
    set directory [ac_case edge_low [dict merge $outside {0.3e9 0.5 1.6e9 1.25}]]
    post_figures edge_low ac $directory {} [dict create imbalance_worst_db [db 0.5]] 1e-5
    noted edge_low_note ac $directory {} "largest imbalance at 3e+08 Hz"
    set directory [ac_case edge_high [dict merge $outside {2.5e9 2 0.7e9 0.8}]]
    post_figures edge_high ac $directory {} [dict create imbalance_worst_db [db 2]] 1e-5
    noted edge_high_note ac $directory {} "largest imbalance at 2.5e+09 Hz"
    set directory [ac_case inside [dict merge $outside {0.3e9 2 1.6e9 0.4 2.5e9 0.5}]]
    post_figures inside ac $directory {} [dict create imbalance_worst_db [db 0.4]] 1e-5
    noted inside_note ac $directory {} "largest imbalance at 1.6e+09 Hz"

    puts "a positive and a negative excursion in both orders"
    set directory [ac_case positive_first [dict merge $outside {0.7e9 2.5 1.6e9 0.5}]]
    post_figures positive_first ac $directory {} [dict create imbalance_worst_db [db 2.5]] 1e-5
    noted positive_first_note ac $directory {} "largest imbalance at 7e+08 Hz"
    set directory [ac_case positive_last [dict merge $outside {0.7e9 0.5 1.6e9 2.5}]]
    post_figures positive_last ac $directory {} [dict create imbalance_worst_db [db 2.5]] 1e-5
    noted positive_last_note ac $directory {} "largest imbalance at 1.6e+09 Hz"
    set directory [ac_case negative_first [dict merge $outside {0.7e9 0.4 1.6e9 2}]]
    post_figures negative_first ac $directory {} [dict create imbalance_worst_db [db 0.4]] 1e-5
    noted negative_first_note ac $directory {} "largest imbalance at 7e+08 Hz"
    set directory [ac_case negative_last [dict merge $outside {0.7e9 2 1.6e9 0.4}]]
    post_figures negative_last ac $directory {} [dict create imbalance_worst_db [db 0.4]] 1e-5
    noted negative_last_note ac $directory {} "largest imbalance at 1.6e+09 Hz"

    puts "points outside the band"
    set directory [ac_case outside_only [dict merge $outside {1.6e9 1.25}]]
    post_figures outside_only ac $directory {} [dict create imbalance_worst_db [db 1.25]] 1e-5
    noted outside_only_note ac $directory {} "largest imbalance at 1.6e+09 Hz"
    set directory [ac_case balanced $outside]
    post_figures balanced ac $directory {} [dict create imbalance_worst_db 0] 1e-9
}

section "figures kept on the same input" {
    # Least in-band gain at the 0.4 ratio, greatest reflection at the
    # 100 ohm input (gamma 1/3), imbalance at the 2.5 GHz spot
    set directory [case kept]
    sweep_file [file join $directory ac.dat] [dict merge $outside {0.3e9 2 1.6e9 0.4 2.5e9 0.5}] \
        {0.299e9 {150 0} 0.7e9 {100 0} 2.6e9 {10 0}}
    post_figures kept ac $directory {} [dict create gain_db [db 1.4] s11_db [db [expr {1 / 3.0}]] \
        imbalance_db [db 0.5] imbalance_db_0g3 [db 2] imbalance_db_1g 0 phase_deg 180 gain_db_1g [db 2] \
        rein_ohm_0g3 75 imbalance_worst_db [db 0.4]] 1e-5
    set result [post ac $directory]
    report [expr {![dict exists $result figures imbalance_low_worst_db]}] kept_no_low "low-gain figure without --low"
}

section "low-gain balance across the band" {
    set high [dict merge $outside {0.3e9 0.75 2.5e9 1.25}]
    set directory [ac_case low_edge $high [dict merge $outside {0.3e9 1.6 1.6e9 0.8 2.5e9 0.5}]]
    post_figures low_edge ac $directory {--low ac_low.dat} [dict create imbalance_low_worst_db [db 0.5] \
        imbalance_low_db [db 0.5] imbalance_worst_db [db 0.75] imbalance_db [db 1.25]] 1e-5
    noted low_edge_note ac $directory {--low ac_low.dat} "largest low-gain imbalance at 2.5e+09 Hz"
    noted low_edge_high_note ac $directory {--low ac_low.dat} "largest imbalance at 3e+08 Hz"
    set directory [ac_case low_inside $high [dict merge $outside {0.7e9 0.625 1.6e9 1.8 2.5e9 0.8}]]
    post_figures low_inside ac $directory {--low ac_low.dat} [dict create imbalance_low_worst_db [db 1.8] \
        imbalance_low_db [db 0.8]] 1e-5
    noted low_inside_note ac $directory {--low ac_low.dat} "largest low-gain imbalance at 1.6e+09 Hz"
}

section "inputs that must fail" {
    set ratios [dict merge $outside {1.6e9 0.4}]
    set directory [case missing]
    post_fails missing ac $directory {} "*missing file*ac.dat*"
    set directory [ac_case garbled $ratios]
    garble [file join $directory ac.dat] {\n( \S+ \S+) \S+} "\n\\1 0.5e-"
    post_fails garbled ac $directory {} "*ac.dat line 2*not a number*"
    set directory [case no_column]
    sweep_file [file join $directory ac.dat] $ratios
    garble [file join $directory ac.dat] { re_n } { re_m }
    post_fails no_column ac $directory {} "*no column re_n*"
    set directory [case short_line]
    sweep_file [file join $directory ac.dat] $ratios
    garble [file join $directory ac.dat] {(\n[^\n]*\n \S+ \S+) \S+} "\\1"
    post_fails short_line ac $directory {} "*ac.dat line 3 has 8 fields, expected 9*"

    set directory [ac_case low_missing $ratios $ratios]
    file delete [file join $directory ac_low.dat]
    post_fails low_missing ac $directory {--low ac_low.dat} "*missing file*ac_low.dat*"
    set directory [ac_case low_garbled $ratios $ratios]
    garble [file join $directory ac_low.dat] {(\n \S+ \S+ \S+ \S+) \S+} "\\1 1.0q"
    post_fails low_garbled ac $directory {--low ac_low.dat} "*ac_low.dat line 2*not a number*"
    set directory [ac_case low_no_column $ratios $ratios]
    garble [file join $directory ac_low.dat] { im_p } { im_q }
    post_fails low_no_column ac $directory {--low ac_low.dat} "*ac_low.dat has no column im_p*"
}

finish

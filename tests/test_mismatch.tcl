# Mismatch summary tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post mismatch.tcl]
cd $root

source [file join $root tests helpers.tcl]

# Write a run folder with one post.log for each sample at a corner
# Each figure's values are given in sample order. A folder of the nominal
# run and one of another corner are left beside them, to be passed over.
proc mismatch_case {name corner figures} {
    set run [file join $::scratch $name spec ac]
    set count [llength [lindex [dict values $figures] 0]]
    for {set index 1} {$index <= $count} {incr index} {
        set folder [file join $run ${corner}_sample_$index]
        file mkdir $folder
        set text "bias core measured 4.98e-5 design 5e-5\nac.dat holds 291 frequencies, reference 50 ohm\n"
        dict for {figure values} $figures {
            append text "$figure = [lindex $values [expr {$index - 1}]]\n"
        }
        write_file [file join $folder post.log] $text
    }
    foreach folder [list $corner tt_sample_1] {
        file mkdir [file join $run $folder]
        write_file [file join $run $folder post.log] "gain_db = 99\nimbalance_low_db = 99\n"
    }
    return $run
}

# Run the script and keep its table rows by figure
proc summary {arguments} {
    set output [file join $::scratch summary.txt]
    set errors [file join $::scratch summary_errors.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches post mismatch.tcl] {*}$arguments > $output 2> $errors}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set rows {}
    set channel [open $output r]
    foreach line [split [read $channel] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] == 8 && [string is double -strict [lindex $cells 1]]} {
            dict set rows [lindex $cells 0] [lrange $cells 1 end]
        }
    }
    close $channel
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [dict create status $status rows $rows message $message]
}

# Check one figure's row against count, mean, sigma, least and greatest
proc summary_row {name result figure expected} {
    if {[dict get $result status] != 0} {
        report 0 $name "exit [dict get $result status]: [dict get $result message]"
        return
    }
    if {![dict exists $result rows $figure]} {
        report 0 $name "no row for $figure"
        return
    }
    lassign $expected count mean sigma least greatest
    set cells [dict get $result rows $figure]
    same "$name count" {lindex $cells 0} $count
    foreach column {mean sigma least greatest low high} cell [lrange $cells 1 end] \
            value [list $mean $sigma $least $greatest [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] {
        near "$name $column" {set cell} $value 1e-4
    }
}

proc summary_fails {name arguments pattern} {
    set result [summary $arguments]
    set ok [expr {[dict get $result status] != 0 && ![dict size [dict get $result rows]]
        && [string match $pattern [dict get $result message]]}]
    report $ok $name "exit [dict get $result status], [dict size [dict get $result rows]] rows, message '[dict get $result message]'"
}

section "statistics" {
    set known [mismatch::statistics {1 2 3 4 5}]
    same count {dict get $known count} 5
    near mean {dict get $known mean} 3 1e-12
    near sigma {dict get $known sigma} [expr {sqrt(2.5)}] 1e-12
    near low {dict get $known low} [expr {3 - 3 * sqrt(2.5)}] 1e-12
    near high {dict get $known high} [expr {3 + 3 * sqrt(2.5)}] 1e-12
    near least_first {dict get [mismatch::statistics {-0.4 0.9 0.2}] least} -0.4 0
    near least_last {dict get [mismatch::statistics {0.9 0.2 -0.4}] least} -0.4 0
    near greatest_first {dict get [mismatch::statistics {0.9 -0.4 0.2}] greatest} 0.9 0
    near greatest_last {dict get [mismatch::statistics {0.2 -0.4 0.9}] greatest} 0.9 0
    near sigma_two {dict get [mismatch::statistics {-1 1}] sigma} [expr {sqrt(2)}] 1e-12
    fails sigma_one {mismatch::statistics {13.5}} "*at least 2 samples*"
}

section "post logs" {
    set run [mismatch_case logs slow {gain_db {14.1 14.3}}]
    set path [file join $run slow_sample_1 post.log]
    same read_log {mismatch::read_log $path} {gain_db 14.1}
    write_file $path "gain_db = 14.1\ngain_db = 14.2\n"
    fails read_log_twice {mismatch::read_log $path} "*gives gain_db a second time*"
    write_file $path "gain_db = 14.1 dB\n"
    fails read_log_unit {mismatch::read_log $path} "*line 1 is not a figure*"
    file delete $path
    fails read_log_missing {mismatch::read_log $path} "*missing file*post.log*"
}

section "summary of a run" {
    set gains {14.0 14.2 14.4 14.6}
    set balances {-0.3 -0.9 -0.5 -0.7}
    set spread [expr {sqrt(0.2 / 3)}]
    set run [mismatch_case known slow [dict create gain_db $gains imbalance_low_db $balances imbalance_db {0.1 0.1 0.1 0.1}]]
    set arguments [list --run $run --corner slow --samples 4 --figure gain_db --figure imbalance_low_db --figure imbalance_db]
    set result [summary $arguments]
    summary_row known_gain $result gain_db [list 4 14.3 $spread 14.0 14.6]
    summary_row known_balance $result imbalance_low_db [list 4 -0.6 $spread -0.9 -0.3]
    summary_row known_flat $result imbalance_db {4 0.1 0 0.1 0.1}

    puts "samples missing, short or garbled"
    summary_fails fewer [lreplace $arguments 5 5 5] "*holds 4 samples at slow, fewer than the 5 asked*"
    summary_fails more [lreplace $arguments 5 5 3] "*holds 4 samples at slow, more than the 3 asked*"
    file rename [file join $run slow_sample_3] [file join $run slow_sample_5]
    summary_fails gap $arguments "*sample 3 at slow is missing*"
    file rename [file join $run slow_sample_5] [file join $run slow_sample_3]
    file delete [file join $run slow_sample_2 post.log]
    summary_fails no_log $arguments "*missing file*slow_sample_2*post.log*"
    write_file [file join $run slow_sample_2 post.log] "gain_db = 14.2\nimbalance_db = 0.1\n"
    summary_fails no_figure $arguments "*slow_sample_2*has no figure imbalance_low_db*"
    write_file [file join $run slow_sample_2 post.log] "error: ac.dat line 4 field is not a number\n"
    summary_fails failed_sample $arguments "*slow_sample_2*has no figure gain_db*"
    write_file [file join $run slow_sample_2 post.log] "gain_db = 14.2\nimbalance_low_db = -0.9x\nimbalance_db = 0.1\n"
    summary_fails garbled $arguments "*slow_sample_2*imbalance_low_db is not a number*"
    write_file [file join $run slow_sample_2 post.log] "gain_db = nan\nimbalance_low_db = -0.9\nimbalance_db = 0.1\n"
    summary_fails not_finite $arguments "*gain_db is not a number*"

    puts "options"
    summary_fails no_run [lrange $arguments 2 end] "*--run is required*"
    summary_fails missing_run [lreplace $arguments 1 1 [file join $::scratch nowhere]] "*missing folder*nowhere*"
    summary_fails no_figure_option [lrange $arguments 0 5] "*--figure is required*"
    summary_fails samples_word [lreplace $arguments 5 5 many] "*--samples*'many'*"
    summary_fails other_corner [lreplace $arguments 3 3 fast] "*0 samples at fast*"
}

finish

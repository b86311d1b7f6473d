# Layout rule script tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests gds_writer.tcl]
cd $root

source [file join $root tests helpers.tcl]
set build [file join $root build rules]
file mkdir $build

# Running the script

# Run the rule script on a GDS file and collect its exit status, figures,
# violation lines and error text
proc run_rules {gds args} {
    set output [file join $::build stdout.txt]
    set errors [file join $::build stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root layout rules.tcl] $gds {*}$args \
            > $output 2> $errors}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set figures [dict create]
    set violations {}
    set channel [open $output r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "violation *" $line]} {
            lappend violations [string range $line 10 end]
        } elseif {[string match "*=*" $line]} {
            dict set figures unparsed $line
        }
    }
    set channel [open $errors r]
    set message [read -nonewline $channel]
    close $channel
    return [dict create status $status figures $figures violations $violations error $message]
}

# Write a case file as GDS and run the rule script on it
proc run_case {name args} {
    set gds [file join $::build rules_$name.gds]
    gds_writer::write [file join $::root tests cases rules_$name.txt] $gds
    return [run_rules $gds {*}$args]
}

# Checks on a result

proc expect_status {name result expected} {
    set status [dict get $result status]
    report [expr {$status == $expected}] "$name exits $expected" \
        "(exit $status, [dict get $result error])"
}

proc expect_figure {name result figure expected {tolerance 0}} {
    set figures [dict get $result figures]
    set actual missing
    if {[dict exists $figures $figure]} {
        set actual [dict get $figures $figure]
    }
    if {$expected eq "inf"} {
        set ok [expr {$actual eq "inf"}]
    } else {
        set ok [expr {[string is double -strict $actual] && $actual ne "inf" \
            && abs($actual - $expected) <= $tolerance}]
    }
    report $ok "$name $figure $expected" "(got $actual)"
}

proc expect_counts {name result lu_b wide} {
    expect_figure $name $result lu_b_violations $lu_b
    expect_figure $name $result wide_space_violations $wide
    set unparsed [dict exists [dict get $result figures] unparsed]
    report [expr {!$unparsed}] "$name prints no progress line with =" \
        [expr {$unparsed ? [dict get $result figures unparsed] : ""}]
}

# Expect a violation line that matches a pattern
proc expect_violation {name result pattern} {
    set found [lsearch -glob [dict get $result violations] $pattern]
    report [expr {$found >= 0}] "$name reports $pattern" \
        "(violations: [join [dict get $result violations] {; }])"
}

proc expect_error {name result pattern} {
    expect_status $name $result 2
    report [string match $pattern [dict get $result error]] "$name says $pattern" \
        "(error: [dict get $result error])"
}

# Tests

section "clean layout" {
    set result [run_case clean]
    expect_status clean $result 0
    expect_counts clean $result 0 0

    # hand value: the N+ edge at x = 0 um to the tie edge at x = 17 um
    expect_figure clean $result lu_b_max_um 17.0 0.05
}

section "LU.b distance" {
    set result [run_case lub_far]
    expect_status lub_far $result 1
    expect_counts lub_far $result 1 0
    expect_figure lub_far $result lu_b_max_um 27.0 0.05
    expect_violation lub_far $result "LU.b N+Activ at 0.000 * (27.000 um *"

    set result [run_case lub_none]
    expect_status lub_none $result 1
    expect_figure lub_none $result lu_b_max_um inf
    expect_counts lub_none $result 1 0
    expect_violation lub_none $result "LU.b N+Activ at 0.000 0.000 2.000 2.000 (no substrate tie*"

    # hand value: 13.435 um times the square root of 2
    set result [run_case lub_diagonal_near]
    expect_status lub_diagonal_near $result 0
    expect_counts lub_diagonal_near $result 0 0
    expect_figure lub_diagonal_near $result lu_b_max_um 19.0 0.05

    # hand value: 14.85 um times the square root of 2
    set result [run_case lub_diagonal_far]
    expect_status lub_diagonal_far $result 1
    expect_counts lub_diagonal_far $result 1 0
    expect_figure lub_diagonal_far $result lu_b_max_um 21.0 0.05
    expect_violation lub_diagonal_far $result "LU.b N+Activ at 0.000 0.000 (21.00* um *"

    # hand value: the middle of the strip, 15 um plus the 1 um beyond its end
    set result [run_case lub_between]
    expect_status lub_between $result 0
    expect_counts lub_between $result 0 0
    expect_figure lub_between $result lu_b_max_um 16.0 0.05
}

section "wide-line spacing" {
    set result [run_case m1_close]
    expect_status m1_close $result 1
    expect_counts m1_close $result 0 1
    expect_violation m1_close $result "M1.e Metal1 at 0.400 0.000 0.600 2.000 (space 0.200 um*"

    set result [run_case m1_short]
    expect_status m1_short $result 0
    expect_counts m1_short $result 0 0

    set result [run_case m1_abutted]
    expect_status m1_abutted $result 1
    expect_counts m1_abutted $result 0 1
    expect_violation m1_abutted $result "M1.e Metal1 at 0.400 0.000 0.600 2.000 *"

    set result [run_case mn_close]
    expect_status mn_close $result 1
    expect_counts mn_close $result 0 4
    expect_violation mn_close $result "M2.e Metal2 at 0.500 0.000 0.730 2.000 (space 0.230 um*"
    expect_violation mn_close $result "M3.e Metal3 at 0.500 10.000 0.730 12.000 *"
    expect_violation mn_close $result "M4.e Metal4 at 0.500 20.000 0.730 22.000 *"
    expect_violation mn_close $result "M5.e Metal5 at 0.500 30.000 0.730 32.000 *"

    set result [run_case ten_close]
    expect_status ten_close $result 1
    expect_counts ten_close $result 0 2
    expect_violation ten_close $result "M1.f Metal1 at 11.000 0.000 11.500 12.000 (space 0.500 um*"
    expect_violation ten_close $result "M3.f Metal3 at 11.000 20.000 11.500 32.000 *"

    set result [run_case tm2_close]
    expect_status tm2_close $result 1
    expect_counts tm2_close $result 0 1
    expect_violation tm2_close $result "TM2.bR TopMetal2 at 6.000 0.000 10.000 60.000 (space 4.000 um over a run of 60.000 um*"

    set result [run_case tm2_short]
    expect_status tm2_short $result 0
    expect_counts tm2_short $result 0 0
}

section "hierarchy and shapes" {
    set result [run_case sref]
    expect_status sref $result 1
    expect_counts sref $result 0 2
    expect_violation sref $result "M1.e Metal1 at 50.000 20.400 52.000 20.600 (space 0.200 um over a run of 2.000 um*"
    expect_violation sref $result "M1.e Metal1 at -0.600 -2.000 -0.400 0.000 *"

    set result [run_case aref]
    expect_status aref $result 1
    expect_counts aref $result 0 4
    expect_violation aref $result "M2.e Metal2 at 0.500 0.000 0.730 2.000 *"
    expect_violation aref $result "M2.e Metal2 at 1.230 10.000 1.460 12.000 *"

    set result [run_case paths]
    expect_status paths $result 1
    expect_counts paths $result 0 3
    expect_violation paths $result "M1.e Metal1 at 0.400 0.000 0.600 2.000 *"
    expect_violation paths $result "M2.e Metal2 at 0.500 11.000 0.730 13.000 *"
    expect_violation paths $result "M3.e Metal3 at 0.000 23.250 3.000 23.480 (space 0.230 um over a run of 3.000 um*"

    set result [run_case context]
    expect_status context $result 1
    expect_violation context $result "M1.e Metal1 at 0.400 0.000 0.600 2.000 *"

    set result [run_case two_tops]
    expect_error two_tops $result "*no top cell*FIRST, SECOND*"
    set result [run_case two_tops --top FIRST]
    expect_status two_tops_chosen $result 0
    set result [run_case two_tops --top THIRD]
    expect_error two_tops_unknown $result "*no top cell*THIRD*"
}

section "unreadable input" {
    set result [run_rules [file join $build absent.gds]]
    expect_error missing $result "*missing file*absent.gds*"

    set result [run_case diagonal]
    expect_error diagonal $result "*non-Manhattan edge*"

    set result [run_case round_path]
    expect_error round_path $result "*path type 1*"

    # cut a good file in half
    set channel [open [file join $build rules_clean.gds] rb]
    set data [read $channel]
    close $channel
    set truncated [file join $build rules_truncated.gds]
    set channel [open $truncated wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $channel
    expect_error truncated [run_rules $truncated] "*truncated*"

    # put a record of unknown type 0x77 before ENDLIB
    set garbage [file join $build rules_garbage.gds]
    set channel [open $garbage wb]
    puts -nonewline $channel [string range $data 0 end-4][binary format Sucucu 8 0x77 0]ABCD[string range $data end-3 end]
    close $channel
    expect_error garbage [run_rules $garbage] "*unknown record type 0x77*"

    set text [file join $build rules_text.gds]
    set channel [open $text w]
    puts $channel "this is not a layout"
    close $channel
    expect_error not_gds [run_rules $text] "*not a GDSII file*"
}

finish

# Flow report tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]
cd $root

source [file join $root tests helpers.tcl]

proc case_text {name} {
    return [flowreport::read [file join $::root tests cases $name]]
}

# Put the paths of a timing report in the reverse order
proc reverse_paths {text} {
    set starts [lmap match [regexp -all -inline -indices -line {^Startpoint:} $text] {lindex $match 0}]
    set blocks {}
    foreach start $starts end [concat [lrange $starts 1 end] [string length $text]] {
        lappend blocks [string range $text $start [expr {$end - 1}]]
    }
    return [join [lreverse $blocks] ""]
}

set slow [case_text flow_checks_slow.txt]
set fast [case_text flow_checks_fast.txt]
set violated [case_text flow_checks_violated.txt]

section "sections and units" {
    passes units_slow {flowreport::check_units [flowreport::section $slow units]}
    passes units_fast {flowreport::check_units [flowreport::section $fast units]}
    fails units_ps {flowreport::check_units [string map {1ns 1ps} [flowreport::section $slow units]]} "*1ps, not 1ns*"
    fails units_none {flowreport::check_units " capacitance 1pF\n"} "*no time unit*"
    fails section_missing {flowreport::section $fast antennas} "*no section 'antennas'*"
    fails section_twice {flowreport::section "$fast\n== units\n time 1ns\n" units} "*more than one section*"
}

section "slack" {
    set setup [flowreport::section $slow "setup at slow"]
    set hold [flowreport::section $fast "hold at fast"]
    near setup_known {flowreport::worst_slack $setup} 6.8978 1e-9
    near setup_reversed {flowreport::worst_slack [reverse_paths $setup]} 6.8978 1e-9
    near hold_known {flowreport::worst_slack $hold} 0.1170 1e-9
    near hold_reversed {flowreport::worst_slack [reverse_paths $hold]} 0.1170 1e-9

    set negative [flowreport::section $violated "hold at fast"]
    near hold_negative {flowreport::worst_slack $negative} -0.0425 1e-9
    near hold_negative_reversed {flowreport::worst_slack [reverse_paths $negative]} -0.0425 1e-9

    fails slack_garbled {flowreport::worst_slack [string map {6.8978 6.89x8} $setup]} "*'6.89x8' is not a number*"
    fails slack_unparsed {flowreport::worst_slack [string map {"slack (MET)" "slack MET"} $setup]} "*unparsed slack line*"
    fails slack_sign {flowreport::worst_slack [string map {-0.0425 0.0425} $negative]} "*labelled VIOLATED*"
    fails slack_sign_met {flowreport::worst_slack [string map {6.8978 -6.8978} $setup]} "*labelled MET*"
    fails slack_none {flowreport::worst_slack "No paths found.\n"} "*no paths*"
    fails slack_empty {flowreport::worst_slack ""} "*has no slack*"
}

section "antennas" {
    set antennas [flowreport::section $slow antennas]
    same antenna_clean {flowreport::antenna_violations $antennas} 0
    same antenna_three {flowreport::antenna_violations [string map {"0 net" "3 net"} $antennas]} 3
    fails antenna_garbled {flowreport::antenna_violations [string map {"0 net" "O net"} $antennas]} "*'O' is not a count*"
    fails antenna_no_pins {flowreport::antenna_violations [lindex [split $antennas \n] 0]} "*no pin violation count*"
    fails antenna_missing {flowreport::antenna_violations ""} "*0 net violation counts*"
}

section "routing violations" {
    set report [case_text flow_route_drc.rpt]
    set log [case_text flow_route.txt]
    same drc_known {flowreport::drc_violations $report $log} 2
    same drc_clean {flowreport::drc_violations "" [string map {"violations = 2." "violations = 0."} $log]} 0
    fails drc_mismatch {flowreport::drc_violations "" $log} "*ends with 2 violations but the report lists 0*"
    fails drc_earlier {flowreport::drc_violations $report [string map {"violations = 2." "violations = 21."} $log]} \
        "*ends with 21 violations*"
    fails drc_garbled {flowreport::drc_violations $report [string map {"violations = 2." "violations = two."} $log]} \
        "*'two' is not a count*"
    fails drc_no_count {flowreport::drc_violations $report "\[INFO DRT-0198\] Complete detail routing.\n"} \
        "*states no violation count*"
    fails drc_no_report {flowreport::read [file join $scratch missing_drc.rpt]} "*missing file*"
}

section "area and cells" {
    set area [flowreport::section $slow area]
    near core_known {flowreport::core_area $area} 9434.88 1e-9
    fails core_missing {flowreport::core_area [string map {"Core area" "Die area"} $area]} "*no core area*"
    fails core_garbled {flowreport::core_area [string map {9434.88 9434,88} $area]} "*not a number*"

    same cells_known {lindex [flowreport::cell_usage $area] 0} 110
    near cells_area {lindex [flowreport::cell_usage $area] 1} 1796.26 1e-6
    set tapped [string map {"  Total " "  Tap cell                                 10      27.22\n  Total "} $area]
    same cells_taps {lindex [flowreport::cell_usage [string map {"2234    9434.88" "2244    9462.10"} $tapped]] 0} 110
    fails cells_garbled {flowreport::cell_usage [string map {"   19     930.79" "  1x9     930.79"} $area]} "*'1x9' is not a count*"
    fails cells_split {flowreport::cell_usage [string map {"   19     930.79" "   1 9    930.79"} $area]} "*rows add up to 2224 cells*"
    fails cells_area_sum {flowreport::cell_usage [string map {"  930.79" "  903.79"} $area]} "*rows add up to 9407.88 um^2*"
    fails cells_no_total {flowreport::cell_usage [string map {"  Total" "  Sum"} $area]} "*no Total row*"
    fails cells_no_table {flowreport::cell_usage "Design area 1796 um^2 19% utilization.\n"} "*no Total row*"
}

section "flow script" {
    # Run the script and return its exit status and output
    proc script {environment args} {
        set saved {}
        foreach {name value} $environment {
            if {[info exists ::env($name)]} {
                dict set saved $name $::env($name)
            }
            set ::env($name) $value
        }
        set status [catch {exec [info nameofexecutable] [file join $::root flow lna_ctrl.tcl] {*}$args 2>@1} output]
        foreach {name value} $environment {
            unset ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
        return [list $status $output]
    }

    lassign [script {FLOW_HOME ""} --report] status output
    report [expr {$status != 0 && [string match "*FLOW_HOME is not set*" $output]}] script_no_flow "exit $status: $output"
    lassign [script [list SIGNOFF_DIR $scratch] --report] status output
    report [expr {$status != 0 && [string match "*left no 6_final.odb*" $output] && ![string match "* = *" $output]}] \
        script_no_results "exit $status: $output"
    lassign [script [list SIGNOFF_DIR [file join $env(FLOW_HOME) designs]] --report] status output
    report [expr {$status != 0 && [string match "*inside FLOW_HOME*" $output]}] script_inside_flow "exit $status: $output"
    lassign [script {} --fast] status output
    report [expr {$status != 0 && [string match "*usage:*" $output]}] script_option "exit $status: $output"
}

finish

# Control block place and route

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh flow/lna_ctrl.tcl \[--report\]"
}

# Read the options
set run_flow 1
foreach argument $argv {
    switch -- $argument {
        --report {set run_flow 0}
        default {usage}
    }
}

# Check the tools and the flow
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set"
}
set flow_home [file normalize $env(FLOW_HOME)]
if {![file exists [file join $flow_home Makefile]]} {
    fail "no OpenROAD flow Makefile in $flow_home"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Choose the run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
if {[string first $flow_home/ $work/] == 0} {
    fail "the run folder $work is inside FLOW_HOME"
}
set results [file join $work results ihp-sg13g2 lna_ctrl base]
set reports [file join $work reports ihp-sg13g2 lna_ctrl base]
set logs [file join $work logs ihp-sg13g2 lna_ctrl base]

# Run the stock flow from synthesis to the final database
# The flow's lvs target fails as installed, so the run stops at finish.
if {$run_flow} {
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    puts "flow: running the stock flow in $work"
    set start [clock seconds]
    set output [open $log w]
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish]
    set channel [open |[list {*}$command 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp {scripts/flow\.sh (\S+)} $line -> step]
            || [regexp {scripts/synth\.sh \S+ \S*/(\S+)\.log} $line -> step]} {
            puts "flow: step $step"
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        fail "the flow failed, see $log: [lindex [split $message \n] end]"
    }
    puts "flow: finished in [expr {[clock seconds] - $start}] s"
}

foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name in $results"
    }
}

# Check timing and layout at each Liberty corner
set liberty [file join $flow_home platforms ihp-sg13g2 lib]
set corners [dict create \
    slow [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib]]
set env(LNA_CTRL_RESULTS) $results
dict for {corner library} $corners {
    puts "flow: checking the final database at $corner"
    set env(LNA_CTRL_CORNER) $corner
    set env(LNA_CTRL_LIBERTY) $library
    set checks($corner) [file join $work checks_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 2 [file join $root flow final_checks.tcl] \
            > $checks($corner) 2>@1} message]} {
        fail "openroad failed at $corner, see $checks($corner): [lindex [split $message \n] end]"
    }
}

# Parse the reports
if {[catch {
    set slow [flowreport::read $checks(slow)]
    set fast [flowreport::read $checks(fast)]
    flowreport::check_units [flowreport::section $slow units]
    flowreport::check_units [flowreport::section $fast units]
    set setup [flowreport::worst_slack [flowreport::section $slow "setup at slow"]]
    set hold [flowreport::worst_slack [flowreport::section $fast "hold at fast"]]
    set antennas [flowreport::antenna_violations [flowreport::section $slow antennas]]
    set drc [flowreport::drc_violations [flowreport::read [file join $reports 5_route_drc.rpt]] \
        [flowreport::read [file join $logs 5_2_route.log]]]
    set area [flowreport::section $slow area]
    set core [flowreport::core_area $area]
    lassign [flowreport::cell_usage $area] cells cell_area
} message]} {
    fail $message
}

# Print the figures
puts [format "setup_slack_slow_ns = %.4f" $setup]
puts [format "hold_slack_fast_ns = %.4f" $hold]
puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts [format "core_area_um2 = %.2f" $core]
puts "cell_count = $cells"
puts [format "utilization_pct = %.2f" [expr {100.0 * $cell_area / $core}]]

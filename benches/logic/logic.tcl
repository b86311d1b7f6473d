# lufbalun control logic bench
source [file join [file dirname [info script]] .. post measure.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Read one count from a finished simulator log
proc logic::count {path name} {
    if {![file isfile $path]} {
        measure::fail "missing log $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    if {[lsearch -regexp $lines {\$finish called at}] < 0} {
        measure::fail "$path: the simulation did not reach \$finish"
    }
    set found [lsearch -all -inline -regexp $lines "^\\s*$name\\M"]
    if {[llength $found] != 1} {
        measure::fail "$path: expected one line '$name = N', found [llength $found]"
    }
    set line [lindex $found 0]
    if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
        measure::fail "$path: garbled line '$line'"
    }
    return [scan $value %d]
}

# Compile and run one bench top in the run folder
proc logic::simulate {folder name top source args} {
    variable root
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]

    puts "compile $name"
    set sources [list [file join $root benches logic $source] [file join $root logic lna_ctrl.sv]]
    if {[catch {exec iverilog -g2012 -s $top {*}$args -o $image {*}$sources >& [file join $folder $name.compile.log]}]} {
        measure::fail "iverilog failed on $name, see [file join $folder $name.compile.log]"
    }

    puts "run $name"
    if {[catch {exec vvp -n $image >& $log}]} {
        measure::fail "vvp failed on $name, see $log"
    }
    return $log
}

proc logic::main {arguments} {
    variable root
    measure::options $arguments {}
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            measure::fail "$tool is not on PATH"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    # Run the sequence at both clocks
    set failures 0
    foreach clock {100 26} {
        set log [simulate $folder lna_ctrl_$clock lna_ctrl_tb lna_ctrl_tb.sv -Plna_ctrl_tb.CLOCK_MHZ=$clock]
        set count [count $log failures]
        puts "$clock MHz: $count failures"
        incr failures $count
    }

    # Run the reset test
    set log [simulate $folder lna_ctrl_reset lna_ctrl_reset_tb lna_ctrl_reset_tb.sv]
    set count [count $log failures]
    set unknown [count $log unknown_outputs]
    puts "reset: $count failures, $unknown unknown outputs"
    incr failures $count

    measure::figure failures $failures
    measure::figure unknown_outputs $unknown
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::run {
        logic::main $argv
    }
}

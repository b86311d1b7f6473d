# Control logic bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic logic.tcl]
cd $root

source [file join $root tests helpers.tcl]

proc case_file {name} {
    return [file join $::root tests cases logic_$name.txt]
}

section "simulator logs" {
    # Read known counts
    same clean {logic::count [case_file clean] failures} 0
    same failing {logic::count [case_file failing] failures} 14
    same reset_failures {logic::count [case_file reset] failures} 2
    same reset_unknown {logic::count [case_file reset] unknown_outputs} 5

    # Reject what a run can't vouch for
    fails missing_line {logic::count [case_file missing] failures} "*expected one line 'failures = N', found 0*"
    fails missing_name {logic::count [case_file clean] unknown_outputs} "*found 0*"
    fails garbled {logic::count [case_file garbled] failures} "*garbled line 'failures = 1x'*"
    fails twice {logic::count [case_file twice] failures} "*found 2*"
    fails unfinished {logic::count [case_file unfinished] failures} "*did not reach \$finish*"
    fails no_log {logic::count [case_file absent] failures} "*missing log*"
}

section "bench script" {
    # Run the script with no simulator on PATH
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
    set status [catch {exec [info nameofexecutable] [file join $root benches logic logic.tcl] 2>@1} output]
    set env(PATH) $saved
    report [expr {$status == 1 && [string match "*iverilog is not on PATH*" $output]
        && ![string match "*failures =*" $output]}] no_tools "status $status, output '$output'"
}

finish

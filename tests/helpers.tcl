# Test helpers

set passed 0
set failed 0
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary [file rootname [file tail [info script]]]_[pid]]
file delete -force $scratch
file mkdir $scratch

# Result helpers

proc report {ok name {detail {}}} {
    if {$ok} {
        incr ::passed
        puts "pass $name"
    } else {
        incr ::failed
        puts "FAIL $name $detail"
    }
}

# Compare the result of a script with a number
proc near {name script expected {tolerance 1e-6}} {
    if {[catch {uplevel 1 $script} actual]} {
        report 0 $name "error: $actual"
        return
    }
    set ok [expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}]
    report $ok $name "got $actual, expected $expected"
}

# Compare the result of a script with a string
proc same {name script expected} {
    if {[catch {uplevel 1 $script} actual]} {
        report 0 $name "error: $actual"
        return
    }
    report [expr {$actual eq $expected}] $name "got '$actual', expected '$expected'"
}

# Expect a script to run without error
proc passes {name script} {
    report [expr {![catch {uplevel 1 $script} message]}] $name $message
}

# Expect a measurement failure whose message matches a pattern
proc fails {name script {pattern *}} {
    set status [catch {uplevel 1 $script} message options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    report [expr {$status == 1 && $code eq "MEASURE" && [string match $pattern $message]}] $name \
        "status $status code '$code' message '$message'"
}

# Run a group of tests, counting an unexpected error as a failure
proc section {name body} {
    puts $name
    if {[catch {uplevel #0 $body} message]} {
        report 0 "$name aborted" $message
    }
}

# Files

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_table {path header rows} {
    set text " [join $header { }]\n"
    foreach row $rows {
        append text " [join [lmap value $row {format %.9e $value}] { }]\n"
    }
    write_file $path $text
}

# Make a run folder with a bias table inside the window
proc case {name} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    write_file [file join $directory bias.dat] "name measured design\ncore 5.1e-05 5.0e-05\ni1 1.79e-03 1.8e-03\n"
    return $directory
}

# Give the input-referred density that puts a 50 ohm source at 290 K, from
# the output density and the source's share of it
proc t0_input {output source {kelvin 290.0}} {
    return [expr {$output * 4 * 1.380649e-23 * $kelvin * 50 / $source}]
}

# Replace the first match of a pattern in a file
proc garble {path pattern replacement} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub $pattern $text $replacement text
    write_file $path $text
}

# Post scripts

proc post {script directory args} {
    set output [file join $directory stdout.txt]
    set errors [file join $directory stderr.txt]
    set ::env(SIGNOFF_DIR) $directory
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches post $script.tcl] {*}$args > $output 2> $errors}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    unset ::env(SIGNOFF_DIR)
    set figures {}
    set channel [open $output r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [dict create status $status figures $figures lines $lines equals [llength [lsearch -all $lines *=*]] message $message]
}

# Check the figures of a run that must pass
proc post_figures {name script directory arguments expected {tolerance 1e-4}} {
    set result [post $script $directory {*}$arguments]
    if {[dict get $result status] != 0} {
        report 0 $name "exit [dict get $result status]: [dict get $result message]"
        return
    }
    dict for {figure value} $expected {
        if {[dict exists $result figures $figure]} {
            near "$name $figure" {dict get $result figures $figure} $value $tolerance
        } else {
            report 0 "$name $figure" "figure missing"
        }
    }
}

# Check that a run fails with a message and without a figure
proc post_fails {name script directory {arguments {}} {pattern *}} {
    set result [post $script $directory {*}$arguments]
    set ok [expr {[dict get $result status] != 0 && [dict get $result equals] == 0
        && [string match $pattern [dict get $result message]]}]
    report $ok $name "exit [dict get $result status], [dict get $result equals] figure lines, message '[dict get $result message]'"
}

# Clean up and count
proc finish {} {
    file delete -force $::scratch
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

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

# Clean up and count
proc finish {} {
    file delete -force $::scratch
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

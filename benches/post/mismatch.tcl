# Mismatch summary
source [file join [file dirname [info script]] measure.tcl]

namespace eval mismatch {}

# Read the figures that one sample's post.log prints as a dict
proc mismatch::read_log {path} {
    if {![file isfile $path]} {
        measure::fail "missing file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures {}
    set number 0
    foreach line $lines {
        incr number
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            measure::fail "$path line $number is not a figure: '$line'"
        }
        if {[dict exists $figures $name]} {
            measure::fail "$path line $number gives $name a second time"
        }
        dict set figures $name [measure::number $value "$path line $number $name"]
    }
    return $figures
}

# List the sample folders of a corner, which must be numbered 1 to the count asked
proc mismatch::sample_folders {run corner samples} {
    if {![regexp {^[a-z0-9_]+$} $corner]} {
        measure::fail "corner '$corner' must be made of a-z, 0-9 and _"
    }
    if {![file isdirectory $run]} {
        measure::fail "missing folder $run"
    }
    set found {}
    foreach folder [glob -nocomplain -types d -directory $run ${corner}_sample_*] {
        if {[regexp "^${corner}_sample_(\[1-9\]\[0-9\]*)\$" [file tail $folder] -> index]} {
            lappend found $index
        }
    }
    if {[llength $found] < $samples} {
        measure::fail "$run holds [llength $found] samples at $corner, fewer than the $samples asked"
    }
    if {[llength $found] > $samples} {
        measure::fail "$run holds [llength $found] samples at $corner, more than the $samples asked"
    }
    set folders {}
    for {set index 1} {$index <= $samples} {incr index} {
        if {$index ni $found} {
            measure::fail "sample $index at $corner is missing under $run"
        }
        lappend folders [file join $run ${corner}_sample_$index]
    }
    return $folders
}

# Give count, mean, sigma over n - 1, least, greatest and mean less and plus 3 sigma
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        measure::fail "a sigma needs at least 2 samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values] \
        low [expr {$mean - 3 * $sigma}] high [expr {$mean + 3 * $sigma}]]
}

# Collect each figure over every sample, in sample order
proc mismatch::collect {folders names} {
    set values {}
    foreach name $names {
        dict set values $name {}
    }
    foreach folder $folders {
        set path [file join $folder post.log]
        set figures [read_log $path]
        foreach name $names {
            if {![dict exists $figures $name]} {
                measure::fail "$path has no figure $name"
            }
            dict lappend values $name [dict get $figures $name]
        }
    }
    return $values
}

proc mismatch::main {arguments} {
    set options [measure::options $arguments {--run {} --corner {} --samples {}} {--figure}]
    foreach name {--run --corner} {
        if {[dict get $options $name] eq ""} {
            measure::fail "option $name is required"
        }
    }
    set samples [dict get $options --samples]
    if {![regexp {^[1-9][0-9]*$} $samples]} {
        measure::fail "option --samples must be a whole number of samples, not '$samples'"
    }
    set names [dict get $options --figure]
    if {![llength $names]} {
        measure::fail "option --figure is required"
    }
    set run [dict get $options --run]
    set corner [dict get $options --corner]

    # Read every sample
    puts "reading $samples samples at $corner under $run"
    set values [collect [sample_folders $run $corner $samples] $names]
    puts "read [join $names {, }] from $samples samples"

    # Print the table
    puts ""
    puts "| Figure | Count | Mean | Sigma | Least | Greatest | Mean - 3 sigma | Mean + 3 sigma |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach name $names {
        set summary [statistics [dict get $values $name]]
        set cells [lmap key {mean sigma least greatest low high} {format %.4f [dict get $summary $key]}]
        puts "| $name | [dict get $summary count] | [join $cells { | }] |"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

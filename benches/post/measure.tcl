# Measurement library

namespace eval measure {
    variable figures {}
}

# Failures and output

proc measure::fail {message} {
    error $message {} MEASURE
}

proc measure::note {text} {
    puts [string map {= :} $text]
}

proc measure::figure {name value} {
    variable figures
    if {![regexp {^[a-z0-9_]+$} $name]} {
        fail "figure name '$name' must be made of a-z, 0-9 and _"
    }
    lappend figures $name [finite $value "figure $name"]
}

# Run a post script body, then print its figures only if every step passed
proc measure::run {body} {
    variable figures
    set figures {}
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

# Numbers

proc measure::number {text {what value}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$what is not a number: '$text'"
    }
    return [finite [expr {double($text)}] $what]
}

proc measure::finite {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what is not finite: $value"
    }
    return $value
}

proc measure::db10 {ratio} {
    if {$ratio <= 0} {
        fail "cannot take dB of $ratio"
    }
    return [expr {10.0 * log10($ratio)}]
}

proc measure::db20 {ratio} {
    return [expr {2.0 * [db10 $ratio]}]
}

proc measure::ratio {numerator denominator {what ratio}} {
    if {$denominator == 0} {
        fail "$what has a zero denominator"
    }
    return [expr {double($numerator) / $denominator}]
}

# Complex values as {re im}

proc measure::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc measure::difference {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        fail "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

proc measure::angle {z} {
    lassign $z re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

proc measure::wrap_phase {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    # Adding 360 to a tiny negative angle rounds to 360 itself
    if {$wrapped >= 360.0} {
        set wrapped 0.0
    }
    return $wrapped
}

# Tables

proc measure::input {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc measure::read_table {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Split into header and rows
    set header {}
    set rows {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {![llength $header]} {
            set header $words
        } else {
            lappend rows $words
            lappend lines $number
        }
    }
    if {![llength $header]} {
        fail "$path is empty"
    }
    if {![llength $rows]} {
        fail "$path has no data rows"
    }

    # Check the shape
    set count [llength [lindex $rows 0]]
    set names [header_names $header $count]
    if {[llength $names] != $count} {
        fail "$path has [llength $names] column names but $count fields in its first row"
    }
    foreach row $rows line $lines {
        if {[llength $row] != $count} {
            fail "$path line $line has [llength $row] fields, expected $count"
        }
    }
    return [dict create path $path names $names rows $rows lines $lines]
}

# The kit's OSDI resistor names its noise sources with spaces (body thermal
# noise) and wrdata writes names unquoted. Words that cannot start a noise
# column are joined back onto the name before them.
proc measure::header_names {words count} {
    if {[llength $words] <= $count} {
        return $words
    }
    set scale [lindex $words 0]
    set names [list $scale]
    foreach word [lrange $words 1 end] {
        if {$word eq $scale || [regexp {^[io]noise_} $word]} {
            lappend names $word
        } else {
            lset names end "[lindex $names end] $word"
        }
    }
    return $names
}

# Read a wrdata table whose every field is a number
proc measure::read_data {path} {
    set table [read_table $path]
    set rows {}
    foreach row [dict get $table rows] line [dict get $table lines] {
        lappend rows [lmap field $row {number $field "$path line $line field"}]
    }
    dict set table rows $rows
    return $table
}

proc measure::column_index {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        fail "[dict get $table path] has no column $name"
    }
    return $index
}

proc measure::text_column {table name} {
    set index [column_index $table $name]
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

proc measure::column {table name} {
    set index [column_index $table $name]
    set path [dict get $table path]
    return [lmap row [dict get $table rows] line [dict get $table lines] {
        number [lindex $row $index] "$path line $line column $name"
    }]
}

proc measure::scale {table name} {
    set first [lindex [dict get $table names] 0]
    if {$first ne $name} {
        fail "[dict get $table path] starts with column '$first', expected $name"
    }
    return [column $table $name]
}

proc measure::phasors {table name} {
    return [lmap re [column $table re_$name] im [column $table im_$name] {list $re $im}]
}

# Rows by frequency

proc measure::spot {frequencies frequency} {
    set best -1
    set best_error Inf
    set index 0
    foreach value $frequencies {
        set error [expr {abs($value - $frequency)}]
        if {$error < $best_error} {
            set best $index
            set best_error $error
        }
        incr index
    }
    if {$best < 0 || $best_error > 0.001 * abs($frequency)} {
        fail "frequency [format %g $frequency] Hz is not in the table"
    }
    return $best
}

# Edges are widened by 1 ppm to absorb the rounding of printed frequencies
proc measure::band {frequencies low high} {
    set rows {}
    set index 0
    foreach value $frequencies {
        if {$value >= $low * (1 - 1e-6) && $value <= $high * (1 + 1e-6)} {
            lappend rows $index
        }
        incr index
    }
    if {[llength $rows] < 2} {
        fail "band $low to $high Hz holds [llength $rows] rows, at least 2 are needed"
    }
    return $rows
}

# Worst values, returned as {value index}

proc measure::least {values {rows {}}} {
    return [extreme $values $rows <]
}

proc measure::greatest {values {rows {}}} {
    return [extreme $values $rows >]
}

proc measure::extreme {values rows order} {
    if {![llength $rows]} {
        for {set row 0} {$row < [llength $values]} {incr row} {
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        fail "no values to pick from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        set value [lindex $values $row]
        set worst [lindex $values $best]
        if {$order eq "<" ? $value < $worst : $value > $worst} {
            set best $row
        }
    }
    return [list [lindex $values $best] $best]
}

# Write rows of numbers under a header into the run folder
proc measure::write_curves {name header rows} {
    set channel [open [input $name] w]
    puts $channel [join $header " "]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $channel
            fail "$name row has [llength $row] fields, expected [llength $header]"
        }
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
}

# Bias window

proc measure::check_bias {{name bias.dat}} {
    set table [read_table [input $name]]
    foreach name [text_column $table name] measured [column $table measured] design [column $table design] {
        check_window $name $measured $design
    }
}

proc measure::check_window {name measured design} {
    if {$measured <= 0 || $design <= 0 || $measured < 0.5 * $design || $measured > 2.0 * $design} {
        fail "bias $name is outside 0.5 to 2 times its design value: measured $measured, design $design"
    }
    note "bias $name measured $measured design $design"
}

# Options

proc measure::options {arguments defaults {repeatable {}}} {
    foreach name $repeatable {
        dict set defaults $name {}
    }
    if {[llength $arguments] % 2} {
        fail "options must come as name and value pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            fail "unknown option $name"
        }
        if {$name in $repeatable} {
            dict lappend defaults $name $value
        } else {
            dict set defaults $name $value
        }
    }
    return $defaults
}

proc measure::option_number {options name} {
    set value [dict get $options $name]
    if {$value eq ""} {
        fail "option $name is required"
    }
    return [number $value "option $name"]
}

# AC figures

proc measure::gain_db {p n in} {
    return [db20 [ratio [magnitude [difference $p $n]] [magnitude $in] "gain"]]
}

proc measure::reflection_db {zin z0} {
    set reference [list $z0 0.0]
    set gamma [quotient [difference $zin $reference] [list [expr {[lindex $zin 0] + $z0}] [lindex $zin 1]]]
    return [db20 [magnitude $gamma]]
}

# Parallel R and C of an impedance, as {ohm farad}
proc measure::parallel_rc {z frequency} {
    if {$frequency <= 0} {
        fail "parallel R and C need a positive frequency, not $frequency"
    }
    lassign [quotient {1.0 0.0} $z] conductance susceptance
    if {$conductance == 0} {
        fail "impedance [join $z {, }] has no real admittance, so no parallel resistance"
    }
    return [list [expr {1.0 / $conductance}] [expr {$susceptance / (2.0 * acos(-1) * $frequency)}]]
}

proc measure::imbalance_db {p n} {
    return [db20 [ratio [magnitude $p] [magnitude $n] "imbalance"]]
}

proc measure::phase_deg {p n} {
    return [wrap_phase [expr {[angle $p] - [angle $n]}]]
}

# Noise columns
#
# ngspice names a noise column onoise_<device> for the device total and
# onoise_<device>_<source> for each of its sources. A device inside a
# subcircuit is written as <letter>.<path>, for example:
#   kit MOS    onoise_n.xdut.xcore.xcg.nsg13_lv_nmos_idid (inner OSDI device nsg13_lv_nmos)
#   rppd       onoise_n.xdut.xcore.xrl.nr1_body thermal noise (inner OSDI r3_cmc device nr1)
#   kit HBT    onoise_q.xdut.xq1.qnpn13g2_ic (inner VBIC device qnpn13g2)
#   resistor   onoise_r.xdut.xcore.rbias_thermal, or onoise_rport_thermal at top level
# The MOS also has two sources both named flicker. Only device totals are
# summed, so no source is counted twice.

# Find the device total that a noise column belongs to
proc measure::noise_owner {names column} {
    return [noise_owner_in [noise_index $names] $column]
}

# Index every name, and every name cut before one of its underscores. An
# extracted core gives thousands of columns, too many to compare each column
# with every other one.
proc measure::noise_index {names} {
    set known {}
    set stems {}
    foreach name $names {
        dict set known $name {}
        set index -1
        while {[set index [string first _ $name [incr index]]] >= 0} {
            dict set stems [string range $name 0 [expr {$index - 1}]] {}
        }
    }
    return [list $known $stems]
}

# A column that starts other names is a total, otherwise the longest name
# that starts it owns it
proc measure::noise_owner_in {index column} {
    lassign $index known stems
    if {[dict exists $stems $column]} {
        return $column
    }
    set end [string length $column]
    while {[set end [string last _ $column [expr {$end - 1}]]] >= 0} {
        set stem [string range $column 0 [expr {$end - 1}]]
        if {[dict exists $known $stem]} {
            return $stem
        }
    }
    return $column
}

# Name the device of a total column, with the kit's inner device dropped
proc measure::noise_device {column} {
    set name [string range $column [string length onoise_] end]
    if {[regexp {^[nq]\.(.+)\.[^.]+$} $name -> path]} {
        return $path
    }
    regexp {^[a-z]\.(.+)$} $name -> name
    return $name
}

proc measure::noise_column {name} {
    return [expr {[string match onoise_* $name] && $name ne "onoise_spectrum"}]
}

# Map the index of every device total column to its device
proc measure::noise_totals {names} {
    set owners [noise_index $names]
    set totals {}
    set index 0
    foreach name $names {
        if {[noise_column $name] && [noise_owner_in $owners $name] eq $name} {
            dict set totals $index [noise_device $name]
        }
        incr index
    }
    if {![dict size $totals]} {
        fail "no noise source columns"
    }
    return $totals
}

proc measure::noise_densities {totals row} {
    set densities {}
    dict for {index device} $totals {
        if {![dict exists $densities $device]} {
            dict set densities $device 0.0
        }
        dict set densities $device [expr {[dict get $densities $device] + [lindex $row $index]}]
    }
    return $densities
}

# List the devices that own a column matching one of the patterns. A match
# on any source column selects the whole device.
proc measure::noise_matches {names patterns} {
    set owners [noise_index $names]
    set devices {}
    foreach pattern $patterns {
        set found 0
        foreach name $names {
            if {[noise_column $name] && [string match $pattern $name]} {
                lappend devices [noise_device [noise_owner_in $owners $name]]
                set found 1
            }
        }
        if {!$found} {
            fail "pattern '$pattern' matches no noise column"
        }
    }
    return [lsort -unique $devices]
}

proc measure::density {densities devices} {
    set sum 0.0
    foreach device $devices {
        set sum [expr {$sum + [dict get $densities $device]}]
    }
    return $sum
}

proc measure::noise_factor {total excluded source} {
    return [ratio [expr {$total - $excluded}] $source "noise factor"]
}

# Give the source resistor's noise temperature at every row. The source
# sits in series with the input, so its column over 4kR is T times the gain
# from the input, onoise_spectrum over inoise_spectrum.
proc measure::source_temperature {table source_name ohms} {
    set source [column $table $source_name]
    set output [column $table onoise_spectrum]
    set input [column $table inoise_spectrum]
    return [lmap density $source out $output in $input {
        ratio [expr {$density * $in}] [expr {4 * 1.380649e-23 * $ohms * $out}] "source temperature"
    }]
}

# Stop unless the source resistor is at T0, against which every noise
# factor is taken
proc measure::check_source_temperature {table source_name ohms} {
    foreach temperature [source_temperature $table $source_name $ohms] frequency [scale $table frequency] {
        if {abs($temperature - 290.0) > 0.5} {
            fail "source $source_name is at [format %.2f $temperature] K at [format %g $frequency] Hz, not 290 K"
        }
    }
    note "source $source_name at 290 K"
}

proc measure::clean_name {name} {
    return [regsub -all {[^a-z0-9_.]} [string tolower $name] _]
}

# List the devices at or below a path
proc measure::devices_under {devices prefix} {
    set found [lmap device $devices {
        if {$device ne $prefix && [string first $prefix. $device] != 0} {
            continue
        }
        set device
    }]
    if {![llength $found]} {
        fail "no noise device at or below $prefix"
    }
    return $found
}

# Sum the device densities of a noise table at one frequency
proc measure::noise_at {table frequency} {
    set row [spot [scale $table frequency] $frequency]
    set totals [noise_totals [dict get $table names]]
    return [noise_densities $totals [lindex [dict get $table rows] $row]]
}

# Netlist groups
#
# A group can name its devices by connectivity, as @MODEL:NET,NET,... for
# the devices of one subcircuit whose model is MODEL and whose first terminals
# are the nets given, in any order. Extraction renames and splits devices but
# keeps net names, so these sets hold across a layout run. A net is a glob
# pattern, so * takes any net and net_* the unlabelled nets of an extraction.

# Read the devices of one subcircuit as a dict of name and {model terminals}
proc measure::read_subckt {path subckt} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines, dropping comments
    set lines {}
    set number 0
    foreach line [split [string tolower $text] \n] {
        incr number
        regsub {(^|\s)[;$].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Collect the device lines up to .ends
    set subckt [string tolower $subckt]
    set inside 0
    set devices {}
    foreach entry $lines {
        lassign $entry number line
        set first [lindex [regexp -inline {^\S+} $line] 0]
        if {!$inside} {
            set inside [expr {$first eq ".subckt" && [lindex [regexp -all -inline {\S+} $line] 1] eq $subckt}]
            continue
        }
        switch -glob -- $first {
            .ends {
                if {![dict size $devices]} {
                    fail "subckt $subckt in $path holds no device"
                }
                return $devices
            }
            .param - .model {
                continue
            }
            .* {
                fail "$path line $number: $first inside subckt $subckt is not read"
            }
        }
        set device [netlist_device $line]
        if {![llength $device]} {
            fail "$path line $number: device line not understood: $line"
        }
        set name [lindex $device 0]
        if {[dict exists $devices $name]} {
            fail "$path line $number: device $name appears twice in subckt $subckt"
        }
        dict set devices $name [lrange $device 1 2]
    }
    if {$inside} {
        fail "subckt $subckt in $path has no .ends"
    }
    fail "$path has no subckt $subckt"
}

# Split a device line into {name model terminals}, or give {} if it does not
# parse. R, C and L take two terminals and a value or model, every other
# device takes its terminals and then its model ahead of the parameters.
proc measure::netlist_device {line} {
    regsub -all {\s*=\s*} $line = line
    if {[regexp -all "\{" $line] != [regexp -all "\}" $line]} {
        return {}
    }
    set words [regexp -all -inline {(?:\{[^{}]*\}|[^\s{}])+} $line]
    set name [lindex $words 0]
    if {![regexp {^[a-z][^=]*$} $name]} {
        return {}
    }
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend positional $word
    }
    if {[string index $name 0] in {r c l}} {
        if {[llength $positional] < 2} {
            return {}
        }
        return [list $name [lindex $positional 2] [lrange $positional 0 1]]
    }
    if {[llength $positional] < 2} {
        return {}
    }
    return [list $name [lindex $positional end] [lrange $positional 0 end-1]]
}

# Match net patterns to terminals one for one, in any order
proc measure::nets_match {patterns terminals} {
    if {![llength $patterns]} {
        return 1
    }
    set rest [lrange $patterns 1 end]
    set index 0
    foreach terminal $terminals {
        if {[string match -nocase [lindex $patterns 0] $terminal]
                && [nets_match $rest [lreplace $terminals $index $index]]} {
            return 1
        }
        incr index
    }
    return 0
}

# List the devices of a model whose first terminals are the nets
proc measure::subckt_matches {devices model nets} {
    set count [llength $nets]
    set model [string tolower $model]
    set found {}
    dict for {name device} $devices {
        lassign $device kind terminals
        if {$kind eq $model && [llength $terminals] >= $count
                && [nets_match $nets [lrange $terminals 0 [expr {$count - 1}]]]} {
            lappend found $name
        }
    }
    return $found
}

# Resolve groups to their noise devices. Each group holds name patterns and
# netlist sets, and the circuit is {} or a dict of subckt, instance and
# devices. A netlist device owns the noise devices at or below its instance
# path, which takes in the series resistor inside a kit capacitor.
proc measure::noise_groups {groups names circuit} {
    set owned {}
    if {[dict size $circuit]} {
        set prefix [string tolower [dict get $circuit instance]].
        foreach device [lsort -unique [dict values [noise_totals $names]]] {
            if {[string first $prefix $device] == 0} {
                set rest [string range $device [string length $prefix] end]
                dict lappend owned [lindex [split $rest .] 0] $device
            }
        }
    }
    set members {}
    dict for {name selections} $groups {
        set devices {}
        foreach selection $selections {
            if {[string index $selection 0] ne "@"} {
                lappend devices {*}[noise_matches $names [list $selection]]
                continue
            }
            if {![regexp {^@([^:,]+):(.+)$} $selection -> model nets]} {
                fail "group $name set '$selection' must be @MODEL:NET,NET,..."
            }
            set nets [lmap net [split $nets ,] {string trim $net}]
            if {"" in $nets} {
                fail "group $name set '$selection' has an empty net"
            }
            if {![dict size $circuit]} {
                fail "group $name set '$selection' needs --netlist, --subckt and --instance"
            }
            set picked [subckt_matches [dict get $circuit devices] $model $nets]
            if {![llength $picked]} {
                fail "group $name set '$selection' picks no device in subckt [dict get $circuit subckt]"
            }
            foreach device $picked {
                if {![dict exists $owned $device]} {
                    fail "group $name device $device has no noise column under [dict get $circuit instance]"
                }
                lappend devices {*}[dict get $owned $device]
            }
        }
        dict set members $name [lsort -unique $devices]
    }
    return $members
}

# Transient figures

# Pick the samples of a window, which must hold whole periods
proc measure::window {times from to frequency} {
    set count [llength $times]
    if {$count < 2} {
        fail "transient has $count samples"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    if {$step <= 0} {
        fail "transient time does not increase"
    }

    # Check uniform sampling
    set previous $first
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 0.01 * $step} {
            fail "transient is not sampled uniformly near $time s"
        }
        set previous $time
    }

    # Check the window
    if {$from < $first - 0.01 * $step || $to > [lindex $times end] + 0.01 * $step || $to <= $from} {
        fail "window $from to $to s is not inside the transient ($first to [lindex $times end] s)"
    }
    if {1.0 / ($frequency * $step) < 8} {
        fail "fewer than 8 samples per period at $frequency Hz"
    }

    # Take samples from the start up to, but not including, the end
    set rows {}
    set index 0
    foreach time $times {
        if {$time >= $from - 0.01 * $step && $time < $to - 0.5 * $step} {
            lappend rows $index
        }
        incr index
    }
    set periods [expr {round(($to - $from) * $frequency)}]
    set span [expr {[llength $rows] * $step}]
    if {$periods < 1 || abs($span - $periods / double($frequency)) > 0.01 * $step} {
        fail "window $from to $to s does not hold a whole number of periods at $frequency Hz"
    }
    return $rows
}

# Single-bin DFT scaled to the amplitude of a sine
proc measure::dft {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    foreach time $times value $values {
        set re [expr {$re + $value * cos($omega * $time)}]
        set im [expr {$im - $value * sin($omega * $time)}]
    }
    set count [llength $values]
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

proc measure::pick {values rows} {
    return [lmap row $rows {lindex $values $row}]
}

# Give the time after t0 of the last sample outside the band
proc measure::settle_time {name times values target band t0} {
    set limit [expr {$band * abs($target)}]
    if {abs([lindex $values end] - $target) > $limit} {
        fail "$name never settles: last sample [lindex $values end], target $target"
    }
    set last {}
    foreach time $times value $values {
        if {abs($value - $target) > $limit} {
            set last $time
        }
    }
    if {$last eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $last - $t0)}]
}

# Give the times at which a signal crosses a level, rising or falling,
# interpolated between samples
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        fail "crossing direction must be rise or fall, got '$direction'"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set found {}
    set t0 [lindex $times 0]
    set v0 [expr {$sign * ([lindex $values 0] - $level)}]
    foreach t1 [lrange $times 1 end] value [lrange $values 1 end] {
        set v1 [expr {$sign * ($value - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            lappend found [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Interpolate a signal at one time inside the transient
proc measure::value_at {times values time} {
    if {[llength $times] && $time == [lindex $times end]} {
        return [lindex $values end]
    }
    lassign [span $times $time [expr {$time + abs($time) * 1e-12 + 1e-21}]] first last
    set t0 [lindex $times $first]
    set t1 [lindex $times $last]
    set v0 [lindex $values $first]
    set v1 [lindex $values $last]
    if {$t1 <= $t0 || $time <= $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Give the first crossing after a time, or fail
proc measure::crossing_after {name times values level direction after} {
    foreach time [crossings $times $values $level $direction] {
        if {$time > $after} {
            return $time
        }
    }
    fail [format "%s: no %s through %.4g after %.6g s" $name $direction $level $after]
}

# Windows on a transient that the simulator sampled unevenly

# Give the samples that bracket a window, as {first last}
proc measure::span {times from to} {
    if {$to <= $from} {
        fail "window $from to $to s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "window $from to $to s is not inside the transient ([lindex $times 0] to [lindex $times end] s)"
    }
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    if {[lindex $times $last] < $to} {
        incr last
    }
    return [list $first $last]
}

# Average a piecewise-linear signal over a window
proc measure::average {times values from to} {
    lassign [span $times $from $to] first last
    set area 0.0
    for {set index $first} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        if {$t1 < $t0} {
            fail "transient time falls near $t0 s"
        }
        set start [expr {max($t0, $from)}]
        set end [expr {min($t1, $to)}]
        if {$end <= $start} {
            continue
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set slope [expr {double($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {$v0 + $slope * ($start - $t0)}]
        set b [expr {$v0 + $slope * ($end - $t0)}]
        set area [expr {$area + 0.5 * ($a + $b) * ($end - $start)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Tone of a window as {re im}, resampled at 32 points a period
# The window must hold whole periods, and the simulator's samples inside it
# must lie no more than an eighth of a period apart.
proc measure::tone {times values from to frequency} {
    set periods [expr {round(($to - $from) * $frequency)}]
    if {$periods < 1 || abs(($to - $from) * $frequency - $periods) > 1e-6} {
        fail "window $from to $to s does not hold a whole number of periods at $frequency Hz"
    }
    lassign [span $times $from $to] first last
    set gap [expr {0.125 / $frequency}]
    for {set index $first} {$index < $last} {incr index} {
        set step [expr {[lindex $times [expr {$index + 1}]] - [lindex $times $index]}]
        if {$step > $gap * (1 + 1e-6)} {
            fail "transient steps [format %.4g $step] s near [lindex $times $index] s, more than an eighth of a period"
        }
        if {$step < 0} {
            fail "transient time falls near [lindex $times $index] s"
        }
    }

    # Interpolate onto the uniform grid
    set count [expr {32 * $periods}]
    set step [expr {($to - $from) / $count}]
    set grid {}
    set samples {}
    set index $first
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$from + $point * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
        lappend grid $time
        lappend samples [expr {$v0 + $share * ($v1 - $v0)}]
    }
    return [dft $grid $samples $frequency]
}

# Give the time after t0 from which every window stays within band of the
# final value, with that value, as {time final}
# The final value is the mean of the last count windows, which must all lie
# within half the band of it, or the signal is still moving at the end.
# The time is the start of the first window that stays inside, so a
# window outside the band counts in whole.
proc measure::settle_windows {name starts values band count t0} {
    set total [llength $values]
    if {$total != [llength $starts] || $total < $count + 1 || $count < 1} {
        fail "$name has [llength $starts] windows and $total values, at least [expr {$count + 1}] are needed"
    }
    set tail [lrange $values end-[expr {$count - 1}] end]
    set final [expr {[tcl::mathop::+ {*}$tail] / double($count)}]
    foreach value $tail {
        if {abs($value - $final) > 0.5 * $band} {
            fail [format "%s never settles: the last %d windows span %.4g to %.4g about %.4g, more than half the band of %g" \
                $name $count [tcl::mathfunc::min {*}$tail] [tcl::mathfunc::max {*}$tail] $final $band]
        }
    }
    set inside 0
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set inside [expr {$index + 1}]
        }
        incr index
    }
    return [list [expr {max(0.0, double([lindex $starts $inside] - $t0))}] $final]
}

# Model parameters from the stage runs
source [file join [file dirname [info script]] .. post measure.tcl]

namespace eval extract {}

proc extract::omega {frequency} {
    return [expr {2.0 * acos(-1) * $frequency}]
}

proc extract::admittance {z} {
    lassign $z re im
    set square [expr {$re * $re + $im * $im}]
    if {$square <= 0} {
        measure::fail "impedance is zero"
    }
    return [list [expr {$re / $square}] [expr {-$im / $square}]]
}

# Fit Y = G + jwC over the rows in the least-squares sense
proc extract::parallel_fit {frequencies admittances rows} {
    set conductance 0.0
    set numerator 0.0
    set denominator 0.0
    foreach row $rows {
        lassign [lindex $admittances $row] re im
        set omega [omega [lindex $frequencies $row]]
        set conductance [expr {$conductance + $re}]
        set numerator [expr {$numerator + $omega * $im}]
        set denominator [expr {$denominator + $omega * $omega}]
    }
    set conductance [expr {$conductance / [llength $rows]}]
    set capacitance [expr {$numerator / $denominator}]
    if {$conductance <= 0 || $capacitance <= 0} {
        measure::fail "admittance fit is not a passive parallel RC: G $conductance S, C $capacitance F"
    }
    return [list $conductance $capacitance]
}

# Solve a small linear system by Gaussian elimination
proc extract::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            measure::fail "load fit is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit Y = G + jwC + jwCb / (1 + jw tau) for one tau, each point weighted
# by 1/|Y|, and give the parameters with the squared error
proc extract::branch_fit {omegas admittances tau} {
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    set equations {}
    foreach omega $omegas y $admittances {
        lassign $y re im
        set weight [expr {1.0 / hypot($re, $im)}]
        set denominator [expr {1.0 + ($omega * $tau) ** 2}]
        lappend equations [list [list $weight 0.0 [expr {$weight * $omega * $omega * $tau / $denominator}]] [expr {$weight * $re}]]
        lappend equations [list [list 0.0 [expr {$weight * $omega}] [expr {$weight * $omega / $denominator}]] [expr {$weight * $im}]]
    }
    foreach equation $equations {
        lassign $equation coefficients value
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $coefficients $i] * [lindex $coefficients $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $coefficients $i] * $value}]
        }
    }
    set parameters [solve $normal $right]
    set error 0.0
    foreach equation $equations {
        lassign $equation coefficients value
        set fitted 0.0
        foreach coefficient $coefficients parameter $parameters {
            set fitted [expr {$fitted + $coefficient * $parameter}]
        }
        set error [expr {$error + ($fitted - $value) ** 2}]
    }
    return [list {*}$parameters $error]
}

# Give the load as G and C in parallel with a series branch Cb and Rb
# (the mixer input and any dummy), from an impedance sweep. The branch's
# time constant is searched on a log grid from 1 ps to 100 ns.
proc extract::load {frequencies impedances} {
    if {[llength $frequencies] < 8} {
        measure::fail "load sweep has [llength $frequencies] points, at least 8 are needed"
    }
    set omegas [lmap frequency $frequencies {omega $frequency}]
    set admittances [lmap z $impedances {admittance $z}]
    set best {}
    for {set step 0} {$step <= 1000} {incr step} {
        set tau [expr {1e-12 * 10.0 ** ($step / 200.0)}]
        set fit [branch_fit $omegas $admittances $tau]
        if {$best eq "" || [lindex $fit 3] < [lindex $best 3]} {
            set best [list {*}$fit $tau]
        }
    }
    lassign $best conductance capacitance branch error tau
    if {$conductance <= 0 || $capacitance <= 0 || $branch <= 0} {
        measure::fail "load fit is not passive: G $conductance S, C $capacitance F, Cb $branch F"
    }
    set rms [expr {sqrt($error / (2 * [llength $frequencies]))}]
    if {$rms > 0.02} {
        measure::fail "load fit misses the sweep by [format %.3g [expr {100 * $rms}]] % rms"
    }
    return [list $conductance $capacitance $branch [expr {$tau / $branch}]]
}

# Give the CG transconductance, which must be non-inverting and flat
proc extract::cg_transconductance {frequencies transconductances} {
    set rows [measure::band $frequencies 0.3e9 2.5e9]
    set sum 0.0
    foreach row $rows {
        lassign [lindex $transconductances $row] re im
        if {$re <= 0} {
            measure::fail "CG transconductance is not positive at [lindex $frequencies $row] Hz: $re S"
        }
        set sum [expr {$sum + hypot($re, $im)}]
    }
    return [expr {$sum / [llength $rows]}]
}

# Give the CS transconductance as g, its high-pass corner and its pole
# gm(f) = -g * (jf/f_hp) / (1 + jf/f_hp) / (1 + jf/f_cs)
proc extract::cs_transconductance {frequencies transconductances} {
    set band [measure::band $frequencies 0.3e9 2.5e9]
    set reference_row [lindex $band 0]
    lassign [lindex $transconductances $reference_row] re im
    if {$re >= 0} {
        measure::fail "CS transconductance is not inverting at the band's low edge: $re S"
    }
    set reference [expr {hypot($re, $im)}]

    # Find the high-pass corner where the magnitude falls by 3 dB
    set target [expr {$reference / sqrt(2.0)}]
    set corner {}
    for {set row $reference_row} {$row > 0} {incr row -1} {
        set upper [measure::magnitude [lindex $transconductances $row]]
        set lower [measure::magnitude [lindex $transconductances [expr {$row - 1}]]]
        if {$upper >= $target && $lower < $target} {
            set f_upper [lindex $frequencies $row]
            set f_lower [lindex $frequencies [expr {$row - 1}]]
            set share [expr {(log($target) - log($lower)) / (log($upper) - log($lower))}]
            set corner [expr {exp(log($f_lower) + $share * (log($f_upper) - log($f_lower)))}]
            break
        }
    }
    if {$corner eq ""} {
        measure::fail "CS transconductance never falls 3 dB below its value at the band's low edge, so the sweep misses the high-pass corner"
    }

    # Fit the pole to the phase lag left after the high-pass lead
    set numerator 0.0
    set denominator 0.0
    foreach row $band {
        lassign [lindex $transconductances $row] re im
        set frequency [lindex $frequencies $row]
        set lag [expr {-atan2(-$im, -$re) + atan($corner / $frequency)}]
        set numerator [expr {$numerator + $frequency * tan($lag)}]
        set denominator [expr {$denominator + $frequency * $frequency}]
    }
    if {$numerator <= 0} {
        measure::fail "CS transconductance shows no phase lag over the band"
    }
    set pole [expr {$denominator / $numerator}]

    # Take g as the band's mean with both terms divided out
    set sum 0.0
    foreach row $band {
        set frequency [lindex $frequencies $row]
        set ratio [expr {$frequency / $corner}]
        set highpass [expr {$ratio / sqrt(1.0 + $ratio * $ratio)}]
        set lowpass [expr {1.0 / sqrt(1.0 + ($frequency / $pole) ** 2)}]
        set sum [expr {$sum + [measure::magnitude [lindex $transconductances $row]] / ($highpass * $lowpass)}]
    }
    return [list [expr {$sum / [llength $band]}] $corner $pole]
}

# Give the pin's conductance and capacitance
proc extract::input {frequencies admittances} {
    set rows [measure::band $frequencies 0.3e9 2.5e9]
    return [parallel_fit $frequencies $admittances $rows]
}

# Give the greatest noise factor over the band and its frequency, the
# excluded devices left out, from a 50 ohm source at 290 K
proc extract::noise_factor {table source_name patterns} {
    measure::check_source_temperature $table $source_name 50
    set frequencies [measure::scale $table frequency]
    set names [dict get $table names]
    set totals [measure::noise_totals $names]
    set total [measure::column $table onoise_spectrum]
    set source [measure::column $table $source_name]
    set excluded [measure::noise_matches $names $patterns]
    set factors [lmap row [dict get $table rows] density $total reference $source {
        set load [measure::density [measure::noise_densities $totals $row] $excluded]
        measure::noise_factor $density $load $reference
    }]
    set rows [measure::band $frequencies 0.3e9 2.5e9]
    lassign [measure::greatest $factors $rows] factor row
    return [list $factor [lindex $frequencies $row]]
}

# Read name and value rows
proc extract::values {path} {
    set table [measure::read_table $path]
    set values {}
    foreach name [measure::text_column $table name] value [measure::column $table value] {
        dict set values $name $value
    }
    return $values
}

# Write a parameter set with its generator's name
proc extract::write_parameters {path parameters header} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    dict for {name value} $parameters {
        puts $channel [format "%-13s %.6e" $name $value]
    }
    close $channel
}

# Read the figures that a model run prints as name = value
proc extract::model_output {output required} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name [measure::number $value "model $name"]
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            measure::fail "the model run printed no $name"
        }
    }
    return $figures
}

# AC figures
source [file join [file dirname [info script]] measure.tcl]

# Read one sweep as frequencies, gains, reflections and phasors
proc read_sweep {name z0} {
    set table [measure::read_data [measure::input $name]]
    set frequencies [measure::scale $table frequency]
    foreach part {p n in zin} {
        dict set phasors $part [measure::phasors $table $part]
    }
    set gains [lmap p [dict get $phasors p] n [dict get $phasors n] in [dict get $phasors in] {measure::gain_db $p $n $in}]
    set reflections [lmap zin [dict get $phasors zin] {measure::reflection_db $zin $z0}]
    measure::note "$name holds [llength $frequencies] frequencies, reference [format %g $z0] ohm"
    return [dict create frequencies $frequencies gains $gains reflections $reflections phasors $phasors]
}

# Give the balance at one spot of a sweep
proc balance {sweep frequency} {
    set row [measure::spot [dict get $sweep frequencies] $frequency]
    set p [lindex [dict get $sweep phasors p] $row]
    set n [lindex [dict get $sweep phasors n] $row]
    return [list [measure::imbalance_db $p $n] [measure::phase_deg $p $n]]
}

# Give the imbalance of largest magnitude over the band, signed, with its frequency
proc worst_imbalance {sweep} {
    set frequencies [dict get $sweep frequencies]
    set imbalances [lmap p [dict get $sweep phasors p] n [dict get $sweep phasors n] {measure::imbalance_db $p $n}]
    set sizes [lmap imbalance $imbalances {expr {abs($imbalance)}}]
    set row [lindex [measure::greatest $sizes [measure::band $frequencies 0.3e9 2.5e9]] 1]
    return [list [lindex $imbalances $row] [lindex $frequencies $row]]
}

measure::run {
    set options [measure::options $argv {--z0 50 --low {}}]
    set z0 [measure::option_number $options --z0]
    measure::check_bias

    # Read the sweep
    set sweep [read_sweep ac.dat $z0]
    set frequencies [dict get $sweep frequencies]
    set gains [dict get $sweep gains]
    set reflections [dict get $sweep reflections]
    foreach name {p n in zin} {
        set phasor($name) [dict get $sweep phasors $name]
    }

    # Keep the curves for the datasheet's plots
    set curves [lmap frequency $frequencies gain $gains reflection $reflections p $phasor(p) n $phasor(n) {
        list $frequency $gain $reflection [measure::imbalance_db $p $n] [measure::phase_deg $p $n]
    }]
    measure::write_curves curves.dat {frequency gain_db s11_db imbalance_db phase_deg} $curves

    # Take the worst values over the band
    set band [measure::band $frequencies 0.3e9 2.5e9]
    lassign [measure::least $gains $band] gain row
    measure::note "least gain at [format %g [lindex $frequencies $row]] Hz"
    measure::figure gain_db $gain
    lassign [measure::greatest $reflections $band] reflection row
    measure::note "greatest reflection at [format %g [lindex $frequencies $row]] Hz"
    measure::figure s11_db $reflection

    # Read the spot frequencies
    set spot(2g5) [measure::spot $frequencies 2.5e9]
    set spot(1g) [measure::spot $frequencies 1e9]
    set spot(0g3) [measure::spot $frequencies 0.3e9]
    foreach {figure row} [list imbalance_db $spot(2g5) imbalance_db_0g3 $spot(0g3) imbalance_db_1g $spot(1g)] {
        measure::figure $figure [measure::imbalance_db [lindex $phasor(p) $row] [lindex $phasor(n) $row]]
    }
    foreach {figure row} [list phase_deg $spot(2g5) phase_deg_1g $spot(1g)] {
        measure::figure $figure [measure::phase_deg [lindex $phasor(p) $row] [lindex $phasor(n) $row]]
    }
    lassign [worst_imbalance $sweep] imbalance frequency
    measure::note "largest imbalance at [format %g $frequency] Hz"
    measure::figure imbalance_worst_db $imbalance
    measure::figure rein_ohm_0g3 [lindex $phasor(zin) $spot(0g3) 0]

    # Split the input into parallel R and C at the band edge
    lassign [measure::parallel_rc [lindex $phasor(zin) $spot(2g5)] [lindex $frequencies $spot(2g5)]] resistance capacitance
    measure::figure rin_par_ohm_2g5 $resistance
    measure::figure cin_par_pf_2g5 [expr {1e12 * $capacitance}]
    measure::figure gain_db_1g [lindex $gains $spot(1g)]

    # Compare the low-gain sweep, checked against that mode's bias
    set low_name [dict get $options --low]
    if {$low_name ne ""} {
        measure::check_bias bias_low.dat
        set low [read_sweep $low_name $z0]
        set low_frequencies [dict get $low frequencies]
        set low_band [measure::band $low_frequencies 0.3e9 2.5e9]
        set low_1g [lindex [dict get $low gains] [measure::spot $low_frequencies 1e9]]
        measure::figure gain_low_db [lindex [measure::least [dict get $low gains] $low_band] 0]
        measure::figure gain_low_db_1g $low_1g
        measure::figure gain_step_db [expr {[lindex $gains $spot(1g)] - $low_1g}]
        lassign [measure::greatest [dict get $low reflections] $low_band] reflection row
        measure::note "greatest low-gain reflection at [format %g [lindex $low_frequencies $row]] Hz"
        measure::figure s11_low_db $reflection
        lassign [balance $low 2.5e9] imbalance phase
        measure::figure imbalance_low_db $imbalance
        measure::figure phase_low_deg $phase
        measure::figure imbalance_low_db_1g [lindex [balance $low 1e9] 0]
        lassign [worst_imbalance $low] imbalance frequency
        measure::note "largest low-gain imbalance at [format %g $frequency] Hz"
        measure::figure imbalance_low_worst_db $imbalance

        # Read RFIN's move between the operating points of the two modes
        set moves [measure::read_table [measure::input lowgain.dat]]
        set names [measure::text_column $moves name]
        set index [lsearch -exact $names rfin_shift_mv]
        if {$index < 0} {
            measure::fail "lowgain.dat has no row rfin_shift_mv"
        }
        measure::figure rfin_shift_mv [lindex [measure::column $moves value] $index]
    }
}

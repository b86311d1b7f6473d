# AC figures
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::options $argv {--z0 50}]
    set z0 [measure::option_number $options --z0]
    measure::check_bias

    # Read the sweep
    set table [measure::read_data [measure::input ac.dat]]
    set frequencies [measure::scale $table frequency]
    foreach name {p n in zin} {
        set phasor($name) [measure::phasors $table $name]
    }
    set gains [lmap p $phasor(p) n $phasor(n) in $phasor(in) {measure::gain_db $p $n $in}]
    set reflections [lmap zin $phasor(zin) {measure::reflection_db $zin $z0}]
    measure::note "ac.dat holds [llength $frequencies] frequencies, reference [format %g $z0] ohm"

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
    measure::figure rein_ohm_0g3 [lindex $phasor(zin) $spot(0g3) 0]

    # Split the input into parallel R and C at the band edge
    lassign [measure::parallel_rc [lindex $phasor(zin) $spot(2g5)] [lindex $frequencies $spot(2g5)]] resistance capacitance
    measure::figure rin_par_ohm_2g5 $resistance
    measure::figure cin_par_pf_2g5 [expr {1e12 * $capacitance}]
    measure::figure gain_db_1g [lindex $gains $spot(1g)]
}

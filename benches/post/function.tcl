# Transient gain
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::options $argv {--freq 1e9 --from {} --to {}}]
    set frequency [measure::option_number $options --freq]
    set from [measure::option_number $options --from]
    set to [measure::option_number $options --to]
    measure::check_bias

    # Pick the window
    set table [measure::read_data [measure::input tran.dat]]
    set times [measure::scale $table time]
    set rows [measure::window $times $from $to $frequency]
    set times [measure::pick $times $rows]
    foreach name {v_p v_n v_in} {
        set wave($name) [measure::pick [measure::column $table $name] $rows]
    }
    measure::note "window $from to $to s, [llength $rows] samples at [format %g $frequency] Hz"

    # Compare the output and input tones
    set difference [lmap p $wave(v_p) n $wave(v_n) {expr {$p - $n}}]
    set output [measure::magnitude [measure::dft $times $difference $frequency]]
    set input [measure::magnitude [measure::dft $times $wave(v_in) $frequency]]
    measure::note "amplitude out [format %.6g $output] V in [format %.6g $input] V"
    measure::figure gain_db [measure::db20 [measure::ratio $output $input "gain"]]

    # Report the common-mode tone when the deck wrote it
    if {"v_cm" in [dict get $table names]} {
        set common [measure::pick [measure::column $table v_cm] $rows]
        measure::figure vcm_ac_mv [expr {1000.0 * [measure::magnitude [measure::dft $times $common $frequency]]}]
        measure::figure vcm_v [expr {[tcl::mathop::+ {*}$common] / double([llength $common])}]
    } else {
        measure::note "no v_cm column, common-mode tone not measured"
    }
}

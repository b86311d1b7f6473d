# Supply rejection
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    measure::options $argv {}
    measure::check_bias

    # Compare the differential output with the ripple at 100 MHz
    set table [measure::read_data [measure::input psrr.dat]]
    set row [measure::spot [measure::scale $table frequency] 100e6]
    foreach name {p n vdd} {
        set phasor($name) [lindex [measure::phasors $table $name] $row]
    }
    set output [measure::magnitude [measure::difference $phasor(p) $phasor(n)]]
    set ripple [measure::magnitude $phasor(vdd)]
    measure::note "output [format %.6g $output] V for ripple [format %.6g $ripple] V"
    measure::figure psrr_db [expr {-[measure::db20 [measure::ratio $output $ripple "psrr"]]}]
}

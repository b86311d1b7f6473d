# Wideband input resistance
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    measure::options $argv {}
    measure::check_bias

    set table [measure::read_data [measure::input wideband.dat]]
    set frequencies [measure::scale $table frequency]
    lassign [measure::least [measure::column $table re_zin]] resistance row
    measure::note "least input resistance at [format %g [lindex $frequencies $row]] Hz"
    measure::figure rin_min_ohm $resistance
}

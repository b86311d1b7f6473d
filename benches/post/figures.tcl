# Figures measured by ngspice
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    measure::options $argv {}
    measure::check_bias

    set table [measure::read_table [measure::input figures.dat]]
    foreach name [measure::text_column $table name] value [measure::column $table value] {
        measure::figure $name $value
    }
}

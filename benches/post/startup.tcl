# Start-up settling
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::options $argv {--band 0.01 --t0 0} {--watch}]
    set band [measure::option_number $options --band]
    set t0 [measure::option_number $options --t0]
    set watched [dict get $options --watch]
    if {![llength $watched]} {
        measure::fail "option --watch is required"
    }
    measure::check_bias

    # Look up the targets
    set bias [measure::read_table [measure::input bias.dat]]
    set targets {}
    foreach name [measure::text_column $bias name] design [measure::column $bias design] {
        dict set targets $name $design
    }

    # Time each signal into its band
    set table [measure::read_data [measure::input startup.dat]]
    set times [measure::scale $table time]
    set settle 0.0
    foreach name $watched {
        if {![dict exists $targets $name]} {
            measure::fail "bias.dat has no row $name to give its target"
        }
        set target [dict get $targets $name]
        set values [measure::column $table $name]
        measure::check_window $name [lindex $values end] $target
        set time [measure::settle_time $name $times $values $target $band $t0]
        measure::note "settle $name [format %.6g [expr {1e6 * $time}]] us"
        set settle [expr {max($settle, $time)}]
    }
    measure::figure time_us [expr {1e6 * $settle}]
}

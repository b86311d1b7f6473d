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

    # Look up the targets, which are the operating point's values
    set table [measure::read_table [measure::input targets.dat]]
    set targets {}
    foreach name [measure::text_column $table name] target [measure::column $table target] {
        dict set targets $name $target
    }

    # Time each signal into its band
    # A signal that is still outside its band at the end of the run, such as
    # a bias that never starts, is given the run's length. That is a lower
    # bound on its settling time, and each deck runs past its row's limit.
    set table [measure::read_data [measure::input startup.dat]]
    set times [measure::scale $table time]
    set settle 0.0
    foreach name $watched {
        if {![dict exists $targets $name]} {
            measure::fail "targets.dat has no row $name"
        }
        set target [dict get $targets $name]
        set values [measure::column $table $name]
        if {abs([lindex $values end] - $target) > $band * abs($target)} {
            set time [expr {[lindex $times end] - $t0}]
            measure::note "settle $name never: [format %.6g [lindex $values end]] at the end against $target, counted as the run's [format %.6g [expr {1e6 * $time}]] us"
        } else {
            set time [measure::settle_time $name $times $values $target $band $t0]
            measure::note "settle $name [format %.6g [expr {1e6 * $time}]] us"
        }
        set settle [expr {max($settle, $time)}]
    }
    measure::figure time_us [expr {1e6 * $settle}]
}

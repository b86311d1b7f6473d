# Saturation headroom
source [file join [file dirname [info script]] measure.tcl]

# Least Vds - Vdsat over one table of devices
proc least_margin {file} {
    set table [measure::read_table [measure::input $file]]
    set devices [measure::text_column $table device]
    set margins [lmap vds [measure::column $table vds] vdsat [measure::column $table vdsat] {
        expr {$vds - $vdsat}
    }]
    lassign [measure::least $margins] margin row
    measure::note "least margin in $file: [lindex $devices $row] of [llength $devices] devices"
    return [expr {1000.0 * $margin}]
}

measure::run {
    set options [measure::options $argv {--core {}}]
    measure::check_bias
    measure::figure margin_mv [least_margin headroom.dat]

    # Judge the signal stacks from a table of their own
    set core [dict get $options --core]
    if {$core ne ""} {
        measure::figure core_margin_mv [least_margin $core]
    }
}

# Noise figure and noise shares
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::options $argv {--source {} --cg {} --cg-group {} --netlist {} --subckt {} --instance {} --low {} \
        --bias bias.dat --source-ohms 50} {--exclude --group}]
    set source_name [dict get $options --source]
    if {$source_name eq ""} {
        measure::fail "option --source is required"
    }
    set source_ohms [measure::option_number $options --source-ohms]

    # Collect the groups, adding the sets of a group given twice
    set groups {}
    foreach group [dict get $options --group] {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $group -> name selection]} {
            measure::fail "group '$group' must be NAME=PATTERN or NAME=@MODEL:NET,NET,... with NAME made of a-z, 0-9 and _"
        }
        dict lappend groups $name $selection
    }

    # Check the choice of CG device
    set cg [dict get $options --cg]
    set cg_group [dict get $options --cg-group]
    if {$cg ne "" && $cg_group ne ""} {
        measure::fail "give --cg or --cg-group, not both"
    }
    if {$cg_group ne "" && ![dict exists $groups $cg_group]} {
        measure::fail "--cg-group $cg_group names no group"
    }

    # Read the netlist that connectivity groups pick from
    set circuit {}
    set netlist [dict get $options --netlist]
    set subckt [dict get $options --subckt]
    set instance [dict get $options --instance]
    if {$netlist ne "" || $subckt ne "" || $instance ne ""} {
        if {$netlist eq "" || $subckt eq "" || $instance eq ""} {
            measure::fail "options --netlist, --subckt and --instance must be given together"
        }
        set devices [measure::read_subckt [measure::input $netlist] $subckt]
        set circuit [dict create subckt $subckt instance $instance devices $devices]
        measure::note "netlist $netlist subckt $subckt at $instance, [dict size $devices] devices"
    }

    # Check the bias, unless the circuit is passive and says so with --bias none
    set bias [dict get $options --bias]
    if {$bias eq "none"} {
        measure::note "bias not checked: --bias none, a passive circuit"
    } else {
        measure::check_bias $bias
    }

    # Read the densities
    set table [measure::read_data [measure::input noise.dat]]
    measure::check_source_temperature $table $source_name $source_ohms
    set frequencies [measure::scale $table frequency]
    set names [dict get $table names]
    set totals [measure::noise_totals $names]
    set total [measure::column $table onoise_spectrum]
    set source [measure::column $table $source_name]
    set source_device [measure::noise_device [measure::noise_owner $names $source_name]]
    set excluded [measure::noise_matches $names [dict get $options --exclude]]
    measure::note "source $source_device, excluded [join $excluded {, }]"
    set members [measure::noise_groups $groups $names $circuit]
    dict for {name devices} $members {
        measure::note "group $name holds [llength $devices] devices"
    }

    # Take the noise factor over the band
    set factors [lmap row [dict get $table rows] density $total reference $source {
        set load [measure::density [measure::noise_densities $totals $row] $excluded]
        measure::noise_factor $density $load $reference
    }]
    measure::write_curves nf.dat {frequency nf_db} [lmap frequency $frequencies factor $factors {
        list $frequency [measure::db10 $factor]
    }]
    set band [measure::band $frequencies 0.3e9 2.5e9]
    lassign [measure::greatest $factors $band] factor row
    measure::note "greatest noise figure at [format %g [lindex $frequencies $row]] Hz"
    measure::figure nf_db [measure::db10 $factor]

    # Split F - 1 into device and group shares at the spot frequencies
    foreach {label frequency} {1g 1e9 2g5 2.5e9} {
        set row [measure::spot $frequencies $frequency]
        measure::figure nf_db_$label [measure::db10 [lindex $factors $row]]
        set densities [measure::noise_densities $totals [lindex [dict get $table rows] $row]]
        set reference [lindex $source $row]
        set counted [lmap device [dict keys $densities] {
            if {$device eq $source_device || $device in $excluded} {
                continue
            }
            set device
        }]
        set shares [lmap device $counted {
            list $device [measure::ratio [dict get $densities $device] $reference "share"]
        }]
        foreach pair [lsort -real -decreasing -index 1 $shares] {
            measure::note "share $label [measure::clean_name [lindex $pair 0]] [format %.4g [lindex $pair 1]]"
        }
        dict for {name devices} $members {
            set devices [lmap device $devices {
                if {$device ni $counted} {
                    continue
                }
                set device
            }]
            if {![llength $devices]} {
                measure::fail "group $name holds only the source or excluded devices"
            }
            set share [measure::ratio [measure::density $densities $devices] $reference "share"]
            measure::figure share_${name}_$label $share
        }
    }

    # Take the low-gain noise factor over the band, checked against that
    # mode's bias, with the same source and exclusions
    set low_name [dict get $options --low]
    if {$low_name ne ""} {
        measure::check_bias bias_low.dat
        set low_table [measure::read_data [measure::input $low_name]]
        measure::check_source_temperature $low_table $source_name $source_ohms
        set low_frequencies [measure::scale $low_table frequency]
        set low_names [dict get $low_table names]
        set low_totals [measure::noise_totals $low_names]
        set low_excluded [measure::noise_matches $low_names [dict get $options --exclude]]
        set low_source [measure::column $low_table $source_name]
        set low_factors [lmap row [dict get $low_table rows] density [measure::column $low_table onoise_spectrum] reference $low_source {
            set load [measure::density [measure::noise_densities $low_totals $row] $low_excluded]
            measure::noise_factor $density $load $reference
        }]
        lassign [measure::greatest $low_factors [measure::band $low_frequencies 0.3e9 2.5e9]] factor row
        measure::note "greatest low-gain noise figure at [format %g [lindex $low_frequencies $row]] Hz"
        measure::figure nf_low_db [measure::db10 $factor]
        measure::figure nf_low_db_1g [measure::db10 [lindex $low_factors [measure::spot $low_frequencies 1e9]]]
    }

    # Compare the CG noise at OUTP alone with the differential output
    if {$cg eq "" && $cg_group eq ""} {
        measure::note "no --cg or --cg-group given, CG suppression not measured"
    } else {
        set single_table [measure::read_data [measure::input noise_p.dat]]
        set differential [measure::noise_at $table 1e9]
        set single [measure::noise_at $single_table 1e9]
        if {$cg ne ""} {
            set differential_devices [measure::devices_under [dict keys $differential] $cg]
            set single_devices [measure::devices_under [dict keys $single] $cg]
        } else {
            set differential_devices [dict get $members $cg_group]
            set single_group [dict create $cg_group [dict get $groups $cg_group]]
            set single_devices [dict get [measure::noise_groups $single_group [dict get $single_table names] $circuit] $cg_group]
        }
        set differential [measure::density $differential $differential_devices]
        set single [measure::density $single $single_devices]
        measure::note "CG density [format %.4g $single] V^2/Hz at OUTP, [format %.4g $differential] V^2/Hz differential"
        measure::figure cg_suppression_db [measure::db10 [measure::ratio $single $differential "cg suppression"]]
    }
}

# Noise figure and noise shares
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::options $argv {--source {} --cg {}} {--exclude --group}]
    set source_name [dict get $options --source]
    if {$source_name eq ""} {
        measure::fail "option --source is required"
    }
    set groups {}
    foreach group [dict get $options --group] {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $group -> name pattern]} {
            measure::fail "group '$group' must be NAME=PATTERN with NAME made of a-z, 0-9 and _"
        }
        dict set groups $name $pattern
    }
    measure::check_bias

    # Read the densities
    set table [measure::read_data [measure::input noise.dat]]
    set frequencies [measure::scale $table frequency]
    set names [dict get $table names]
    set totals [measure::noise_totals $names]
    set total [measure::column $table onoise_spectrum]
    set source [measure::column $table $source_name]
    set source_device [measure::noise_device [measure::noise_owner $names $source_name]]
    set excluded [measure::noise_matches $names [dict get $options --exclude]]
    measure::note "source $source_device, excluded [join $excluded {, }]"

    # Take the noise factor over the band
    set factors [lmap row [dict get $table rows] density $total reference $source {
        set load [measure::density [measure::noise_densities $totals $row] $excluded]
        measure::noise_factor $density $load $reference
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
        dict for {name pattern} $groups {
            set members [lmap device [measure::noise_matches $names [list $pattern]] {
                if {$device ni $counted} {
                    continue
                }
                set device
            }]
            if {![llength $members]} {
                measure::fail "group $name holds only the source or excluded devices"
            }
            set share [measure::ratio [measure::density $densities $members] $reference "share"]
            measure::figure share_${name}_$label $share
        }
    }

    # Compare the CG noise at OUTP alone with the differential output
    set cg [dict get $options --cg]
    if {$cg eq ""} {
        measure::note "no --cg given, CG suppression not measured"
    } else {
        set differential [measure::noise_at $table 1e9]
        set single [measure::noise_at [measure::read_data [measure::input noise_p.dat]] 1e9]
        set differential [measure::density $differential [measure::devices_under [dict keys $differential] $cg]]
        set single [measure::density $single [measure::devices_under [dict keys $single] $cg]]
        measure::note "CG density [format %.4g $single] V^2/Hz at OUTP, [format %.4g $differential] V^2/Hz differential"
        measure::figure cg_suppression_db [measure::db10 [measure::ratio $single $differential "cg suppression"]]
    }
}

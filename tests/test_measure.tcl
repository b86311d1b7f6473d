# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post measure.tcl]
cd $root

source [file join $root tests helpers.tcl]

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

section "numbers" {
    near number {measure::number 1.5e-3} 0.0015 0
    near number_negative {measure::number -.25} -0.25 0
    foreach text {abc nan Inf 1e999 0x10 {} 1,5} {
        fails "number_rejects '$text'" {measure::number $text} "*"
    }
    fails finite_nan {measure::finite NaN x} "*not finite*"
    near db10 {measure::db10 100} 20 1e-12
    near db20 {measure::db20 10} 20 1e-12
    near db20_half {measure::db20 0.5} -6.020600 1e-6
    fails db10_zero {measure::db10 0} "*dB*"
    fails db20_negative {measure::db20 -1} "*dB*"
    near ratio {measure::ratio 3 2} 1.5 0
    fails ratio_zero {measure::ratio 1 0 gain} "gain*zero*"
    passes figure {measure::figure gain_db 13.5}
    fails figure_name {measure::figure Gain-dB 13.5} "figure name*"
    fails figure_infinite {measure::figure gain_db Inf} "*not finite*"
}

section "complex values" {
    near magnitude {measure::magnitude {3 4}} 5 1e-12
    same difference {measure::difference {3 4} {1 -1}} {2 5}
    set value [measure::quotient {1 0} {0 1}]
    near quotient_re {lindex $value 0} 0 1e-12
    near quotient_im {lindex $value 1} -1 1e-12
    near angle_+90 {measure::angle {0 1}} 90 1e-9
    near angle_-90 {measure::angle {0 -1}} -90 1e-9
    near angle_180 {measure::angle {-1 0}} 180 1e-9
    fails quotient_zero {measure::quotient {1 0} {0 0}} "*zero*"
    near wrap_phase_-181 {measure::wrap_phase -181} 179 1e-9
    near wrap_phase_+179 {measure::wrap_phase 179} 179 1e-9
    near wrap_phase_-179 {measure::wrap_phase -179} 181 1e-9
    near wrap_phase_+181 {measure::wrap_phase 181} 181 1e-9
    near wrap_phase_361 {measure::wrap_phase 361} 1 1e-9
    near wrap_phase_-90 {measure::wrap_phase -90} 270 1e-9
    near wrap_phase_720 {measure::wrap_phase 720} 0 1e-9
    same wrap_phase_tiny_negative {set value [measure::wrap_phase -1e-15]; expr {$value >= 0 && $value < 360}} 1
}

section "tables" {
    set directory [file join $scratch tables]
    file mkdir $directory
    set path [file join $directory good.dat]
    write_file $path " frequency       re_p            im_p\n 1.0e+08 -1.1e+00 4.0e-03\n\n 2.0e+08 -1.2e+00 5.0e-03\n"
    set table [measure::read_data $path]
    same read_table_names {dict get $table names} {frequency re_p im_p}
    same column {measure::column $table re_p} {-1.1 -1.2}
    same scale {measure::scale $table frequency} {100000000.0 200000000.0}
    fails scale_wrong {measure::scale $table time} "*starts with column 'frequency'*"
    fails column_missing {measure::column $table re_n} "*no column re_n*"
    same phasors {measure::phasors $table p} {{-1.1 0.004} {-1.2 0.005}}
    write_file $path "name measured design\ncore 5.1e-05 5.0e-05\n"
    same text_column {measure::text_column [measure::read_table $path] name} core
    same column_index {measure::column_index [measure::read_table $path] design} 2
    fails read_missing {measure::read_table [file join $directory none.dat]} "missing file*"
    write_file $path ""
    fails read_empty {measure::read_table $path} "*empty*"
    write_file $path " frequency re_p\n"
    fails read_header_only {measure::read_table $path} "*no data rows*"
    write_file $path " frequency re_p\n 1 2\n 3\n"
    fails read_short_row {measure::read_table $path} "*line 3 has 1 fields*"
    write_file $path " frequency re_p\n 1 abc\n"
    fails read_data_garbled {measure::read_data $path} "*not a number*"
    write_file $path " frequency re_p\n 1 nan\n"
    fails read_data_nan {measure::read_data $path} "*not a number*"

    # Check the header of a real noise table with spaces in source names
    set kit [measure::read_data [file join $root tests cases noise_kit.dat]]
    set names [dict get $kit names]
    same header_names_count {llength $names} [llength [lindex [dict get $kit rows] 0]]
    same header_names_spaces {expr {"onoise_n.xcore.xrlp.nr1_end 2 resistance thermal noise" in $names}} 1
    same header_names_plain {measure::header_names {a b c} 3} {a b c}
    same header_names_joined {measure::header_names {frequency onoise_a onoise_a_body thermal noise onoise_b} 4} \
        {frequency onoise_a {onoise_a_body thermal noise} onoise_b}
}

section "rows by frequency" {
    set frequencies {0.2e9 0.3e9 1.0009e9 2.5e9 2.6e9}
    same spot_within {measure::spot $frequencies 1e9} 2
    same spot_exact {measure::spot $frequencies 2.5e9} 3
    fails spot_outside {measure::spot {0.3e9 1.0011e9} 1e9} "*not in the table*"
    same band_inclusive {measure::band $frequencies 0.3e9 2.5e9} {1 2 3}
    fails band_one_row {measure::band $frequencies 0.25e9 0.35e9} "*at least 2*"
    same least_first {measure::least {1 5 7 3}} {1 0}
    same least_last {measure::least {5 7 3 1}} {1 3}
    same greatest_first {measure::greatest {9 5 7 3}} {9 0}
    same greatest_last {measure::greatest {5 7 3 9}} {9 3}
    same least_rows {measure::least {0 5 4 6 -1} {1 2 3}} {4 2}
    same greatest_rows {measure::greatest {99 5 4 6 99} {1 2 3}} {6 3}
    fails least_empty {measure::least {}} "*no values*"
}

section "bias window" {
    passes check_window_low_edge {measure::check_window low_edge 0.5e-3 1e-3}
    passes check_window_high_edge {measure::check_window high_edge 2e-3 1e-3}
    fails check_window_low {measure::check_window i1 0.49e-3 1e-3} "*i1*measured 0.49e-3, design 1e-3"
    fails check_window_high {measure::check_window i2 2.01e-3 1e-3} "*i2*measured 2.01e-3, design 1e-3"
    fails check_window_negative {measure::check_window core -1e-3 -1e-3} "*core*"
    fails check_window_zero_design {measure::check_window core 1e-3 0} "*core*"
    set env(SIGNOFF_DIR) [case bias_good]
    passes check_bias_good {measure::check_bias}
    set env(SIGNOFF_DIR) [file join $scratch bias_none]
    file mkdir $env(SIGNOFF_DIR)
    fails check_bias_missing {measure::check_bias} "missing file*bias.dat"
    write_file [file join $env(SIGNOFF_DIR) bias.dat] "name measured design\n"
    fails check_bias_no_row {measure::check_bias} "*no data rows*"
    write_file [file join $env(SIGNOFF_DIR) bias.dat] "name measured design\ncore 5.1e-05 5.0e-05\ni2 7.4e-03 3.0e-03\n"
    fails check_bias_outside {measure::check_bias} "*i2*0.0074*0.003*"
    unset env(SIGNOFF_DIR)
    fails input_unset {measure::input ac.dat} "SIGNOFF_DIR*"
}

section "options" {
    set options [measure::options {--z0 75} {--z0 50}]
    same options_value {dict get $options --z0} 75
    same options_default {dict get [measure::options {} {--z0 50}] --z0} 50
    set options [measure::options {--watch a --band 0.02 --watch b} {--band 0.01} {--watch}]
    same options_repeat {dict get $options --watch} {a b}
    fails options_unknown {measure::options {--zo 75} {--z0 50}} "unknown option --zo"
    fails options_odd {measure::options {--z0} {--z0 50}} "*pairs*"
    fails option_required {measure::option_number [measure::options {} {--from {}}] --from} "*--from is required*"
    fails option_garbled {measure::option_number [measure::options {--from 1x} {--from {}}] --from} "*--from*"
}

section "ac figures" {
    near gain_db {measure::gain_db {2 0} {-2 0} {1 0}} 12.041200 1e-6
    near gain_db_phase {measure::gain_db {0 1} {0 -3} {0 0.5}} 18.061800 1e-6
    near reflection_db {measure::reflection_db {75 0} 50} -13.979400 1e-6
    near reflection_db_reactive {measure::reflection_db {50 50} 50} [expr {20 * log10(50 / hypot(100, 50))}] 1e-9
    near reflection_db_z0 {measure::reflection_db {50 0} 100} [expr {20 * log10(1 / 3.0)}] 1e-9
    # 55.4 ohm in parallel with 0.75 pF at 2.5 GHz, written as an impedance
    set omega [expr {2 * acos(-1) * 2.5e9}]
    set admittance [list [expr {1 / 55.4}] [expr {$omega * 0.75e-12}]]
    set impedance [measure::quotient {1 0} $admittance]
    near parallel_r {lindex [measure::parallel_rc $impedance 2.5e9] 0} 55.4 1e-9
    near parallel_c {lindex [measure::parallel_rc $impedance 2.5e9] 1} 0.75e-12 1e-21
    near parallel_c_inductive {lindex [measure::parallel_rc [list [lindex $impedance 0] [expr {-[lindex $impedance 1]}]] 2.5e9] 1} -0.75e-12 1e-21
    near parallel_r_real {lindex [measure::parallel_rc {30 0} 1e9] 0} 30 1e-12
    fails parallel_no_conductance {measure::parallel_rc {0 50} 1e9} "*no real admittance*"
    fails parallel_zero_frequency {measure::parallel_rc {50 0} 0} "*positive frequency*"
    near imbalance_db {measure::imbalance_db {2 0} {1 0}} 6.020600 1e-6
    near imbalance_db_reverse {measure::imbalance_db {0 1} {0 -2}} -6.020600 1e-6
    near phase_deg_175 {measure::phase_deg [polar 1 95] [polar 1 -80]} 175 1e-9
    near phase_deg_wraps {measure::phase_deg [polar 1 -80] [polar 1 105]} 175 1e-9
    near phase_deg_swapped {measure::phase_deg [polar 1 -80] [polar 1 95]} 185 1e-9
}

section "noise columns" {
    set names {frequency onoise_spectrum onoise_rload onoise_rload_thermal onoise_rload_p onoise_rload_p_thermal
        onoise_n.x1.xm.nsg13_lv_nmos onoise_n.x1.xm.nsg13_lv_nmos_idid onoise_n.x1.xm.nsg13_lv_nmos_flicker
        onoise_n.x1.xm.nsg13_lv_nmos_flicker onoise_n.x1.xr.nr1 {onoise_n.x1.xr.nr1_body thermal noise}
        onoise_r.x1.rb onoise_r.x1.rb_thermal onoise_q.x1.xq.qnpn13g2 onoise_q.x1.xq.qnpn13g2_ic}
    same noise_owner_total {measure::noise_owner $names onoise_rload} onoise_rload
    same noise_owner_source {measure::noise_owner $names onoise_rload_thermal} onoise_rload
    same noise_owner_longest {measure::noise_owner $names onoise_rload_p_thermal} onoise_rload_p
    same noise_owner_device {measure::noise_owner $names onoise_rload_p} onoise_rload_p
    same noise_owner_mos {measure::noise_owner $names onoise_n.x1.xm.nsg13_lv_nmos_flicker} onoise_n.x1.xm.nsg13_lv_nmos
    same noise_owner_rppd {measure::noise_owner $names {onoise_n.x1.xr.nr1_body thermal noise}} onoise_n.x1.xr.nr1
    same noise_device_mos {measure::noise_device onoise_n.x1.xm.nsg13_lv_nmos} x1.xm
    same noise_device_rppd {measure::noise_device onoise_n.x1.xr.nr1} x1.xr
    same noise_device_hbt {measure::noise_device onoise_q.x1.xq.qnpn13g2} x1.xq
    same noise_device_resistor {measure::noise_device onoise_r.x1.rb} x1.rb
    same noise_device_top {measure::noise_device onoise_rport} rport
    same noise_totals {lsort [dict values [measure::noise_totals $names]]} {rload rload_p x1.rb x1.xm x1.xq x1.xr}
    fails noise_totals_none {measure::noise_totals {frequency onoise_spectrum}} "*no noise source*"
    same noise_matches_once {measure::noise_matches $names {onoise_rload_p*}} rload_p
    same noise_matches_two {measure::noise_matches $names {onoise_rload* *xr.*}} {rload rload_p x1.xr}
    fails noise_matches_none {measure::noise_matches $names {onoise_nothing*}} "*onoise_nothing* matches no*"
    set row {1e9 9 1 1 2 2 3 2 0.5 0.5 4 4 5 5 6 6}
    set densities [measure::noise_densities [measure::noise_totals $names] $row]
    same noise_densities {lsort -stride 2 $densities} {rload 1.0 rload_p 2.0 x1.rb 5.0 x1.xm 3.0 x1.xq 6.0 x1.xr 4.0}
    near density {measure::density $densities {x1.xm x1.xr}} 7 0
    near noise_factor {measure::noise_factor 3.5 2 1} 1.5 1e-12
    fails noise_factor_zero_source {measure::noise_factor 3.5 2 0} "*noise factor*"
    same noise_column {lmap name {onoise_spectrum onoise_rport inoise_spectrum} {measure::noise_column $name}} {0 1 0}
    same clean_name {measure::clean_name {XDUT.xcore.r(1) a=b}} xdut.xcore.r_1__a_b
    same devices_under {measure::devices_under {x1.xcg x1.xcg.xm1 x1.xcg2 x1.xcs} x1.xcg} {x1.xcg x1.xcg.xm1}
    fails devices_under_none {measure::devices_under {x1.xcs} x1.xcg} "*x1.xcg*"

    # Check that device totals add up to the ngspice total in a real table
    set totals [measure::noise_totals [dict get $kit names]]
    same noise_kit_devices {lsort -unique [dict values $totals]} \
        {rport rtop xcore.rbcs xcore.rbias xcore.rln xcore.xcg xcore.xq1 xcore.xq1.rsub xcore.xq1.rt xcore.xrlp}
    set spectrum [measure::column_index $kit onoise_spectrum]
    set index 0
    foreach row [dict get $kit rows] {
        set sum [measure::density [measure::noise_densities $totals $row] [lsort -unique [dict values $totals]]]
        near noise_kit_sum_$index {expr {$sum / [lindex $row $spectrum]}} 1 1e-6
        incr index
    }
    set densities [measure::noise_at $kit 2.5e9]
    near noise_at {dict get $densities rport} [lindex [measure::column $kit onoise_rport] 1] 0
    fails noise_at_absent {measure::noise_at $kit 2e9} "*not in the table*"
}

section "netlist groups" {
    # Write a small extracted core, one M1 finger split over a continuation and one written source-first
    proc core_netlist {} {
        return {* cells of the group tests
.subckt lna_load A B
X1 A B B rppd l=3u w=1u
.ends lna_load

.SUBCKT core VDD VSS IN OUT TAIL BIAS
X1 OUT BIAS
* finger 1
+ IN VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X2 IN BIAS OUT VSS sg13_lv_nmos w = 4u l = 0.13u $ source first
X10 VDD OUT VSS rppd l=3.12u w=4u
X4 TAIL VSS VSS rppd l=1u w=10u
X5 net_5_1 VSS VSS rppd l=3.85u w=1u
X6 OUT net_5_1 cap_cmim l=18u w=18u
.param spare=0
Cw0 OUT VSS 1e-15
Rfloat0 net_5_1 0 1e15
.ends core
}
    }
    set directory [file join $scratch netlist]
    file mkdir $directory
    set path [file join $directory cells.spice]
    write_file $path [core_netlist]
    set devices [measure::read_subckt $path CORE]
    same read_subckt_names {dict keys $devices} {x1 x2 x10 x4 x5 x6 cw0 rfloat0}
    same read_subckt_continued {dict get $devices x1} {sg13_lv_nmos {out bias in vss}}
    same read_subckt_spaced {dict get $devices x2} {sg13_lv_nmos {in bias out vss}}
    same read_subckt_capacitor {dict get $devices cw0} {1e-15 {out vss}}
    same read_subckt_other {dict keys [measure::read_subckt $path lna_load]} x1

    same netlist_device_braces {measure::netlist_device {x3 a b c rppd w={2 * 4u} l=1u}} {x3 rppd {a b c}}
    same netlist_device_params {measure::netlist_device {x4 a b lna_load params: w=1u}} {x4 lna_load {a b}}
    same netlist_device_resistor {measure::netlist_device {r1 a b r=1k}} {r1 {} {a b}}
    foreach line [list {x5 sg13_lv_nmos} "x6 a b \{w=1u" {5x a b rppd} {r2 a} x7] {
        same "netlist_device_rejects '$line'" {measure::netlist_device $line} {}
    }

    same nets_match_reversed {measure::nets_match {out bias in} {in bias out}} 1
    same nets_match_twice {measure::nets_match {vss vss} {tail vss}} 0
    same nets_match_any {measure::nets_match {* vss} {vss tail}} 1
    same nets_match_glob {measure::nets_match {net_* vss} {tail vss}} 0
    same nets_match_case {measure::nets_match {OUT VSS} {vss out}} 1
    same subckt_matches_fingers {measure::subckt_matches $devices sg13_lv_nmos {OUT BIAS IN}} {x1 x2}
    same subckt_matches_first {measure::subckt_matches $devices rppd {* VSS}} {x4 x5}
    same subckt_matches_model {measure::subckt_matches $devices sg13_lv_pmos {OUT BIAS IN}} {}

    # Check that broken netlists fail
    fails read_subckt_missing {measure::read_subckt [file join $directory none.spice] core} "missing file*"
    fails read_subckt_absent {measure::read_subckt $path lna_core} "*no subckt lna_core*"
    write_file $path [string map {".ends core" ""} [core_netlist]]
    fails read_subckt_no_ends {measure::read_subckt $path core} "*core*no .ends*"
    write_file $path [string map [list "X4 TAIL" "X4 TAIL \{"] [core_netlist]]
    fails read_subckt_garbled {measure::read_subckt $path core} "*line 12*not understood*"
    write_file $path [string map {".param spare=0" ".include more.spice"} [core_netlist]]
    fails read_subckt_include {measure::read_subckt $path core} "*.include*not read*"
    write_file $path [string map {"X5 net" "X4 net"} [core_netlist]]
    fails read_subckt_twice {measure::read_subckt $path core} "*x4 appears twice*"
    write_file $path "+ a b c\n[core_netlist]"
    fails read_subckt_continues_nothing {measure::read_subckt $path core} "*line 1 continues no line*"
    write_file $path ".subckt core a b\n.ends core\n"
    fails read_subckt_empty {measure::read_subckt $path core} "*holds no device*"

    # Resolve groups against a noise header
    set names {frequency onoise_spectrum onoise_n.xdut.xcore.x1.nsg13_lv_nmos onoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid
        onoise_n.xdut.xcore.x2.nsg13_lv_nmos onoise_n.xdut.xcore.x2.nsg13_lv_nmos_idid onoise_n.xdut.xcore.x10.nr1 {onoise_n.xdut.xcore.x10.nr1_body thermal noise}
        onoise_r.xdut.xcore.x6.r1 onoise_r.xdut.xcore.x6.r1_thermal onoise_n.xdut.xload.x1.nr1}
    set circuit [dict create subckt core instance XDUT.xcore devices $devices]
    same noise_groups_prefix {measure::noise_groups {m1 {@sg13_lv_nmos:IN,BIAS,OUT}} $names $circuit} \
        {m1 {xdut.xcore.x1 xdut.xcore.x2}}
    same noise_groups_below {measure::noise_groups {c {@cap_cmim:OUT,*}} $names $circuit} {c xdut.xcore.x6.r1}
    same noise_groups_mixed {measure::noise_groups {r {@rppd:VDD,OUT onoise_n.xdut.xload.*}} $names $circuit} \
        {r {xdut.xcore.x10 xdut.xload.x1}}
    same noise_groups_patterns {measure::noise_groups {r onoise_n.*.x1.*} $names {}} {r {xdut.xcore.x1 xdut.xload.x1}}
    fails noise_groups_no_circuit {measure::noise_groups {m1 {@sg13_lv_nmos:IN,BIAS,OUT}} $names {}} "*m1*needs --netlist*"
    fails noise_groups_no_column {measure::noise_groups {t {@rppd:TAIL,VSS}} $names $circuit} "*t device x4 has no noise column*"
    fails noise_groups_none {measure::noise_groups {t {@rppd:TAIL,OUT}} $names $circuit} "*t set*picks no device*"
    fails noise_groups_form {measure::noise_groups {t {@rppd}} $names $circuit} "*@MODEL:NET*"
    fails noise_groups_empty_net {measure::noise_groups {t {@rppd:TAIL,}} $names $circuit} "*empty net*"
}

section "transient figures" {
    set pi [expr {acos(-1)}]
    set times {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend times [expr {$index * 1e-11}]
    }
    set rows [measure::window $times 2e-9 7e-9 1e9]
    same window_count {llength $rows} 500
    same window_first {lindex $rows 0} 200
    fails window_fraction {measure::window $times 2e-9 7.3e-9 1e9} "*whole number of periods*"
    fails window_sparse {measure::window $times 2e-9 7e-9 20e9} "*8 samples*"
    fails window_outside {measure::window $times 2e-9 11e-9 1e9} "*not inside*"
    fails window_uneven {measure::window [lreplace $times 500 500 5.003e-9] 2e-9 7e-9 1e9} "*uniformly*"
    set times [measure::pick $times $rows]
    near pick {lindex $times 1} 2.01e-9 1e-20
    set wave [lmap time $times {expr {1.0 + 0.3 * cos(2 * $pi * 1e9 * $time + $pi / 6) + 0.2 * sin(4 * $pi * 1e9 * $time)}}]
    set tone [measure::dft $times $wave 1e9]
    near dft_amplitude {measure::magnitude $tone} 0.3 1e-9
    near dft_phase {measure::angle $tone} 30 1e-6

    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    near settle_time {measure::settle_time a $times {0 0.5 0.98 1.02 0.995 1.0} 1.0 0.01 1e-6} 2e-6 1e-15
    near settle_time_inside {measure::settle_time a $times {1 1 1 1 1 1} 1.0 0.01 1e-6} 0 0
    near settle_time_negative_target {measure::settle_time a $times {0 0 -1 -1 -1 -1} -1.0 0.01 0} 1e-6 1e-15
    fails settle_time_never {measure::settle_time a $times {0 1 1 1 1 0.9} 1.0 0.01 0} "a never settles*"
}

section "ac post script" {
    proc ac_rows {} {
        set rows {}
        foreach {frequency p n in zin} [list \
                0.2e9 {0.5 0} {-0.5 0} {1 0} {150 0} \
                0.3e9 {2 0} {-1 0} {1 0} {75 0} \
                1.0e9 {0 2} {0 -2} {0 1} {50 10} \
                2.0e9 {1 0} {-1 0} {0.5 0} {60 0} \
                2.5e9 [polar 1.5 95] [polar 1 -80] {0.25 0} {30 0} \
                3.0e9 {0.1 0} {-0.1 0} {1 0} {10 0}] {
            lappend rows [list $frequency {*}$p {*}$n {*}$in {*}$zin]
        }
        return $rows
    }
    set ac_header {frequency re_p im_p re_n im_n re_in im_in re_zin im_zin}
    set directory [case ac]
    write_table [file join $directory ac.dat] $ac_header [ac_rows]
    post_figures ac ac $directory {} [dict create gain_db 9.542425 s11_db -12.041200 imbalance_db 3.521825 \
        phase_deg 175 imbalance_db_0g3 6.020600 imbalance_db_1g 0 phase_deg_1g 180 rein_ohm_0g3 75 gain_db_1g 12.041200 \
        rin_par_ohm_2g5 30 cin_par_pf_2g5 0]
    set curves [measure::read_data [file join $directory curves.dat]]
    near ac_curve_gain {lindex [measure::column $curves gain_db] 2} 12.041200 1e-4
    near ac_curve_s11 {lindex [measure::column $curves s11_db] 1} [expr {20 * log10(25 / 125.0)}] 1e-4
    near ac_curve_imbalance {lindex [measure::column $curves imbalance_db] 1} 6.020600 1e-4
    near ac_curve_phase {lindex [measure::column $curves phase_deg] 4} 175 1e-3
    post_figures ac_z0 ac $directory {--z0 100} [dict create s11_db [expr {20 * log10(70 / 130.0)}]]

    set directory [case ac_missing]
    post_fails ac_missing ac $directory {} "*missing file*ac.dat*"
    set directory [case ac_garbled]
    write_table [file join $directory ac.dat] $ac_header [ac_rows]
    garble [file join $directory ac.dat] {7\.5000} {7.5x00}
    post_fails ac_garbled ac $directory {} "*not a number*"
    set directory [case ac_no_column]
    write_table [file join $directory ac.dat] [lreplace $ac_header 3 3 re_m] [ac_rows]
    post_fails ac_no_column ac $directory {} "*no column re_n*"
    set directory [case ac_no_spot]
    write_table [file join $directory ac.dat] $ac_header [lreplace [ac_rows] 4 4]
    post_fails ac_no_spot ac $directory {} "*2.5e+09 Hz is not in the table*"
    set directory [case ac_thin_band]
    write_table [file join $directory ac.dat] $ac_header [lrange [ac_rows] 0 1]
    post_fails ac_thin_band ac $directory {} "*at least 2*"
    set directory [case ac_bad_option]
    write_table [file join $directory ac.dat] $ac_header [ac_rows]
    post_fails ac_bad_option ac $directory {--z0 fifty} "*--z0*"
    write_file [file join $directory bias.dat] "name measured design\ncore 5.1e-05 5.0e-05\ni2 1.6e-02 7.5e-03\n"
    post_fails ac_bias_outside ac $directory {} "*i2*0.016*0.0075*"
    file delete [file join $directory bias.dat]
    post_fails ac_bias_missing ac $directory {} "*bias.dat*"

    # Low-gain sweep: half the outputs at 1 GHz, a 2:1 imbalance at 2.5 GHz
    proc ac_low_rows {{swap 0}} {
        set rows {}
        foreach {frequency p n in zin} [list \
                0.2e9 {0.25 0} {-0.25 0} {1 0} {150 0} \
                0.3e9 {1 0} {-0.5 0} {1 0} {40 0} \
                1.0e9 {0 1} {0 -1} {0 1} {50 10} \
                2.0e9 {0.5 0} {-0.5 0} {0.5 0} {60 0} \
                2.5e9 [polar 0.5 90] [polar 1 -80] {0.25 0} {25 0} \
                3.0e9 {0.1 0} {-0.1 0} {1 0} {10 0}] {
            if {$swap} {
                lassign [list $n $p] p n
            }
            lappend rows [list $frequency {*}$p {*}$n {*}$in {*}$zin]
        }
        return $rows
    }
    set low_bias "name measured design\ncore 5.1e-05 5.0e-05\nsupply 6.5e-03 6.8e-03\n"
    set directory [case ac_low]
    write_table [file join $directory ac.dat] $ac_header [ac_rows]
    write_table [file join $directory ac_low.dat] $ac_header [ac_low_rows]
    write_file [file join $directory bias_low.dat] $low_bias
    write_file [file join $directory lowgain.dat] "name value\nrfin_shift_mv -3.25\n"
    post_figures ac_low ac $directory {--low ac_low.dat} [dict create gain_db 9.542425 gain_low_db 3.521825 \
        gain_low_db_1g 6.020600 gain_step_db 6.020600 s11_low_db -9.542425 imbalance_low_db -6.020600 \
        phase_low_deg 170 imbalance_low_db_1g 0 rfin_shift_mv -3.25]
    file delete [file join $directory lowgain.dat]
    post_fails ac_low_no_shift ac $directory {--low ac_low.dat} "*missing file*lowgain.dat*"
    write_file [file join $directory lowgain.dat] "name value\nsupply_mv 2\n"
    post_fails ac_low_shift_row ac $directory {--low ac_low.dat} "*no row rfin_shift_mv*"
    write_file [file join $directory lowgain.dat] "name value\nrfin_shift_mv 2.x\n"
    post_fails ac_low_shift_garbled ac $directory {--low ac_low.dat} "*not a number*"
    set directory [case ac_low_swapped]
    write_table [file join $directory ac.dat] $ac_header [ac_rows]
    write_table [file join $directory ac_low.dat] $ac_header [ac_low_rows 1]
    write_file [file join $directory bias_low.dat] $low_bias
    write_file [file join $directory lowgain.dat] "name value\nrfin_shift_mv 1.5\n"
    post_figures ac_low_swapped ac $directory {--low ac_low.dat} [dict create imbalance_low_db 6.020600 phase_low_deg 190]
    file delete [file join $directory ac_low.dat]
    post_fails ac_low_missing ac $directory {--low ac_low.dat} "*missing file*ac_low.dat*"
    write_table [file join $directory ac_low.dat] $ac_header [ac_low_rows]
    file delete [file join $directory bias_low.dat]
    post_fails ac_low_bias_missing ac $directory {--low ac_low.dat} "*bias_low.dat*"
    write_file [file join $directory bias_low.dat] "name measured design\ncore 5.1e-05 5.0e-05\nsupply 2.0e-02 6.8e-03\n"
    post_fails ac_low_bias_outside ac $directory {--low ac_low.dat} "*supply*0.02*0.0068*"
    write_file [file join $directory bias_low.dat] $low_bias
    garble [file join $directory ac_low.dat] {2\.5000} {2.5q00}
    post_fails ac_low_garbled ac $directory {--low ac_low.dat} "*not a number*"
}

section "source temperature" {
    set directory [file join $scratch source_temperature]
    file mkdir $directory
    set path [file join $directory noise.dat]
    set header {frequency onoise_spectrum onoise_rport onoise_rdut inoise_spectrum}

    # Put the source at 317 K at the first row and 290 K at the second
    write_table $path $header [list [list 1e9 3e-18 1e-18 2e-18 [t0_input 3e-18 1e-18 317.0]] \
        [list 2e9 5e-18 2e-18 3e-18 [t0_input 5e-18 2e-18]]]
    set table [measure::read_data $path]
    set temperatures [measure::source_temperature $table onoise_rport 50]
    near source_temperature_317 {lindex $temperatures 0} 317.0 1e-6
    near source_temperature_290 {lindex $temperatures 1} 290.0 1e-6
    near source_temperature_100_ohm {lindex [measure::source_temperature $table onoise_rport 100] 1} 145.0 1e-6
    fails source_temperature_317_fails {measure::check_source_temperature $table onoise_rport 50} "*317.00 K at 1e+09 Hz, not 290 K*"

    # Put it at 290 K, then at 263 K, in the other order
    write_table $path $header [list [list 1e9 3e-18 1e-18 2e-18 [t0_input 3e-18 1e-18]] \
        [list 2e9 5e-18 2e-18 3e-18 [t0_input 5e-18 2e-18 263.0]]]
    set table [measure::read_data $path]
    passes source_temperature_first_ok {measure::source_temperature $table onoise_rport 50}
    fails source_temperature_263_fails {measure::check_source_temperature $table onoise_rport 50} "*263.00 K at 2e+09 Hz*"
    write_table $path $header [list [list 1e9 3e-18 1e-18 2e-18 [t0_input 3e-18 1e-18]]]
    passes source_temperature_290_passes {measure::check_source_temperature [measure::read_data $path] onoise_rport 50}

    # Leave out the input-referred column, then give no output noise
    write_table $path {frequency onoise_spectrum onoise_rport onoise_rdut} {{1e9 3e-18 1e-18 2e-18}}
    fails source_temperature_no_input {measure::check_source_temperature [measure::read_data $path] onoise_rport 50} \
        "*no column inoise_spectrum*"
    write_table $path $header {{1e9 0 1e-18 2e-18 1e-18}}
    fails source_temperature_no_output {measure::check_source_temperature [measure::read_data $path] onoise_rport 50} \
        "*source temperature*"
}

section "noise post script" {
    set noise_header {frequency onoise_spectrum onoise_rport onoise_rport_thermal onoise_r.xdut.rload onoise_r.xdut.rload_thermal
        onoise_n.xdut.xcg.nsg13_lv_nmos onoise_n.xdut.xcg.nsg13_lv_nmos_idid onoise_n.xdut.xcg.nsg13_lv_nmos_flicker
        onoise_n.xdut.xcg.nsg13_lv_nmos_flicker onoise_n.xdut.xrb.nr1 onoise_n.xdut.xrb.nr1_body thermal noise inoise_spectrum}

    # Write densities in units of 1e-18 V^2/Hz from the CG and rppd shares
    proc noise_rows {shares} {
        set rows {}
        foreach {frequency cg rb} $shares {
            set source 1.0
            set load 2.0
            set densities [list [expr {$source + $load + $cg + $rb}] $source $source $load $load \
                $cg [expr {0.75 * $cg}] [expr {0.125 * $cg}] [expr {0.125 * $cg}] $rb $rb]
            set densities [lmap value $densities {expr {$value * 1e-18}}]
            lappend rows [list $frequency {*}$densities [t0_input [lindex $densities 0] [lindex $densities 1]]]
        }
        return $rows
    }
    set noise_shares {0.2e9 5 0 0.3e9 0.3 0.2 1e9 0.1 0.1 2.5e9 0.6 0.2 3e9 9 0}
    set noise_options {--source onoise_rport --exclude onoise_r.xdut.rload* --group cg=onoise_n.xdut.xcg.* --group rb=*xrb*}
    set directory [case noise]
    write_table [file join $directory noise.dat] $noise_header [noise_rows $noise_shares]
    write_table [file join $directory noise_p.dat] $noise_header [noise_rows {1e9 0.4 0.1}]
    post_figures noise noise $directory [list {*}$noise_options --cg xdut.xcg] [dict create \
        nf_db [expr {10 * log10(1.8)}] nf_db_1g [expr {10 * log10(1.2)}] nf_db_2g5 [expr {10 * log10(1.8)}] \
        share_cg_1g 0.1 share_cg_2g5 0.6 share_rb_1g 0.1 share_rb_2g5 0.2 cg_suppression_db 6.020600]

    set curves [measure::read_data [file join $directory nf.dat]]
    near noise_curve_first {lindex [measure::column $curves nf_db] 0} [expr {10 * log10(6.0)}] 1e-4
    near noise_curve_1g {lindex [measure::column $curves nf_db] 2} [expr {10 * log10(1.2)}] 1e-4

    set result [post noise $directory {*}$noise_options]
    same noise_share_order {lsearch -all -inline [dict get $result lines] "share 2g5 *"} \
        {{share 2g5 xdut.xcg 0.6} {share 2g5 xdut.xrb 0.2}}

    # Put the worst noise figure first in the band
    set directory [case noise_worst_first]
    write_table [file join $directory noise.dat] $noise_header [noise_rows {0.3e9 1.2 0.3 1e9 0.1 0.1 2.5e9 0.6 0.2}]
    post_figures noise_worst_first noise $directory $noise_options [dict create nf_db [expr {10 * log10(2.5)}]]

    set directory [case noise_missing]
    post_fails noise_missing noise $directory $noise_options "*missing file*noise.dat*"
    set directory [case noise_garbled]
    write_table [file join $directory noise.dat] $noise_header [noise_rows $noise_shares]
    garble [file join $directory noise.dat] {2\.500000000e\+09} {2.5e+09e+09}
    post_fails noise_garbled noise $directory $noise_options "*not a number*"
    set directory [case noise_no_p]
    write_table [file join $directory noise.dat] $noise_header [noise_rows $noise_shares]
    post_fails noise_no_p noise $directory [list {*}$noise_options --cg xdut.xcg] "*missing file*noise_p.dat*"
    post_fails noise_no_source noise $directory {--source onoise_rsrc} "*no column onoise_rsrc*"
    post_fails noise_no_source_option noise $directory {} "*--source is required*"
    post_fails noise_exclude_nothing noise $directory {--source onoise_rport --exclude onoise_rl*} "*matches no*"
    post_fails noise_group_excluded noise $directory [list {*}$noise_options --group load=*rload*] "*group load*"
    post_fails noise_group_name noise $directory [list {*}$noise_options --group Load=*rload*] "*NAME=PATTERN*"
    set directory [case noise_no_spot]
    write_table [file join $directory noise.dat] $noise_header [noise_rows {0.3e9 0.3 0.2 1e9 0.1 0.1 2e9 0.6 0.2}]
    post_fails noise_no_spot noise $directory $noise_options "*2.5e+09 Hz is not in the table*"

    # Take a passive circuit with no bias: a 290 K port into a resistor at 27 C
    set port_header {frequency onoise_spectrum onoise_r.xport.rport onoise_r.xport.rport_thermal onoise_rload onoise_rload_thermal
        inoise_spectrum}
    set port_load [expr {300.15 / 290.0}]
    set port_rows [lmap frequency {0.3e9 1e9 2.5e9} {
        set total [expr {(1.0 + $port_load) * 1e-18}]
        list $frequency $total 1e-18 1e-18 [expr {$port_load * 1e-18}] [expr {$port_load * 1e-18}] [t0_input $total 1e-18]
    }]
    set directory [case noise_passive]
    file delete [file join $directory bias.dat]
    write_table [file join $directory noise.dat] $port_header $port_rows
    post_figures noise_passive noise $directory {--source onoise_r.xport.rport --bias none} [dict create \
        nf_db 3.085680 nf_db_1g 3.085680 nf_db_2g5 3.085680]
    post_fails noise_passive_no_bias noise $directory {--source onoise_r.xport.rport} "*missing file*bias.dat*"
    post_fails noise_passive_other_bias noise $directory {--source onoise_r.xport.rport --bias bias_other.dat} \
        "*missing file*bias_other.dat*"
    post_fails noise_passive_100_ohm noise $directory {--source onoise_r.xport.rport --bias none --source-ohms 100} \
        "*145.00 K*not 290 K*"

    # Hold the port at 317 K, as an instance temp=16.85 does in ngspice 45
    set port_rows [lmap frequency {0.3e9 1e9 2.5e9} {
        set total [expr {(317.0 / 290.0 + $port_load) * 1e-18}]
        set source [expr {317.0 / 290.0 * 1e-18}]
        list $frequency $total $source $source [expr {$port_load * 1e-18}] [expr {$port_load * 1e-18}] [t0_input $total $source 317.0]
    }]
    write_table [file join $directory noise.dat] $port_header $port_rows
    post_fails noise_passive_317 noise $directory {--source onoise_r.xport.rport --bias none} "*317.00 K*not 290 K*"

    # Low-gain sweep, worst at the top of the band, then worst at the bottom
    set low_bias "name measured design\ncore 5.1e-05 5.0e-05\nsupply 6.5e-03 6.8e-03\n"
    set directory [case noise_low]
    write_table [file join $directory noise.dat] $noise_header [noise_rows $noise_shares]
    write_table [file join $directory noise_low.dat] $noise_header [noise_rows {0.2e9 50 0 0.3e9 3 1 1e9 2 1 2.5e9 7 2 3e9 90 0}]
    write_file [file join $directory bias_low.dat] $low_bias
    post_figures noise_low noise $directory [list {*}$noise_options --low noise_low.dat] [dict create \
        nf_db [expr {10 * log10(1.8)}] nf_low_db 10 nf_low_db_1g [expr {10 * log10(4.0)}]]
    write_table [file join $directory noise_low.dat] $noise_header [noise_rows {0.3e9 10 1 1e9 2 1 2.5e9 7 2}]
    post_figures noise_low_worst_first noise $directory [list {*}$noise_options --low noise_low.dat] [dict create \
        nf_low_db [expr {10 * log10(12.0)}]]
    file delete [file join $directory bias_low.dat]
    post_fails noise_low_bias_missing noise $directory [list {*}$noise_options --low noise_low.dat] "*bias_low.dat*"
    write_file [file join $directory bias_low.dat] $low_bias
    file delete [file join $directory noise_low.dat]
    post_fails noise_low_missing noise $directory [list {*}$noise_options --low noise_low.dat] "*missing file*noise_low.dat*"
    set warm [lmap row [noise_rows {0.3e9 10 1 1e9 2 1 2.5e9 7 2}] {
        lreplace $row end end [expr {[lindex $row end] * 317.0 / 290.0}]
    }]
    write_table [file join $directory noise_low.dat] $noise_header $warm
    post_fails noise_low_317 noise $directory [list {*}$noise_options --low noise_low.dat] "*317.00 K*not 290 K*"
}

section "noise groups post script" {
    set group_header {frequency onoise_spectrum onoise_rport onoise_rport_thermal onoise_r.xdut.rload onoise_r.xdut.rload_thermal
        onoise_n.xdut.xcore.x1.nsg13_lv_nmos onoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid onoise_n.xdut.xcore.x1.nsg13_lv_nmos_flicker
        onoise_n.xdut.xcore.x2.nsg13_lv_nmos onoise_n.xdut.xcore.x2.nsg13_lv_nmos_idid onoise_n.xdut.xcore.x2.nsg13_lv_nmos_flicker
        onoise_n.xdut.xcore.x10.nr1 onoise_n.xdut.xcore.x10.nr1_body thermal noise
        onoise_n.xdut.xcore.x4.nr1 onoise_n.xdut.xcore.x4.nr1_body thermal noise
        onoise_n.xdut.xcore.x5.nr1 onoise_n.xdut.xcore.x5.nr1_body thermal noise
        onoise_r.xdut.xcore.x6.r1 onoise_r.xdut.xcore.x6.r1_thermal onoise_r.xdut.xcore.rfloat0 onoise_r.xdut.xcore.rfloat0_thermal
        onoise_n.xdut.xload.x1.nr1 onoise_n.xdut.xload.x1.nr1_body thermal noise inoise_spectrum}

    # Write densities in units of 1e-18 V^2/Hz over a source of 1 and a load of 2
    proc group_rows {densities} {
        set rows {}
        foreach {frequency x1 x2 x10 x4 x5 x6 load} $densities {
            set total [expr {3.0 + $x1 + $x2 + $x10 + $x4 + $x5 + $x6 + $load}]
            set values [list $total 1 1 2 2 $x1 [expr {0.75 * $x1}] [expr {0.25 * $x1}] $x2 [expr {0.75 * $x2}] \
                [expr {0.25 * $x2}] $x10 $x10 $x4 $x4 $x5 $x5 $x6 $x6 0 0 $load $load]
            set values [lmap value $values {expr {$value * 1e-18}}]
            lappend rows [list $frequency {*}$values [t0_input [lindex $values 0] 1e-18]]
        }
        return $rows
    }
    proc group_case {name} {
        set directory [case $name]
        write_file [file join $directory cells.spice] [core_netlist]
        write_table [file join $directory noise.dat] $::group_header \
            [group_rows {1e9 0.1 0.3 0.2 0.05 0.02 0.01 0.5 2.5e9 0.2 0.4 0.25 0.1 0.04 0.03 0.6}]
        write_table [file join $directory noise_p.dat] $::group_header [group_rows {1e9 0.6 1.0 0.2 0.05 0.02 0.01 0.5}]
        return $directory
    }
    set circuit {--source onoise_rport --exclude onoise_r.xdut.rload* --netlist cells.spice --subckt core --instance xdut.xcore}
    set cg {--group cg=@sg13_lv_nmos:OUT,BIAS,IN}
    set r1 {--group r1=@rppd:VDD,OUT}
    set directory [group_case noise_groups]

    # Check two groups in both orders, with M1's fingers either way round
    post_figures noise_groups_cg_first noise $directory [list {*}$circuit {*}$cg {*}$r1] [dict create \
        nf_db [expr {10 * log10(2.62)}] share_cg_1g 0.4 share_cg_2g5 0.6 share_r1_1g 0.2 share_r1_2g5 0.25]
    post_figures noise_groups_r1_first noise $directory [list {*}$circuit {*}$r1 {*}$cg] [dict create \
        share_cg_1g 0.4 share_cg_2g5 0.6 share_r1_1g 0.2 share_r1_2g5 0.25] 1e-9

    # Check sets added under one name, wildcard nets and a kit capacitor's own resistor
    post_figures noise_groups_added noise $directory [list {*}$circuit --group rr=@rppd:VDD,OUT --group rr=@rppd:TAIL,VSS] \
        [dict create share_rr_1g 0.25 share_rr_2g5 0.35] 1e-9
    post_figures noise_groups_overlap noise $directory [list {*}$circuit --group rr=@rppd:VDD,OUT --group rr=@rppd:*,OUT] \
        [dict create share_rr_1g 0.2 share_rr_2g5 0.25] 1e-9
    post_figures noise_groups_mixed noise $directory [list {*}$circuit --group m=@rppd:net_*,VSS --group m=onoise_n.xdut.xload.*] \
        [dict create share_m_1g 0.52 share_m_2g5 0.64] 1e-9
    post_figures noise_groups_wildcards noise $directory [list {*}$circuit --group dummy=@rppd:net_*,VSS \
        --group low=@rppd:*,VSS --group any=@rppd:*,* --group cap=@cap_cmim:*,*] [dict create share_dummy_1g 0.02 \
        share_low_1g 0.07 share_any_1g 0.27 share_cap_1g 0.01 share_dummy_2g5 0.04 share_any_2g5 0.39] 1e-9

    # Check the CG suppression by group, by pattern group and by path
    post_figures noise_groups_cg_group noise $directory [list {*}$circuit {*}$cg --cg-group cg] \
        [dict create cg_suppression_db 6.020600]
    set finger {--group m1=onoise_n.xdut.xcore.x1.*}
    post_figures noise_groups_cg_pattern noise $directory [list {*}$circuit {*}$finger --cg-group m1] \
        [dict create share_m1_1g 0.1 cg_suppression_db 7.781513]
    post_figures noise_groups_cg_path noise $directory [list {*}$circuit --cg xdut.xcore.x1] \
        [dict create cg_suppression_db 7.781513]

    # Check that missing options, subckts, devices and columns fail
    set source {--source onoise_rport --exclude onoise_r.xdut.rload*}
    post_fails noise_groups_no_netlist noise $directory [list {*}$source {*}$cg] "*cg*needs --netlist, --subckt and --instance*"
    post_fails noise_groups_part noise $directory [list {*}$source --netlist cells.spice --subckt core {*}$cg] "*together*"
    post_fails noise_groups_no_file noise $directory [list {*}$source --netlist none.spice --subckt core \
        --instance xdut.xcore {*}$cg] "*missing file*none.spice*"
    post_fails noise_groups_no_subckt noise $directory [list {*}$source --netlist cells.spice --subckt lna_core \
        --instance xdut.xcore {*}$cg] "*no subckt lna_core*"
    post_fails noise_groups_picks_none noise $directory [list {*}$circuit --group cg=@sg13_lv_pmos:OUT,BIAS,IN] \
        "*group cg*picks no device*"
    post_fails noise_groups_same_net_twice noise $directory [list {*}$circuit --group g=@rppd:VSS,VSS] "*group g*picks no device*"
    post_fails noise_groups_wrong_instance noise $directory [list {*}[lreplace $circuit end end xdut.xcg] {*}$cg] \
        "*no noise column under xdut.xcg*"
    post_fails noise_groups_form noise $directory [list {*}$circuit --group cg=@sg13_lv_nmos] "*@MODEL:NET*"
    post_fails noise_groups_cg_unknown noise $directory [list {*}$circuit {*}$cg --cg-group m1] "*--cg-group m1 names no group*"
    post_fails noise_groups_cg_both noise $directory [list {*}$circuit {*}$cg --cg-group cg --cg xdut.xcore.x1] "*not both*"
    set directory [group_case noise_groups_garbled]
    garble [file join $directory cells.spice] {X2 IN BIAS OUT VSS sg13_lv_nmos} {X2 sg13_lv_nmos}
    post_fails noise_groups_garbled noise $directory [list {*}$circuit {*}$cg] "*line 10*not understood*"
    set directory [group_case noise_groups_p_absent]
    write_table [file join $directory noise_p.dat] [lreplace $group_header 9 11 onoise_v1 onoise_v1_a onoise_v1_b] \
        [group_rows {1e9 0.6 1.0 0.2 0.05 0.02 0.01 0.5}]
    post_fails noise_groups_p_absent noise $directory [list {*}$circuit {*}$cg --cg-group cg] "*x2 has no noise column*"
}

section "psrr post script" {
    set psrr_header {frequency re_p im_p re_n im_n re_vdd im_vdd}
    set psrr_rows {{50e6 0.1 0 -0.1 0 1 0} {100e6 0.01 0 -0.01 0 0 1} {150e6 0.2 0 0 0 1 0}}
    set directory [case psrr]
    write_table [file join $directory psrr.dat] $psrr_header $psrr_rows
    post_figures psrr psrr $directory {} [dict create psrr_db 33.979400]
    set directory [case psrr_missing]
    post_fails psrr_missing psrr $directory {} "*missing file*psrr.dat*"
    set directory [case psrr_garbled]
    write_table [file join $directory psrr.dat] $psrr_header $psrr_rows
    garble [file join $directory psrr.dat] {\n [^\n]*\n} "\n 1.0e+08 0.01 0 -0.01\n"
    post_fails psrr_garbled psrr $directory {} "*fields*"
    set directory [case psrr_no_spot]
    write_table [file join $directory psrr.dat] $psrr_header [lreplace $psrr_rows 1 1]
    post_fails psrr_no_spot psrr $directory {} "*1e+08 Hz is not in the table*"
}

section "figures post script" {
    set directory [case figures]
    write_file [file join $directory figures.dat] "name value\npower_mw 11.8\nleak_ua 2.5e-3\n"
    post_figures figures figures $directory {} [dict create power_mw 11.8 leak_ua 0.0025] 1e-9
    set directory [case figures_missing]
    post_fails figures_missing figures $directory {} "*missing file*figures.dat*"
    set directory [case figures_garbled]
    write_file [file join $directory figures.dat] "name value\npower_mw 11.8\nleak_ua n/a\n"
    post_fails figures_garbled figures $directory {} "*not a number*"
    write_file [file join $directory figures.dat] "name value\n"
    post_fails figures_empty figures $directory {} "*no data rows*"
}

section "function post script" {
    proc tran_rows {step} {
        set pi [expr {acos(-1)}]
        set rows {}
        for {set index 0} {$index <= 1000} {incr index} {
            set time [expr {$index * $step}]
            set phase [expr {2 * $pi * 1e9 * $time}]
            lappend rows [list $time [expr {0.5 + 0.06 * sin($phase) + 0.02 * sin(2 * $phase)}] \
                [expr {0.5 - 0.04 * sin($phase)}] [expr {0.3 + 0.01 * sin($phase)}] [expr {0.5 + 0.002 * cos($phase + 0.3)}]]
        }
        return $rows
    }
    set tran_header {time v_p v_n v_in v_cm}
    set window {--freq 1e9 --from 2e-9 --to 7e-9}
    set directory [case function]
    write_table [file join $directory tran.dat] $tran_header [tran_rows 1e-11]
    post_figures function function $directory $window [dict create gain_db 20 vcm_ac_mv 2 vcm_v 0.5] 1e-4
    post_fails function_fraction function $directory {--freq 1e9 --from 2e-9 --to 7.3e-9} "*whole number of periods*"
    post_fails function_sparse function $directory {--freq 20e9 --from 2e-9 --to 7e-9} "*8 samples*"
    post_fails function_no_window function $directory {--freq 1e9} "*--from is required*"
    set directory [case function_missing]
    post_fails function_missing function $directory $window "*missing file*tran.dat*"
    set directory [case function_garbled]
    write_table [file join $directory tran.dat] $tran_header [tran_rows 1e-11]
    garble [file join $directory tran.dat] {5\.000000000e-09 } {inf }
    post_fails function_garbled function $directory $window "*not a number*"
    set directory [case function_no_input]
    write_table [file join $directory tran.dat] {time v_p v_n v_pin v_cm} [tran_rows 1e-11]
    post_fails function_no_input function $directory $window "*no column v_in*"
}

section "startup post script" {
    proc startup_case {name} {
        set directory [case $name]
        write_file [file join $directory bias.dat] "name measured design\ncore_op 5.1e-5 5e-5\n"
        write_file [file join $directory targets.dat] "name target\nv_a 0.6\ni_b 1e-3\nv_c 1.2\n"
        set rows {}
        for {set index 0} {$index <= 100} {incr index} {
            set time [expr {$index * 1e-7}]
            set v_a [expr {$index <= 20 ? 0.3 : 0.6}]
            set i_b [expr {$index <= 35 ? 0.5e-3 : 1e-3}]
            lappend rows [list $time $v_a $i_b 1.2]
        }
        write_table [file join $directory startup.dat] {time v_a i_b v_c} $rows
        return $directory
    }
    set directory [startup_case startup]
    post_figures startup_worst_last startup $directory {--watch v_a --watch i_b --t0 1e-6} [dict create time_us 2.5]
    post_figures startup_worst_first startup $directory {--watch i_b --watch v_a --t0 1e-6} [dict create time_us 2.5]
    post_figures startup_inside startup $directory {--watch v_c --t0 1e-6} [dict create time_us 0] 0
    post_fails startup_no_target startup $directory {--watch v_d} "*no row v_d*"
    post_fails startup_no_watch startup $directory {} "*--watch is required*"

    # Count a signal that never settles as the run's length
    set directory [startup_case startup_never]
    garble [file join $directory startup.dat] {1\.000000000e-03 1\.200000000e\+00\n$} "1.030000000e-03 1.200000000e+00\n"
    post_figures startup_never startup $directory {--watch i_b --t0 1e-6} [dict create time_us 9]
    post_figures startup_never_first startup $directory {--watch i_b --watch v_a} [dict create time_us 10]
    post_figures startup_wide_band startup $directory {--watch i_b --band 0.05} [dict create time_us 3.5]
    set rows {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend rows [list [expr {$index * 1e-7}] 0.0 1e-12 0.0]
    }
    write_table [file join $directory startup.dat] {time v_a i_b v_c} $rows
    post_figures startup_dead startup $directory {--watch v_a --watch i_b} [dict create time_us 10]

    set directory [startup_case startup_window]
    write_file [file join $directory bias.dat] "name measured design\ncore_op 1e-9 5e-5\n"
    post_fails startup_window startup $directory {--watch i_b} "*core_op*1e-9*5e-5*"
    set directory [startup_case startup_no_targets]
    file delete [file join $directory targets.dat]
    post_fails startup_no_targets startup $directory {--watch v_a} "*missing file*targets.dat*"
    set directory [startup_case startup_missing]
    file delete [file join $directory startup.dat]
    post_fails startup_missing startup $directory {--watch v_a} "*missing file*startup.dat*"
    set directory [startup_case startup_garbled]
    garble [file join $directory startup.dat] {6\.000000000e-01} {6.0000000.00e-01}
    post_fails startup_garbled startup $directory {--watch v_a} "*not a number*"
}

section "headroom post script" {
    set directory [case headroom]
    write_file [file join $directory headroom.dat] "device vds vdsat\nxm2 0.25 0.2\nxm1 0.5 0.2\nxm3 0.4 0.1\n"
    post_figures headroom_worst_first headroom $directory {} [dict create margin_mv 50]
    write_file [file join $directory headroom.dat] "device vds vdsat\nxm1 0.5 0.2\nxm3 0.4 0.1\nxm4 0.1 0.15\n"
    post_figures headroom_triode_last headroom $directory {} [dict create margin_mv -50]
    set directory [case headroom_missing]
    post_fails headroom_missing headroom $directory {} "*missing file*headroom.dat*"
    set directory [case headroom_garbled]
    write_file [file join $directory headroom.dat] "device vds vdsat\nxm1 0.5 0.2\nxm2 0.4 -\n"
    post_fails headroom_garbled headroom $directory {} "*not a number*"
    write_file [file join $directory headroom.dat] "device vds vdsat\n"
    post_fails headroom_empty headroom $directory {} "*no data rows*"
    set directory [case headroom_core]
    write_file [file join $directory headroom.dat] "device vds vdsat\nxm1 0.5 0.2\n"
    write_file [file join $directory core.dat] "device vds vdsat\nxmc2 0.1 0.2\nxm2 0.3 0.2\n"
    post_figures headroom_core_triode_first headroom $directory {--core core.dat} [dict create margin_mv 300 core_margin_mv -100]
    write_file [file join $directory core.dat] "device vds vdsat\nxm2 0.3 0.2\nxmc2 0.22 0.2\n"
    post_figures headroom_core_worst_last headroom $directory {--core core.dat} [dict create margin_mv 300 core_margin_mv 20]
    post_fails headroom_core_missing headroom $directory {--core absent.dat} "*missing file*absent.dat*"
    write_file [file join $directory low.dat] "device vds vdsat\nxm1 0.35 0.2\nxmc2 0.5 0.2\n"
    write_file [file join $directory bias_low.dat] "name measured design\ncore 5.1e-05 5.0e-05\nsupply 6.5e-03 6.8e-03\n"
    post_figures headroom_low headroom $directory {--core core.dat --core-low low.dat} [dict create core_margin_mv 20 core_margin_low_mv 150]
    write_file [file join $directory low.dat] "device vds vdsat\nxmc2 0.5 0.2\nxm1 0.15 0.2\n"
    post_figures headroom_low_triode_last headroom $directory {--core-low low.dat} [dict create core_margin_low_mv -50]
    file delete [file join $directory bias_low.dat]
    post_fails headroom_low_bias_missing headroom $directory {--core-low low.dat} "*bias_low.dat*"

    puts "bias devices in both modes"
    set directory [case headroom_modes]
    write_file [file join $directory bias_low.dat] "name measured design\ncore 5.1e-05 5.0e-05\nsupply 6.5e-03 6.8e-03\n"
    write_file [file join $directory headroom.dat] "device vds vdsat\nxm1 0.5 0.2\nxm2 0.3 0.2\n"
    write_file [file join $directory headroom_low.dat] "device vds vdsat\nxm1 0.5 0.2\nxm2 0.24 0.2\nxmgs 0.45 0.1\n"
    post_figures headroom_low_worse headroom $directory {--low headroom_low.dat} [dict create margin_mv 40 margin_low_mv 40]
    write_file [file join $directory headroom_low.dat] "device vds vdsat\nxmgs 0.12 0.2\nxm1 0.5 0.2\n"
    post_figures headroom_low_triode headroom $directory {--low headroom_low.dat} [dict create margin_mv -80 margin_low_mv -80]
    write_file [file join $directory headroom_low.dat] "device vds vdsat\nxm1 0.5 0.2\nxm2 0.42 0.2\n"
    post_figures headroom_high_worse headroom $directory {--low headroom_low.dat} [dict create margin_mv 100 margin_low_mv 220]
    post_fails headroom_low_missing headroom $directory {--low absent.dat} "*missing file*absent.dat*"
    write_file [file join $directory headroom_low.dat] "device vds vdsat\nxm1 0.5 0.2\nxm2 0.42\n"
    post_fails headroom_low_garbled headroom $directory {--low headroom_low.dat} "*fields*"
    file delete [file join $directory bias_low.dat]
    write_file [file join $directory headroom_low.dat] "device vds vdsat\nxm1 0.5 0.2\n"
    post_fails headroom_low_mode_bias_missing headroom $directory {--low headroom_low.dat} "*bias_low.dat*"
}

section "wideband post script" {
    set wideband_header {frequency re_zin im_zin}
    set directory [case wideband]
    write_table [file join $directory wideband.dat] $wideband_header {{1e7 -3 1} {1e9 50 0} {2e10 20 0}}
    post_figures wideband_worst_first wideband $directory {} [dict create rin_min_ohm -3]
    write_table [file join $directory wideband.dat] $wideband_header {{1e7 50 1} {1e9 40 0} {2e10 20 0}}
    post_figures wideband_worst_last wideband $directory {} [dict create rin_min_ohm 20]
    set directory [case wideband_missing]
    post_fails wideband_missing wideband $directory {} "*missing file*wideband.dat*"
    set directory [case wideband_garbled]
    write_file [file join $directory wideband.dat] " frequency re_zin im_zin\n 1e7 50 1\n 1e9 4O 0\n"
    post_fails wideband_garbled wideband $directory {} "*not a number*"
    write_table [file join $directory wideband.dat] {frequency rin im_zin} {{1e7 50 1}}
    post_fails wideband_no_column wideband $directory {} "*no column re_zin*"
}

finish

# Model tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model extract.tcl]
cd $root

source [file join $root tests helpers.tcl]

# Build a testbench around the model once
proc build {bench} {
    set binary [file join $::scratch $bench.vvp]
    set sources [list [file join $::root model lna.sv]]
    if {$bench eq "tone"} {
        lappend sources [file join $::root benches model tone.sv]
    } else {
        lappend sources [file join $::root tests model $bench.sv]
    }
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources} message]} {
        error "iverilog failed on $bench: $message"
    }
    return $binary
}

# Run a testbench and return its figures, or fail with its message
proc simulate {binary args} {
    if {[catch {exec vvp -n $binary {*}$args} output]} {
        measure::fail $output
    }
    return [extract::model_output $output {}]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

proc cases {name} {
    return [file join $::root tests cases $name]
}

# Write a frequency sweep
proc sweep {low high per_decade} {
    set frequencies {}
    set first [expr {round($per_decade * log10($low))}]
    set last [expr {round($per_decade * log10($high))}]
    for {set k $first} {$k <= $last} {incr k} {
        lappend frequencies [expr {10.0 ** ($k / double($per_decade))}]
    }
    return $frequencies
}

proc linear {low high count} {
    return [lmap k [lrange [lsearch -all [lrepeat $count x] x] 0 end] {
        expr {$low + ($high - $low) * $k / ($count - 1.0)}
    }]
}

# Complex helpers for synthetic sweeps
proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set square [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $square}] [expr {($ai * $br - $ar * $bi) / $square}]]
}

proc cs_sweep {frequencies g f_hp f_cs} {
    return [lmap f $frequencies {
        set y [expr {$f / $f_hp}]
        set highpass [divide [list 0.0 $y] [list 1.0 $y]]
        set pole [divide {1.0 0.0} [list 1.0 [expr {$f / $f_cs}]]]
        multiply [list [expr {-$g}] 0.0] [multiply $highpass $pole]
    }]
}

section "load fit" {
    set frequencies [linear 0.3e9 2.5e9 23]
    set impedances [lmap f $frequencies {
        divide {1.0 0.0} [list [expr {1.0 / 150}] [expr {2 * acos(-1) * $f * 0.3e-12}]]
    }]
    lassign [extract::load $frequencies $impedances] resistance capacitance
    near load_resistance {set resistance} 150.0 1e-6
    near load_capacitance {expr {$capacitance * 1e12}} 0.3 1e-9
    set active [lmap f $frequencies {divide {1.0 0.0} [list -0.01 1e-3]}]
    fails load_negative {extract::load $frequencies $active} "*not a passive*"
}

section "CG transconductance" {
    set frequencies [linear 0.3e9 2.5e9 23]
    near cg_flat {extract::cg_transconductance $frequencies [lrepeat 23 {0.022 0.0}]} 0.022 1e-12
    fails cg_inverted {extract::cg_transconductance $frequencies [lrepeat 23 {-0.022 0.0}]} "*not positive*"
}

section "CS transconductance" {
    set frequencies [sweep 1e5 2.5e9 40]
    lassign [extract::cs_transconductance $frequencies [cs_sweep $frequencies 0.05 4e6 15e9]] g f_hp f_cs
    near cs_g {expr {$g * 1e3}} 50.0 0.05
    near cs_high_pass {expr {$f_hp * 1e-6}} 4.0 0.02
    near cs_pole {expr {$f_cs * 1e-9}} 15.0 0.05
    lassign [extract::cs_transconductance $frequencies [cs_sweep $frequencies 0.05 4e6 5e9]] g f_hp f_cs
    near cs_pole_lower {expr {$f_cs * 1e-9}} 5.0 0.02
    set positive [lmap z [cs_sweep $frequencies 0.05 4e6 15e9] {lmap part $z {expr {-$part}}}]
    fails cs_not_inverting {extract::cs_transconductance $frequencies $positive} "*not inverting*"
    set short [sweep 1e8 2.5e9 40]
    fails cs_corner_missed {extract::cs_transconductance $short [cs_sweep $short 0.05 4e6 15e9]} "*misses the high-pass corner*"
}

section "noise factor" {
    set directory [file join $::scratch noise]
    file mkdir $directory
    set header {frequency onoise_spectrum onoise_r.xport.rport onoise_n.xloadp.xrload1.nr1 onoise_n.xdut.m1}
    set path [file join $directory noise.dat]
    write_table $path $header {{0.3e9 5.5 1.0 2.0 2.5} {1e9 4.5 1.0 2.0 1.5} {2.5e9 5.0 1.0 2.0 2.0}}
    near noise_worst_first {extract::noise_factor [measure::read_data $path] onoise_r.xport.rport {onoise_n.xloadp.xrload?.nr1}} 3.5 1e-9
    write_table $path $header {{0.3e9 4.5 1.0 2.0 1.5} {1e9 5.0 1.0 2.0 2.0} {2.5e9 5.5 1.0 2.0 2.5}}
    near noise_worst_last {extract::noise_factor [measure::read_data $path] onoise_r.xport.rport {onoise_n.xloadp.xrload?.nr1}} 3.5 1e-9
    fails noise_no_source {extract::noise_factor [measure::read_data $path] onoise_rsrc {onoise_n.xloadp.xrload?.nr1}} "*no column onoise_rsrc*"
    fails noise_missing {measure::read_data [file join $directory none.dat]} "*missing file*"
}

section "parameter files" {
    set path [file join $::scratch written.params]
    extract::write_parameters $path [dict create g_cg 0.02 r_cg 150.0] {"first line" "Generated by a test"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    same written_header {lindex [split $text \n] 1} "# Generated by a test"
    same written_row {lindex [split $text \n] 2} "g_cg          2.000000e-02"
    set path [file join $::scratch op.dat]
    write_file $path "name value\nv_outp 0.85\nv_outn 0.8O\n"
    fails values_garbled {extract::values $path} "*not a number*"
    fails values_missing {extract::values [file join $::scratch none.dat]} "*missing file*"
    same output_read {dict get [extract::model_output "tone 1e9\ntone_gain_db = 13.5\n" tone_gain_db] tone_gain_db} 13.5
    fails output_missing {extract::model_output "tone 1e9\n" tone_gain_db} "*printed no tone_gain_db*"
    fails output_garbled {extract::model_output "tone_gain_db = 13.5x\n" tone_gain_db} "*not a number*"
}

section "model gain and band edges" {
    set tone [build tone]
    set figures [simulate $tone +lna_params=[cases model_known.params] +lna_quiet]
    near known_tone_gain {figure $figures tone_gain_db} 13.5218 0.01
    near known_equation_gain {figure $figures equation_gain_db} 13.5218 0.001
    set figures [simulate $tone +lna_params=[cases model_high_edge.params] +lna_quiet]
    near high_edge {expr {[figure $figures high_edge_hz] * 1e-9}} 1.0 0.01
    near high_edge_tone {figure $figures tone_gain_db} 3.0103 0.01
    near high_edge_peak {figure $figures peak_gain_db} 6.0206 0.01
    set figures [simulate $tone +lna_params=[cases model_low_edge.params] +lna_quiet +frequency=1e7 +settle=150e-9 +periods=2]
    near low_edge {expr {[figure $figures low_edge_hz] * 1e-6}} 10.0 0.1
    near low_edge_tone {figure $figures tone_gain_db} 3.0103 0.01
}

section "model noise" {
    set bench [build noise]
    set figures [simulate $bench +lna_params=[cases model_known.params]]
    near noise_expected {expr {[figure $figures expected_density_v2_hz] * 1e19}} 2.00194 1e-4
    near noise_density {expr {[figure $figures pin_density_v2_hz] / [figure $figures expected_density_v2_hz]}} 1.0 0.02
    near noise_vcm {figure $figures vcm_v} 0.30 1e-9
    set first [figure $figures tenth_noise_v]
    set again [simulate $bench +lna_params=[cases model_known.params] +samples=20]
    same noise_seed_repeats {figure $again tenth_noise_v} $first
    set other [simulate $bench +lna_params=[cases model_known.params] +samples=20 +lna_seed=7]
    report [expr {[figure $other tenth_noise_v] != $first}] noise_seed_differs
    set quiet [simulate $bench +lna_params=[cases model_known.params] +samples=20 +lna_quiet]
    near noise_quiet {figure $quiet pin_density_v2_hz} 0.0 1e-30

    # Pass the noise through a flat gain of 2
    set figures [simulate $bench +lna_params=[cases model_low_edge.params]]
    set sigma2 [expr {[figure $figures expected_density_v2_hz] / 2e-12}]
    near noise_output {expr {[figure $figures output_variance_v2] / (4.0 * $sigma2)}} 1.0 0.03
    near noise_output_level {figure $figures output_mean_v} 0.05 1e-3
}

section "parameter file errors" {
    set bench [build noise]
    fails params_missing_file {simulate $bench +lna_params=[file join $::scratch none.params] +samples=2} "*cannot open parameter file*"
    set text [read [set channel [open [cases model_known.params] r]]]
    close $channel
    foreach {name pattern replacement message} {
        garbled {g_cg +2.0e-2} {g_cg 2.0e-2x} "*garbled*"
        not_number {r_cg +150} {r_cg abc} "*garbled*"
        missing {f_hp +1.0e3\n} {} "*missing parameter 'f_hp'*"
        unknown {v_vcm} {v_cmm} "*unknown parameter 'v_cmm'*"
        twice {r_cs +50} "r_cs 50\nr_cs 50" "*given twice*"
        range {noise_factor +2} {noise_factor 0.5} "*physical range*"
    } {
        set path [file join $::scratch $name.params]
        set changed [regsub $pattern $text $replacement]
        if {$changed eq $text} {
            report 0 params_$name "pattern $pattern changed nothing"
            continue
        }
        write_file $path $changed
        fails params_$name {simulate $bench +lna_params=$path +samples=2} $message
    }
}

finish

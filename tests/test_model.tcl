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
    # Fit a load with a mixer branch, 6.67 mS and 0.3 pF in parallel with
    # 0.5 pF in series with 1 kohm
    proc branch_load {frequencies g c c_branch r_branch} {
        return [lmap f $frequencies {
            set w [expr {2 * acos(-1) * $f}]
            set branch [divide [list 0.0 [expr {$w * $c_branch}]] [list 1.0 [expr {$w * $r_branch * $c_branch}]]]
            divide {1.0 0.0} [list [expr {$g + [lindex $branch 0]}] [expr {$w * $c + [lindex $branch 1]}]]
        }]
    }
    set frequencies [sweep 1e7 3e9 20]
    lassign [extract::load $frequencies [branch_load $frequencies [expr {1 / 150.0}] 0.3e-12 0.5e-12 1000]] g c c_branch r_branch
    near load_resistance {expr {1.0 / $g}} 150.0 0.5
    near load_capacitance {expr {$c * 1e12}} 0.3 0.003
    near load_branch_capacitance {expr {$c_branch * 1e12}} 0.5 0.005
    near load_branch_resistance {set r_branch} 1000.0 10.0
    lassign [extract::load $frequencies [branch_load $frequencies [expr {1 / 70.0}] 0.5e-12 1.5e-12 350]] g c c_branch r_branch
    near load_n_branch_capacitance {expr {$c_branch * 1e12}} 1.5 0.015
    near load_n_branch_resistance {set r_branch} 350.0 3.5
    set active [lmap f $frequencies {divide {1.0 0.0} [list -0.01 1e-3]}]
    fails load_negative {extract::load $frequencies $active} "*not passive*"
    fails load_short_sweep {extract::load [lrange $frequencies 0 4] [lrange $active 0 4]} "*at least 8*"
}

section "input fit" {
    set frequencies [linear 0.3e9 2.5e9 23]
    set admittances [lmap f $frequencies {list 0.0178 [expr {2 * acos(-1) * $f * 0.92e-12}]}]
    lassign [extract::input $frequencies $admittances] g_in c_in
    near input_conductance {expr {$g_in * 1e3}} 17.8 1e-9
    near input_capacitance {expr {$c_in * 1e12}} 0.92 1e-9
}

section "CG transconductance" {
    set frequencies [linear 0.3e9 2.5e9 23]
    near cg_flat {extract::cg_transconductance $frequencies [lrepeat 23 {0.022 0.0}]} 0.022 1e-12
    near cg_complex {extract::cg_transconductance $frequencies [lrepeat 23 {0.018 0.0024}]} [expr {hypot(0.018, 0.0024)}] 1e-12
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
    set header {frequency onoise_spectrum onoise_r.xport.rport onoise_n.xloadp.xrload1.nr1 onoise_n.xdut.m1 inoise_spectrum}
    set path [file join $directory noise.dat]

    # Add the input-referred column that puts the source at a temperature
    proc at_kelvin {rows {kelvin 290.0}} {
        return [lmap row $rows {list {*}$row [t0_input [lindex $row 1] [lindex $row 2] $kelvin]}]
    }
    write_table $path $header [at_kelvin {{0.3e9 5.5 1.0 2.0 2.5} {1e9 4.5 1.0 2.0 1.5} {2.5e9 5.0 1.0 2.0 2.0}}]
    same noise_worst_first {extract::noise_factor [measure::read_data $path] onoise_r.xport.rport {onoise_n.xloadp.xrload?.nr1}} {3.5 300000000.0}
    write_table $path $header [at_kelvin {{0.3e9 4.5 1.0 2.0 1.5} {1e9 5.0 1.0 2.0 2.0} {2.5e9 5.5 1.0 2.0 2.5}}]
    same noise_worst_last {extract::noise_factor [measure::read_data $path] onoise_r.xport.rport {onoise_n.xloadp.xrload?.nr1}} {3.5 2500000000.0}
    write_table $path $header [at_kelvin {{0.3e9 4.5 1.0 2.0 1.5} {1e9 5.0 1.0 2.0 2.0} {2.5e9 5.5 1.0 2.0 2.5}} 317.0]
    fails noise_source_317 {extract::noise_factor [measure::read_data $path] onoise_r.xport.rport {onoise_n.xloadp.xrload?.nr1}} \
        "*317.00 K*not 290 K*"
    write_table $path $header [at_kelvin {{0.3e9 4.5 1.0 2.0 1.5} {1e9 5.0 1.0 2.0 2.0} {2.5e9 5.5 1.0 2.0 2.5}}]
    fails noise_no_source {extract::noise_factor [measure::read_data $path] onoise_rsrc {onoise_n.xloadp.xrload?.nr1}} "*no column onoise_rsrc*"
    fails noise_missing {measure::read_data [file join $directory none.dat]} "*missing file*"
}

section "parameter files" {
    set path [file join $::scratch written.params]
    extract::write_parameters $path [dict create g_cg 0.02 g_load_p 0.005] {"first line" "Generated by a test"}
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

# Give the model's gain in dB from its equations, computed here in Tcl
proc equation_gain_db {parameters frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    foreach side {p n} {
        set c_branch [dict get $parameters c_branch_$side]
        set branch [divide [list 0.0 [expr {$w * $c_branch}]] [list 1.0 [expr {$w * [dict get $parameters r_branch_$side] * $c_branch}]]]
        set load($side) [list [expr {[dict get $parameters g_load_$side] + [lindex $branch 0]}] \
            [expr {$w * [dict get $parameters c_load_$side] + [lindex $branch 1]}]]
    }
    set p [divide [list [dict get $parameters g_cg] 0.0] $load(p)]
    set ratio [expr {$frequency / [dict get $parameters f_hp]}]
    set highpass [divide [list 0.0 $ratio] [list 1.0 $ratio]]
    set pole [divide {1.0 0.0} [list 1.0 [expr {$frequency / [dict get $parameters f_cs]}]]]
    set n [divide [multiply [list [expr {-[dict get $parameters g_cs]}] 0.0] [multiply $highpass $pole]] $load(n)]
    return [expr {20 * log10(hypot([lindex $p 0] - [lindex $n 0], [lindex $p 1] - [lindex $n 1]))}]
}

proc read_parameters {path} {
    set channel [open $path r]
    set parameters {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z_]+)\s+(\S+)$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    close $channel
    return $parameters
}

section "model gain and band edges" {
    set tone [build tone]
    set figures [simulate $tone +lna_params=[cases model_known.params] +lna_quiet]
    near known_tone_gain {figure $figures tone_gain_db} 13.5218 0.01
    near known_equation_gain {figure $figures equation_gain_db} 13.5218 0.001

    # Put every pole in the band and check three frequencies
    set parameters [read_parameters [cases model_poles.params]]
    foreach {label frequency periods} {0g3 0.3e9 30 1g 1e9 100 2g5 2.5e9 250} {
        set expected [equation_gain_db $parameters $frequency]
        set figures [simulate $tone +lna_params=[cases model_poles.params] +lna_quiet +frequency=$frequency +periods=$periods]
        near poles_equation_$label {figure $figures equation_gain_db} $expected 1e-4
        near poles_tone_$label {figure $figures tone_gain_db} $expected 0.02
    }

    set figures [simulate $tone +lna_params=[cases model_high_edge.params] +lna_quiet]
    near high_edge {expr {[figure $figures high_edge_hz] * 1e-9}} 1.0 0.01
    near high_edge_tone {figure $figures tone_gain_db} 3.0103 0.01
    near high_edge_peak {figure $figures peak_gain_db} 6.0206 0.01
    near high_edge_no_low_edge {figure $figures low_edge_hz} -1 0
    set figures [simulate $tone +lna_params=[cases model_low_edge.params] +lna_quiet +frequency=1e7 +settle=150e-9 +periods=2]
    near low_edge {expr {[figure $figures low_edge_hz] * 1e-6}} 10.0 0.1
    near low_edge_tone {figure $figures tone_gain_db} 3.0103 0.01
    near low_edge_no_high_edge {figure $figures high_edge_hz} -1 0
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

    # Divide the EMF noise by |1 + Rs Y_in| at the noise frequency
    set figures [simulate $bench +lna_params=[cases model_poles.params] +samples=20]
    set divider [expr {(1 + 50 * 0.02) ** 2 + (50 * 2 * acos(-1) * 2.5e9 * 1e-12) ** 2}]
    near noise_divider {expr {[figure $figures expected_density_v2_hz] * 1e19}} [expr {4 * 1.380649e-23 * 290 * 50 * 1.2 / $divider * 1e19}] 1e-4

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
        not_number {g_load_n +0.02} {g_load_n abc} "*garbled*"
        missing {f_hp +1.0e3\n} {} "*missing parameter 'f_hp'*"
        unknown {v_vcm} {v_cmm} "*unknown parameter 'v_cmm'*"
        twice {f_cs +1.0e15} "f_cs 1.0e15\nf_cs 1.0e15" "*given twice*"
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

# lufbalun core layout

# Device sizes (um), as in the schematic
set size(m1)    {w 160 l 0.13 nf 40}
set size(mt)    {w 120 l 0.5 nf 40}
set size(r1)    {w 4 l 3.28}
set size(rt)    {w 10 l 1}
set size(rtf)   {w 0.5 l 18}
set size(ctf)   36.5
set size(cg)    51.6
set size(cc)    45
set size(rb2)   $size(rtf)
set size(m2)    {w 300 l 0.13 nf 100}
set size(mc2)   {w 440 l 0.13 nf 100}
set size(ccc)   $size(cg)
set size(mb)    {w 64 l 0.5 nf 16}
set size(cd)    18.26
set size(rd)    {w 1 l 3.85}
set size(ctrim) 8.6

# Floorplan (um)
set cs_left     26.0
set lane        4.0
set stack_gap   0.95
set well_gap    1.0
set strap       0.6
set bleed_gap   1.0
set load_pitch  5.5
set cap_gap     2.0
set stack_size  1.6
set cell_left   0.0
set vss_top     -1.3
set vss_bottom  -4.6

# Contact stripes cover 20% of each finger and the vias sit at opposite ends,
# so drain and source M1 face each other over a fifth of the finger only.
# M2 keeps full stripes, since its source resistance degenerates the CS gain.
set cover(short) 20
set cover(full)  100

set output build/layout/lna_core.gds

# Read the rules that the generators draw with
set rule $sg13g2::ruleset
set pad [expr {[dict get $rule gate_to_polycont] + [dict get $rule poly_surround] + [dict get $rule contact_size] / 2.0}]
set extension [dict get $rule gate_extension]
set well_surround [dict get $rule sub_surround]
set stripe_inset [expr {[dict get $rule diff_surround] + [dict get $rule contact_size] / 2.0}]
set bar_inset [expr {[dict get $rule gate_to_polycont] - [dict get $rule contact_size] / 2.0}]

units microns
drc off
cellname create lna_core
load lna_core

# Make one cell of a kit generator for each set of parameters
proc device {kind args} {
    global cells
    set key [list $kind {*}$args]
    if {![info exists cells($key)]} {
        set parameters [dict merge [sg13g2::${kind}_defaults] $args]
        set parameters [sg13g2::${kind}_check $parameters]
        set cells($key) [magic::gencell_makecell sg13g2::$kind {*}$parameters]
    }
    return $cells($key)
}

# Place a cell by its lower left corner and return its extent
proc place {name cell x y} {
    box values 0 0 0 0
    getcell $cell child ll parent [format %.3f $x] [format %.3f $y]
    identify $name
    select cell $name
    set extent [box values]
    select clear
    return $extent
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# The kit's via procedures read the box in internal units
proc via {level x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Stack vias from metal low up to metal high over one box
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc ptap {x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    sg13g2::subconn_draw
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc get {part key} {
    return [dict get $part $key]
}

# Place a MOS row by the lower left corner of its diffusion, with the gate
# contacts on one side, the drains at the top for NMOS and at the bottom for
# PMOS. Returns the diffusion, the stripe span, the M2 plate bands and the
# gate strap band.
proc mos {name kind size gate x0 y0 {cover short}} {
    global pad extension well_surround stripe_inset bar_inset strap
    dict with size {}
    set finger [expr {double($w) / $nf}]
    set top [expr {$gate eq "top"}]
    set pmos [string match *pmos $kind]
    # A leading + or - anchors the vias at the bottom or top end of each stripe
    lassign [expr {$pmos ? {+40 -40} : {-40 +40}}] drain source
    set cell [device $kind w $finger l $l nf $nf guard 0 conn_gates 1 viagate 0 diffcov $::cover($cover) \
        viadrn $drain viasrc $source topc $top botc [expr {!$top}] doports 0]
    set well [expr {$pmos ? $well_surround : 0}]
    set below [expr {$top ? max($extension, $well) : $pad}]
    lassign [place $name $cell [expr {$x0 - $well}] [expr {$y0 - $below}]] bx1 by1 bx2 by2
    set x1 [expr {$bx1 + $well}]
    set x2 [expr {$bx2 - $well}]
    set y1 [expr {$by1 + $below}]
    set y2 [expr {$y1 + $finger}]
    # M2 plates reach 30% into the finger from the via end, clear of the other side's vias
    set reach [expr {0.3 * $finger}]
    set upper [list [expr {$y2 - 0.13 - $reach}] [expr {$y2 - 0.13}]]
    set lower [list [expr {$y1 + 0.13}] [expr {$y1 + 0.13 + $reach}]]
    set bar [expr {$top ? $y2 + $bar_inset : $y1 - $bar_inset}]
    return [dict create x1 $x1 x2 $x2 y1 $y1 y2 $y2 \
        s1 [expr {$x1 + $stripe_inset - 0.1}] s2 [expr {$x2 - $stripe_inset + 0.1}] \
        g1 [expr {$x1 + $stripe_inset}] g2 [expr {$x2 - $stripe_inset}] \
        drain [expr {$pmos ? $lower : $upper}] source [expr {$pmos ? $upper : $lower}] \
        gate [expr {$top ? [list $bar [expr {$bar + $strap}]] : [list [expr {$bar - $strap}] $bar]}]]
}

# Place an rppd by its centre and return its terminal pads. The body and its
# heads get an EXTBlock box the size of the pSD that the generator draws.
proc rppd {name size cx cy} {
    global resistors
    dict with size {}
    set cell [device rppd w $w l $l bar 0 guard 0 doports 0]
    set head [expr {$l / 2.0 + 0.43}]
    place $name $cell [expr {$cx - $w / 2.0}] [expr {$cy - $head}]
    lappend resistors [list [expr {$cx - $w / 2.0 - 0.18}] [expr {$cy - $head - 0.18}] \
        [expr {$cx + $w / 2.0 + 0.18}] [expr {$cy + $head + 0.18}]]
    set half [expr {$w / 2.0 - 0.07}]
    return [dict create x1 [expr {$cx - $half}] x2 [expr {$cx + $half}] \
        top [list [expr {$cy + $l / 2.0 + 0.055}] [expr {$cy + $l / 2.0 + 0.425}]] \
        bottom [list [expr {$cy - $l / 2.0 - 0.425}] [expr {$cy - $l / 2.0 - 0.055}]]]
}

# Place a MIM capacitor by its lower left corner and return its bottom plate
# and the inner edge of its top plate
proc mim {name side x y} {
    set cell [device cap_cmim w $side l $side wmax 75 lmax 75 doports 0]
    lassign [place $name $cell $x $y] x1 y1 x2 y2
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        t1 [expr {$x1 + 0.8}] u1 [expr {$y1 + 0.8}] t2 [expr {$x2 - 0.8}] u2 [expr {$y2 - 0.8}]]
}

# Append boundaries on one layer to the top structure of a GDS file
proc add_boxes {path top layer boxes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set at 0
    set inside 0
    set found 0
    while {$at < [string length $data]} {
        binary scan $data "@${at}Sucu" length type
        if {$type == 0x03} {
            binary scan $data "@[expr {$at + 12}]cu8" bytes
            set mantissa 0.0
            foreach byte [lrange $bytes 1 end] {
                set mantissa [expr {$mantissa * 256 + $byte}]
            }
            set metres [expr {$mantissa / 2.0 ** 56 * 16.0 ** (([lindex $bytes 0] & 0x7f) - 64)}]
            set per_um [expr {1e-6 / $metres}]
        } elseif {$type == 0x06} {
            set inside [expr {[string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] "\0"] eq $top}]
        } elseif {$type == 0x07 && $inside} {
            set found 1
            break
        }
        incr at $length
    }
    if {!$found} {
        error "no structure $top in $path"
    }
    set records ""
    foreach box $boxes {
        lassign [lmap value $box {expr {entier(round($value * $per_um))}}] x1 y1 x2 y2
        append records [binary format SccSccSSccSScc 4 8 0 6 13 2 [lindex $layer 0] 6 14 2 [lindex $layer 1] 44 16 3] \
            [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] [binary format Scc 4 17 0]
    }
    set channel [open $path wb]
    puts -nonewline $channel "[string range $data 0 [expr {$at - 1}]]$records[string range $data $at end]"
    close $channel
}

# Place the CS column: M2, MC2 over it, and the bleed row over MC2. Each
# upper device has its gate strap inside the node that it shares with the
# device below, so that no strap runs under OUTP or OUTN.
puts "placing devices"
set m2 [mos xm2 sg13_lv_nmos $size(m2) bottom $cs_left 0 full]
set mc2 [mos xmc2 sg13_lv_nmos $size(mc2) bottom $cs_left [expr {[get $m2 y2] + $stack_gap}]]
set cs_right [get $m2 x2]
set bleed_width [expr {[dict get $size(mb) nf] * ([dict get $size(mb) l] + 0.38) + 0.3}]
set bleed_left [expr {($cs_left + $cs_right - 3 * $bleed_width - 2 * $bleed_gap) / 2.0}]
foreach unit {a b c} index {0 1 2} {
    set mb$unit [mos xmbn$unit sg13_lv_pmos $size(mb) top \
        [expr {$bleed_left + $index * ($bleed_width + $bleed_gap)}] [expr {[get $mc2 y2] + $well_gap}]]
}

# Place the CG column: M1 in the row of M2, MT under it
set cg_left [expr {$cs_right + $lane}]
set mt_width [expr {[dict get $size(mt) nf] * ([dict get $size(mt) l] + 0.38) + 0.3}]
set m1_width [expr {[dict get $size(m1) nf] * ([dict get $size(m1) l] + 0.38) + 0.3}]
set m1 [mos xm1 sg13_lv_nmos $size(m1) bottom [expr {$cg_left + ($mt_width - $m1_width) / 2.0}] 0]
set mt [mos xmt sg13_lv_nmos $size(mt) bottom $cg_left \
    [expr {[get $m1 y1] - $stack_gap - [dict get $size(mt) w] / double([dict get $size(mt) nf])}]]
set cg_right [get $mt x2]

set vdd_bottom [expr {[lindex [get $mba gate] 1] + 0.22}]
set vdd_top [expr {$vdd_bottom + 5.0}]

# Run each gate strap out to the place of its via stack
lassign [get $m2 gate] y1 y2
rect m1 [expr {$cs_left - 3.6}] $y1 [get $m2 g2] $y2
set g2_stack [list [expr {$cs_left - 3.6}] $y1 [expr {$cs_left - 2.0}] [expr {$y1 + $stack_size}]]

lassign [get $mc2 gate] y1 y2
rect m1 [expr {$cs_left - 5.2}] $y1 [get $mc2 g2] $y2
set vbcc_stack [list [expr {$cs_left - 5.2}] $y1 [expr {$cs_left - 3.6}] [expr {$y1 + $stack_size}]]

lassign [get $mba gate] y1 y2
rect m1 [expr {$cs_left - 3.0}] $y1 [get $mbc g2] $y2
set vbp_stack [list [expr {$cs_left - 3.0}] $y1 [expr {$cs_left - 1.4}] [expr {$y1 + $stack_size}]]

lassign [get $m1 gate] y1 y2
set vbcg_stack [list [expr {[get $m1 x2] + 0.4}] $y1 [expr {[get $m1 x2] + 0.4 + $stack_size}] [expr {$y1 + $stack_size}]]
rect m1 [get $m1 g1] $y1 [lindex $vbcg_stack 2] $y2

lassign [get $mt gate] y1 y2
rect m1 [get $mt g1] $y1 [expr {$cg_right + 3.6}] $y2
set vbtf_stack [list [expr {$cg_right + 0.5}] [expr {$y2 - $stack_size}] [expr {$cg_right + 2.1}] $y2]

# Draw the CS VSS strap, its tap row under M2 and the M2 sources down to it
puts "wiring the CS column"
lassign [get $m2 source] y1 y2
rect m2 [get $m2 s1] $vss_bottom [get $m2 s2] $y2
rect m1 $cell_left $vss_bottom $cs_right [expr {[lindex [get $m2 gate] 0] - 0.6}]
rect m2 $cell_left $vss_bottom $cs_right $vss_top
rect m3 $cell_left $vss_bottom $cs_right $vss_top
ptap [expr {$cs_left - 0.5}] [expr {$vss_top - 0.7}] [expr {$cs_right - 0.5}] [expr {$vss_top - 0.38}]
via 1 $cs_left [expr {$vss_bottom + 0.3}] [expr {$cs_right - 0.3}] [expr {$vss_top - 1.0}]
via 2 $cs_left [expr {$vss_bottom + 0.3}] [expr {$cs_right - 0.3}] [expr {$vss_top - 0.3}]

# Join the M2 drains to the MC2 sources in CASC
rect m2 [get $m2 s1] [lindex [get $m2 drain] 0] [get $m2 s2] [lindex [get $mc2 source] 1]

# Join the MC2 and bleed drains in OUTN, lifted to M3
lassign [list [lindex [get $mc2 drain] 0] [lindex [get $mba drain] 1]] y1 y2
rect m2 [get $mc2 s1] $y1 [get $mc2 s2] $y2
rect m3 [get $mc2 s1] $y1 [get $mc2 s2] $y2
via 2 [expr {[get $mc2 s1] + 0.2}] [expr {$y1 + 0.1}] [expr {[get $mc2 s2] - 0.2}] [expr {$y2 - 0.1}]

# Draw the well of the bleed row, its tie and the sources up to the VDD strap
rect nwell [expr {$bleed_left - 1.0}] [expr {[get $mc2 y2] + 0.5}] [expr {[get $mbc x2] + 1.0}] [expr {$vdd_bottom + 0.8}]
ntap [expr {$bleed_left - 0.4}] [expr {$vdd_bottom + 0.07}] [expr {[get $mbc x2] + 0.4}] [expr {$vdd_bottom + 0.39}]
rect m1 [expr {$bleed_left - 0.45}] [expr {$vdd_bottom + 0.07}] [expr {[get $mbc x2] + 0.45}] $vdd_top
rect m2 [get $mba s1] [lindex [get $mba source] 0] [get $mbc s2] $vdd_top
via 1 $bleed_left [expr {$vdd_bottom + 0.5}] [get $mbc x2] [expr {$vdd_top - 0.3}]

# Draw the VDD strap over both columns
foreach layer {m2 m3 m4} {
    rect $layer [expr {$cs_left - 0.5}] $vdd_bottom $cg_right $vdd_top
}
via 2 $cs_left [expr {$vdd_bottom + 0.3}] [expr {$cg_right - 0.5}] [expr {$vdd_top - 0.3}]
via 3 $cs_left [expr {$vdd_bottom + 0.3}] [expr {$cg_right - 0.5}] [expr {$vdd_top - 0.3}]

# Join the M1 sources to the MT drains in RFIN, with a stack on the lane side
puts "wiring the CG column"
rect m2 [get $mt s1] [lindex [get $mt drain] 0] [get $mt s2] [lindex [get $mt drain] 1]
rect m2 [get $mt s1] [lindex [get $mt drain] 0] [get $m1 s2] [lindex [get $m1 source] 1]
set rfin_stack [list [expr {$cg_left + 0.3}] [expr {[lindex [get $mt drain] 0] + 0.1}] \
    [expr {$cg_left + 2.3}] [expr {[lindex [get $m1 source] 1] - 0.1}]]
stack 2 5 {*}$rfin_stack

# Lift the M1 drains to OUTP on M3
lassign [get $m1 drain] outp_y y2
via 2 [expr {[get $m1 s1] + 0.2}] [expr {$outp_y + 0.1}] [expr {[get $m1 s2] - 0.2}] [expr {$y2 - 0.1}]

# Place RT under MT and take the MT sources down to it in TAILS
set rt [rppd xrt $size(rt) [expr {($cg_left + $cg_right) / 2.0}] [expr {[lindex [get $mt gate] 0] - 1.23}]]
rect m2 [get $mt s1] [lindex [get $mt source] 0] [get $mt s2] [lindex [get $mt source] 1]
rect m2 [get $rt x1] [lindex [get $rt top] 0] [get $rt x2] [lindex [get $mt source] 1]

# Place RTF from VBTF up to the VBT pin, and CTRIM beside it
set rtf [rppd xrtf $size(rtf) [expr {$cg_right + 3.4}] \
    [expr {[lindex [get $mt gate] 0] + [dict get $size(rtf) l] / 2.0 + 0.1}]]
rect m1 [expr {[get $rtf x1] - 0.2}] [lindex [get $rtf bottom] 0] [expr {[get $rtf x2] + 0.2}] [lindex [get $mt gate] 1]
rect m2 [expr {[get $rtf x1] - 0.3}] [lindex [get $rtf bottom] 0] [expr {[get $rtf x2] + 0.3}] [lindex [get $rtf bottom] 1]
set ctrim [mim xctrim $size(ctrim) [expr {[get $rtf x2] + 1.8}] 0.0]
set cell_right [expr {[get $ctrim x2] + 2.8}]
set spine [expr {$cell_right - 2.0}]

# Draw the CG VSS strap under RT, joined to the CS strap by a tap column in the lane
set cg_vss_top [expr {[lindex [get $rt bottom] 0] - 0.6}]
set cg_vss_bottom [expr {$cg_vss_top - 3.5}]
rect m2 [get $rt x1] $cg_vss_top [get $rt x2] [lindex [get $rt bottom] 1]
foreach layer {m1 m2 m3} {
    rect $layer [expr {$cs_right + 0.6}] $cg_vss_bottom $cell_right $cg_vss_top
}
ptap $cg_left [expr {$cg_vss_top - 0.6}] $cg_right [expr {$cg_vss_top - 0.28}]
via 1 $cg_left [expr {$cg_vss_bottom + 0.3}] [expr {$cell_right - 0.3}] [expr {$cg_vss_top - 0.9}]
via 2 $cg_left [expr {$cg_vss_bottom + 0.3}] [expr {$cell_right - 0.3}] [expr {$cg_vss_top - 0.3}]
rect m1 [expr {$cs_right + 0.6}] $cg_vss_bottom [expr {$cg_left - 0.6}] [get $m1 y2]
rect m2 [expr {$cs_right + 0.6}] $cg_vss_bottom [expr {$cg_left - 0.6}] $vss_top
ptap [expr {$cs_right + 1.2}] [expr {$cg_vss_bottom + 0.5}] [expr {$cg_left - 1.2}] [expr {[get $m1 y2] - 0.3}]

# Place the load row over M1: a dummy, R2a to R2c, R1 and a dummy
puts "wiring the loads"
set loads {}
foreach name {xrdum1 xr2a xr2b xr2c xr1 xrdum2} index {0 1 2 3 4 5} {
    lappend loads [rppd $name $size(r1) [expr {$cg_left + 2.5 + $index * $load_pitch}] [expr {$vdd_bottom - 1.8}]]
}
foreach load $loads {
    rect m2 [get $load x1] [lindex [get $load top] 0] [get $load x2] $vdd_bottom
}

# Run OUTN on M3 to the R2 units
set outn_pad [get [lindex $loads 1] bottom]
rect m3 [get $mc2 s1] [expr {[lindex $outn_pad 0] - 0.4}] [get [lindex $loads 3] x2] [lindex $outn_pad 1]
foreach load [lrange $loads 1 3] {
    via 2 [expr {[get $load x1] + 0.1}] [expr {[lindex [get $load bottom] 0] + 0.045}] \
        [expr {[get $load x2] - 0.1}] [expr {[lindex [get $load bottom] 1] - 0.045}]
}

# Run OUTP on M3 up to R1 and over to CTRIM
set r1 [lindex $loads 4]
rect m3 [get $m1 s1] $outp_y [expr {[get $ctrim x1] - 1.6}] $y2
rect m3 [expr {[get $r1 x1] - 0.2}] $outp_y [expr {[get $r1 x2] + 0.2}] [lindex [get $r1 bottom] 1]
via 2 [expr {[get $r1 x1] + 0.1}] [expr {[lindex [get $r1 bottom] 0] + 0.045}] \
    [expr {[get $r1 x2] - 0.1}] [expr {[lindex [get $r1 bottom] 1] - 0.045}]

# Tie both ends of each dummy to VDD
foreach load [list [lindex $loads 0] [lindex $loads 5]] side {-1 1} {
    set outer [expr {$side < 0 ? [get $load x1] - 0.8 : [get $load x2] + 0.8}]
    set inner [expr {$side < 0 ? [get $load x1] : [get $load x2]}]
    rect m2 [expr {min($outer, $inner)}] [lindex [get $load bottom] 0] [expr {max($outer, $inner)}] $vdd_bottom
}

# Place RB2 from the VBCS pin down to the G2 stack
set rb2 [rppd xrb2 $size(rb2) [expr {$cs_left - 9.0}] \
    [expr {[lindex $g2_stack 1] + [dict get $size(rb2) l] / 2.0 + 0.43}]]
rect m2 [get $rb2 x1] [lindex [get $rb2 bottom] 0] [lindex $g2_stack 0] [lindex [get $rb2 bottom] 1]

# Stack the gate lines up to the metal that they leave on
stack 1 6 {*}$g2_stack
stack 1 6 {*}$vbcc_stack
stack 1 3 {*}$vbp_stack
stack 1 6 {*}$vbcg_stack
stack 1 6 {*}$vbtf_stack

# Place the capacitors: decoupling and dummy loads over the band, CC under
# the CS column with its bottom plate on RFIN, CTF under the CG column
puts "placing capacitors"
set top_row [expr {$vdd_top + 2.2}]
set ccc [mim xccc $size(ccc) $cell_left $top_row]
set cd1 [mim xcd1 $size(cd) [expr {[get $ccc x2] + 4.2}] $top_row]
set cd2 [mim xcd2 $size(cd) [get $cd1 x1] [expr {[get $cd1 y2] + $cap_gap}]]
set cg [mim xcg $size(cg) [expr {[get $cd1 x2] + $cap_gap}] $top_row]
set cc [mim xcc $size(cc) [expr {$cs_left - 4.0}] [expr {$vss_bottom - $cap_gap - $size(cc) - 1.2}]]
set ctf_side [expr {$size(ctf) + 1.2}]
set ctf [mim xctf $size(ctf) [expr {[lindex $vbtf_stack 2] + 0.8 - $ctf_side}] \
    [expr {$cg_vss_bottom - $cap_gap - $ctf_side}]]

# Draw the VSS ring on M5 that ties the decoupling bottom plates
rect m5 $cell_left [expr {$vdd_top + 0.1}] $cell_right [expr {$top_row - 0.8}]
rect m5 [get $ccc x1] [expr {$top_row - 0.8}] [get $ccc x2] $top_row
rect m5 [get $cg x1] [expr {$top_row - 0.8}] [get $cg x2] $top_row
rect m5 $cell_left $vss_bottom [expr {$cell_left + 2.0}] [expr {$vdd_top + 0.1}]
stack 3 5 [expr {$cell_left + 0.2}] [expr {$vss_bottom + 0.3}] [expr {$cell_left + 1.8}] [expr {$vss_top - 0.3}]
rect m5 $spine $cg_vss_bottom $cell_right [expr {$vdd_top + 0.1}]
stack 3 5 [expr {$spine + 0.2}] [expr {$cg_vss_bottom + 0.3}] [expr {$cell_right - 0.2}] [expr {$cg_vss_top - 0.3}]
rect m5 [get $cg x2] [get $cg y1] $spine [expr {[get $cg y1] + 10.0}]
rect m5 [get $ctrim x2] [get $ctrim y1] $spine [get $ctrim y2]
set ctf_tie [list [expr {[get $ctf x1] + 6.0}] [expr {$cg_vss_bottom + 0.3}] [expr {[get $ctf x1] + 20.0}] [expr {$cg_vss_top - 0.3}]]
rect m5 [lindex $ctf_tie 0] [get $ctf y2] [lindex $ctf_tie 2] [lindex $ctf_tie 3]
stack 3 5 {*}$ctf_tie

# Run the gate lines to the top plates on TopMetal1
lassign $g2_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {[get $cc u2] - 2.0}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
lassign $vbcc_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {[get $ccc u1] + 2.0}]
lassign $vbcg_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {[get $cg u1] + 2.0}]
lassign $vbtf_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {[get $ctf u2] - 2.0}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]

# Run OUTN up to the dummy load capacitors
set outn_x [expr {([get $cd1 x1] + [get $cd1 x2]) / 2.0}]
set outn_stack [list [expr {$outn_x - 1.5}] [expr {[lindex [get $mc2 drain] 0] + 0.4}] \
    [expr {$outn_x + 1.5}] [expr {[lindex [get $mba drain] 1] - 0.4}]]
stack 3 6 {*}$outn_stack
lassign $outn_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {[get $cd2 u1] + 2.0}]

# Run OUTP up to the CTRIM top plate
set outp_stack [list [expr {[get $ctrim x1] - 3.2}] $outp_y [expr {[get $ctrim x1] - 1.6}] [expr {$outp_y + $stack_size}]]
stack 3 6 {*}$outp_stack
lassign $outp_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {[get $ctrim t1] + 2.0}] [expr {$y2 + 0.32}]

# Run RFIN on M5 from the CC bottom plate to the RFIN stack
lassign $rfin_stack x1 y1 x2 y2
rect m5 [expr {[get $cc x2] - 4.0}] [expr {[get $cc y2] - 1.0}] [get $cc x2] $y2
rect m5 [expr {[get $cc x2] - 4.0}] $y1 $x2 $y2

# Place RD1 and RD2 between the CD bottom plates and the CCC bottom plate
foreach name {xrd1 xrd2} cap [list $cd1 $cd2] {
    set rd [rppd $name $size(rd) [expr {[get $ccc x2] + 2.1}] [expr {[get $cap y1] + 5.0}]]
    lassign [get $rd bottom] y1 y2
    set tie [list [expr {[get $ccc x2] - 1.2}] [expr {$y1 - 0.6}] [expr {[get $ccc x2] + 0.4}] [expr {$y1 + 1.0}]]
    stack 2 5 {*}$tie
    rect m2 [lindex $tie 2] $y1 [get $rd x2] $y2
    lassign [get $rd top] y1 y2
    set tie [list [expr {[get $cap x1] - 1.4}] [expr {$y1 - 0.6}] [expr {[get $cap x1] + 0.2}] [expr {$y1 + 1.0}]]
    stack 2 5 {*}$tie
    rect m2 [get $rd x1] $y1 [lindex $tie 0] $y2
}

# Label the ports
pin VDD m3 [expr {$cs_left + 20.0}] $vdd_bottom [expr {$cs_left + 22.0}] $vdd_top
pin VSS m3 [expr {$cs_left + 20.0}] $vss_bottom [expr {$cs_left + 22.0}] $vss_top
pin OUTN m3 [expr {$cs_left + 20.0}] [lindex [get $mc2 drain] 0] [expr {$cs_left + 22.0}] [lindex [get $mba drain] 1]
pin OUTP m3 [expr {[get $m1 x2] + 2.5}] $outp_y [expr {[get $m1 x2] + 4.5}] [lindex [get $m1 drain] 1]
pin RFIN m5 {*}$rfin_stack
pin VBCG m6 {*}$vbcg_stack
pin VBCC m6 {*}$vbcc_stack
pin VBP m3 {*}$vbp_stack
pin VBT m2 [expr {[get $rtf x1] - 0.3}] [lindex [get $rtf top] 0] [expr {[get $rtf x2] + 0.3}] [lindex [get $rtf top] 1]
pin VBCS m2 [expr {[get $rb2 x1] - 0.3}] [lindex [get $rb2 top] 0] [expr {[get $rb2 x2] + 0.3}] [lindex [get $rb2 top] 1]

# Write the GDS. Magic leaves EXTBlock out of the rppd cells, and neither the
# kit's DRC nor LVS finds an rppd without it, so it is added to the top cell.
select top cell
file mkdir [file dirname $output]
gds write $output
add_boxes $output lna_core {111 0} $resistors
puts "wrote $output with EXTBlock over [llength $resistors] rppd"
quit -noprompt

# lufbalun core layout

# Device sizes (um), as in the schematic
set size(m1)    {w 160 l 0.13 nf 40}
set size(mt)    {w 120 l 0.5 nf 40}
set size(r1)    {w 4 l 3.55}
set size(rt)    {w 10 l 1}
set size(rtf)   {w 0.5 l 18}
set size(ctf)   36.5
set size(cg)    57.74
set size(mcg)   {w 48 l 0.13 nf 12}
set size(cca)   36.88
set size(ccb)   25.3
set size(rb2a)  {w 0.5 l 31.6}
set size(rb2b)  {w 0.5 l 23.4}
set size(m2a)   {w 204 l 0.13 nf 68}
set size(m2b)   {w 96 l 0.13 nf 32}
set size(mc2)   {w 440 l 0.13 nf 100}
set size(ccc)   51.6
set size(mb)    {w 32 l 0.25 nf 8}
set size(shunt) {w 20 l 0.13 nf 5}
set size(shuntp) {w 32 l 0.13 nf 8}
set size(cd)    18.26
set size(rd)    {w 1 l 3.85}
set size(ctrim) 5.42
set size(ctl)   11.8
set size(csh)   51.64
set size(trim)  {w 32 l 0.13 nf 8}
set size(insw)  {w 8 l 0.13 nf 2}
set size(gl1n)  {w 2 l 0.13 nf 1}
set size(gl1p)  {w 4 l 0.13 nf 1}
set size(gl2n)  {w 1 l 0.13 nf 1}
set size(gl2p)  {w 2 l 0.13 nf 1}
set size(gl3n)  {w 2 l 0.13 nf 1}
set size(gl3p)  {w 4 l 0.13 nf 1}
set size(fn)    {w 1 l 0.13 nf 1}
set size(fp)    {w 2 l 0.13 nf 1}
set size(fd)    {w 1 l 0.13 nf 1}

# Floorplan (um)
set cs_left     26.0
set lane        6.0
set split_gap   0.8
set stack_gap   0.95
set well_gap    1.0
set strap       0.6
set bleed_gap   1.0
set shunt_gap   0.8
set load_pitch  5.5
set cap_gap     2.0
set stack_size  1.6
set cell_left   0.0
set vss_top     -1.3
set vss_bottom  -4.6
set switch_row  8.2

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
proc place {name cell x y {turn 0}} {
    box values 0 0 0 0
    getcell $cell child ll parent [format %.3f $x] [format %.3f $y]
    identify $name
    select cell $name
    if {$turn} {
        rotate $turn
    }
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

proc band {part key index} {
    return [lindex [dict get $part $key] $index]
}

# Place a MOS row by the lower left corner of its diffusion, with the gate
# contacts on one side, the drains at the top for NMOS and at the bottom for
# PMOS. Returns the diffusion, the stripe span, the M2 plate bands and the
# gate strap band. Cover full with vias full puts vias along whole stripes,
# for the small devices that are wired stripe by stripe.
proc mos {name kind size gate x0 y0 {cover short} {vias ends}} {
    global pad extension well_surround stripe_inset bar_inset strap
    dict with size {}
    set finger [expr {double($w) / $nf}]
    set top [expr {$gate eq "top"}]
    set pmos [string match *pmos $kind]
    # A leading + or - anchors the vias at the bottom or top end of each stripe
    if {$vias eq "full"} {
        lassign {100 100} drain source
    } else {
        lassign [expr {$pmos ? {+40 -40} : {-40 +40}}] drain source
    }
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

# Width of a MOS row's diffusion
proc row_width {size} {
    dict with size {}
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# M2 spans of a single-finger device's stripes, drain on the left
proc drain_of {x} {return [list [expr {$x + 0.005}] [expr {$x + 0.295}]]}
proc source_of {x} {return [list [expr {$x + 0.515}] [expr {$x + 0.805}]]}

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

# Place an rppd lying along x by its left end and centre line, and return
# its pads as left and right spans with the pad band
proc rppd_flat {name size x cy} {
    global resistors
    dict with size {}
    set cell [device rppd w $w l $l bar 0 guard 0 doports 0]
    set length [expr {$l + 0.86}]
    place $name $cell $x [expr {$cy - $w / 2.0}] 90
    lappend resistors [list [expr {$x - 0.18}] [expr {$cy - $w / 2.0 - 0.18}] \
        [expr {$x + $length + 0.18}] [expr {$cy + $w / 2.0 + 0.18}]]
    set half [expr {$w / 2.0 - 0.07}]
    return [dict create y1 [expr {$cy - $half}] y2 [expr {$cy + $half}] \
        left [list [expr {$x + 0.005}] [expr {$x + 0.375}]] \
        right [list [expr {$x + $length - 0.375}] [expr {$x + $length - 0.005}]]]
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

# Place the CS column: M2A and M2B side by side, MC2 over them, and the
# bleed row over MC2 with the five OUTN shunts at its left end. Each upper
# device has its gate strap inside the node that it shares with the device
# below, so that no strap runs under OUTP or OUTN.
puts "placing devices"
set m2a [mos xm2a sg13_lv_nmos $size(m2a) bottom $cs_left 0 full]
set m2b [mos xm2b sg13_lv_nmos $size(m2b) bottom [expr {[get $m2a x2] + $split_gap}] 0 full]
set mc2 [mos xmc2 sg13_lv_nmos $size(mc2) bottom $cs_left [expr {[get $m2a y2] + $stack_gap}]]
set cs_right [get $m2b x2]
set bleed_width [row_width $size(mb)]
set bleed_left [expr {($cs_left + [get $mc2 x2] - 3 * $bleed_width - 2 * $bleed_gap) / 2.0}]
set row_bottom [expr {[get $mc2 y2] + $well_gap}]
foreach unit {a b c} index {0 1 2} {
    set mb$unit [mos xmbn$unit sg13_lv_pmos $size(mb) top \
        [expr {$bleed_left + $index * ($bleed_width + $bleed_gap)}] $row_bottom]
}
set shunt_width [row_width $size(shunt)]
set shunts {}
set index 0
foreach unit {a b c d e} {
    set x [expr {$bleed_left - $bleed_gap - ($index + 1) * $shunt_width - $index * $shunt_gap}]
    lappend shunts [mos xmsn$unit sg13_lv_pmos $size(shunt) top $x $row_bottom]
    incr index
}
set shunt_first [lindex $shunts end]
set shunt_last [lindex $shunts 0]
set row_left [get $shunt_first x1]

# Place the CG column: M1 in the row of M2, MT under it
set cg_left [expr {$cs_right + $lane}]
set mt_width [row_width $size(mt)]
set m1_width [row_width $size(m1)]
set m1 [mos xm1 sg13_lv_nmos $size(m1) bottom [expr {$cg_left + ($mt_width - $m1_width) / 2.0}] 0]
set mt [mos xmt sg13_lv_nmos $size(mt) bottom $cg_left \
    [expr {[get $m1 y1] - $stack_gap - [dict get $size(mt) w] / double([dict get $size(mt) nf])}]]
set cg_right [get $mt x2]

set vdd_bottom [expr {[band $mba gate 1] + 0.22}]
set vdd_top [expr {$vdd_bottom + 5.0}]
set top_row [expr {$vdd_top + $switch_row}]

# The gain lines run over the VDD strap, GLS on M4 and GLD and GLB on M5,
# with the M4 part of the strap above GLS
set gls_line [list [expr {$vdd_bottom + 0.3}] [expr {$vdd_bottom + 0.9}]]
set gld_line [list [expr {$vdd_bottom + 1.3}] [expr {$vdd_bottom + 1.9}]]
set glb_line [list [expr {$vdd_bottom + 2.3}] [expr {$vdd_bottom + 2.9}]]
set vdd_m4_bottom [expr {[lindex $gls_line 1] + 0.7}]

# Run each gate strap out to the place of its via stack
lassign [get $m2a gate] y1 y2
rect m1 [expr {$cs_left - 3.6}] $y1 [get $m2a g2] $y2
set g2a_stack [list [expr {$cs_left - 3.6}] $y1 [expr {$cs_left - 2.0}] [expr {$y1 + $stack_size}]]
set g2b_stack [list [expr {$cs_right + 0.6}] $y1 [expr {$cs_right + 0.6 + $stack_size}] [expr {$y1 + $stack_size}]]
rect m1 [get $m2b g1] $y1 [lindex $g2b_stack 2] $y2
set lane_tap [expr {[lindex $g2b_stack 2] + 0.6}]

lassign [get $mc2 gate] y1 y2
rect m1 [expr {$cs_left - 5.2}] $y1 [get $mc2 g2] $y2
set vbcc_stack [list [expr {$cs_left - 5.2}] $y1 [expr {$cs_left - 3.6}] [expr {$y1 + $stack_size}]]

lassign [get $mba gate] y1 y2
set vbp_stack [list [lindex $g2b_stack 0] [expr {$y2 - 0.3 - $stack_size}] [lindex $g2b_stack 2] [expr {$y2 - 0.3}]]
rect m1 [get $mba g1] $y1 [lindex $vbp_stack 2] $y2

lassign [get $m1 gate] y1 y2
set vbcg_stack [list [expr {[get $m1 x2] + 0.4}] $y1 [expr {[get $m1 x2] + 0.4 + $stack_size}] [expr {$y1 + $stack_size}]]
rect m1 [get $m1 g1] $y1 [lindex $vbcg_stack 2] $y2

lassign [get $mt gate] y1 y2
rect m1 [get $mt g1] $y1 [expr {$cg_right + 3.6}] $y2
set vbtf_stack [list [expr {$cg_right + 0.5}] [expr {$y2 - $stack_size}] [expr {$cg_right + 2.1}] $y2]

# Draw the CS VSS strap, its tap row under M2 and the M2 sources down to it
puts "wiring the CS column"
lassign [get $m2a source] y1 y2
rect m2 [get $m2a s1] $vss_bottom [get $m2b s2] $y2
rect m1 $cell_left $vss_bottom $lane_tap [expr {[band $m2a gate 0] - 0.6}]
rect m2 $cell_left $vss_bottom $lane_tap $vss_top
rect m3 $cell_left $vss_bottom $cs_right $vss_top
ptap 2.5 [expr {$vss_top - 0.7}] [expr {$cs_right - 0.5}] [expr {$vss_top - 0.38}]
via 1 $cs_left [expr {$vss_bottom + 0.3}] [expr {$cs_right - 0.3}] [expr {$vss_top - 1.0}]
via 2 $cs_left [expr {$vss_bottom + 0.3}] [expr {$cs_right - 0.3}] [expr {$vss_top - 0.3}]

# Join the M2 drains to the MC2 sources in CASC
rect m2 [get $m2a s1] [band $m2a drain 0] [get $m2b s2] [band $mc2 source 1]

# Join the MC2, bleed and shunt drains in OUTN, lifted to M3 over MC2
lassign [list [band $mc2 drain 0] [band $mba drain 1]] y1 y2
rect m2 [get $mc2 s1] $y1 [get $mc2 s2] $y2
rect m2 [get $shunt_first s1] [band $mba drain 0] [get $mc2 s1] $y2
rect m3 [get $mc2 s1] $y1 [get $mc2 s2] $y2
via 2 [expr {[get $mc2 s1] + 0.2}] [expr {$y1 + 0.1}] [expr {[get $mc2 s2] - 0.2}] [expr {$y2 - 0.1}]

# Draw the well of the bleed row, its tie and the sources up to the VDD strap
rect nwell [expr {$row_left - 1.0}] [expr {[get $mc2 y2] + 0.5}] [expr {[get $mbc x2] + 1.0}] [expr {$vdd_bottom + 0.8}]
ntap [expr {$row_left - 0.4}] [expr {$vdd_bottom + 0.07}] [expr {[get $mbc x2] + 0.4}] [expr {$vdd_bottom + 0.39}]
rect m1 [expr {$row_left - 0.45}] [expr {$vdd_bottom + 0.07}] [expr {[get $mbc x2] + 0.45}] $vdd_top
rect m2 [get $shunt_first s1] [band $mba source 0] [get $mbc s2] $vdd_top
via 1 $row_left [expr {$vdd_bottom + 0.5}] [get $mbc x2] [expr {$vdd_top - 0.3}]

# Strap the shunt gates in GLS out to the control block
set x_gl3 15.0
lassign [get $mba gate] y1 y2
set gls_strap [list $y1 $y2]
rect m1 $x_gl3 $y1 [get $shunt_last g2] $y2

# Draw the VDD strap on M2 and M3 over both columns and the control block
set vdd_left 2.5
foreach layer {m2 m3} {
    rect $layer $vdd_left $vdd_bottom $cg_right $vdd_top
}
via 2 $row_left [expr {$vdd_bottom + 0.3}] [expr {$cg_right - 0.5}] [expr {$vdd_top - 0.3}]

# Join the M1 sources to the MT drains in RFIN, with a stack on the lane side
puts "wiring the CG column"
rect m2 [get $mt s1] [band $mt drain 0] [get $mt s2] [band $mt drain 1]
rect m2 [get $mt s1] [band $mt drain 0] [get $m1 s2] [band $m1 source 1]
set rfin_stack [list [expr {$cg_left + 0.3}] [expr {[band $mt drain 0] + 0.1}] \
    [expr {$cg_left + 2.3}] [expr {[band $m1 source 1] - 0.1}]]
stack 2 6 {*}$rfin_stack

# Lift the M1 drains to OUTP on M3
lassign [get $m1 drain] outp_y y2
via 2 [expr {[get $m1 s1] + 0.2}] [expr {$outp_y + 0.1}] [expr {[get $m1 s2] - 0.2}] [expr {$y2 - 0.1}]

# Place RT under MT and take the MT sources down to it in TAILS
set rt [rppd xrt $size(rt) [expr {($cg_left + $cg_right) / 2.0}] [expr {[band $mt gate 0] - 1.23}]]
rect m2 [get $mt s1] [band $mt source 0] [get $mt s2] [band $mt source 1]
rect m2 [get $rt x1] [band $rt top 0] [get $rt x2] [band $mt source 1]

# Place RTF from VBTF up to the VBT pin, CTRIM beside it and CTL over CTRIM
set rtf [rppd xrtf $size(rtf) [expr {$cg_right + 3.4}] \
    [expr {[band $mt gate 0] + [dict get $size(rtf) l] / 2.0 + 0.1}]]
rect m1 [expr {[get $rtf x1] - 0.2}] [band $rtf bottom 0] [expr {[get $rtf x2] + 0.2}] [band $mt gate 1]
rect m2 [expr {[get $rtf x1] - 0.3}] [band $rtf bottom 0] [expr {[get $rtf x2] + 0.3}] [band $rtf bottom 1]
set ctrim [mim xctrim $size(ctrim) [expr {[get $rtf x2] + 1.8}] 0.0]
set ctl [mim xctl $size(ctl) [get $ctrim x1] [expr {[get $ctrim y2] + 1.2}]]

# Place the low-gain trim switch beside CTL, TRIML up to CTL's bottom plate
# and its source out to the VSS spine
set mtl [mos xmtl sg13_lv_nmos $size(trim) bottom [expr {[get $ctl x2] + 0.8}] [expr {[get $ctl y1] + 2.0}] full]
set triml_stack [list [get $mtl x1] [expr {[get $mtl y2] + 0.4}] [expr {[get $mtl x1] + $stack_size}] [expr {[get $mtl y2] + 0.4 + $stack_size}]]
rect m2 [get $mtl s1] [band $mtl drain 0] [get $mtl s2] [lindex $triml_stack 3]
rect m2 [get $mtl s1] [lindex $triml_stack 1] [lindex $triml_stack 2] [lindex $triml_stack 3]
stack 2 5 {*}$triml_stack
rect m5 [expr {[get $ctl x2] - 0.5}] [lindex $triml_stack 1] [lindex $triml_stack 2] [lindex $triml_stack 3]
set mtl_vss [list [expr {[get $mtl x2] + 0.5}] [band $mtl source 0] [expr {[get $mtl x2] + 0.5 + $stack_size}] [expr {[band $mtl source 0] + $stack_size}]]
rect m2 [get $mtl s1] [band $mtl source 0] [lindex $mtl_vss 2] [band $mtl source 1]
stack 2 5 {*}$mtl_vss
ptap [expr {[get $mtl x2] + 0.6}] [get $mtl y1] [expr {[get $mtl x2] + 0.92}] [expr {[get $mtl y2] - 1.0}]
via 1 [expr {[get $mtl x2] + 0.56}] [get $mtl y1] [expr {[get $mtl x2] + 0.96}] [band $mtl source 1]
set cell_right [expr {[lindex $mtl_vss 2] + 2.6}]
set spine [expr {$cell_right - 2.0}]
rect m5 [lindex $mtl_vss 0] [lindex $mtl_vss 1] $spine [lindex $mtl_vss 3]

# Draw the CG VSS strap under RT, joined to the CS strap by a tap column in the lane
set cg_vss_top [expr {[band $rt bottom 0] - 0.6}]
set cg_vss_bottom [expr {$cg_vss_top - 3.5}]
rect m2 [get $rt x1] $cg_vss_top [get $rt x2] [band $rt bottom 1]
foreach layer {m1 m2 m3} {
    rect $layer [expr {$cs_right + 0.6}] $cg_vss_bottom $cell_right $cg_vss_top
}
ptap $cg_left [expr {$cg_vss_top - 0.6}] $cg_right [expr {$cg_vss_top - 0.28}]
via 1 $cg_left [expr {$cg_vss_bottom + 0.3}] [expr {$cell_right - 0.3}] [expr {$cg_vss_top - 0.9}]
via 2 $cg_left [expr {$cg_vss_bottom + 0.3}] [expr {$cell_right - 0.3}] [expr {$cg_vss_top - 0.3}]
rect m1 $lane_tap $cg_vss_bottom [expr {$cg_left - 0.6}] [get $m1 y2]
rect m2 $lane_tap $cg_vss_bottom [expr {$cg_left - 0.6}] $vss_top
ptap [expr {$lane_tap + 0.6}] [expr {$cg_vss_bottom + 0.5}] [expr {$cg_left - 1.2}] [expr {[get $m1 y2] - 0.3}]

# Place the load row over M1: a dummy, R2a to R2c, R1 and a dummy
puts "wiring the loads"
set loads {}
foreach name {xrdum1 xr2a xr2b xr2c xr1 xrdum2} index {0 1 2 3 4 5} {
    lappend loads [rppd $name $size(r1) [expr {$cg_left + 2.5 + $index * $load_pitch}] [expr {$vdd_bottom - 1.8}]]
}
foreach load $loads {
    rect m2 [get $load x1] [band $load top 0] [get $load x2] $vdd_bottom
}

# Run OUTN on M3 to the R2 units
set outn_pad [get [lindex $loads 1] bottom]
rect m3 [get $mc2 s1] [expr {[lindex $outn_pad 0] - 0.4}] [get [lindex $loads 3] x2] [lindex $outn_pad 1]
foreach load [lrange $loads 1 3] {
    via 2 [expr {[get $load x1] + 0.1}] [expr {[band $load bottom 0] + 0.045}] \
        [expr {[get $load x2] - 0.1}] [expr {[band $load bottom 1] - 0.045}]
}

# Run OUTP on M3 up to R1 and over to CTRIM
set r1 [lindex $loads 4]
rect m3 [get $m1 s1] $outp_y [expr {[get $ctrim x1] - 1.6}] $y2
rect m3 [expr {[get $r1 x1] - 0.2}] $outp_y [expr {[get $r1 x2] + 0.2}] [band $r1 bottom 1]
via 2 [expr {[get $r1 x1] + 0.1}] [expr {[band $r1 bottom 0] + 0.045}] \
    [expr {[get $r1 x2] - 0.1}] [expr {[band $r1 bottom 1] - 0.045}]

# Tie both ends of each dummy to VDD
foreach load [list [lindex $loads 0] [lindex $loads 5]] side {-1 1} {
    set outer [expr {$side < 0 ? [get $load x1] - 0.8 : [get $load x2] + 0.8}]
    set inner [expr {$side < 0 ? [get $load x1] : [get $load x2]}]
    rect m2 [expr {min($outer, $inner)}] [band $load bottom 0] [expr {max($outer, $inner)}] $vdd_bottom
}

# Place the OUTP shunt between M1 and the last dummy, its drains down to the
# OUTP bar, its sources up to the dummy's VDD pad, its gate out to GLS
set dummy [lindex $loads 5]
set msp [mos xmsp sg13_lv_pmos $size(shuntp) bottom [expr {[get $dummy x2] - [row_width $size(shuntp)] + 0.3}] [expr {[get $m1 y2] + 0.95}]]
rect nwell [expr {[get $msp x1] - 0.8}] [expr {[get $msp y1] - 0.6}] [expr {[get $msp x2] + 0.8}] [expr {[get $msp y2] + 1.05}]
ntap [get $msp x1] [expr {[get $msp y2] + 0.4}] [get $msp x2] [expr {[get $msp y2] + 0.72}]
rect m2 [get $msp s1] [band $msp drain 0] [get $msp s2] [band $msp drain 1]
rect m3 [get $msp s1] $outp_y [get $msp s2] [band $msp drain 1]
via 2 [expr {[get $msp s1] + 0.2}] [expr {[band $msp drain 0] + 0.1}] [expr {[get $msp s2] - 0.2}] [expr {[band $msp drain 1] - 0.1}]
rect m2 [get $msp s1] [band $msp source 0] [expr {[get $dummy x2] + 0.8}] [band $dummy bottom 1]
via 1 [expr {[get $msp s1] + 0.1}] [expr {[get $msp y2] + 0.4}] [expr {[get $msp s2] - 0.1}] [expr {[get $msp y2] + 0.72}]
lassign [get $msp gate] y1 y2
set msp_stack [list [expr {$cg_right - 0.6}] $y1 [expr {$cg_right + 1.0}] [expr {$y1 + $stack_size}]]
rect m1 [get $msp g1] $y1 [lindex $msp_stack 2] $y2
stack 1 4 {*}$msp_stack

# Place the gain control block left of the bleed row: the inverter pair and
# the part B feed switches, NMOS gates up and PMOS gates down so that each
# pair meets in the channel between the rows
puts "placing the gain control"
set n_top 4.0
set p_bottom 8.0
set column [list 3.0 6.0 9.0 12.0 $x_gl3]
lassign $column x_gl1 x_gl2 x_f x_fd
set mgl1n [mos xmgl1n sg13_lv_nmos $size(gl1n) top $x_gl1 [expr {$n_top - 2.0}] full full]
set mgl2n [mos xmgl2n sg13_lv_nmos $size(gl2n) top $x_gl2 [expr {$n_top - 1.0}] full full]
set mfn [mos xmfn sg13_lv_nmos $size(fn) top $x_f [expr {$n_top - 1.0}] full full]
set mfd [mos xmfd sg13_lv_nmos $size(fd) top $x_fd [expr {$n_top - 1.0}] full full]
set mgl1p [mos xmgl1p sg13_lv_pmos $size(gl1p) bottom $x_gl1 $p_bottom full full]
set mgl2p [mos xmgl2p sg13_lv_pmos $size(gl2p) bottom $x_gl2 $p_bottom full full]
set mgl3n [mos xmgl3n sg13_lv_nmos $size(gl3n) top $x_gl3 [expr {$n_top - 2.0}] full full]
set mgl3p [mos xmgl3p sg13_lv_pmos $size(gl3p) bottom $x_gl3 $p_bottom full full]
set mfp [mos xmfp sg13_lv_pmos $size(fp) bottom $x_f $p_bottom full full]

set n_gate [list [expr {$n_top + 0.14}] [expr {$n_top + 0.74}]]
set p_gate [list [expr {$p_bottom - 0.74}] [expr {$p_bottom - 0.14}]]
set glb_row {5.0 5.4}
set gld_row {6.2 6.6}

# Draw the gate straps
foreach x $column {
    rect m1 [expr {$x + 0.15}] [lindex $n_gate 0] [expr {$x + 0.66}] [lindex $n_gate 1]
}
foreach x [list $x_gl1 $x_gl2 $x_f $x_gl3] {
    rect m1 [expr {$x + 0.15}] [lindex $p_gate 0] [expr {$x + 0.66}] [lindex $p_gate 1]
}

# Draw the rails: NMOS sources down to the VSS strap, PMOS sources up to VDD
rect nwell 2.4 [expr {$p_bottom - 0.5}] [expr {$x_gl3 + 1.4}] [expr {[get $mgl1p y2] + 1.3}]
set tie_row [list [expr {[get $mgl1p y2] + 0.6}] [expr {[get $mgl1p y2] + 0.92}]]
ntap [expr {$x_gl1 + 0.1}] [lindex $tie_row 0] [expr {$x_gl3 + 0.7}] [lindex $tie_row 1]
foreach x [list $x_gl1 $x_gl2 $x_fd] {
    lassign [source_of $x] x1 x2
    rect m2 $x1 [expr {$vss_top - 0.2}] $x2 [expr {$n_top - 0.1}]
}
foreach x [list $x_gl1 $x_gl2 $x_gl3] {
    lassign [source_of $x] x1 x2
    rect m2 $x1 [expr {$p_bottom + 0.1}] $x2 [expr {$vdd_bottom + 0.2}]
    via 1 [expr {$x1 + 0.045}] [lindex $tie_row 0] [expr {$x2 - 0.045}] [lindex $tie_row 1]
}

# Join the inverter drains: GLB in the first column, GLD in the second and
# GLS in the last, up to the shunt strap
lassign [drain_of $x_gl1] x1 x2
rect m2 $x1 [expr {[get $mgl1n y1] + 0.1}] $x2 [expr {[get $mgl1p y2] - 0.1}]
via 2 [expr {$x1 + 0.045}] [lindex $glb_row 0] [expr {$x2 - 0.045}] [lindex $glb_row 1]
lassign [drain_of $x_gl3] x1 x2
rect m2 $x1 [expr {[get $mgl3n y1] + 0.1}] $x2 [expr {[lindex $gls_strap 1] - 0.1}]
via 1 [expr {$x1 + 0.045}] [expr {[lindex $gls_strap 0] + 0.1}] [expr {$x2 - 0.045}] [expr {[lindex $gls_strap 1] - 0.1}]
set gls_riser [list $x1 [expr {$x1 + 0.6}] [expr {[lindex $tie_row 1] + 0.1}] [expr {[lindex $tie_row 1] + 0.5}]]
stack 2 4 $x1 [lindex $gls_riser 2] $x2 [lindex $gls_riser 3]

# Take the GLS inverter's source down to the VSH pin
lassign [source_of $x_gl3] x1 x2
rect m2 $x1 0.9 $x2 [expr {$n_top - 0.1}]
lassign [drain_of $x_gl2] x1 x2
rect m2 $x1 [expr {[get $mgl2n y1] + 0.1}] $x2 [expr {[get $mgl2p y2] - 0.1}]
via 2 [expr {$x1 + 0.045}] [lindex $gld_row 0] [expr {$x2 - 0.045}] [lindex $gld_row 1]

# Join the inverter gates: GL in the first column, GLB in the second, GLD
# in the last
rect m1 [expr {$x_gl1 + 0.15}] [lindex $n_gate 0] [expr {$x_gl1 + 0.66}] [lindex $p_gate 1]
rect m1 [expr {$x_gl2 + 0.15}] [lindex $n_gate 0] [expr {$x_gl2 + 0.66}] [lindex $p_gate 1]
rect m1 [expr {$x_gl3 + 0.15}] [lindex $n_gate 0] [expr {$x_gl3 + 0.66}] [lindex $p_gate 1]
rect m1 [expr {$x_gl3 + 0.15}] [lindex $gld_row 0] [expr {$x_gl3 + 1.85}] [lindex $gld_row 1]
stack 1 3 [expr {$x_gl3 + 1.2}] [lindex $gld_row 0] [expr {$x_gl3 + 1.8}] [lindex $gld_row 1]
rect m1 [expr {$x_gl2 + 0.15}] [lindex $glb_row 0] [expr {$x_gl2 + 1.85}] [lindex $glb_row 1]
set glb_riser [list [expr {$x_gl2 + 1.2}] [expr {$x_gl2 + 1.8}]]
stack 1 4 [lindex $glb_riser 0] [lindex $glb_row 0] [lindex $glb_riser 1] [lindex $glb_row 1]

# Take the feed switch gates to their lines
rect m1 [expr {$x_f + 0.15}] [lindex $n_gate 0] [expr {$x_f + 1.6}] [lindex $n_gate 1]
stack 1 3 [expr {$x_f + 1.2}] [lindex $n_gate 0] [expr {$x_f + 1.6}] [lindex $n_gate 1]
rect m3 [expr {$x_f + 1.2}] [lindex $n_gate 0] [expr {$x_f + 1.6}] [lindex $glb_row 1]
rect m1 [expr {$x_f + 0.15}] [lindex $p_gate 0] [expr {$x_f + 1.6}] [lindex $p_gate 1]
stack 1 3 [expr {$x_f + 1.2}] [lindex $p_gate 0] [expr {$x_f + 1.6}] [lindex $p_gate 1]
rect m3 [expr {$x_f + 1.2}] [lindex $gld_row 0] [expr {$x_f + 1.6}] [lindex $p_gate 1]
rect m1 [expr {$x_fd + 0.15}] [lindex $n_gate 0] [expr {$x_fd + 1.6}] [lindex $n_gate 1]
stack 1 3 [expr {$x_fd + 1.2}] [lindex $n_gate 0] [expr {$x_fd + 1.6}] [lindex $n_gate 1]
rect m3 [expr {$x_fd + 1.2}] [lindex $n_gate 0] [expr {$x_fd + 1.6}] [lindex $gld_row 1]

# Run GLB and GLD across the block on M3 and up to their lines
set gld_riser {4.4 5.0}
rect m3 [lindex $glb_riser 0] [lindex $glb_row 0] [expr {$x_f + 1.6}] [lindex $glb_row 1]
rect m3 $x_gl1 [lindex $glb_row 0] [lindex $glb_riser 1] [lindex $glb_row 1]
rect m3 [lindex $gld_riser 0] [lindex $gld_row 0] [expr {$x_gl3 + 1.8}] [lindex $gld_row 1]
via 3 [lindex $gld_riser 0] [lindex $gld_row 0] [lindex $gld_riser 1] [lindex $gld_row 1]
rect m4 [lindex $gld_riser 0] [lindex $gld_row 0] [lindex $gld_riser 1] [lindex $gld_line 1]
via 4 [lindex $gld_riser 0] [lindex $gld_line 0] [lindex $gld_riser 1] [lindex $gld_line 1]
rect m4 [lindex $glb_riser 0] [lindex $glb_row 0] [lindex $glb_riser 1] [lindex $glb_line 1]
via 4 [lindex $glb_riser 0] [lindex $glb_line 0] [lindex $glb_riser 1] [lindex $glb_line 1]

# Join the feed switches: VBCS on the drains, FEEDB on the sources and on
# the VSS switch's drain
lassign [drain_of $x_f] x1 x2
rect m2 $x1 0.2 $x2 [expr {[get $mfp y2] - 0.1}]
rect m2 [expr {$x1 - 0.6}] 0.2 $x2 0.8
set vbcs_riser [list [expr {$x1 - 0.6}] $x2]
stack 2 4 [lindex $vbcs_riser 0] 0.25 [lindex $vbcs_riser 1] 0.75
lassign [source_of $x_f] x1 x2
rect m2 $x1 1.2 $x2 [expr {[get $mfp y2] - 0.1}]
rect m2 $x1 1.2 [lindex [drain_of $x_fd] 1] 1.7
lassign [drain_of $x_fd] x1 x2
rect m2 $x1 1.2 $x2 [expr {$n_top - 0.1}]
set feedb_riser [list [expr {$x_f + 1.4}] [expr {$x_f + 2.2}]]
stack 2 4 [lindex $feedb_riser 0] 1.2 [lindex $feedb_riser 1] 1.7

# Place RB2B and RB2A along x under the CS VSS strap, each with its gate end
# under the gate stack of its part, RB2B's feed end and RB2A's bias end
# reached from the control block on M4
set rb2b_y [expr {$vss_bottom - 1.5}]
set rb2a_y [expr {$rb2b_y - 1.6}]
set rb2b [rppd_flat xrb2b $size(rb2b) [expr {[lindex $g2b_stack 0] - [dict get $size(rb2b) l] - 0.86}] $rb2b_y]
set rb2a [rppd_flat xrb2a $size(rb2a) [expr {[lindex $g2a_stack 2] - 0.35}] $rb2a_y]
set g2b_foot [list [expr {[lindex $g2b_stack 0] + 0.2}] [expr {$rb2b_y - 0.8}] [expr {[lindex $g2b_stack 2] + 0.2}] [expr {$rb2b_y + 0.8}]]
rect m1 [band $rb2b right 0] [get $rb2b y1] [lindex $g2b_foot 2] [get $rb2b y2]
rect m1 {*}$g2b_foot
rect m2 [band $rb2b right 0] [expr {$rb2b_y - 0.2}] [lindex $g2b_foot 2] [expr {$rb2b_y + 0.2}]
stack 1 6 {*}$g2b_foot
set g2a_foot [list [expr {[lindex $g2a_stack 0] - 0.55}] [expr {$rb2a_y - 0.8}] [expr {[lindex $g2a_stack 2] - 0.55}] [expr {$rb2a_y + 0.8}]]
rect m1 [lindex $g2a_foot 0] [get $rb2a y1] [band $rb2a left 1] [get $rb2a y2]
rect m1 {*}$g2a_foot
rect m2 [lindex $g2a_foot 0] [expr {$rb2a_y - 0.2}] [band $rb2a left 1] [expr {$rb2a_y + 0.2}]
stack 1 6 {*}$g2a_foot

set feedb_line [list [expr {$rb2b_y - 0.25}] [expr {$rb2b_y + 0.25}]]
lassign [get $rb2b left] x1 x2
via 1 [expr {$x1 + 0.08}] [expr {$rb2b_y - 0.1}] [expr {$x2 - 0.08}] [expr {$rb2b_y + 0.1}]
rect m2 [expr {$x1 - 0.1}] [lindex $feedb_line 0] [expr {$x2 + 0.1}] [lindex $feedb_line 1]
stack 2 4 [expr {$x1 - 0.1}] [lindex $feedb_line 0] [expr {$x2 + 0.1}] [lindex $feedb_line 1]
rect m4 [lindex $feedb_riser 0] [lindex $feedb_line 0] [expr {$x2 + 0.1}] [lindex $feedb_line 1]
rect m4 [lindex $feedb_riser 0] [lindex $feedb_line 0] [lindex $feedb_riser 1] 1.7

set vbcs_line [list [expr {$rb2a_y - 1.95}] [expr {$rb2a_y - 1.45}]]
lassign [get $rb2a right] x1 x2
via 1 [expr {$x1 + 0.08}] [expr {$rb2a_y - 0.1}] [expr {$x2 - 0.08}] [expr {$rb2a_y + 0.1}]
rect m2 [expr {$x1 - 0.1}] [lindex $vbcs_line 0] [expr {$x2 + 0.1}] [expr {$rb2a_y + 0.2}]
stack 2 4 [expr {$x1 - 0.1}] [lindex $vbcs_line 0] [expr {$x2 + 0.1}] [lindex $vbcs_line 1]
rect m4 [lindex $vbcs_riser 0] [lindex $vbcs_line 0] [expr {$x2 + 0.1}] [lindex $vbcs_line 1]
rect m4 [lindex $vbcs_riser 0] [lindex $vbcs_line 0] [lindex $vbcs_riser 1] 0.75

# Stack the gate lines up to the metal that they leave on
stack 1 6 {*}$g2a_stack
stack 1 6 {*}$g2b_stack
stack 1 6 {*}$vbcc_stack
stack 1 3 {*}$vbp_stack
stack 1 6 {*}$vbcg_stack
stack 1 6 {*}$vbtf_stack

# Place the capacitors: decoupling and dummy loads over the band, the gate
# couplings in a column at the lower left with their bottom plates on RFIN,
# the input shunt beside them and CTF at the lower right
puts "placing capacitors"
set ccc [mim xccc $size(ccc) $cell_left $top_row]
set cd1 [mim xcd1 $size(cd) [expr {[get $ccc x2] + 4.2}] $top_row]
set cd2 [mim xcd2 $size(cd) [get $cd1 x1] [expr {[get $cd1 y2] + $cap_gap}]]
set cg [mim xcg $size(cg) [expr {[get $cd1 x2] + $cap_gap}] $top_row]
set ccb_side [expr {$size(ccb) + 1.2}]
set cca_side [expr {$size(cca) + 1.2}]
set ccb [mim xccb $size(ccb) 6.0 [expr {$vss_bottom - 8.0 - $ccb_side}]]
set cca [mim xcca $size(cca) 6.0 [expr {[get $ccb y1] - $cap_gap - $cca_side}]]
set csh_side [expr {$size(csh) + 1.2}]
set csh [mim xcsh $size(csh) [expr {[get $cca x2] + 5.0}] [expr {$vss_bottom - 11.6 - $csh_side}]]
set ctf_side [expr {$size(ctf) + 1.2}]
set ctf [mim xctf $size(ctf) [expr {[get $csh x2] + 7.0}] [expr {$cg_vss_bottom - $cap_gap - $ctf_side}]]

# Place the CG gate switch under CG: CGSW up to the bottom plate, the
# sources down to the VSS band, the gate up from GLB
set band_bottom [expr {$vdd_top + 0.1}]
set band_top [expr {$vdd_top + 1.4}]
set mcg [mos xmcg sg13_lv_nmos $size(mcg) bottom [expr {[get $cg x1] + 1.0}] [expr {$band_top + 1.9}]]
rect m2 [get $mcg s1] [band $mcg drain 0] [get $mcg s2] [band $mcg drain 1]
stack 2 5 [expr {[get $mcg s1] + 0.2}] [expr {[band $mcg drain 0] + 0.1}] [expr {[get $mcg s2] - 0.2}] [expr {[band $mcg drain 1] - 0.1}]
rect m5 [get $mcg s1] [band $mcg drain 0] [get $mcg s2] [expr {$top_row + 0.5}]
set mcg_vss [list [expr {[get $mcg x1] - 1.8}] [expr {$band_bottom + 0.2}] [expr {[get $mcg x1] - 0.2}] [expr {$band_top - 0.1}]]
rect m2 [lindex $mcg_vss 0] [band $mcg source 0] [get $mcg s2] [band $mcg source 1]
rect m2 {*}[lrange $mcg_vss 0 2] [band $mcg source 1]
stack 2 5 {*}$mcg_vss
set mcg_tie [list [expr {$band_top + 0.3}] [expr {$band_top + 0.62}]]
ptap [get $mcg x1] [lindex $mcg_tie 0] [get $mcg x2] [lindex $mcg_tie 1]
rect m1 [lindex $mcg_vss 0] [lindex $mcg_tie 0] [get $mcg x1] [lindex $mcg_tie 1]
via 1 [expr {[lindex $mcg_vss 0] + 0.1}] [lindex $mcg_tie 0] [expr {[lindex $mcg_vss 2] - 0.1}] [lindex $mcg_tie 1]
lassign [get $mcg gate] y1 y2
set mcg_stack [list [expr {[get $mcg x2] + 0.5}] $y1 [expr {[get $mcg x2] + 0.5 + $stack_size}] [expr {$y1 + $stack_size}]]
rect m1 [get $mcg g1] $y1 [lindex $mcg_stack 2] $y2
stack 1 4 {*}$mcg_stack
set glb_up [list [lindex $mcg_stack 0] [expr {[lindex $mcg_stack 0] + 0.6}]]
rect m4 [lindex $glb_up 0] [lindex $glb_line 0] [lindex $glb_up 1] [lindex $mcg_stack 3]
via 4 [lindex $glb_up 0] [lindex $glb_line 0] [lindex $glb_up 1] [lindex $glb_line 1]
rect m5 [lindex $glb_riser 0] [lindex $glb_line 0] [lindex $glb_up 1] [lindex $glb_line 1]

# Draw the M4 part of the VDD strap around the GLB riser
rect m4 $row_left $vdd_m4_bottom [expr {[lindex $glb_up 0] - 0.6}] $vdd_top
rect m4 [expr {[lindex $glb_up 1] + 0.6}] $vdd_m4_bottom $cg_right $vdd_top
via 3 $row_left [expr {$vdd_m4_bottom + 0.3}] [expr {[lindex $glb_up 0] - 1.0}] [expr {$vdd_top - 0.3}]
via 3 [expr {[lindex $glb_up 1] + 1.0}] [expr {$vdd_m4_bottom + 0.3}] [expr {$cg_right - 0.5}] [expr {$vdd_top - 0.3}]

# Run GLS on M4 to the OUTP shunt, and GLD on M5 and then M4 past CTL to
# the trim switch and down the right side to the input shunt switch
rect m4 [lindex $gls_riser 0] [lindex $gls_riser 2] [lindex $gls_riser 1] [lindex $gls_line 1]
rect m4 [lindex $gls_riser 0] [lindex $gls_line 0] [lindex $msp_stack 2] [lindex $gls_line 1]
rect m4 [expr {[lindex $msp_stack 2] - 0.6}] [lindex $msp_stack 1] [lindex $msp_stack 2] [lindex $gls_line 1]
set gld_turn [list [expr {$cg_right + 1.4}] [expr {$cg_right + 2.0}]]
rect m5 [lindex $gld_riser 0] [lindex $gld_line 0] [lindex $gld_turn 1] [lindex $gld_line 1]
via 4 [lindex $gld_turn 0] [lindex $gld_line 0] [lindex $gld_turn 1] [lindex $gld_line 1]
set gld_drop [list [expr {[get $ctl x2] - 1.0}] [expr {[get $ctl x2] - 0.4}]]
set gld_low [list [expr {[get $ctf y2] + 0.4}] [expr {[get $ctf y2] + 1.0}]]
rect m4 [lindex $gld_turn 0] [lindex $gld_line 0] [lindex $gld_drop 1] [lindex $gld_line 1]
rect m4 [lindex $gld_drop 0] [lindex $gld_low 0] [lindex $gld_drop 1] [lindex $gld_line 1]
lassign [get $mtl gate] y1 y2
set mtl_stack [list [lindex $gld_drop 0] [expr {$y2 - $stack_size}] [expr {[lindex $gld_drop 0] + $stack_size}] $y2]
rect m1 [lindex $mtl_stack 0] $y1 [get $mtl g2] $y2
stack 1 4 {*}$mtl_stack

# Place the input shunt switch between CSH and CTF: SHUNT over to the CSH
# bottom plate, the source over to the CTF bottom plate (VSS)
set msh [mos xmsh sg13_lv_nmos $size(insw) top [expr {[get $csh x2] + 2.6}] [expr {[get $csh y2] - 6.0}] full]
set shunt_stack [list [expr {[get $csh x2] + 0.4}] [band $msh drain 0] [expr {[get $csh x2] + 0.4 + $stack_size}] [band $msh drain 1]]
rect m2 [lindex $shunt_stack 0] [band $msh drain 0] [get $msh s2] [band $msh drain 1]
stack 2 5 {*}$shunt_stack
rect m5 [expr {[get $csh x2] - 0.5}] [lindex $shunt_stack 1] [lindex $shunt_stack 2] [lindex $shunt_stack 3]
set msh_vss [list [expr {[get $ctf x1] - 0.4 - $stack_size}] [band $msh source 0] [expr {[get $ctf x1] - 0.4}] [band $msh source 1]]
rect m2 [get $msh s1] [band $msh source 0] [lindex $msh_vss 2] [band $msh source 1]
stack 2 5 {*}$msh_vss
rect m5 [lindex $msh_vss 0] [lindex $msh_vss 1] [expr {[get $ctf x1] + 0.5}] [lindex $msh_vss 3]
lassign [get $msh gate] y1 y2
set msh_stack [list [expr {[get $msh x2] + 0.4}] $y1 [expr {[get $msh x2] + 0.4 + 0.8}] [expr {$y1 + $stack_size}]]
rect m1 [get $msh g1] $y1 [lindex $msh_stack 2] $y2
stack 1 4 {*}$msh_stack
rect m4 [lindex $msh_stack 0] $y1 [lindex $msh_stack 2] [lindex $gld_low 1]
rect m4 [lindex $msh_stack 0] [lindex $gld_low 0] [lindex $gld_drop 1] [lindex $gld_low 1]

# Draw the VSS ring on M5 that ties the decoupling bottom plates
set band_right [expr {[get $ctl x1] - 1.0}]
rect m5 $cell_left $band_bottom $band_right $band_top
rect m5 [get $ccc x1] $band_top [get $ccc x2] [expr {$top_row + 0.5}]
rect m5 $cell_left $vss_bottom [expr {$cell_left + 2.0}] $band_top
stack 3 5 [expr {$cell_left + 0.2}] [expr {$vss_bottom + 0.3}] [expr {$cell_left + 1.8}] [expr {$vss_top - 0.3}]
rect m5 $spine $cg_vss_bottom $cell_right [lindex $mtl_vss 3]
stack 3 5 [expr {$spine + 0.2}] [expr {$cg_vss_bottom + 0.3}] [expr {$cell_right - 0.2}] [expr {$cg_vss_top - 0.3}]
rect m5 [get $ctrim x2] [get $ctrim y1] $spine [get $ctrim y2]
set ctf_tie [list [expr {[get $ctf x1] + 6.0}] [expr {$cg_vss_bottom + 0.3}] [expr {[get $ctf x1] + 20.0}] [expr {$cg_vss_top - 0.3}]]
rect m5 [lindex $ctf_tie 0] [get $ctf y2] [lindex $ctf_tie 2] [lindex $ctf_tie 3]
stack 3 5 {*}$ctf_tie

# Join the gate coupling bottom plates and bridge them to the CSH top plate
rect m5 [get $cca x1] [expr {[get $cca y2] - 0.5}] [get $ccb x2] [expr {[get $ccb y1] + 0.5}]
set bridge_y [expr {[get $csh y1] + 12.0}]
set bridge [list [expr {[get $cca x2] + 1.4}] $bridge_y [expr {[get $cca x2] + 1.4 + $stack_size}] [expr {$bridge_y + $stack_size}]]
rect m5 [expr {[get $cca x2] - 0.5}] $bridge_y [lindex $bridge 2] [lindex $bridge 3]
via 5 {*}$bridge
rect m6 [expr {[lindex $bridge 0] - 0.32}] [expr {$bridge_y - 0.32}] [expr {[get $csh t1] + 2.0}] [expr {[lindex $bridge 3] + 0.32}]

# Run the gate lines to the top plates on TopMetal1: G2A round the left of
# CCB down to CCA, G2B over to CCB, both past the RB2 gate ends
set coupling_run [list [expr {[get $ccb y2] + 1.0}] [expr {[get $ccb y2] + 3.2}]]
lassign $g2a_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [lindex $coupling_run 0] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
rect m6 2.0 [lindex $coupling_run 0] [expr {$x2 + 0.32}] [lindex $coupling_run 1]
rect m6 [expr {[lindex $g2a_foot 0] - 0.32}] [lindex $coupling_run 0] [expr {$x2 + 0.32}] [expr {[lindex $g2a_foot 3] + 0.32}]
rect m6 2.0 [expr {[get $cca u2] - 6.0}] 4.24 [lindex $coupling_run 1]
rect m6 2.0 [expr {[get $cca u2] - 6.0}] [expr {[get $cca t1] + 2.0}] [expr {[get $cca u2] - 3.76}]
lassign $g2b_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [lindex $coupling_run 0] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
set g2b_drop [expr {[get $ccb t2] - 4.0}]
rect m6 $g2b_drop [lindex $coupling_run 0] [expr {$x2 + 0.32}] [lindex $coupling_run 1]
rect m6 $g2b_drop [expr {[get $ccb u2] - 2.0}] [expr {$g2b_drop + 2.24}] [lindex $coupling_run 1]
lassign $vbcc_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {[get $ccc u1] + 2.0}]
lassign $vbcg_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {[get $cg u1] + 2.0}]
lassign $vbtf_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {[get $ctf u2] - 2.0}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]

# Run RFIN down from its stack to the CSH top plate
lassign $rfin_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {[get $csh u2] - 2.0}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]

# Run OUTN up to the dummy load capacitors
set outn_x [expr {([get $cd1 x1] + [get $cd1 x2]) / 2.0}]
set outn_stack [list [expr {$outn_x - 1.5}] [expr {[band $mc2 drain 0] + 0.4}] \
    [expr {$outn_x + 1.5}] [expr {[band $mba drain 1] - 0.4}]]
stack 3 6 {*}$outn_stack
lassign $outn_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {[get $cd2 u1] + 2.0}]

# Run OUTP up to the CTRIM top plate and on to CTL
set outp_stack [list [expr {[get $ctrim x1] - 3.2}] $outp_y [expr {[get $ctrim x1] - 1.6}] [expr {$outp_y + $stack_size}]]
stack 3 6 {*}$outp_stack
lassign $outp_stack x1 y1 x2 y2
rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {[get $ctrim t1] + 2.0}] [expr {$y2 + 0.32}]
rect m6 [get $ctrim t1] [expr {[get $ctrim u2] - 2.0}] [expr {[get $ctrim t1] + 4.0}] [expr {[get $ctl u1] + 2.0}]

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
pin OUTN m3 [expr {$cs_left + 20.0}] [band $mc2 drain 0] [expr {$cs_left + 22.0}] [band $mba drain 1]
pin OUTP m3 [expr {[get $m1 x2] + 2.5}] $outp_y [expr {[get $m1 x2] + 4.5}] [band $m1 drain 1]
pin RFIN m6 [expr {[lindex $rfin_stack 0] - 0.32}] [expr {[lindex $rfin_stack 1] - 3.0}] [expr {[lindex $rfin_stack 2] + 0.32}] [expr {[lindex $rfin_stack 1] - 1.0}]
pin VBCG m6 {*}$vbcg_stack
pin VBCC m6 {*}$vbcc_stack
pin VBP m3 {*}$vbp_stack
pin VBT m2 [expr {[get $rtf x1] - 0.3}] [band $rtf top 0] [expr {[get $rtf x2] + 0.3}] [band $rtf top 1]
pin VBCS m4 [lindex $vbcs_riser 0] -3.0 [lindex $vbcs_riser 1] -2.0
lassign [source_of $x_gl3] x1 x2
pin VSH m2 $x1 0.9 $x2 1.5
pin GL m1 [expr {$x_gl1 + 0.15}] [expr {[lindex $glb_row 0] - 0.3}] [expr {$x_gl1 + 0.66}] [expr {[lindex $gld_row 1] + 0.3}]

# Write the GDS. Magic leaves EXTBlock out of the rppd cells, and neither the
# kit's DRC nor LVS finds an rppd without it, so it is added to the top cell.
select top cell
file mkdir [file dirname $output]
gds write $output
add_boxes $output lna_core {111 0} $resistors
puts "wrote $output with EXTBlock over [llength $resistors] rppd"
quit -noprompt

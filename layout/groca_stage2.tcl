# groca_stage2 layout: the kit's device generators, placed and wired by hand
#
# The NMOS row sits at the bottom and the PMOS row above it, with one channel of metal3
# tracks between them: NMOS stubs land on the lower tracks (_lo), PMOS stubs on the upper
# ones (_hi), and metal4 risers join the two. Cc stands above the rows as two columns of
# stacked MIM units, with the vbp filter beside it.

source [file join [file dirname [info script]] draw.tcl]

# Gate taken off beside the device: metal1 from finger j's pad out by dx, then a stub
proc gside {name side j dx key} {
    set x [fx $name $j]
    set y [pady $name $side]
    p m1 $x [expr {$y - 0.115}] [expr {$x + $dx}] [expr {$y + 0.115}]
    stub [expr {$x + $dx}] $y $key h
}
# A row of 16 fingers shared by a device (fingers 2..11) and its replica (12..15), with a
# dummy at each end: sources and dummies to the supply on the outer side, drains and gates
# to the channel on the inner side
proc shared_row {name outer inner supply drain rep_drain gate rep_gate} {
    for {set k 1} {$k <= 15} {incr k 2} { sstub $name $k $outer $supply }
    sstub $name 0 $outer $supply
    sstub $name 16 $outer $supply
    dtie $name $outer 1 0
    dtie $name $outer 16 16
    foreach k {2 4 6 8 10} { sstub $name $k $inner $drain }
    foreach k {12 14} { sstub $name $k $inner $rep_drain }
    gbar $name $inner 2 11
    gbar $name $inner 12 15
    foreach j {3 6 7 10} { gstub $name $inner $j $gate }
    gstub $name $inner 13 $rep_gate
}
# An unused short pad, grown outwards to the least metal1 area
proc padfill {name side} {
    lassign $::dev($name) cx
    set h [padhalf $name]
    set y [pady $name $side]
    set s [expr {$side eq "top" ? 1 : -1}]
    p m1 [expr {$cx - $h}] [expr {$y - $s * 0.115}] [expr {$cx + $h}] [expr {$y + $s * 0.215}]
}

# Metal1 up to metal4 at one point, and a metal4 drop from there to a track
proc stack {x y} { via1 $x $y; via2 $x $y; via3 $x $y; sq m3 $x $y 0.25 0.25 }
proc drop {x y key} {
    stack $x $y
    via3 $x [ty $key]
    reach $key $x
    p m4 [expr {$x - 0.2}] [ty $key] [expr {$x + 0.2}] $y
}

# One MIM unit with its plate centred on (cx, cy). The generator puts the bottom plate's
# contact on the right, which "flip" turns to the left; shift is the plate's offset from
# the middle of the unit's bounding box.
proc mim {name model cx cy flip shift} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w 30 l 30 nx 1 ny 1 guard 0
    select cell $name
    if {$flip} { sideways }
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set height [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    set mx [expr {$cx + ($flip ? -$shift : $shift)}]
    move to [r [expr {$mx - $width / 2}]]um [r [expr {$cy - $height / 2}]]um
}

cellname create groca_stage2
load groca_stage2
tech unlock *
snap internal

set tp 0.8

# ---------------------------------------------------------------------------
# NMOS row

set ring_nb 0.0
track vss [expr {$ring_nb + 1.2}]
set n_cy [expr {[ty vss] + 3.8}]

# Common source (10 fingers) and its replica (4) in one row of W3 L2 fingers, sharing
# VSS strips, a dummy at each end
mos XMN nfet_01v8 -19.5 $n_cy 3 2 16
mos XM20 nfet_01v8_lvt 3.5 $n_cy 5 0.15 4
mos XM33 nfet_01v8 8.0 $n_cy 2 0.15 1
# The clamp is weak on purpose, hence W0.42 L8
mos XM3 nfet_01v8 14.5 $n_cy 0.42 8 1
mos XM1213 nfet_01v8 21.5 $n_cy 0.42 0.15 2
mos XM15 nfet_01v8 25.0 $n_cy 0.42 0.15 1
mos XM40 nfet_01v8 28.5 $n_cy 1 0.15 1

set ring_nt [expr {$n_cy + 3.9}]
channel [expr {$ring_nt + 0.9}] {vref_lo out_lo out1_lo rep_lo hold_lo holdb_lo pd_lo amph_lo vbp_lo vbp2_lo}
channel [expr {[ty vbp2_lo] + $tp}] {vbp2_hi vbp_hi holdb_hi hold_hi pd_hi amph_hi rep_hi vref_hi out_hi}
set ring_pb [expr {[ty out_hi] + 0.9}]

# Array: XM1 on fingers 2..11 (drains on strips 2..10), XM32 on 12..15 (drains 12, 14)
shared_row XMN bot top vss out_lo rep_lo out1_lo rep_lo

# OUT hold gate: fingers 1, 3 have their pads below and 2, 4 above
foreach k {0 2 4} { sstub XM20 $k top vref_lo }
foreach k {1 3} { sstub XM20 $k top out_lo }
gbar XM20 bot 1 3
gbar XM20 top 2 4
gside XM20 bot 1 -1.2 hold_lo
gside XM20 top 4 1.0 hold_lo

sstub XM33 0 top out1_lo
sstub XM33 1 top rep_lo
gside XM33 top 1 0.9 hold_lo
padfill XM33 bot

sstub XM3 0 top out1_lo
sstub XM3 1 bot vss
gstub XM3 top 1 pd_lo

# NOR of PD and amp_hold: strips VSS holdb VSS
sstub XM1213 0 bot vss
sstub XM1213 2 bot vss
sstub XM1213 1 top holdb_lo
jstub XM1213 1 pd_lo
jstub XM1213 2 amph_lo

sstub XM15 0 bot vss
sstub XM15 1 top hold_lo
gside XM15 top 1 0.9 holdb_lo
padfill XM15 bot

sstub XM40 0 top vbp_lo
sstub XM40 1 top vbp2_lo
gside XM40 top 1 0.9 hold_lo
padfill XM40 bot

set ring_nl -39.5
set ring_nr 31.0
pring $ring_nl $ring_nb $ring_nr $ring_nt
foreach x [list $ring_nl $ring_nr] { rtie $x [ty vss] vss }

# ---------------------------------------------------------------------------
# PMOS row, one n-well

set p_cy [expr {$ring_pb + 6.6}]
# Load units XM2 on fingers 2..11, replica load XM30 on 12..15, a dummy at each end
mos XMP pfet_01v8 -4.5 $p_cy 4 4 16
mos XM21 pfet_01v8_lvt 33.5 $p_cy 10 0.35 4
mos XM1011 pfet_01v8 38.5 $p_cy 1 0.25 2
mos XM14 pfet_01v8 42.5 $p_cy 1 0.25 1
mos XM41 pfet_01v8 46.0 $p_cy 1 0.25 1
track avdd [expr {$p_cy + 6.4}]
set ring_pt [expr {[ty avdd] + 1.0}]

shared_row XMP top bot avdd out_hi rep_hi vbp2_hi vbp_hi

foreach k {0 2 4} { sstub XM21 $k bot vref_hi }
foreach k {1 3} { sstub XM21 $k bot out_hi }
gbar XM21 bot 1 4
gbar XM21 top 1 4
gside XM21 bot 4 1.0 holdb_hi

# PD and amp_hold in series from AVDD: strips AVDD holdm holdb
sstub XM1011 0 top avdd
sstub XM1011 2 bot holdb_hi
jstub XM1011 1 pd_hi
jstub XM1011 2 amph_hi

sstub XM14 0 top avdd
sstub XM14 1 bot hold_hi
gside XM14 bot 1 0.9 holdb_hi
padfill XM14 top

sstub XM41 0 bot vbp_hi
sstub XM41 1 bot vbp2_hi
gside XM41 bot 1 0.9 holdb_hi
padfill XM41 top

set ring_pl -40.5
set ring_pr 48.5
nring $ring_pl $ring_pb $ring_pr $ring_pt
foreach x [list $ring_pl $ring_pr] { rtie $x [ty avdd] avdd }

# Channel joins
riser 6.0 {vref_lo vref_hi}
riser 10.0 {rep_lo rep_hi}
riser 31.0 {hold_lo hold_hi}
riser 32.0 {holdb_lo holdb_hi}
riser 33.0 {pd_lo pd_hi}
riser 34.0 {amph_lo amph_hi}
riser 35.0 {vbp_lo vbp_hi}

# ---------------------------------------------------------------------------
# Cc: two columns of three units, each unit cap_mim_m3_1 with cap_mim_m3_2 stacked on it.
# Metal3 (XC1's bottom) and metal5 (XC2's top) are OUT, the shared metal4 is zero. Each
# column has XC1's bottom contacts towards the middle, where the OUT strips meet, and
# XC2's bottom contacts on its outer side.

set cap_x 18.5
# XC1 sits this far towards its OUT contacts, which must clear XC2's plate by 1.34 um
set c1_shift 0.25
set cap_pitch 32.0
set cap_y0 [expr {$ring_pt + 2.5 + 16.0}]
set cap_y2 [expr {$cap_y0 + 2 * $cap_pitch}]
set cap_top [expr {$cap_y2 + 18.4}]
for {set i 0} {$i < 3} {incr i} {
    set cy [expr {$cap_y0 + $i * $cap_pitch}]
    mim XC1L$i cap_mim_m3_1 [expr {-$cap_x + $c1_shift}] $cy 0 0.73
    mim XC2L$i cap_mim_m3_2 -$cap_x $cy 1 1.4
    mim XC1R$i cap_mim_m3_1 [expr {$cap_x - $c1_shift}] $cy 1 0.73
    mim XC2R$i cap_mim_m3_2 $cap_x $cy 0 1.4
}
# XC2's own zero contacts, one strip a column
foreach s {-1 1} {
    p m5 [expr {$s * ($cap_x + 16.6)}] [expr {$cap_y0 - 16.0}] [expr {$s * ($cap_x + 18.2)}] [expr {$cap_y2 + 16.0}]
}

# zero: each column's metal4 as one sheet, the two joined across the top
foreach s {-1 1} {
    set cx [expr {$s * $cap_x}]
    p m4 [expr {$cx + $s * 18.09}] [expr {$cap_y0 - 15.4}] [expr {$cx - $s * 15.4}] $cap_top
}
p m4 [expr {-$cap_x - 18.09}] [expr {$cap_top - 1.8}] [expr {$cap_x + 18.09}] $cap_top

# OUT: the XC1 contact strips joined through the middle, metal5 over both columns
set out_x [expr {$cap_x - $c1_shift - 16.14}]
p m4 -$out_x [expr {$cap_y0 - 15.8}] $out_x [expr {$cap_y2 + 15.8}]
p m5 [expr {-$cap_x - 14.92}] [expr {$cap_y0 - 14.92}] [expr {$cap_x + 14.92}] [expr {$cap_y2 + 14.92}]
for {set y [expr {$cap_y0 - 12.0}]} {$y <= $cap_y2 + 12.0} {set y [expr {$y + 4.0}]} {
    sq via4 0 $y 0.59 0.59
}
riser 0 {out_lo out_hi}
p m4 -0.6 [ty out_hi] 0.6 [expr {$cap_y0 - 15.0}]

# Zero resistor left of Cc: zero at its top, out1 at its bottom
set xr1_x -40.0
set xr1_y [expr {$cap_y0 + $cap_pitch}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XR1 l 10 nx 1 guard 0
select cell XR1
set bb [box values]
move to [r [expr {$xr1_x - ([lindex $bb 2] - [lindex $bb 0]) / 400.0}]]um \
    [r [expr {$xr1_y - ([lindex $bb 3] - [lindex $bb 1]) / 400.0}]]um
stack $xr1_x [expr {$xr1_y + 6.0}]
p m4 $xr1_x [expr {$xr1_y + 5.8}] [expr {-$cap_x - 17.0}] [expr {$xr1_y + 6.2}]
drop $xr1_x [expr {$xr1_y - 6.0}] out1_lo

# ---------------------------------------------------------------------------
# vbp filter: the eight 537 um units as 48 equal segments of 89.5 um, joined in series on
# metal1 (six segments a unit). vbp2 leaves at the left end, vbp at the right.

set res_x0 40.0
set res_pitch 0.83
set res_n 48
set res_y $xr1_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRF l 89.5 nx $res_n guard 0
select cell XRF
set bb [box values]
set res_cx [expr {$res_x0 + ($res_n - 1) / 2.0 * $res_pitch}]
move to [r [expr {$res_cx - ([lindex $bb 2] - [lindex $bb 0]) / 400.0}]]um \
    [r [expr {$res_y - ([lindex $bb 3] - [lindex $bb 1]) / 400.0}]]um
proc seg_x {i} { return [expr {$::res_x0 + $i * $::res_pitch}] }
for {set i 0} {$i < $res_n - 1} {incr i} {
    set y [expr {$i % 2 ? $res_y - 45.75 : $res_y + 45.75}]
    p m1 [expr {[seg_x $i] - 0.125}] [expr {$y - 0.5}] [expr {[seg_x [expr {$i + 1}]] + 0.125}] [expr {$y + 0.5}]
}
drop [seg_x 0] [expr {$res_y - 45.75}] vbp2_hi
drop [seg_x [expr {$res_n - 1}]] [expr {$res_y - 45.75}] vbp_hi
riser [seg_x 0] {vbp2_lo vbp2_hi}

# ---------------------------------------------------------------------------
# Ports: inputs and supplies on the left edge, OUT on the right

set edge_l -42.0
set edge_r [expr {[seg_x [expr {$res_n - 1}]] + 2.0}]
foreach {key name} {vss VSS avdd AVDD out1_lo out1 vref_lo VREF pd_lo PD amph_lo amp_hold vbp_lo vbp} {
    reach $key $edge_l
    pin $name m3 $edge_l [ty $key]
}
reach out_hi $edge_r
pin OUT m3 $edge_r [ty out_hi]
# vbp2 is probed by the supply record
sq m3 36.0 [ty vbp2_hi] 0.2 0.2
tag vbp2 m3 36.0 [ty vbp2_hi]

finish groca_stage2

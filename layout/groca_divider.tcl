# groca_divider layout: 60 equal units in one row, the kit's device generators wired by hand
#
# The 29 parallel units (VREF to tap) are interleaved through the 31 series units (tap to the
# switch) so that both groups have the same centroid, and a shorted dummy at each end gives the
# end units the same surroundings. Every head takes a metal2 stub: parallel units to the VREF
# and tap tracks, series units to short metal3 jumpers that snake the chain along the row.

source [file join [file dirname [info script]] draw.tcl]

cellname create groca_divider
load groca_divider
tech unlock *
snap internal

# Row order: D dummy, P parallel (VREF to tap), S series (tap to foot)
set row DSPSPSPSPSPSPSPSPSPSPSPSPSPSPSPSSPSPSPSPSPSPSPSPSPSPSPSPSPSSPD
set unit_l 122
set unit_pitch 1.17

# ---------------------------------------------------------------------------
# Unit row: one generator cell, its units at the generator's own pitch

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRA l $unit_l nx [string length $row] guard 0
select cell XRA
move to 0um 0um
proc ux {i} { return [expr {0.345 + $i * $::unit_pitch}] }
set y_bot 1.08
set y_top [expr {$unit_l + 3.075}]

track jumper_bot -1.0
track tap -2.0
track jumper_top [expr {$y_top + 2.0}]
track VREF [expr {$y_top + 3.0}]
track foot [expr {$y_top + 4.0}]
track vss [expr {$y_top + 5.0}]

# Series units snake along the row: the first from tap, then joined top and bottom in turn
set series {}
for {set i 0} {$i < [string length $row]} {incr i} {
    if {[string index $row $i] eq "S"} { lappend series $i }
}
set n 0
foreach i $series {
    set x [ux $i]
    if {$n == 0} {
        stub $x $y_bot tap
    } else {
        set prev [ux [lindex $series [expr {$n - 1}]]]
        set side [expr {$n % 2 ? "top" : "bot"}]
        set key d$n
        track $key [ty jumper_$side]
        set y [expr {$side eq "top" ? $y_top : $y_bot}]
        stub $prev $y $key
        stub $x $y $key
    }
    incr n
}
# The chain's free end goes to the switch
set last [ux [lindex $series end]]
stub $last [expr {[llength $series] % 2 ? $y_top : $y_bot}] foot

# Parallel units: heads to VREF above and tap below
for {set i 0} {$i < [string length $row]} {incr i} {
    if {[string index $row $i] ne "P"} continue
    stub [ux $i] $y_top VREF
    stub [ux $i] $y_bot tap
}

# Dummies: both heads strapped on metal2 and tied to VSS
foreach i [list 0 [expr {[string length $row] - 1}]] {
    set x [ux $i]
    via1 $x $y_bot
    p m2 [expr {$x - 0.13}] $y_bot [expr {$x + 0.13}] $y_top
    stub $x $y_top vss
}

# ---------------------------------------------------------------------------
# Enable switch at the VSS end, right of the row, in its own guard ring

set sw_x [expr {[ux [string length $row]] + 4.5}]
set sw_y [expr {$y_top - 1.0}]
mos XM1 nfet_01v8 $sw_x $sw_y 4 0.15 1
sstub XM1 0 top foot
sstub XM1 1 top vss
track div_en [expr {$sw_y - 3.3}]
gstub XM1 bot 1 div_en
# The unused top gate pad, grown to the least metal1 area
set h [padhalf XM1]
set y [pady XM1 top]
p m1 [expr {[fx XM1 1] - $h}] [expr {$y - 0.115}] [expr {[fx XM1 1] + $h}] [expr {$y + 0.215}]
set ring_l [expr {$sw_x - 2.5}]
set ring_r [expr {$sw_x + 2.5}]
pring $ring_l [expr {$sw_y - 4.8}] $ring_r [ty vss]
foreach x [list $ring_l $ring_r] { rtie $x [ty vss] vss }

# ---------------------------------------------------------------------------
# Ports: VREF and tap on the left, the enable and VSS on the right

set left -1.5
set right [expr {$ring_r + 1.5}]
foreach {name key x} [list VREF VREF $left tap tap $left div_en div_en $right VSS vss $right] {
    reach $key $x
    pin $name m3 $x [ty $key]
}

finish groca_divider

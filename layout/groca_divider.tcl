# groca_divider layout: 60 equal units in one row, the kit's device generators wired by hand
#
# The 29 parallel units (VREF to tap) are interleaved through the 31 series units (tap to the
# switch) so that both groups have the same centroid, and a shorted dummy at each end gives the
# end units the same surroundings. Every head takes a metal2 stub: parallel units to the VREF
# and tap tracks, series units to short metal3 jumpers that snake the chain along the row.

# Geometry helpers, all in um
proc r {v} { return [expr {round($v * 200) / 200.0}] }
proc b {x1 y1 x2 y2} {
    box [r [expr {min($x1, $x2)}]]um [r [expr {min($y1, $y2)}]]um \
        [r [expr {max($x1, $x2)}]]um [r [expr {max($y1, $y2)}]]um
}
proc p {layer x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; paint $layer }
proc sq {layer x y hx hy} { p $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }

# Vias grow their metal along the stub (metal1 along a strip, or along a gate bar with "h")
proc via1 {x y {m1 v}} {
    sq via1 $x $y 0.13 0.13
    if {$m1 eq "v"} { sq m1 $x $y 0.13 0.18 } else { sq m1 $x $y 0.18 0.13 }
    sq m2 $x $y 0.13 0.18
}
proc via2 {x y} { sq via2 $x $y 0.14 0.14; sq m2 $x $y 0.14 0.19; sq m3 $x $y 0.19 0.165 }
proc via3 {x y} { sq via3 $x $y 0.16 0.16; sq m3 $x $y 0.21 0.16; sq m4 $x $y 0.2 0.2 }

# Tracks: a metal3 line at one height, drawn at the end over every x that reached it
proc track {key y} { set ::ty($key) $y; set ::tx($key) {} }
proc reach {key x} { lappend ::tx($key) $x }
proc ty {key} { return $::ty($key) }
# A channel of tracks, one pitch apart, upwards from y
proc channel {y keys} {
    set i 0
    foreach key $keys { track $key [expr {$y + $i * $::tp}]; incr i }
}
proc draw_tracks {} {
    foreach key [array names ::tx] {
        if {[llength $::tx($key)] == 0} continue
        set xs [lsort -real $::tx($key)]
        sq m3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $::ty($key) \
            [expr {([lindex $xs end] - [lindex $xs 0]) / 2.0 + 0.3}] 0.2
    }
}

# A stub: via1 on metal1 at (x, y), metal2 to the track, via2
proc stub {x y key {m1 v}} {
    via1 $x $y $m1
    p m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [ty $key]
    via2 $x [ty $key]
    reach $key $x
}

# A metal2 jog at x between two tracks
proc jog {x key1 key2} {
    via2 $x [ty $key1]
    via2 $x [ty $key2]
    p m2 [expr {$x - 0.13}] [ty $key1] [expr {$x + 0.13}] [ty $key2]
    reach $key1 $x
    reach $key2 $x
}

# A metal4 riser at x through the listed tracks, with via3 on each
proc riser {x keys} {
    set ys {}
    foreach key $keys { via3 $x [ty $key]; reach $key $x; lappend ys [ty $key] }
    set ys [lsort -real $ys]
    p m4 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
}

# Devices, placed by centre; dev() keeps what the stubs need
proc mos {name model cx cy w l nf {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0
    select cell $name
    if {$flip} { sideways }
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set height [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    move to [r [expr {$cx - $width / 2}]]um [r [expr {$cy - $height / 2}]]um
    # The generator puts its poly contacts this far beyond the diffusion
    set offset [expr {[string match p* $model] ? 0.235 : 0.19}]
    set ::dev($name) [list $cx $cy $w $l $nf [expr {$flip ? -1 : 1}] $offset]
}
# Short fingers side by side sit further apart, to make room for their poly contacts
proc pitch {name} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$l < 0.3 && $nf > 1 ? $l + 0.33 : $l + 0.29}]
}
proc sx {name k} {
    lassign $::dev($name) cx cy w l nf s
    return [expr {$cx + $s * ($k - $nf / 2.0) * [pitch $name]}]
}
proc fx {name j} {
    lassign $::dev($name) cx cy w l nf s
    return [expr {$cx + $s * ($j - 0.5 - $nf / 2.0) * [pitch $name]}]
}
proc pady {name side} {
    lassign $::dev($name) cx cy w l nf s offset
    set d [expr {$w / 2.0 + $offset + 0.085}]
    return [expr {$side eq "top" ? $cy + $d : $cy - $d}]
}
proc padhalf {name} { return [expr {max(0.145, [lindex $::dev($name) 3] / 2.0 - 0.02)}] }
proc stripy {name side} {
    lassign $::dev($name) cx cy w
    set d [expr {max(0, $w / 2.0 - 0.35)}]
    return [expr {$side eq "top" ? $cy + $d : $cy - $d}]
}

# Strip k to a track, leaving from the top or bottom end of the strip
proc sstub {name k side key} { stub [sx $name $k] [stripy $name $side] $key }

# Gate bar over the pads of fingers j1..j2, and a stub from finger j
proc gbar {name side j1 j2} {
    set h [padhalf $name]
    set y [pady $name $side]
    p m1 [expr {[fx $name $j1] - $h}] [expr {$y - 0.115}] [expr {[fx $name $j2] + $h}] [expr {$y + 0.115}]
}
proc gstub {name side j key} { stub [fx $name $j] [pady $name $side] $key h }
# Guard rings on local interconnect, tied to their supply where a track crosses them
proc pring {x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; sky130::subconn_guard_draw }
proc nring {x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; sky130::nwell_draw }
proc rtie {x y key} {
    sq mcon $x $y 0.085 0.085
    sq m1 $x $y 0.145 0.2
    via1 $x $y
    via2 $x $y
    reach $key $x
}

# Ports: a label on the net's metal in the top cell
proc pin {name layer x y} {
    sq $layer $x $y 0.2 0.2
    b [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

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

draw_tracks
select top cell
gds write groca_divider.gds
set bb [box values]
puts [format "groca_divider drawn: %.1f x %.1f um" [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]
quit -noprompt

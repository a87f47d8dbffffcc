# groca_feedback layout: twenty equal res_high_po units in one row, the parallel leg interleaved

# Geometry helpers, all in um
proc r {v} { return [expr {round($v * 200) / 200.0}] }
proc b {x1 y1 x2 y2} {
    box [r [expr {min($x1, $x2)}]]um [r [expr {min($y1, $y2)}]]um \
        [r [expr {max($x1, $x2)}]]um [r [expr {max($y1, $y2)}]]um
}
proc p {layer x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; paint $layer }
proc sq {layer x y hx hy} { p $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }

proc via1 {x y} { sq via1 $x $y 0.13 0.13; sq m1 $x $y 0.13 0.18; sq m2 $x $y 0.13 0.18 }
proc via2 {x y} { sq via2 $x $y 0.14 0.14; sq m2 $x $y 0.14 0.19; sq m3 $x $y 0.19 0.165 }

# Tracks: a metal3 line at one height, drawn at the end over every x that reached it
proc track {key y} { set ::ty($key) $y; set ::tx($key) {} }
proc reach {key x} { lappend ::tx($key) $x }
proc ty {key} { return $::ty($key) }
proc draw_tracks {} {
    foreach key [array names ::tx] {
        if {[llength $::tx($key)] == 0} continue
        set xs [lsort -real $::tx($key)]
        sq m3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $::ty($key) \
            [expr {([lindex $xs end] - [lindex $xs 0]) / 2.0 + 0.3}] 0.2
    }
}

# A stub: via1 on metal1 at (x, y), metal2 down to the track, via2
proc stub {x y key} {
    via1 $x $y
    p m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [ty $key]
    via2 $x [ty $key]
    reach $key $x
}

proc pring {x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; sky130::subconn_guard_draw }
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
proc tag {name layer x y} {
    b [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

cellname create groca_feedback
load groca_feedback
tech unlock *
snap internal

# ---------------------------------------------------------------------------
# The row

# A unit is 381 um drawn as two strips of 190.5 um side by side, so both of its ends lie
# at the bottom. The strips keep the generator's 1.17 um pitch across the unit boundaries,
# so every strip of the row sees the same neighbours.
set seg 190.5
set strip 1.17
set unit_pitch [expr {2 * $strip}]
# Contact heads and their metal1, from the generator's cell
set head_in [expr {$seg / 2 - 0.055}]
set head_out [expr {$seg / 2 + 2.05}]

# D dummy, S series (OUT to fb), P parallel (fb to VREF). Mirror-symmetric about the
# centre except the middle pair, since 11 and 9 are both odd.
set row {D S P S P S P S P S P S S P S P S P S P S D}
set units [llength $row]
proc ux {u} { return [expr {($u - ($::units - 1) / 2.0) * $::unit_pitch}] }
proc stripx {u k} { return [expr {[ux $u] + ($k - 0.5) * $::strip}] }

# Channel under the row: every series node on one line, since each spans two neighbours only
set y_stub [expr {-$head_out + 0.45}]
set y_s [expr {-$head_out - 1.2}]
track OUT $y_s
for {set i 1} {$i <= 10} {incr i} { track s$i $y_s }
track fb [expr {$y_s - 0.8}]
track VREF [expr {$y_s - 1.6}]
track VSS [expr {$y_s - 2.4}]

# One unit at slot u: strips joined in series on metal1, ends taken down to tracks a and b
proc unit {name u a b} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $::seg nx 2 guard 0
    select cell $name
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set height [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    move to [r [expr {[ux $u] - $width / 2}]]um [r [expr {-$height / 2}]]um
    p m1 [expr {[stripx $u 0] - 0.295}] $::head_in [expr {[stripx $u 1] + 0.295}] $::head_out
    stub [stripx $u 0] $::y_stub $a
    stub [stripx $u 1] $::y_stub $b
}

set series 0
set parallel 11
set dummy 0
for {set u 0} {$u < $units} {incr u} {
    switch [lindex $row $u] {
        S {
            set a [expr {$series == 0 ? "OUT" : "s$series"}]
            set b [expr {$series == 10 ? "fb" : "s[expr {$series + 1}]"}]
            unit XR$series $u $a $b
            incr series
        }
        P { unit XR$parallel $u fb VREF; incr parallel }
        D { unit XD$dummy $u VSS VSS; incr dummy }
    }
}

# ---------------------------------------------------------------------------
# Substrate ring, tied to VSS where its track crosses

set ring_x [expr {[ux [expr {$units - 1}]] + 0.93 + 1.6}]
set ring_top [expr {$head_out + 0.5 + 1.6}]
set ring_bot [expr {[ty VSS] - 1.2}]
pring -$ring_x $ring_bot $ring_x $ring_top
foreach x [list -$ring_x $ring_x] { rtie $x [ty VSS] VSS }

# ---------------------------------------------------------------------------
# Ports on the left edge, and the series nodes labelled

set edge [expr {-$ring_x - 1.0}]
foreach key {OUT fb VREF VSS} {
    reach $key $edge
    pin $key m3 $edge [ty $key]
}
for {set i 1} {$i <= 10} {incr i} {
    set xs [lsort -real $::tx(s$i)]
    tag s$i m3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $y_s
}

draw_tracks

select top cell
gds write groca_feedback.gds
set bb [box values]
puts [format "groca_feedback drawn: %.1f x %.1f um" [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]
quit -noprompt

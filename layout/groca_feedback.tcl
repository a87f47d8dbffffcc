# groca_feedback layout: twenty equal res_high_po units in one row, the parallel leg interleaved

source [file join [file dirname [info script]] draw.tcl]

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

finish groca_feedback

# Drawing helpers shared by the block scripts in this folder, all in um: boxes and vias,
# metal3 tracks reached by metal2 stubs, metal4 risers, the kit's device generators placed by
# centre with the positions of their strips and gate pads, guard rings, tap strips and ports.

# Geometry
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
# A channel of tracks, one pitch apart, upwards from y; a key "a|b" puts two tracks on one
# line, and the top line's height is returned
proc channel {y keys} {
    set i 0
    foreach key $keys {
        foreach part [split $key |] { track $part [expr {$y + $i * $::tp}] }
        incr i
    }
    return [expr {$y + ($i - 1) * $::tp}]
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

# Dummy finger j: its gate pad joined to strip k
proc dtie {name side j k} {
    lassign $::dev($name) cx cy w
    set y [pady $name $side]
    set ys [expr {$side eq "top" ? $cy + $w / 2.0 - 0.2 : $cy - $w / 2.0 + 0.2}]
    set far [expr {$side eq "top" ? $y + 0.115 : $y - 0.115}]
    set xs [sx $name $k]
    set xp [expr {[fx $name $j] + ($xs < [fx $name $j] ? -1 : 1) * ([padhalf $name] - 0.1)}]
    p m1 [expr {$xs - 0.115}] $ys [expr {$xs + 0.115}] $far
    p m1 $xs [expr {$y - 0.115}] $xp [expr {$y + 0.115}]
}

# Short-finger gate, in a cell of two: the generator puts the first finger's contact below
# and the second's above. Metal1 runs out from the pad to 1 um beside the cell, then a stub.
proc jstub {name j key} {
    lassign $::dev($name) cx
    set x [fx $name $j]
    set side [expr {$j == 1 ? "bot" : "top"}]
    set out [expr {$cx + ($x > $cx ? 1.0 : -1.0)}]
    set y [pady $name $side]
    p m1 $x [expr {$y - 0.115}] $out [expr {$y + 0.115}]
    stub $out $y $key h
}

# Guard rings on local interconnect, tied to their supply where a track crosses them
proc pring {x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; sky130::subconn_guard_draw }
proc nring {x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; sky130::nwell_draw }
# A straight tap strip, its contacts kept 0.3 um from both ends
proc tapstrip {type x1 y1 x2 y2 ends} {
    b $x1 $y1 $x2 $y2
    box grow c 0.085um
    paint li
    pushbox
    foreach side $ends { box grow $side -0.3um }
    paint [expr {$type eq "p" ? "psc" : "nsc"}]
    popbox
    paint [expr {$type eq "p" ? "psd" : "nsd"}]
}
# Across a wide array, ending on the ring's sides, for the latch-up distance
proc tapline {type x1 x2 y} { tapstrip $type $x1 $y $x2 $y {e w} }
# Up a gap between two devices
proc tapcol {type x y1 y2} { tapstrip $type $x $y1 $x $y2 {n s} }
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

# A label on an inner net that the benches probe, on metal already there
proc tag {name layer x y} {
    b [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# An inverter column: pfet over nfet, gates joined, input and output on tracks
proc column {name x pcy ncy pw nw pl nl pnets nnets in tier} {
    mos ${name}P pfet_01v8 $x $pcy $pw $pl 1
    mos ${name}N nfet_01v8 $x $ncy $nw $nl 1
    set top [pady ${name}N top]
    set bot [pady ${name}P bot]
    p m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $bot
    # Unused pads, grown to the least metal1 area
    set h [padhalf ${name}P]
    set y [pady ${name}P top]
    p m1 [expr {$x - $h}] [expr {$y - 0.115}] [expr {$x + $h}] [expr {$y + 0.215}]
    set y [pady ${name}N bot]
    p m1 [expr {$x - $h}] [expr {$y - 0.215}] [expr {$x + $h}] [expr {$y + 0.115}]
    set xin [expr {$nl > 1 ? $x : $x - 0.8}]
    p m1 $x [expr {[ty $in] - 0.115}] $xin [expr {[ty $in] + 0.115}]
    via1 $xin [ty $in] h
    via2 $xin [ty $in]
    reach $in $xin
    foreach k {0 1} pnet $pnets nnet $nnets {
        set xs [sx ${name}P $k]
        if {$pnet eq $nnet && $pnet ni {. -}} {
            via1 $xs [stripy ${name}P bot]
            via1 $xs [stripy ${name}N top]
            p m2 [expr {$xs - 0.13}] [stripy ${name}N top] [expr {$xs + 0.13}] [stripy ${name}P bot]
            via2 $xs [ty $pnet]
            reach $pnet $xs
            continue
        }
        foreach dev [list ${name}P ${name}N] net [list $pnet $nnet] supply [list avdd_$tier vss_$tier] side {top bot} {
            if {$net eq "." || $net eq "-"} continue
            if {$net eq $supply} {
                sstub $dev $k $side $net
            } else {
                sstub $dev $k [expr {$side eq "top" ? "bot" : "top"}] $net
            }
        }
    }
}

# The end of every block script: the tracks drawn, the GDS written, and the size printed as
# the last line, which the build looks for since Magic falls back to its prompt on an error
proc finish {name} {
    draw_tracks
    select top cell
    gds write $name.gds
    set bb [box values]
    puts [format "$name drawn: %.1f x %.1f um" [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] \
        [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]
    quit -noprompt
}

# groca macro: the six drawn blocks, the routed controller and its interface cells, with the
# supply rings and the wires between them
#
# Signal runs left to right: INP and VREF enter on the left into the input mux and the divider,
# then the core, stage 2 with the bias above it, and the gain network, whose OUT leaves on the
# right. The controller sits under the core inside its own guard ring, with its interface cells
# in a row below it (from the digital pins) and a row above it (to the analog blocks). Wires
# between blocks run in the channels, horizontal on metal3 and vertical on metal4, so any two
# cross freely; the rings follow the same rule. The blocks' GDS come from build/layout and the
# controller's from build/flow.

source [file join [file dirname [info script]] draw.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set ctrl_gds $root/build/flow/results/sky130hd/groca_ctrl/base/6_final.gds
set blocks {groca_divider groca_inmux groca_core groca_stage2 groca_bias groca_feedback}

# Blocks and controller read as they are, and written back unchanged
gds readonly true
foreach block $blocks { gds read $root/build/layout/$block.gds }
gds read $ctrl_gds
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Each block's outline and the ports that the macro wires, in the block's own um
proc um {v} { return [expr {$v / 200.0}] }
proc survey {cell ports} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ::outline($cell) [list [um $x1] [um $y1] [um $x2] [um $y2]]
    foreach port $ports {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        set ::local($cell,$port) [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]]
    }
}
survey groca_divider {VREF tap div_en VSS}
survey groca_inmux {INP VREF AVDD amp_in tap VSS sel_inp sel_vref sel_tap}
survey groca_core {amp_in fb chop vbn vbp vcasp vcasn out1 AVDD VSS}
survey groca_stage2 {VSS VREF out1 PD amp_hold vbp AVDD OUT}
survey groca_bias {vbn vbp vcasp vcasn VSS PD bias_ok AVDD}
survey groca_feedback {OUT fb VREF VSS}
survey groca_ctrl {clk pd tm\[1\] tm\[0\] ready chop sel_inp sel_vref sel_tap div_en amp_hold bias_ok VDD VSS}

# A block placed with the lower left of its outline at (x, y), flipped top to bottom if asked
proc place {cell x y {flip 0}} {
    box 0 0 0 0
    getcell $cell
    identify x$cell
    select cell x$cell
    if {$flip} { upsidedown }
    move to [r $x]um [r $y]um
    set ::at($cell) [list $x $y $flip]
}
# A port's place in the macro
proc pt {cell port} {
    lassign $::at($cell) x y flip
    lassign $::outline($cell) x1 y1 x2 y2
    lassign $::local($cell,$port) px py
    set mx [expr {$x + $px - $x1}]
    set my [expr {$flip ? $y + $y2 - $py : $y + $py - $y1}]
    return [list $mx $my]
}
proc px {cell port} { return [lindex [pt $cell $port] 0] }
proc py {cell port} { return [lindex [pt $cell $port] 1] }

foreach cell {buf_1 buf_2 tapvpwrvgnd_1} { survey sky130_fd_sc_hd__$cell {} }

cellname create groca
load groca
tech unlock *
snap internal

# ---------------------------------------------------------------------------
# Floorplan: the controller's band sets the core's height, and the core's top the channel above
# it and the macro's height

proc height {cell} { lassign $::outline($cell) x1 y1 x2 y2; return [expr {$y2 - $y1}] }
set W 440.0
set low 14.0
set ctrl_bot 22.0
set ctrl_top [expr {$ctrl_bot + [height groca_ctrl]}]
set high [expr {$ctrl_top + 5.0}]
set lines [expr {$high + 3.4}]
set core_y [expr {$lines + 7.0}]
set t_vbn [expr {$core_y + [height groca_core] + 2.5}]
set H [expr {ceil($t_vbn + 14.2)}]

place groca_divider 14 14 1
place groca_inmux 62 152
place groca_core 112 $core_y
place groca_ctrl 126 $ctrl_bot
place groca_stage2 234 14
place groca_bias 254 162
place groca_feedback 370 40 1

# ---------------------------------------------------------------------------
# Wires: from a point, legs alternately along the first direction given and across it, to each
# coordinate in turn. Horizontal legs are metal3 and vertical legs metal4, with via3 at each bend
# and at an end whose leg is not on the layer that it lands on (block ports are metal3).

proc via4 {x y} { sq via4 $x $y 0.59 0.59; sq m4 $x $y 0.59 0.59; sq m5 $x $y 0.8 0.8 }
proc leg {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    p $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
proc route {w start dir coords {from m3} {to m3}} {
    lassign $start x y
    set points [list [list $x $y]]
    foreach c $coords {
        if {$dir eq "h"} { set x $c; set dir v } else { set y $c; set dir h }
        lappend points [list $x $y]
    }
    set n [llength $points]
    for {set i 1} {$i < $n} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x1 y1
        lassign [lindex $points $i] x2 y2
        set layer [expr {$y1 == $y2 ? "m3" : "m4"}]
        leg $layer $x1 $y1 $x2 $y2 $w
        if {$i > 1 || $layer ne $from} { via3 $x1 $y1 }
        if {$i == $n - 1 && $layer ne $to} { via3 $x2 $y2 }
    }
}

# ---------------------------------------------------------------------------
# Rings, VSS outside and AVDD inside, 2 um wide: metal4 sides, metal3 top and bottom

proc ring {d} {
    set x1 $d; set y1 $d
    set x2 [expr {$::W - $d}]; set y2 [expr {$::H - $d}]
    leg m3 $x1 $y1 $x2 $y1 2
    leg m3 $x1 $y2 $x2 $y2 2
    leg m4 $x1 $y1 $x1 $y2 2
    leg m4 $x2 $y1 $x2 $y2 2
    foreach x [list $x1 $x2] {
        foreach y [list $y1 $y2] {
            foreach dx {-0.5 0.5} { foreach dy {-0.5 0.5} { via3 [expr {$x + $dx}] [expr {$y + $dy}] } }
        }
    }
}
set vss_ring 3.0
set avdd_ring 7.0
ring $vss_ring
ring $avdd_ring
set vss_top [expr {$H - $vss_ring}]
set avdd_top [expr {$H - $avdd_ring}]

# ---------------------------------------------------------------------------
# Input side: INP and VREF from the left edge into the input mux, VREF on to the divider below

route 0.4 [list 0.2 [py groca_inmux INP]] h [list [px groca_inmux INP]]
route 0.4 [list 0.2 [py groca_inmux VREF]] h [list [px groca_inmux VREF]]
route 0.4 [list $avdd_ring [py groca_inmux AVDD]] h [list [px groca_inmux AVDD]] m4
# The tap goes round the top of the mux
route 0.4 [pt groca_divider tap] h [list 12.0 190.0 99.0 [py groca_inmux tap] [px groca_inmux tap]]
# VSS of the mux and the divider down the channel to the ring
route 0.4 [pt groca_inmux VSS] h [list 101.0 $vss_ring]
route 0.4 [pt groca_divider VSS] h [list 101.0] m3 m4
# amp_in to the core
route 0.4 [pt groca_inmux amp_in] h [list 100.0 [py groca_core amp_in] [px groca_core amp_in]]

# ---------------------------------------------------------------------------
# Gain network: OUT down to stage 2 and the right edge, fb and VREF over the top

set t_vcasp [expr {$t_vbn + 1.2}]
set t_vbp [expr {$t_vbn + 2.4}]
set t_vref [expr {$t_vbn + 3.6}]
set t_fb [expr {$t_vbn + 5.6}]

set fx [px groca_feedback fb]
set out_x [expr {$fx - 3.3}]
route 0.4 [pt groca_feedback OUT] h [list $out_x [py groca_stage2 OUT] [px groca_stage2 OUT]]
route 0.4 [list $out_x [py groca_stage2 OUT]] h [list [expr {$W - 0.2}]] m4
route 0.4 [pt groca_feedback fb] h [list [expr {$fx - 4.1}] $t_fb 108.0 [py groca_core fb] [px groca_core fb]]
route 0.4 [pt groca_feedback VREF] h [list [expr {$fx - 4.9}] $t_vref 10.0 [py groca_divider VREF] [px groca_divider VREF]]
via3 10.0 [py groca_inmux VREF]
route 0.4 [pt groca_feedback VSS] h [list [expr {$fx - 5.7}] $vss_top]

# ---------------------------------------------------------------------------
# Bias lines: into the core's inner ports, which its empty upper left reaches from above, and
# vbp and vcasn down the channel beside the core. That channel's metal4, from the core out:
# out1, vcasn, VREF, vbp, PD, bias_ok, amp_hold, then the supplies of stage 2 and the core.

set core_in [px groca_core vbp]
route 0.4 [pt groca_bias vbn] h [list 237.6 $t_vbn [expr {$core_in - 13.6}] [py groca_core vbn] $core_in]
route 0.4 [pt groca_bias vcasp] h [list 236.0 $t_vcasp [expr {$core_in - 15.6}] [py groca_core vcasp] $core_in]
route 0.4 [pt groca_bias vbp] h [list 226.2 $t_vbp [expr {$core_in - 17.6}] [py groca_core vbp] $core_in]
route 0.4 [list 226.2 [py groca_bias vbp]] v [list [py groca_stage2 vbp] [px groca_stage2 vbp]] m4
route 0.4 [pt groca_bias vcasn] h [list 224.6 [py groca_core vcasn] [px groca_core vcasn]]

# VREF down to stage 2, first stage to stage 2
route 0.4 [list 225.4 $t_vref] v [list [py groca_stage2 VREF] [px groca_stage2 VREF]]
route 0.4 [pt groca_core out1] h [list 223.0 [py groca_stage2 out1] [px groca_stage2 out1]]

# Supplies of the core, stage 2 and the bias, each to its ring
route 0.4 [pt groca_core AVDD] h [list 230.2 $avdd_top]
route 0.4 [pt groca_core VSS] h [list 231.0 $vss_top]
route 0.4 [pt groca_stage2 AVDD] h [list 229.4 $avdd_ring]
route 0.4 [pt groca_stage2 VSS] h [list 231.8 $vss_ring]
route 0.4 [pt groca_bias AVDD] h [list 249.2 $avdd_top]
route 0.4 [pt groca_bias VSS] h [list 250.0 $vss_top]

# ---------------------------------------------------------------------------
# Interface cells, in a row below the controller (from the digital pins) and a row above it
# (to the analog blocks), each row between its own rails with taps at both ends

# A kit cell with its origin at (x, y); its A and X pins from the kit's LEF
proc iocell {name type x y} {
    set cell sky130_fd_sc_hd__$type
    lassign $::outline($cell) x1 y1
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to [r [expr {$x + $x1}]]um [r [expr {$y + $y1}]]um
    if {$type eq "buf_1"} { set a 0.275; set z 1.205 } else { set a 0.26; set z 1.23 }
    set ::io($name,A) [list [expr {$x + $a}] [expr {$y + 1.17}]]
    set ::io($name,X) [list [expr {$x + $z}] [expr {$y + 1.2}]]
}
proc cx {name pin} { return [lindex $::io($name,$pin) 0] }
# From a cell pin on local interconnect up to metal2, metal3 or metal4
proc lift {name pin top} {
    lassign $::io($name,$pin) x y
    sq mcon $x $y 0.085 0.085
    via1 $x $y
    if {$top ne "m2"} { via2 $x $y }
    if {$top eq "m4"} { via3 $x $y; m3pad $x $y }
}
# Rails from x1 to x2, with the nwell between them
proc rails {x1 x2 y} {
    p m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    p m1 $x1 [expr {$y + 2.48}] $x2 [expr {$y + 2.96}]
    p nwell [expr {$x1 + 0.3}] [expr {$y + 1.305}] [expr {$x2 - 0.3}] [expr {$y + 2.91}]
}
proc m2wire {x y1 y2} { p m2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}] }
# Into a controller pin from outside, at the pin's own width so its neighbours keep their space
proc m2pin {x edge dir} {
    p m2 [expr {$x - 0.07}] [expr {$edge - $dir * 0.5}] [expr {$x + 0.07}] [expr {$edge + $dir * 0.5}]
}
# Metal3 grown to its least area where a via stack only passes through
proc m3pad {x y} { sq m3 $x $y 0.41 0.15 }
# A whole via stack from metal1 to metal4
proc stack {x y} { via1 $x $y h; via2 $x $y; via3 $x $y; m3pad $x $y }

# A row of interface cells from x, each after a tap cell that it abuts, with its rails
proc row {y x cells} {
    foreach {name type} $cells {
        iocell tap_$name tapvpwrvgnd_1 $x $y
        iocell $name $type [expr {$x + 0.46}] $y
        set x [expr {$x + 0.46 + ($type eq "buf_1" ? 1.38 : 1.84)}]
    }
    iocell tap_end_$name tapvpwrvgnd_1 $x $y
    set end [expr {$x + 0.46}]
    rails $::dvdd_x $end $y
    p m1 $end [expr {$y - 0.24}] $::vss_x [expr {$y + 0.24}]
    stack $::dvdd_x [expr {$y + 2.72}]
    stack $::vss_x $y
}
# A cell pin to a controller pin: metal2 from each to its own jog height, metal3 between
proc link {name end pin y edge dir} {
    lift $name $end m2
    lassign $::io($name,$end) x py
    m2wire $x $py $y
    m2wire [px groca_ctrl $pin] [expr {$edge - $dir * 0.5}] $y
    m2pin [px groca_ctrl $pin] $edge $dir
    via2 $x $y
    via2 [px groca_ctrl $pin] $y
    p m3 $x [expr {$y - 0.15}] [px groca_ctrl $pin] [expr {$y + 0.15}]
}

set dvdd_x 121.5
set ctrl_right [expr {[lindex $::at(groca_ctrl) 0] + [lindex $::outline(groca_ctrl) 2] - [lindex $::outline(groca_ctrl) 0]}]
set vss_x [expr {$ctrl_right + 4.5}]

# Bottom row, between the controller's clk and pd pins
row $low [expr {[px groca_ctrl ready] + 2.0}] {in_clk buf_1 in_tm1 buf_1 in_tm0 buf_1 out_ready buf_2 in_pd buf_1}
set y [expr {$low + 3.6}]
foreach {name end pin} {in_clk X clk in_tm1 X tm\[1\] in_tm0 X tm\[0\] out_ready A ready in_pd X pd} {
    link $name $end $pin $y $ctrl_bot 1
    set y [expr {$y + 0.65}]
}

# Digital pins on the bottom edge
foreach {port name pin} {CLK in_clk A TM1 in_tm1 A TM0 in_tm0 A PD in_pd A READY out_ready X} {
    lift $name $pin m4
    route 0.4 $::io($name,$pin) v [list 0.2] m4 m4
    pin $port m4 [cx $name $pin] 0.2
}

# Top row, right of the controller's pins
set cells {in_bias_ok buf_1 out_sel_vref buf_2 out_sel_inp buf_2 out_sel_tap buf_2 out_div_en buf_2
           out_chop buf_2 out_amp_hold buf_2}
row $high [expr {[px groca_ctrl sel_tap] + 2.0}] $cells
set y [expr {$ctrl_top + 0.6}]
foreach {name type} $cells {
    set pin [string range $name [expr {[string first _ $name] + 1}] end]
    link $name [expr {$name eq "in_bias_ok" ? "X" : "A"}] $pin $y $ctrl_top -1
    set y [expr {$y + 0.65}]
}

# Controller supplies: its VDD stripe out to the DVDD strap and its VSS stripe out to the VSS one
lassign [pt groca_ctrl VDD] x y
p m5 [expr {$dvdd_x - 0.8}] [expr {$y - 0.8}] $x [expr {$y + 0.8}]
via4 $dvdd_x $y
lassign [pt groca_ctrl VSS] x y
p m5 $x [expr {$y - 0.8}] [expr {$vss_x + 0.8}] [expr {$y + 0.8}]
via4 $vss_x $y
leg m4 $dvdd_x 0.4 $dvdd_x [expr {$high + 2.72}] 0.8
pin DVDD m4 $dvdd_x 0.2
route 0.8 [list $vss_x [expr {$high + 0.5}]] v [list $vss_ring] m4 m3

# Guard ring round the controller and its rows, tied to VSS where the strap crosses it
set guard_bottom 11.0
pring [expr {$dvdd_x - 3.0}] $guard_bottom [expr {$vss_x + 3.0}] [expr {$high + 4.2}]
stack $vss_x $guard_bottom

# ---------------------------------------------------------------------------
# Controller lines above the top row: chop between VSS shields to the core, the selects to
# the input mux under its lower edge, div_en down to the divider, amp_hold and bias_ok to the
# right

set t_shield1 $lines
set t_chop [expr {$lines + 0.7}]
set t_shield2 [expr {$lines + 1.4}]
set t_tap [expr {$lines + 2.1}]
set t_inp [expr {$lines + 2.8}]
set t_vref_sel [expr {$lines + 3.5}]
set t_div [expr {$lines + 4.2}]
set t_hold [expr {$lines + 4.9}]
set t_ok [expr {$lines + 5.6}]

foreach name {out_chop out_sel_tap out_sel_inp out_sel_vref out_div_en out_amp_hold} { lift $name X m4 }
lift in_bias_ok A m4

set chop_x 106.0
route 0.4 $::io(out_chop,X) v [list $t_chop $chop_x [py groca_core chop] [px groca_core chop]] m4
foreach {y x} [list $t_shield1 [expr {$chop_x - 0.8}] $t_shield2 [expr {$chop_x + 0.8}]] {
    route 0.4 [list 101.0 $y] h [list [expr {[cx out_chop X] + 0.8}]] m4 m3
    route 0.4 [list $x $y] v [list [expr {[py groca_core chop] + 1.5}]] m3 m4
}
set mux_y [py groca_inmux sel_inp]
set mux_left [expr {[px groca_inmux sel_vref] - [lindex $::local(groca_inmux,sel_vref) 0]}]
foreach {name t x y key} [list out_sel_tap $t_tap 104.2 148.4 8.6 out_sel_inp $t_inp 103.4 149.2 0.6 \
                              out_sel_vref $t_vref_sel 102.6 150.0 -7.4] {
    route 0.4 $::io($name,X) v [list $t $x $y [expr {$mux_left + $key}] $mux_y] m4
}
route 0.4 $::io(out_div_en,X) v [list $t_div 101.8 [py groca_divider div_en] [px groca_divider div_en]] m4
route 0.4 $::io(out_amp_hold,X) v [list $t_hold 228.6 [py groca_stage2 amp_hold] [px groca_stage2 amp_hold]] m4
route 0.4 [pt groca_bias bias_ok] h [list 227.8 $t_ok [cx in_bias_ok A] [lindex $::io(in_bias_ok,A) 1]] m3 m4

# PD from its pin to stage 2 and the bias
set pd_x [cx in_pd A]
route 0.4 [list $pd_x 10.0] h [list 227.0 [py groca_bias PD] [px groca_bias PD]] m4
route 0.4 [list 227.0 [py groca_stage2 PD]] h [list [px groca_stage2 PD]] m4

# ---------------------------------------------------------------------------
# Pins: signals on the left, right and bottom edges, the supplies on top

pin INP m3 0.2 [py groca_inmux INP]
pin VREF m3 0.2 [py groca_inmux VREF]
pin OUT m3 [expr {$W - 0.2}] [py groca_stage2 OUT]
foreach {port d x} [list VSS $vss_ring 60.0 AVDD $avdd_ring 64.0] {
    route 0.8 [list $x [expr {$H - 0.4}]] v [list [expr {$H - $d}]] m4 m3
    pin $port m4 $x [expr {$H - 0.2}]
}

# The abstract: pins on their metal and everything else hidden under obstructions. Magic hides
# each layer over the extent of its shapes, so VSS takes metal 5 at two opposite corners of its
# ring, and the SoC then routes no metal 5 over the analog blocks either.
foreach {x y} [list $vss_ring $vss_ring [expr {$W - $vss_ring}] [expr {$H - $vss_ring}]] { via4 $x $y; sq m5 $x $y 1.1 1.1 }
lef write groca.lef -hide

finish groca

#!/usr/bin/env tclsh
# Types out the two regular resistor arrays as xschem schematics: groca_feedback.sch and groca_divider.sch.
# Run from the project root: tclsh xschem/arrays.tcl

set header "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

proc pin {kind x y name label} {
    return "C {$kind.sym} $x $y 0 0 {name=$name lab=$label}\n"
}

proc label {x y name net} {
    return "C {lab_pin.sym} $x $y 0 0 {name=$name lab=$net}\n"
}

# One res_high_po unit at w = 0.69 um with its three terminals labelled
proc unit {index x y top bottom length} {
    set text "C {sky130_fd_pr/res_high_po_0p69.sym} $x $y 0 0 {name=R$index L=$length model=res_high_po_0p69 spiceprefix=X mult=1}\n"
    append text [label $x [expr {$y - 30}] lt$index $top]
    append text [label $x [expr {$y + 30}] lb$index $bottom]
    append text [label [expr {$x - 20}] $y lw$index VSS]
    return $text
}

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Feedback: 11 units in series from OUT to fb, 9 in parallel from fb to VREF
# 381 um gives 180 kOhm at tt; only the ratio of equal units sets the gain.
set length 381
set text $header
append text "T {20 equal 180 kOhm units, w = 0.69 um: 11 in series (1.98 MOhm) over 9 in parallel (20 kOhm), ratio 99} 0 -200 0 0 0.3 0.3 {}\n"
append text [pin iopin -200 -100 p1 OUT]
append text [pin iopin -200 -70 p2 fb]
append text [pin iopin -200 -40 p3 VREF]
append text [pin iopin -200 -10 p4 VSS]
for {set i 0} {$i < 11} {incr i} {
    set top [expr {$i == 0 ? "OUT" : "s$i"}]
    set bottom [expr {$i == 10 ? "fb" : "s[expr {$i + 1}]"}]
    append text [unit $i [expr {100 * $i}] 0 $top $bottom $length]
}
for {set i 0} {$i < 9} {incr i} {
    append text [unit [expr {11 + $i}] [expr {100 * $i}] 300 fb VREF $length]
}
write_file xschem/groca_feedback.sch $text

# Test divider: 29 units in parallel from VREF to tap, 31 in series from tap to the enable switch
# 122 um gives 58 kOhm at tt, so the tap sits VREF/900 below VREF.
set length 122
set text $header
append text "T {60 equal 58 kOhm units, w = 0.69 um: 29 in parallel (2 kOhm) over 31 in series (1.798 MOhm), tap at VREF - VREF/900} 0 -200 0 0 0.3 0.3 {}\n"
append text [pin iopin -200 -100 p1 VREF]
append text [pin iopin -200 -70 p2 tap]
append text [pin ipin -200 -40 p3 div_en]
append text [pin iopin -200 -10 p4 VSS]
for {set i 0} {$i < 29} {incr i} {
    append text [unit $i [expr {100 * $i}] 0 VREF tap $length]
}
for {set i 0} {$i < 31} {incr i} {
    set top [expr {$i == 0 ? "tap" : "d$i"}]
    set bottom [expr {$i == 30 ? "foot" : "d[expr {$i + 1}]"}]
    append text [unit [expr {29 + $i}] [expr {100 * $i}] 300 $top $bottom $length]
}

# Enable switch at the VSS end: 0.5 kOhm on against 1.8 MOhm keeps the ratio error near 0.03 %
append text "C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}\n"
append text "T {Enable switch, Ron near 0.5 kOhm against 1.8 MOhm} 60 580 0 0 0.2 0.2 {}\n"
append text [label 20 570 lsd foot]
append text [label -20 600 lsg div_en]
append text [label 20 630 lss VSS]
append text [label 20 600 lsb VSS]
write_file xschem/groca_divider.sch $text

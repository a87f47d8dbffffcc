# groca_bias layout: the kit's device generators, placed and wired by hand

source [file join [file dirname [info script]] draw.tcl]

# A short single-finger device with every terminal on one side. Its gate pad is too close
# to the strips for a stub of its own, so metal1 takes it 1 um to the right first.
proc short {name model cx cy w nets side} {
    mos $name $model $cx $cy $w 0.5 1
    lassign $nets left gate right
    sstub $name 0 $side $left
    sstub $name 1 $side $right
    set y [pady $name $side]
    p m1 $cx [expr {$y - 0.115}] [expr {$cx + 1.0}] [expr {$y + 0.115}]
    stub [expr {$cx + 1.0}] $y $gate h
}

# Ports, and labels of inner nets that the benches probe
proc edge_pin {name key x} {
    reach $key $x
    pin $name m3 $x [ty $key]
}

cellname create groca_bias
load groca_bias
tech unlock *
snap internal

set tp 0.8
set width 90.0
set left 1.0
set right [expr {$width - 1.0}]
set mid [expr {$width / 2.0}]

# ---------------------------------------------------------------------------
# Bottom row: the beta multiplier's resistors, cascode bias and start-up

track vss_bot 0.0
tapline p 0.5 [expr {$width - 0.5}] 0.0

# Two resistors in eight equal segments of 31.25 um, interleaved ABBA ABBA
set res_x 20.5
set res_y 5.8
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XR l 31.25 nx 8 guard 0
select cell XR
# Turned to run across the block: the heads lie 15.57 to 17.68 um either side of its axis
rotate 90
set bb [box values]
move to [r [expr {$res_x - ([lindex $bb 2] - [lindex $bb 0]) / 400.0}]]um \
    [r [expr {$res_y - ([lindex $bb 3] - [lindex $bb 1]) / 400.0}]]um
proc seg_y {i} { return [expr {$::res_y + ($i - 3.5) * 1.17}] }
set head_l [expr {$res_x - 16.62}]
set head_r [expr {$res_x + 16.62}]
proc head_join {x i} {
    p m1 [expr {$x - 1.05}] [expr {[seg_y $i] - 0.29}] [expr {$x + 1.05}] [expr {[seg_y [expr {$i + 1}]] + 0.29}]
}
proc head_skip {x i j} {
    via1 $x [seg_y $i] h
    via1 $x [seg_y $j] h
    p m2 [expr {$x - 0.13}] [seg_y $i] [expr {$x + 0.13}] [seg_y $j]
}
# R1 runs nr, 0, 3, 4, 7 and R2 runs 6, 5, 2, 1, VSS; they meet at nrm between 7 and 6
head_skip [expr {$head_r + 0.5}] 0 3
head_join $head_l 3
head_skip [expr {$head_r + 0.5}] 4 7
head_join $head_l 6
head_join $head_r 5
head_skip [expr {$head_l - 0.6}] 2 5
head_join $head_r 1

set row0_top 9.5
set c1 [expr {$res_y + 4.44 + 1.2}]
set c1_top [channel $c1 {st vcasn vcasp vss0 vbp0 nr0 vbn nr1 vbp1 vss1}]
tapline p 0.5 [expr {$width - 0.5}] [ty vss0]

stub $head_l [seg_y 0] nr0 h
stub [expr {$head_l + 0.6}] [seg_y 1] vss0 h

set x 40.2
foreach {name w l nf nets} {
    XMA1 4 8 1 {vcasp vbn vss0}
    XMA4 0.5 8 2 {vcasn vcasn - vss0}
    XMS2 2 4 1 {st vbn vss0}
    XMS1 1.5 4 1 {vbp0 st vss0}
    XMS5 0.42 4 1 {st st vss0}
} {
    set cell_w [expr {$nf * ($l + 0.29) + 0.29}]
    mos $name nfet_01v8 [expr {$x + $cell_w / 2}] [expr {$row0_top - $w / 2.0 - 0.39}] $w $l $nf
    set x [expr {$x + $cell_w + 1.2}]
    set gate [lindex $nets 1]
    set strips [lreplace $nets 1 1]
    set k 0
    foreach net $strips {
        if {$net ne "-"} { sstub $name $k top $net }
        incr k
    }
    if {$nf > 1} { gbar $name top 1 $nf }
    gstub $name top 1 $gate
}

# ---------------------------------------------------------------------------
# Beta multiplier: the unit diode in the middle of its 16 units, a dummy at each end

set bm_y [expr {$c1_top + 0.9 + 1.44}]
set group_x 22.74
mos XMN2L nfet_01v8 [expr {$mid - $group_x}] $bm_y 2 4 9
mos XMN1 nfet_01v8 $mid $bm_y 2 4 1
mos XMN2R nfet_01v8 [expr {$mid + $group_x}] $bm_y 2 4 9 1
foreach name {XMN2L XMN2R} {
    for {set k 0} {$k <= 9} {incr k} {
        sstub $name $k bot [expr {$k % 2 == 0 && $k > 0 ? "vbp1" : "nr1"}]
    }
    gbar $name bot 2 9
    foreach j {3 6 9} { gstub $name bot $j vbn }
    dtie $name bot 1 0
}
sstub XMN1 0 bot vbn
sstub XMN1 1 bot vss1
gstub XMN1 bot 1 vbn

set tap_mid [expr {$bm_y + 1.44 + 0.9}]
track vss_mid $tap_mid
tapline p 0.5 [expr {$width - 0.5}] $tap_mid

# ---------------------------------------------------------------------------
# Sensor mirror units in one row, the replica diodes between the three pull-downs

set sensor_y [expr {$tap_mid + 0.9 + 1.19}]
set c2 [expr {$sensor_y + 1.19 + 0.9}]
# Bias lines ride between the ground below and a supply track above
set c2_top [channel $c2 {rd sn_lo vss2 vcasn2|vcasp2 vbn2|vbp2 st2 avdd2 pd2 pdb tm2 tc2 sb hn|hp rn|rp bias_ok ok clr sn_hi}]
tapline p 0.5 [expr {$width - 0.5}] [ty vss2]
set i 0
foreach {name drain} {XMR4a sn_lo XMR3a rd XMR4b sn_lo XMR3b rd XMR4c sn_lo} {
    mos $name nfet_01v8 [expr {$mid + ($i - 2) * 16.58}] $sensor_y 1.5 15 1
    sstub $name 0 top $drain
    sstub $name 1 top vss2
    gstub $name top 1 rd
    incr i
}

# ---------------------------------------------------------------------------
# Logic row: PD inverter, clamps, timer, both Schmitt triggers, NMOS left and PMOS right

set logic_y [expr {$c2_top + 0.9 + 1.44}]
mos XMT0 nfet_01v8 7.3 $logic_y 0.42 8 1
sstub XMT0 0 bot tm2
sstub XMT0 1 bot vss2
gstub XMT0 bot 1 vbn2

set x 13.3
foreach {name w nets} {
    XMC3 1 {vbn2 pd2 vss2}
    XMC4 1 {vcasn2 pd2 vss2}
    XMS4 1 {st2 pd2 vss2}
    XMI2 0.5 {pdb pd2 vss2}
    XMT4 1 {tc2 pd2 vss2}
    XMT5 2 {tc2 clr vss2}
    XMH5 0.5 {hn tc2 vss2}
    XMH4 0.5 {sb tc2 hn}
    XMH6 0.5 {avdd2 sb hn}
    XMO2 0.5 {bias_ok sb vss2}
    XMR11 0.5 {rn sn_hi vss2}
    XMR10 0.5 {ok sn_hi rn}
    XMR12 0.5 {avdd2 ok rn}
    XMR14 0.5 {clr ok vss2}
} {
    short $name nfet_01v8 $x $logic_y $w $nets bot
    set x [expr {$x + 2.6}]
}

set x 52.0
foreach {name w nets} {
    XMC1 1 {vbp2 pdb avdd2}
    XMC2 1 {vcasp2 pdb avdd2}
    XMR6 0.42 {sn_hi pdb avdd2}
    XMT3 1 {tm2 pdb avdd2}
    XMI1 1 {pdb pd2 avdd2}
    XMT6 1 {tm2 ok avdd2}
    XMH1 1 {hp tc2 avdd2}
    XMH2 1 {sb tc2 hp}
    XMH3 1 {vss2 sb hp}
    XMO1 1 {bias_ok sb avdd2}
    XMR7 1 {rp sn_hi avdd2}
    XMR8 1 {ok sn_hi rp}
    XMR9 1 {vss2 ok rp}
    XMR13 1 {clr ok avdd2}
} {
    short $name pfet_01v8 $x $logic_y $w $nets bot
    set x [expr {$x + 2.6}]
}

# Taps above the row: p under the NMOS half, n in the PMOS half's well
set tap_top [expr {$logic_y + 1.44 + 0.8}]
track vss_top $tap_top
track avdd_d $tap_top
tapline p 0.5 47.5 $tap_top
tapline n 50.5 [expr {$width - 0.5}] $tap_top
set well_y [expr {$tap_top + 0.9}]
p nwell 49.5 [expr {$logic_y - 1.5}] $width $well_y

# ---------------------------------------------------------------------------
# PMOS cascode bias, start-up feed and timer mirror

set p5_y [expr {$well_y + 0.5 + 1.5}]
set x 2.2
# XMS3 is mirrored to keep its PD gate away from the bias risers
foreach {name w l nf flip} {XMA3 2 8 1 0 XMA2 1.68 10 2 0 XMS3 0.42 10 2 1 XMT12 1 2 2 0} {
    set cell_w [expr {$nf * ($l + 0.29) + 0.65}]
    mos $name pfet_01v8 [expr {$x + $cell_w / 2}] $p5_y $w $l $nf $flip
    set x [expr {$x + $cell_w + 1.2}]
}
set c4 [expr {$p5_y + 1.5 + 0.9}]
set c4_top [channel $c4 {tc4 tm4 pd4 sh4 st4 vcasn4 vcasp4 vbn4 vbp4 avdd4 vbp6 vbn6 vcasp6 rd6 rs6 sn6}]
tapline n 0.5 63.0 [ty avdd4]

sstub XMA3 0 top vcasn4
sstub XMA3 1 top avdd4
gstub XMA3 top 1 vbp4
sstub XMA2 0 top avdd4
sstub XMA2 2 top vcasp4
gbar XMA2 top 1 2
gstub XMA2 top 1 vcasp4
sstub XMS3 0 top avdd4
sstub XMS3 2 top st4
gstub XMS3 top 1 vbn4
gstub XMS3 top 2 pd4
sstub XMT12 0 top tm4
sstub XMT12 1 top avdd4
sstub XMT12 2 top tc4
gbar XMT12 top 1 2
gstub XMT12 top 1 tm4

# ---------------------------------------------------------------------------
# Top row: the PMOS mirror pair side by side, the sensor's matched vbp units and its
# replica cascode, with the timer capacitor beside them

set p6_b [expr {$c4_top + 0.9}]
set x 2.2
foreach {name w l nf} {XMP 4 4 2 XMR1 8 8 1 XMR5 8 8 1 XMR2 1.2 12 1} {
    set cell_w [expr {$nf * ($l + 0.29) + 0.65}]
    mos $name pfet_01v8 [expr {$x + $cell_w / 2}] [expr {$p6_b + $w / 2.0 + 0.5}] $w $l $nf
    set x [expr {$x + $cell_w + 1.2}]
}
sstub XMP 0 bot vbn6
sstub XMP 1 bot avdd4
sstub XMP 2 bot vbp6
gbar XMP bot 1 2
gstub XMP bot 1 vbp6
sstub XMR1 0 bot rs6
sstub XMR1 1 bot avdd4
gstub XMR1 bot 1 vbp6
sstub XMR5 0 bot sn6
sstub XMR5 1 bot avdd4
gstub XMR5 bot 1 vbp6
sstub XMR2 0 bot rd6
sstub XMR2 1 bot rs6
gstub XMR2 bot 1 vcasp6

set tap_p6 [expr {$p6_b + 9.0 + 0.8}]
track avdd_top $tap_p6
tapline n 0.5 63.0 $tap_p6
p nwell 0 $well_y $width [expr {$tap_p6 + 0.6}]

# Timer capacitor: bottom plate (metal3) on VSS through its metal4 strip on the right,
# top plate (metal4) on tc, reached from the lowest track of the channel
set cap_x 76.0
set cap_y [expr {$c4 + 10.6}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCT1 w 22 l 22
select cell XCT1
move to [r [expr {$cap_x - 11.93}]]um [r [expr {$cap_y - 11.2}]]um
via3 62.3 [ty tc4]
reach tc4 62.3
p m4 62.1 [expr {[ty tc4] - 0.2}] [expr {$cap_x - 11.0}] [expr {[ty tc4] + 0.2}]
set cap_strip [expr {$cap_x + 11.67}]
via3 $cap_strip [ty vss2]
reach vss2 $cap_strip
p m4 [expr {$cap_strip - 0.2}] [ty vss2] [expr {$cap_strip + 0.2}] [expr {$cap_y - 10.0}]

# ---------------------------------------------------------------------------
# Tap ties, risers and ports

foreach key {vss_bot vss0 vss_mid vss2} {
    rtie $left [ty $key] $key
    rtie $right [ty $key] $key
}
rtie $left [ty vss_top] vss_top
rtie $right [ty avdd_d] avdd_d
rtie $left [ty avdd4] avdd4
rtie $left [ty avdd_top] avdd_top

riser 0.5 {vss_bot vss0 vss1 vss_mid vss2 vss_top}
riser 1.5 {vbn vbn2 vbn4 vbn6}
riser 2.5 {vcasn vcasn2 vcasn4}
riser 3.5 {st st2 st4}
riser 4.5 {avdd2 sh4 avdd4 avdd_top}
riser 5.5 {pd2 pd4}
riser 6.5 {tm2 tm4}
riser 7.5 {tc2 tc4}
riser 8.5 {rd rd6}
riser 9.5 {sn_lo sn_hi sn6}
riser 10.5 {nr0 nr1}
# vbp and vcasp rise through the gap between the logic row's halves
riser 49.3 {vbp0 vbp1 vbp2 vbp4 vbp6}
riser 50.3 {vcasp vcasp2 vcasp4 vcasp6}
riser [expr {$width - 0.5}] {avdd2 avdd_d}

set edge -0.8
edge_pin VSS vss0 $edge
edge_pin vbn vbn $edge
edge_pin vbp vbp0 $edge
edge_pin vcasp vcasp $edge
edge_pin vcasn vcasn $edge
edge_pin PD pd2 $edge
edge_pin bias_ok bias_ok $edge
edge_pin AVDD avdd4 $edge
tag ok m3 58.0 [ty ok]

finish groca_bias

# groca_core layout: the kit's device generators, placed and wired by hand
#
# Devices keep their strips in metal1. Vertical metal2 stubs take every terminal to a
# horizontal metal3 track of its net in the channel beside the row, and metal4 risers
# join the channels. Where two rows share a channel and the same strip column lands on
# different nets, the upper row's tracks (_hi) lie above the lower row's (_lo), so that
# no two stubs overlap.

source [file join [file dirname [info script]] draw.tcl]

cellname create groca_core
load groca_core
tech unlock *
snap internal

set tp 0.8

# ---------------------------------------------------------------------------
# NMOS half of the core, from the bottom up

set ring_nb 0.0

# Level-shift resistor, 8 straight segments of 27.5 um joined in series on metal1
set res_cy [expr {$ring_nb + 1.6 + 4.44}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRSHIFT l 27.5 nx 8 guard 0
select cell XRSHIFT
# Turned to run across the block: the heads lie 13.7 to 15.8 um either side of the axis
rotate 90
set bb [box values]
move to [r [expr {-([lindex $bb 2] - [lindex $bb 0]) / 400.0}]]um \
    [r [expr {$res_cy - ([lindex $bb 3] - [lindex $bb 1]) / 400.0}]]um
proc seg_y {i} { return [expr {$::res_cy + ($i - 3.5) * 1.17}] }
foreach {i side} {0 1 1 -1 2 1 3 -1 4 1 5 -1 6 1} {
    p m1 [expr {$side * 13.72}] [expr {[seg_y $i] - 0.29}] [expr {$side * 15.77}] [expr {[seg_y [expr {$i + 1}]] + 0.29}]
}

# Lower mirror, 2 x 2 common-centroid: rows [na VSS nb] over [nb VSS na], gates on ng
set mr2_cy [expr {$res_cy + 4.44 + 1.4 + 0.94}]
mos XMMIR2 nfet_01v8 0 $mr2_cy 1 10 2
channel [expr {$mr2_cy + 0.94 + 0.9}] {na_lo nb_lo vss_m ng_m phi2_tm phi2_bm phi1_bm phi1_tm out1_m nd_m nb_hi na_hi}
set mr1_cy [expr {[ty na_hi] + 0.9 + 0.94}]
mos XMMIR1 nfet_01v8 0 $mr1_cy 1 10 2

# CH3 beside the mirror, the right one mirrored so that each phase meets both at equal length
mos XMS3L nfet_01v8 -12.5 $mr1_cy 1 0.15 2
mos XMS3R nfet_01v8 12.5 $mr1_cy 1 0.15 2 1

# Mirror wiring
foreach name {XMMIR1 XMMIR2} side {bot top} { gbar $name $side 1 2 }
foreach j {1 2} {
    set x [fx XMMIR1 $j]
    via1 $x [pady XMMIR1 bot] h
    via1 $x [pady XMMIR2 top] h
    p m2 [expr {$x - 0.13}] [pady XMMIR2 top] [expr {$x + 0.13}] [pady XMMIR1 bot]
    via2 $x [ty ng_m]
    reach ng_m $x
}
via1 0 [stripy XMMIR1 bot]
via1 0 [stripy XMMIR2 top]
p m2 -0.13 [stripy XMMIR2 top] 0.13 [stripy XMMIR1 bot]
via2 0 [ty vss_m]
reach vss_m 0
sstub XMMIR1 0 bot na_hi
sstub XMMIR1 2 bot nb_hi
sstub XMMIR2 0 top nb_lo
sstub XMMIR2 2 top na_lo
riser 11.2 {na_lo na_hi}
riser -11.2 {nb_lo nb_hi}

# CH3 wiring: XMS3L strips nd na out1, XMS3R (before its flip) out1 nb nd
foreach k {0 1 2} key {nd_m na_hi out1_m} { sstub XMS3L $k bot $key }
foreach k {0 1 2} key {out1_m nb_hi nd_m} { sstub XMS3R $k bot $key }
jstub XMS3L 1 phi1_bm
jstub XMS3L 2 phi2_bm
jstub XMS3R 1 phi1_bm
jstub XMS3R 2 phi2_bm

# Resistor ends: nd at the lowest segment, ng at the highest
stub -15.25 [seg_y 0] nd_m
stub -14.25 [seg_y 7] ng_m

# Input pair, common-centroid: ABBA over BAAB, four fingers a unit, a dummy finger at each end
set prx_pb [expr {$mr1_cy + 0.94 + 0.9}]
track tail_b $prx_pb
set pr2_cy [expr {$prx_pb + 0.9 + 6.44}]
mos XMIN2 nfet_01v8_lvt 0 $pr2_cy 12 1.5 18
channel [expr {$pr2_cy + 6.44 + 0.9}] {xa_lo3 xb_lo3 inn inp xb_hi3 xa_hi3}
set pr1_cy [expr {[ty xa_hi3] + 0.9 + 6.44}]
mos XMIN1 nfet_01v8_lvt 0 $pr1_cy 12 1.5 18
track tail_t [expr {$pr1_cy + 6.44 + 0.9}]

foreach {name side pattern via} {XMIN1 bot {a b b a} 2 XMIN2 top {b a a b} 4} {
    set away [expr {$side eq "bot" ? "top" : "bot"}]
    set tail [expr {$side eq "bot" ? "tail_t" : "tail_b"}]
    set lvl [expr {$side eq "bot" ? "hi3" : "lo3"}]
    for {set k 1} {$k <= 17} {incr k 2} { sstub $name $k $away $tail }
    sstub $name 0 $away $tail
    sstub $name 18 $away $tail
    dtie $name $side 1 0
    dtie $name $side 18 18
    set u 0
    foreach half $pattern {
        set j0 [expr {2 + 4 * $u}]
        gbar $name $side $j0 [expr {$j0 + 3}]
        gstub $name $side [expr {$j0 + $via - 2}] [expr {$half eq "a" ? "inp" : "inn"}]
        foreach k [list [expr {$j0}] [expr {$j0 + 2}]] { sstub $name $k $side x${half}_$lvl }
        incr u
    }
}
riser -19 {tail_b tail_t}
riser 19 {tail_b tail_t}

# Tail: ten units in one row, a dummy at each end
set tl_cy [expr {[ty tail_t] + 0.9 + 1.44}]
mos XMTAIL nfet_01v8 0 $tl_cy 2 4 12
track vss_t [expr {$tl_cy + 1.44 + 0.9}]
track vbn [expr {[ty vss_t] + $tp}]
for {set k 2} {$k <= 10} {incr k 2} { sstub XMTAIL $k bot tail_t }
for {set k 1} {$k <= 11} {incr k 2} { sstub XMTAIL $k top vss_t }
sstub XMTAIL 0 top vss_t
sstub XMTAIL 12 top vss_t
gbar XMTAIL top 2 11
dtie XMTAIL top 1 0
dtie XMTAIL top 12 12
foreach j {4 6 7 9} { gstub XMTAIL top $j vbn }

set ring_nt [expr {[ty vbn] + 1.0}]
set ring_nx 27.4
pring -$ring_nx $ring_nb $ring_nx $ring_nt
tapline p -$ring_nx $ring_nx [expr {([ty inn] + [ty inp]) / 2.0}]
tapline p -$ring_nx $ring_nx [expr {([ty phi2_bm] + [ty phi1_bm]) / 2.0}]
foreach x [list -$ring_nx $ring_nx] { rtie $x [ty vss_t] vss_t; rtie $x [ty vss_m] vss_m }

# ---------------------------------------------------------------------------
# PMOS half, one n-well

set ring_pb [expr {$ring_nt + 2.0}]
# Cascodes, 2 x 2 common-centroid: rows [B A] under [A B]. Each unit is two fingers of
# W24 L6 with a dummy finger at its outer end, tied off to the unit's source.
set cas_x 13.3
set c1_cy [expr {$ring_pb + 1.5 + 12.5}]
mos XMCAS1L pfet_01v8 -$cas_x $c1_cy 24 6 3
mos XMCAS1R pfet_01v8 $cas_x $c1_cy 24 6 3

# CH2 in the gap of the lower row, near the channel, mirrored about the axis
set s2_cy [expr {$c1_cy + 10.5}]
mos XMS2L pfet_01v8 -1.8 $s2_cy 2 0.15 2
mos XMS2R pfet_01v8 1.8 $s2_cy 2 0.15 2 1

# Each signal track has its twin's neighbours mirrored, and AVDD shields keep the
# long phase trunks and the chopped pair xa, xb off ng and out1.
channel [expr {$c1_cy + 12.5 + 0.9}] {phi2_bc phi1_bc phi1_tc phi2_tc vcasp xa_2 xb_2 shield_1 out1_lo cb_lo ca_lo ng_lo shield_2 ng_hi ca_hi cb_hi out1_hi shield_3}
set c2_cy [expr {[ty shield_3] + 0.9 + 12.5}]
mos XMCAS2L pfet_01v8 -$cas_x $c2_cy 24 6 3
mos XMCAS2R pfet_01v8 $cas_x $c2_cy 24 6 3

foreach {name side lvl dummy tie nets} {
    XMCAS1L top lo 1 0 {cb cb out1 cb}
    XMCAS1R top lo 3 3 {ca ng ca ca}
    XMCAS2L bot hi 1 0 {ca ca ng ca}
    XMCAS2R bot hi 3 3 {cb out1 cb cb}
} {
    foreach k {0 1 2 3} net $nets { sstub $name $k $side ${net}_$lvl }
    set first [expr {$dummy == 1 ? 2 : 1}]
    gbar $name $side $first [expr {$first + 1}]
    gstub $name $side 2 vcasp
    dtie $name $side $dummy $tie
}
riser -20.0 {ca_lo ca_hi}
riser 20.0 {cb_lo cb_hi}

# XMS2L strips ca xa cb; XMS2R (before its flip) cb xb ca
foreach k {0 1 2} key {ca_lo xa_2 cb_lo} { sstub XMS2L $k top $key }
foreach k {0 1 2} key {cb_lo xb_2 ca_lo} { sstub XMS2R $k top $key }
jstub XMS2L 1 phi1_bc
jstub XMS2L 2 phi2_bc
jstub XMS2R 1 phi1_bc
jstub XMS2R 2 phi2_bc

# Top current sources, two rows of eight units: AABBBBAA over BBAAAABB, dummies at the ends
set ts2_cy [expr {$c2_cy + 12.5 + 1.5 + 2.5}]
mos XMTOP2 pfet_01v8 0 $ts2_cy 4 4 10
channel [expr {$ts2_cy + 2.5 + 0.9}] {xa_lo1 xb_lo1 vbp avdd_c xb_hi1 xa_hi1}
set ts1_cy [expr {[ty xa_hi1] + 0.9 + 2.5}]
mos XMTOP1 pfet_01v8 0 $ts1_cy 4 4 10
gbar XMTOP1 bot 2 9
gbar XMTOP2 top 2 9
dtie XMTOP1 bot 1 0
dtie XMTOP1 bot 10 10
dtie XMTOP2 top 1 0
dtie XMTOP2 top 10 10
foreach k {0 1 3 5 7 9 10} {
    set x [sx XMTOP1 $k]
    via1 $x [stripy XMTOP1 bot]
    via1 $x [stripy XMTOP2 top]
    p m2 [expr {$x - 0.13}] [stripy XMTOP2 top] [expr {$x + 0.13}] [stripy XMTOP1 bot]
    via2 $x [ty avdd_c]
    reach avdd_c $x
}
foreach j {3 5 6 8} {
    set x [fx XMTOP1 $j]
    via1 $x [pady XMTOP1 bot] h
    via1 $x [pady XMTOP2 top] h
    p m2 [expr {$x - 0.13}] [pady XMTOP2 top] [expr {$x + 0.13}] [pady XMTOP1 bot]
    via2 $x [ty vbp]
    reach vbp $x
}
foreach k {2 4 6 8} one {a b b a} two {b a a b} {
    sstub XMTOP1 $k bot x${one}_hi1
    sstub XMTOP2 $k top x${two}_lo1
}

set ring_pt [expr {$ts1_cy + 2.5 + 1.6}]
set ring_px 24.4
nring -$ring_px $ring_pb $ring_px $ring_pt
tapline n -$ring_px $ring_px [expr {([ty vbp] + [ty avdd_c]) / 2.0}]
tapline n -$ring_px $ring_px [ty shield_2]
# The cascode rows are 25 um tall, so their inner ends need a tap up the gap as well
tapcol n 0 $ring_pb [expr {$s2_cy - 2.5}]
tapcol n 0 [ty shield_2] [expr {$c2_cy + 12.0}]
foreach x [list -$ring_px $ring_px] {
    rtie $x [ty avdd_c] avdd_c
    foreach key {shield_1 shield_2 shield_3} { rtie $x [ty $key] $key }
}

# Risers through the core: folding nodes, mirror gate and output
riser -24.5 {xa_lo3 xa_hi3 xa_2 xa_lo1 xa_hi1}
riser 24.5 {xb_lo3 xb_hi3 xb_2 xb_lo1 xb_hi1}
riser -25.5 {ng_m ng_lo ng_hi}
riser 25.5 {out1_m out1_lo out1_hi}

# Phase branches meet their trunks on the axis, so both halves of a chopper hang on
# equal lengths. A trunk runs on past the axis as far as it came over the left half,
# so that it crosses the same wires of both halves.
riser 0 {phi1_tm phi1_bm}
riser 0 {phi2_tm phi2_bm}
foreach key {phi1_tm phi2_tm} { reach $key 13.8 }
jog 0 phi1_bc phi1_tc
riser 0 {phi2_tc phi2_bc}
foreach key {phi1_tc phi2_tc} { reach $key 25.0 }

# ---------------------------------------------------------------------------
# CH1 input chopper, left of the pair: four transmission-gate columns, the fb pair mirrored

set ch1_x -36.0
set cols {-4.5 -1.5 1.5 4.5}
# inp and inn run on into the pair's channel; grounded tracks keep the phases off the signals
set c0 [expr {[ty inn] - 2 * $tp}]
foreach key {phi2_t1 phi2_b1 shield_a amp_in fb shield_b phi1b_b1 phi1b_t1} i {-2 -1 0 1 4 5 6 7} {
    track $key [expr {$c0 + $i * $tp}]
}
set ch1p_cy [expr {[ty phi1b_t1] + 0.9 + 1.2 + 5.5}]
set ch1n_cy [expr {[ty phi2_t1] - 0.9 - 1.2 - 2.94}]
set i 0
foreach dx $cols {
    set x [expr {$ch1_x + $dx}]
    set flip [expr {$i >= 2}]
    mos XMS1P$i pfet_01v8 $x $ch1p_cy 10 0.15 2 $flip
    mos XMS1N$i nfet_01v8_lvt $x $ch1n_cy 5 0.15 2 $flip
    # amp_in group strips inp amp_in inn; fb group (before its flip) inn fb inp
    set nets [expr {$flip ? {inn fb inp} : {inp amp_in inn}}]
    foreach k {0 1 2} key $nets {
        set xs [sx XMS1P$i $k]
        via1 $xs [stripy XMS1P$i bot]
        via1 $xs [stripy XMS1N$i top]
        p m2 [expr {$xs - 0.13}] [stripy XMS1N$i top] [expr {$xs + 0.13}] [stripy XMS1P$i bot]
        via2 $xs [ty $key]
        reach $key $xs
    }
    incr i
}
set c_top [expr {$ch1p_cy + 5.5 + 1.2 + 0.9}]
track phi2b_b1 $c_top
track phi2b_t1 [expr {$c_top + $tp}]
track avdd_1 [expr {$c_top + 2 * $tp}]
set c_bot [expr {$ch1n_cy - 2.94 - 1.2 - 0.9}]
track phi1_b1 $c_bot
track phi1_t1 [expr {$c_bot - $tp}]
track vss_1 [expr {$c_bot - 2 * $tp}]
for {set i 0} {$i < 4} {incr i} {
    jstub XMS1P$i 1 phi1b_b1
    jstub XMS1P$i 2 phi2b_b1
    jstub XMS1N$i 1 phi1_b1
    jstub XMS1N$i 2 phi2_b1
}
riser $ch1_x {phi2b_b1 phi2b_t1}
riser $ch1_x {phi1b_b1 phi1b_t1}
riser $ch1_x {phi2_b1 phi2_t1}
riser $ch1_x {phi1_b1 phi1_t1}
foreach key {phi2_t1 phi1b_t1} { reach $key [expr {$ch1_x + 5.3}] }
foreach key {shield_a shield_b} { reach $key [expr {$ch1_x + 6.0}] }
riser [expr {$ch1_x - 6.0}] {vss_1 shield_a shield_b}

set ch1_left [expr {$ch1_x - 6.4}]
set ch1_right [expr {$ch1_x + 6.4}]
nring $ch1_left [expr {$ch1p_cy - 5.5 - 1.1}] $ch1_right [ty avdd_1]
pring $ch1_left [ty vss_1] $ch1_right [expr {$ch1n_cy + 2.94 + 1.1}]
foreach x [list $ch1_left $ch1_right] { rtie $x [ty avdd_1] avdd_1; rtie $x [ty vss_1] vss_1 }

# ---------------------------------------------------------------------------
# Non-overlap drivers, left of CH1: an inverter, two cross-coupled NOR gates, their
# delay inverters and the phase buffers. Two tiers, each a p row over an n row with the
# signal tracks between them.

proc bridge {a b} {
    set y [lindex $::dev($a) 1]
    p m1 [sx $a 1] [expr {$y - 0.115}] [sx $b 0] [expr {$y + 0.115}]
}

set drv_x -64.0
set drv_pitch 2.0

# Upper tier: the short devices, pfets at L = 0.25 for their leakage in power-down
set t1_n [expr {[ty vss_1] - 3.0 - 13.66 - 2.72}]
channel [expr {$t1_n + 0.42 + 0.9 + 0.9}] {chop chopb d2 d1 n1 n2 s1 s2 phi1b phi1 phi2b phi2}
set t1_p [expr {[ty phi2] + 0.9 + 0.9 + 0.84}]
track avdd_d1 [expr {$t1_p + 0.84 + 0.5 + 1.8}]
track vss_d1 [expr {$t1_n - 0.42 - 0.5 - 1.8}]
set x [expr {$drv_x - 5 * $drv_pitch}]
foreach {name pw nw pnets nnets in} {
    XMD1  0.84 0.42 {avdd_d1 chopb}  {vss_d1 chopb}  chop
    XMNA  1.68 0.42 {avdd_d1 -}      {vss_d1 n1}     chopb
    XMNB  1.68 0.42 {. n1}           {. vss_d1}      d2
    XMNC  1.68 0.42 {avdd_d1 -}      {vss_d1 n2}     chop
    XMND  1.68 0.42 {. n2}           {. vss_d1}      d1
    XMD3  0.84 0.42 {avdd_d1 d1}     {vss_d1 d1}     s1
    XMD5  0.84 0.42 {avdd_d1 d2}     {vss_d1 d2}     s2
    XMD6  1.68 0.84 {avdd_d1 phi1b}  {vss_d1 phi1b}  n1
    XMD7  1.68 0.84 {avdd_d1 phi1}   {vss_d1 phi1}   phi1b
    XMD8  1.68 0.84 {avdd_d1 phi2b}  {vss_d1 phi2b}  n2
    XMD9  1.68 0.84 {avdd_d1 phi2}   {vss_d1 phi2}   phi2b
} {
    column $name $x $t1_p $t1_n $pw $nw 0.25 0.15 $pnets $nnets $in d1
    set x [expr {$x + $drv_pitch}]
}
bridge XMNAP XMNBP
bridge XMNAN XMNBN
bridge XMNCP XMNDP
bridge XMNCN XMNDN
set d1_l [expr {$drv_x - 5 * $drv_pitch - 1.6}]
set d1_r [expr {$drv_x + 5 * $drv_pitch + 1.6}]
nring $d1_l [expr {$t1_p - 0.84 - 0.7}] $d1_r [expr {$t1_p + 0.84 + 0.5 + 1.8}]
pring $d1_l [expr {$t1_n - 0.42 - 0.5 - 1.8}] $d1_r [expr {$t1_n + 0.42 + 0.7}]
foreach x [list $d1_l $d1_r] { rtie $x [ty avdd_d1] avdd_d1; rtie $x [ty vss_d1] vss_d1 }

# Lower tier: the two long-channel delay inverters
set t2_p [expr {[ty vss_d1] - 4.5}]
track n1_2 [expr {$t2_p - 0.42 - 0.9 - 0.9}]
track n2_2 [expr {[ty n1_2] - $tp}]
track s1_2 [expr {[ty n2_2] - $tp}]
track s2_2 [expr {[ty s1_2] - $tp}]
set t2_n [expr {[ty s2_2] - 0.9 - 0.9 - 0.42}]
track avdd_d2 [expr {$t2_p + 0.42 + 0.5 + 1.8}]
track vss_d2 [expr {$t2_n - 0.42 - 0.5 - 1.8}]
column XMD2 [expr {$drv_x - 5.5}] $t2_p $t2_n 0.42 0.42 9 9 {avdd_d2 s1_2} {vss_d2 s1_2} n1_2 d2
column XMD4 [expr {$drv_x + 5.5}] $t2_p $t2_n 0.42 0.42 9 9 {avdd_d2 s2_2} {vss_d2 s2_2} n2_2 d2
set d2_l [expr {$drv_x - 11.2}]
set d2_r [expr {$drv_x + 11.2}]
nring $d2_l [expr {$t2_p - 0.42 - 0.7}] $d2_r [ty avdd_d2]
pring $d2_l [ty vss_d2] $d2_r [expr {$t2_n + 0.42 + 0.7}]
foreach x [list $d2_l $d2_r] { rtie $x [ty avdd_d2] avdd_d2; rtie $x [ty vss_d2] vss_d2 }

# Tier links and phase risers right of the drivers
riser [expr {$drv_x - 8.5}] {n1 n1_2}
riser [expr {$drv_x - 2.5}] {s1 s1_2}
riser [expr {$drv_x + 2.5}] {n2 n2_2}
riser [expr {$drv_x + 8.5}] {s2 s2_2}
set x [expr {$drv_x + 5 * $drv_pitch + 3.0}]
riser $x {phi1 phi1_t1 phi1_tc}
riser [expr {$x + 1}] {phi2 phi2_t1 phi2_tc}
riser [expr {$x + 2}] {phi1b phi1b_t1}
riser [expr {$x + 3}] {phi2b phi2b_t1}
# CH3 takes its phases off CH1's trunks, clear of the drivers' own tracks
riser [expr {$x + 5}] {phi1_t1 phi1_tm}
riser [expr {$x + 6}] {phi2_t1 phi2_tm}

# Supplies: a metal4 spine each, left of the drivers
set x [expr {$d1_l - 1.5}]
riser $x {avdd_d2 avdd_d1 avdd_1 avdd_c}
riser [expr {$x - 1}] {vss_d2 vss_d1 vss_1 vss_t}
riser -26.5 {vss_m vss_t}
riser 26.5 {vss_m vss_t}

# ---------------------------------------------------------------------------
# Ports

set edge [expr {$d1_l - 4.0}]
foreach key {amp_in fb chop} { reach $key $edge; pin $key m3 $edge [ty $key] }
foreach key {vbn vbp vcasp} { reach $key [expr {-$ring_nx - 1.0}] }
pin vbn m3 [expr {-$ring_nx - 1.0}] [ty vbn]
pin vbp m3 [expr {-$ring_nx - 1.0}] [ty vbp]
pin vcasp m3 [expr {-$ring_nx - 1.0}] [ty vcasp]
reach avdd_c [expr {$ring_nx + 1.0}]
pin AVDD m3 [expr {$ring_nx + 1.0}] [ty avdd_c]
reach vss_t [expr {$ring_nx + 1.0}]
pin VSS m3 [expr {$ring_nx + 1.0}] [ty vss_t]
reach out1_lo [expr {$ring_nx + 1.0}]
pin out1 m3 [expr {$ring_nx + 1.0}] [ty out1_lo]
# vcasn is not used inside: a labelled stub for the level above
sq m3 [expr {$ring_nx + 1.0}] [ty vbn] 0.3 0.2
pin vcasn m3 [expr {$ring_nx + 1.0}] [ty vbn]

finish groca_core

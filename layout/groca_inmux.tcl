# groca_inmux layout: three transmission-gate legs alike, the kit's device generators wired by hand
#
# Each leg is a column of two-finger gates whose middle strip is amp_in, so a leg is mirrored
# about its own amp_in strip and injects equally into both sides. The VREF and tap legs sit
# either side of the INP leg as mirror images, each with its series resistor on the outer side.
# Metal2 stubs reach horizontal metal3 tracks, metal4 risers join the tiers.

source [file join [file dirname [info script]] draw.tcl]

cellname create groca_inmux
load groca_inmux
tech unlock *
snap internal

set tp 0.8
set legs {vref -8.0 vr inp 0.0 INP tap 8.0 vt}

# ---------------------------------------------------------------------------
# Switch tier: pfets over nfets, the leg's inputs and amp_in in the channel between

set c0 0.0
channel $c0 {vt INP amp_in vr}
set sp_cy [expr {[ty vr] + 0.9 + 1.2 + 3.0}]
set sn_cy [expr {[ty vt] - 0.9 - 1.2 - 1.69}]
foreach {leg x in} $legs {
    mos XMP_$leg pfet_01v8_lvt $x $sp_cy 5 0.35 2
    mos XMN_$leg nfet_01v8_lvt $x $sn_cy 2.5 0.15 2
    # The pfet is longer, so its strips lie wider apart: each stub drops to the track,
    # and the nfet's joins the pfet's there on metal2
    foreach k {0 1 2} key [list $in amp_in $in] {
        set xp [sx XMP_$leg $k]
        set xn [sx XMN_$leg $k]
        via1 $xp [stripy XMP_$leg bot]
        via1 $xn [stripy XMN_$leg top]
        p m2 [expr {$xp - 0.13}] [ty $key] [expr {$xp + 0.13}] [stripy XMP_$leg bot]
        p m2 [expr {$xn - 0.13}] [stripy XMN_$leg top] [expr {$xn + 0.13}] [ty $key]
        p m2 [expr {min($xn, $xp) - 0.13}] [expr {[ty $key] - 0.14}] [expr {max($xn, $xp) + 0.13}] [expr {[ty $key] + 0.14}]
        via2 $xp [ty $key]
        reach $key $xp
    }
}

# Gate tracks: pfet gates above their row, nfet gates below theirs, one short track a leg
set g_top [expr {$sp_cy + 3.0 + 1.2 + 0.9}]
set g_bot [expr {$sn_cy - 1.69 - 1.2 - 0.9}]
foreach {leg x in} $legs {
    track selb_p_$leg $g_top
    track sel_n_$leg $g_bot
    gbar XMP_$leg top 1 2
    gbar XMP_$leg bot 1 2
    gstub XMP_$leg top 1 selb_p_$leg
    jstub XMN_$leg 1 sel_n_$leg
    jstub XMN_$leg 2 sel_n_$leg
}
track avdd_s [expr {$g_top + $tp}]
track vss_s [expr {$g_bot - $tp}]
set s_left -12.0
set s_right 12.0
nring $s_left [expr {$sp_cy - 3.0 - 1.1}] $s_right [ty avdd_s]
pring $s_left [ty vss_s] $s_right [expr {$sn_cy + 1.69 + 1.1}]
foreach x [list $s_left $s_right] { rtie $x [ty avdd_s] avdd_s; rtie $x [ty vss_s] vss_s }

# ---------------------------------------------------------------------------
# Select inverters above, one over each leg

set i_n [expr {[ty avdd_s] + 4.5}]
channel [expr {$i_n + 0.25 + 0.9 + 0.9}] {sel_ sel_b}
set i_p [expr {[ty sel_b] + 0.9 + 0.9 + 0.5}]
track avdd_i [expr {$i_p + 0.5 + 0.5 + 1.8}]
track vss_i [expr {$i_n - 0.25 - 0.5 - 1.8}]
foreach {leg x in} $legs {
    track sel_$leg [ty sel_]
    track selb_$leg [ty sel_b]
    column XMI_$leg $x $i_p $i_n 1 0.5 0.15 0.15 [list avdd_i selb_$leg] [list vss_i selb_$leg] sel_$leg i
    jog [expr {$x + 1.6}] selb_$leg selb_p_$leg
    riser [expr {$x - 2.4}] [list sel_$leg sel_n_$leg]
}
nring $s_left [expr {$i_p - 0.5 - 0.7}] $s_right [ty avdd_i]
pring $s_left [ty vss_i] $s_right [expr {$i_n + 0.25 + 0.7}]
foreach x [list $s_left $s_right] { rtie $x [ty avdd_i] avdd_i; rtie $x [ty vss_i] vss_i }

# ---------------------------------------------------------------------------
# Series resistors outside the legs, mirrored: the lower head on the leg's own track

proc resistor {name l x ylow} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $l guard 0
    select cell $name
    move to [r [expr {$x - 0.345}]]um [r [expr {$ylow - 1.04}]]um
    return [expr {$ylow + $l + 2.08}]
}
set r_x 15.5
set top_vref [resistor XR1 20 -$r_x [ty vr]]
set top_tap [resistor XR2 16 $r_x [ty vt]]
track VREF $top_vref
track tap $top_tap
foreach {x key} [list -$r_x vr $r_x vt -$r_x VREF $r_x tap] {
    via1 $x [ty $key]
    via2 $x [ty $key]
    reach $key $x
}

# Supplies: a metal4 riser each side, between the rings and the resistors
riser -13.0 {avdd_s avdd_i}
riser 13.0 {vss_s vss_i}

# ---------------------------------------------------------------------------
# Ports: inputs on the left, amp_in and tap on the right, selects below

set edge 17.5
foreach {name key x} [list INP INP -$edge VREF VREF -$edge amp_in amp_in $edge tap tap $edge \
    AVDD avdd_s -$edge VSS vss_s $edge] {
    reach $key $x
    pin $name m3 $x [ty $key]
}
foreach {leg x in} $legs {
    set xp [expr {$x - 3.2}]
    reach sel_n_$leg $xp
    pin sel_$leg m3 $xp [ty sel_n_$leg]
}

finish groca_inmux

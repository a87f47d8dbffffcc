* groca stability: loop gain of the amplifier with the choppers static in either phase

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

vavdd AVDD 0 {vdd}
vref_source VREF 0 0.9
xtie 0 0 AVDD AVDD chop_high chop_low sky130_fd_sc_hd__conb_1

* groca_amp's blocks, with the loop opened between the gain network and the core's fb
* input by a series source. The core input is a gate, so the break loads nothing.
xbias_high AVDD 0 chop_low vbn_high vbp_high vcasp_high vcasn_high ok_high groca_bias
rsource_high VREF in_high 10k
xcore_high AVDD 0 in_high fbcore_high out1_high chop_high vbn_high vbp_high vcasp_high vcasn_high groca_core
xstage2_high AVDD 0 out1_high out_high VREF chop_low chop_low vbp_high groca_stage2
xfeedback_high out_high fbnet_high VREF 0 groca_feedback
vbreak_high fbcore_high fbnet_high dc 0 ac 1
cload_high out_high 0 2p

xbias_low AVDD 0 chop_low vbn_low vbp_low vcasp_low vcasn_low ok_low groca_bias
rsource_low VREF in_low 10k
xcore_low AVDD 0 in_low fbcore_low out1_low chop_low vbn_low vbp_low vcasp_low vcasn_low groca_core
xstage2_low AVDD 0 out1_low out_low VREF chop_low chop_low vbp_low groca_stage2
xfeedback_low out_low fbnet_low VREF 0 groca_feedback
vbreak_low fbcore_low fbnet_low dc 0 ac 1
cload_low out_low 0 2p

.ac dec 40 1 100meg
.control
run
let loop_high = -v(fbnet_high) / v(fbcore_high)
let loop_low = -v(fbnet_low) / v(fbcore_low)
let gain_high = db(loop_high)
let gain_low = db(loop_low)
let phase_high = 180 / pi * cph(loop_high)
let phase_low = 180 / pi * cph(loop_low)
meas ac crossing_high when gain_high=0 fall=1
meas ac crossing_low when gain_low=0 fall=1
meas ac margin_high find phase_high at=crossing_high
meas ac margin_low find phase_low at=crossing_low
meas ac dc_loop_db find gain_high at=1
let pm_high = 180 + margin_high
let pm_low = 180 + margin_low
let pm_deg = pm_high
if pm_low < pm_high
  let pm_deg = pm_low
end
print pm_high
print pm_low
print pm_deg
.endc
.end

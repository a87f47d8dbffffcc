* groca model block: closed-loop response of groca_amp with the choppers static in either phase

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

vavdd AVDD 0 {vdd}
vref_source vref_ideal 0 0.9
rvref vref_ideal VREF 10
xtie 0 0 AVDD AVDD chop_high chop_low sky130_fd_sc_hd__conb_1

* input step: 1 mV for the small-signal settling, then 40 mV to drive the stage into slew
vstep sig 0 dc 0 ac 1 pwl(0 0 20u 0 20.002u 1m 220u 1m 220.002u 40m 320u 40m 320.002u -40m)
esig inp_ideal VREF sig 0 1

xbias_high AVDD 0 chop_low vbn_high vbp_high vcasp_high vcasn_high ok_high groca_bias
rsource_high inp_ideal in_high 10k
xcore_high AVDD 0 in_high fb_high out1_high chop_high vbn_high vbp_high vcasp_high vcasn_high groca_core
xstage2_high AVDD 0 out1_high out_high VREF chop_low chop_low vbp_high groca_stage2
xfeedback_high out_high fb_high VREF 0 groca_feedback
cload_high out_high 0 2p

xbias_low AVDD 0 chop_low vbn_low vbp_low vcasp_low vcasn_low ok_low groca_bias
rsource_low inp_ideal in_low 10k
xcore_low AVDD 0 in_low fb_low out1_low chop_low vbn_low vbp_low vcasp_low vcasn_low groca_core
xstage2_low AVDD 0 out1_low out_low VREF chop_low chop_low vbp_low groca_stage2
xfeedback_low out_low fb_low VREF 0 groca_feedback
cload_low out_low 0 2p

.control
ac dec 40 1 10meg
let gain_high = db(v(out_high))
let gain_low = db(v(out_low))
meas ac dc_high find gain_high at=10
meas ac dc_low find gain_low at=10
let corner_high = dc_high - 3
let corner_low = dc_low - 3
meas ac f3db_high when gain_high=corner_high fall=1
meas ac f3db_low when gain_low=corner_low fall=1
tran 20n 420u
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(out_high) v(out_low) v(VREF) v(sig)
print dc_high dc_low f3db_high f3db_low
.endc
.end

* groca gain_static: closed-loop gain from settled operating points, choppers static in either phase

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* A 1 mV input moves OUT by 100 mV, and the gain must hold to a thousandth of a dB, so the
* operating points are solved far tighter than the default tolerances.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

vavdd AVDD 0 {vdd}
vref_source vref_ideal 0 0.9
rvref vref_ideal VREF 10
xtie 0 0 AVDD AVDD chop_high chop_low sky130_fd_sc_hd__conb_1

* Input on VREF, through the 10 kOhm electrode
vsig sig 0 0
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
dc vsig 0 1m 1m
let step_high = v(out_high)[1] - v(out_high)[0]
let step_low = v(out_low)[1] - v(out_low)[0]
let gain_high_db = 20 * log10(step_high / 1e-3)
let gain_low_db = 20 * log10(step_low / 1e-3)

* The phase further from 40 dB
let gain_db = gain_high_db
if abs(gain_low_db - 40) > abs(gain_high_db - 40)
  let gain_db = gain_low_db
end
let out_high_v = v(out_high)[0]
let out_low_v = v(out_low)[0]
set numdgt = 8
print out_high_v out_low_v
print gain_high_db gain_low_db
print gain_db
.endc
.end

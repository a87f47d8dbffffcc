* groca noise: first stage at 120 kHz with the choppers static, plus the kit's resistors, 0.5 to 250 Hz

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_inmux.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU breaks .noise
.options sparse
.param vdd=1.8

vavdd AVDD 0 {vdd}
vref_source VREF 0 dc 0.9 ac 1
xtie 0 0 AVDD AVDD tie_high tie_low sky130_fd_sc_hd__conb_1

* Input mux, core, bias and stage 2, once in each chopper phase. OUT is held at VREF
* for DC only, through a bench inductor, so at 120 kHz the stage runs open loop and no
* resistor of the gain network is counted here.
vin_high inp_high VREF dc 0 ac 1
xmux_high AVDD 0 inp_high VREF VREF amp_high tie_high tie_low tie_low groca_inmux
xbias_high AVDD 0 tie_low vbn_high vbp_high vcasp_high vcasn_high ok_high groca_bias
xcore_high AVDD 0 amp_high fb_high out1_high tie_high vbn_high vbp_high vcasp_high vcasn_high groca_core
xstage2_high AVDD 0 out1_high out_high VREF tie_low tie_low vbp_high groca_stage2
cload_high out_high 0 2p
lhold_high out_high fb_high 1e6
chold_high fb_high VREF 1

vin_low inp_low VREF dc 0 ac 1
xmux_low AVDD 0 inp_low VREF VREF amp_low tie_high tie_low tie_low groca_inmux
xbias_low AVDD 0 tie_low vbn_low vbp_low vcasp_low vcasn_low ok_low groca_bias
xcore_low AVDD 0 amp_low fb_low out1_low tie_low vbn_low vbp_low vcasp_low vcasn_low groca_core
xstage2_low AVDD 0 out1_low out_low VREF tie_low tie_low vbp_low groca_stage2
cload_low out_low 0 2p
lhold_low out_low fb_low 1e6
chold_low fb_low VREF 1

* Baseband resistors: the gain network seen from fb (OUT and VREF at AC ground) in series
* with a 10 kOhm source of the kit's poly, so their densities add.
xgain VREF fb_network VREF 0 groca_feedback
xsource fb_network electrode 0 sky130_fd_pr__res_high_po_0p69 l=20.1
rprobe electrode VREF 1e12 noisy=0

.control
* A one-point noise run makes its spectrum plot only, a sweep also its totals
noise v(out_high) vin_high lin 1 120k 120k
noise v(out_low) vin_low lin 1 120k 120k
noise v(electrode) vref_source lin 500 0.5 250
let core = noise1.inoise_spectrum
if noise2.inoise_spectrum > core
  let core = noise2.inoise_spectrum
end
let resistors = noise4.onoise_total
let core_nv = 1e9 * core
let resistors_nv = 1e9 * resistors / sqrt(249.5)
let vn_uvrms = 1e6 * sqrt(core^2 * 249.5 + resistors^2)
if core_nv > 1 & resistors_nv > 10
  print core_nv
  print resistors_nv
  print vn_uvrms
else
  echo "noise: a density is zero, so a noise source is missing"
end
.endc
.end

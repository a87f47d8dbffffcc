* groca TM=10 gain from settled operating points: selects held on VREF and on the tap, choppers static

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* The step is VREF / 900 at the input and 100 times that at OUT, read to a thousandth of a dB,
* so the operating points are solved far tighter than the default tolerances
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

vavdd AVDD 0 {vdd}
vref_source vref_ideal 0 0.9
rvref vref_ideal VREF 10
xtie 0 0 AVDD AVDD chop_high chop_low sky130_fd_sc_hd__conb_1

* The selects from one swept source, so each copy's two points are the same part:
* the tap at the sweep's first point, VREF at its second
vselect select 0 0
esel_vref sel_vref 0 vol = '{vdd} * v(select)'
esel_tap sel_tap 0 vol = '{vdd} * (1 - v(select))'

* The amplifier in TM=10, released, with its divider enabled and the mux's select given.
* INP sits at VREF through its 10 kOhm and is not selected.
.subckt testmode_amp avdd vref chop sel_vref sel_tap out
xbias avdd 0 0 vbn vbp vcasp vcasn bias_ok groca_bias
xinmux avdd 0 inp vref tap amp_in 0 sel_vref sel_tap groca_inmux
xdivider vref tap avdd 0 groca_divider
rinp vref inp 10k
xcore avdd 0 amp_in fb out1 chop vbn vbp vcasp vcasn groca_core
xstage2 avdd 0 out1 out vref 0 0 vbp groca_stage2
xfeedback out fb vref 0 groca_feedback
cload out 0 2p
.ends

* One copy for each chopper phase
xhigh AVDD VREF chop_high sel_vref sel_tap out_high testmode_amp
xlow AVDD VREF chop_low sel_vref sel_tap out_low testmode_amp

.control
dc vselect 0 1 1
* The tester reads the step against its nominal size, VREF / 900
let step = v(vref)[1] / 900
let gain_high = (v(out_high)[1] - v(out_high)[0]) / step
let gain_low = (v(out_low)[1] - v(out_low)[0]) / step
let gain_high_db = 20 * log10(gain_high)
let gain_low_db = 20 * log10(gain_low)
* the phase further from 40 dB
let gain_db = gain_high_db
if abs(gain_low_db - 40) > abs(gain_high_db - 40)
  let gain_db = gain_low_db
end
print gain_high_db
print gain_low_db
print gain_db
.endc
.end

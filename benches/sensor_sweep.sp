* groca headroom sensor: slow AVDD sweep from 1.98 V down to 1.2 V and back, PD low, bias with the core, stage 2 and gain network it feeds

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The sweep starts at 1.98 V at every corner. 0.8 ms each way is quasi-static for the sensor
* (a sweep twice as slow moves its levels by under 2 mV), and the holds let bias_ok's timer run out.
.param vdd=1.8
.param top=1.98 bottom=1.2 hold=60u sweep=0.8m
* trapezoidal integration rings on the 0 V meter currents, so use gear
.options method=gear

vavdd avdd 0 pwl(0 {top} {hold} {top} {hold + sweep} {bottom} {hold + 2 * sweep} {top} {2 * hold + 2 * sweep} {top})
vpd pd_ideal 0 0
rpd pd_ideal pd 100
vref_source vref_ideal 0 0.9
rvref vref_ideal vref 10

* The corner's own supply level feeds nothing. measure.py takes the knee's reference current there.
vlevel vdd_level 0 {vdd}

* groca_amp's blocks, chop parked low by a tie cell
vmeter_core avdd avdd_core 0
xbias avdd 0 pd vbn vbp vcasp vcasn bias_ok groca_bias
xtie 0 0 avdd avdd chop_high chop_low sky130_fd_sc_hd__conb_1
rsource vref in 10k
xcore avdd_core 0 in fb out1 chop_low vbn vbp vcasp vcasn groca_core
xstage2 avdd 0 out1 out vref pd amp_hold vbp groca_stage2
xfeedback out fb vref 0 groca_feedback
cload out 0 2p

* Ten tail units, copied at the core's tail through ideal buffers. The drawn core's devices are
* renumbered, so a cascode's current is the core's meter less the tail, halved, since the drivers
* draw nothing with chop parked. mult=10 gives the copy the mismatch of ten units' sum, not ten
* times one unit's.
esense_vbn sense_vbn 0 vbn 0 1
esense_tail sense_tail 0 xcore.tail 0 1
vmeter_tail sense_tail sense_tail_drain 0
xsense_tail sense_tail_drain sense_vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=10 m=10

* Controller stand-in, as in startup.sp: amp_hold falls two CLK periods after bias_ok rises
* and rises again when bias_ok falls
eok ok_copy 0 bias_ok 0 1
rdelay ok_copy ok_delayed 1meg
cdelay ok_delayed 0 12p
bhold hold_ideal 0 v = v(avdd) * (1 - 1 / (1 + exp((v(avdd) / 2 - v(ok_delayed)) / 0.02)) / (1 + exp((v(pd) - v(avdd) / 2) / 0.02)))
rhold hold_ideal amp_hold 1k
chold amp_hold 0 1p

* Start the Schmitt from not ok, as after PD or power-up. Where sn lies inside the hysteresis,
* the operating point could otherwise take either state.
.ic v(xbias.ok)=0

.save v(avdd) v(vdd_level) v(xbias.ok) v(bias_ok) i(vmeter_core) i(vmeter_tail)
.tran 100n {2 * hold + 2 * sweep} 0 500n

.control
set num_threads=1
run
let ok = v(xbias.ok)
let bias_ok = v(bias_ok)
let icas = (i(vmeter_core) - i(vmeter_tail)) / 2
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(avdd) v(vdd_level) ok bias_ok icas
.endc
.end

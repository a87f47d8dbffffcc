* groca ramp: AVDD and DVDD together from 0 V over 1 ms, PD low from the start, 1 mV at INP, then a check step back to zero

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice


vinp inp_ideal vref_ideal pwl(0 1m 1.3m 1m 1.300002m 0)
vpd pd_ideal 0 0
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

* Sensors for one unit each of the core's top sources and tail and of stage 2's load. A drawn
* block's devices are renumbered, so their currents cannot be read by name. Each sensor copies
* its unit's gate and drain voltages through ideal buffers, so it loads nothing.
esense_avdd sense_avdd 0 AVDD 0 1
esense_vbp sense_vbp 0 xdut.xamp.vbp 0 1
esense_xa sense_xa 0 xdut.xamp.xcore.xa 0 1
vmeter_top sense_avdd sense_top_source 0
xsense_top sense_xa sense_vbp sense_top_source sense_avdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
esense_vbn sense_vbn 0 xdut.xamp.vbn 0 1
esense_tail sense_tail 0 xdut.xamp.xcore.tail 0 1
vmeter_tail sense_tail sense_tail_drain 0
xsense_tail sense_tail_drain sense_vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
esense_vbp2 sense_vbp2 0 xdut.xamp.xstage2.vbp2 0 1
esense_out sense_out 0 OUT 0 1
vmeter_load sense_avdd sense_load_source 0
xsense_load sense_out sense_vbp2 sense_load_source sense_avdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.tran 20n 1.55m
.control
* The harness's supplies become ramps to their corner's level. The ramp starts 2.5 us in, so
* that DVDD passes the cosim bridges' threshold (half its final level) while CLK is low. On a
* CLK edge the bridge chatters there, and the release synchroniser takes false edges.
let avdd_level = @vavdd[dc]
let dvdd_level = @vdvdd[dc]
alter @vavdd[pwl] = [ 0 0 2.5u 0 1.0025m $&avdd_level ]
alter @vdvdd[pwl] = [ 0 0 2.5u 0 1.0025m $&dvdd_level ]
run
let sig = v(inp_ideal) - v(vref_ideal)
let iavdd = -i(vavdd)
let bias_ok = v(xdut.bias_ok)
let chop = v(xdut.chop)
let amp_hold = v(xdut.amp_hold)
let itop = i(vmeter_top)
let itail = i(vmeter_tail)
let iload = i(vmeter_load)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd v(avdd) bias_ok chop amp_hold itop itail iload
.endc
.end

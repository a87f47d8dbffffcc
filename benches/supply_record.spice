* Supply records: bias sensors and the waveforms that benches/measure.py reads for ramp, ramp_slow and dip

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

* Only what the measurement reads is kept, since a 10 ms run of every node outgrows the memory
.save v(out) v(vref) v(inp_ideal) v(vref_ideal) v(pd) v(ready) v(dvdd) v(avdd) i(vavdd)
.save v(xdut.bias_ok) v(xdut.chop) v(xdut.amp_hold) i(vmeter_top) i(vmeter_tail) i(vmeter_load)

.control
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

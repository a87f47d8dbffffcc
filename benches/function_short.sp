* groca function, short: +4 mV through the release, then -4 mV, with the controller as transistors

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/macro/groca.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sources.spice

xdut AVDD DVDD 0 INP VREF CLK PD TM1 TM0 OUT READY groca
cload OUT 0 2p
cready READY 0 50f

* At tt OUT is within 0.05 mV of its +4 mV level by 200 us and within 0.2 mV of its -4 mV level
* 160 us after the step, so the last four chopper periods before the step and before the end,
* which measure.py function_short averages, read the gain within about 0.003 dB.
vinp inp_ideal vref_ideal pwl(0 4m 230u 4m 230.002u -4m)
vpd pd_ideal 0 pwl(0 {dvdd} 5u {dvdd} 5.002u 0)
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

* A maximum step of 100 ns, where the other benches take 20 ns: the controller as transistors
* costs about 40 ms a point. At this step ngspice takes a 0.8 ns first step at some CLK edges,
* where the flops can flip, and did in this run at tt (DR-50); the chopper phase saved below makes
* such a run fail. A 20 ns step keeps those steps at 0.2 ns at twice the run time, more than CI has.
.tran 100n 420u
.control
* Only what measure.py reads is kept: every node of the controller would take gigabytes. The
* chopper phase shows whether the controller kept its state through the run.
save v(out) v(vref) v(inp_ideal) v(vref_ideal) v(pd) v(ready) v(dvdd) vavdd#branch v(xdut.chop)
run
let sig = v(inp_ideal) - v(vref_ideal)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd v(xdut.chop)
.endc
.end

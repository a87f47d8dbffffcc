* groca offset_tm01: the offset bench, then TM=01 as the tester reads the offset

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice

* Up to 650 us this is the offset bench, so its TM=00 reading must match the offset bench's
* at every sample. TM0 rises between CLK edges, and INP keeps its 1 mV so that a mux left on
* INP reads 1 mV of offset.
vinp inp_ideal vref_ideal pwl(0 0 400u 0 400.002u 1m)
vpd pd_ideal 0 pwl(0 {dvdd} 5u {dvdd} 5.002u 0)
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 pwl(0 0 651u 0 651.002u {dvdd})

.tran 20n 980u
.control
run
let sig = v(inp_ideal) - v(vref_ideal)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd
.endc
.end

* groca wake: PD high from the start, falling with 1 mV at INP, then a check step back to zero

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice


vinp inp_ideal vref_ideal pwl(0 1m 340u 1m 340.002u 0)
vpd pd_ideal 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

.tran 20n 560u
.control
run
let sig = v(inp_ideal) - v(vref_ideal)
let iavdd = -i(vavdd)
let amp_hold = v(xdut.amp_hold)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd amp_hold
.endc
.end

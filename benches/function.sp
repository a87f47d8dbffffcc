* groca function: +4 mV, then -4 mV, with the controller acting, then PD rising

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice


vinp inp_ideal vref_ideal pwl(0 4m 400u 4m 400.002u -4m)
vpd pd_ideal 0 pwl(0 {dvdd} 5u {dvdd} 5.002u 0 650u 0 650.002u {dvdd})
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

.tran 20n 665u
.control
run
let sig = v(inp_ideal) - v(vref_ideal)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd
.endc
.end

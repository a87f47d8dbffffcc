* groca powerdown: PD high, analog supply current

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice


vinp inp_ideal vref_ideal 0
vpd pd_ideal 0 {dvdd}
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

.tran 20n 40u
.control
run
meas tran iavdd_avg avg i(vavdd) from=20u to=40u
let iavdd_ua = -iavdd_avg * 1e6
print iavdd_ua
.endc
.end

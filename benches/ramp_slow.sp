* groca slow ramp: AVDD and DVDD together from 0 V over 10 ms, PD low from the start, 1 mV at INP, then a check step back to zero

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice


vinp inp_ideal vref_ideal pwl(0 1m 10.3m 1m 10.300002m 0)
vpd pd_ideal 0 0
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

.tran 20n 10.55m
.control
* The harness's supplies become ramps to their corner's level. The ramp starts 2.5 us in, so
* that DVDD passes the cosim bridges' threshold (half its final level) while CLK is low. On a
* CLK edge the bridge chatters there, and the release synchroniser takes false edges.
let avdd_level = @vavdd[dc]
let dvdd_level = @vdvdd[dc]
alter @vavdd[pwl] = [ 0 0 2.5u 0 10.0025m $&avdd_level ]
alter @vdvdd[pwl] = [ 0 0 2.5u 0 10.0025m $&dvdd_level ]
run
.endc
.include supply_record.spice
.end

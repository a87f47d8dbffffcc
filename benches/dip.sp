* groca dip: awake with 1 mV at INP, AVDD dips to 1.2 V for 20 us, then a check step back to zero

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include harness.spice


vinp inp_ideal vref_ideal pwl(0 1m 640u 1m 640.002u 0)
vpd pd_ideal 0 pwl(0 {dvdd} 20u {dvdd} 20.002u 0)
vtm1 tm1_ideal 0 0
vtm0 tm0_ideal 0 0

.tran 20n 860u
.control
* AVDD alone falls from its level to 1.2 V in 1 us at 300 us, once READY is up, stays there
* for 20 us and comes back in 1 us; DVDD stays at its level
let avdd_level = @vavdd[dc]
alter @vavdd[pwl] = [ 0 $&avdd_level 300u $&avdd_level 301u 1.2 321u 1.2 322u $&avdd_level ]
run
.endc
.include supply_record.spice
.end

* groca offset, short: the amplifier chopping and released from t = 0, then a 1 mV check step

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_divider.spice
.include ../build/xschem/groca_inmux.spice
.include ../spice/groca_amp.spice

.param vdd=1.8 dvdd=1.8 fclk=240k

vavdd AVDD 0 {vdd}
vref_source vref_ideal 0 0.9
rvref vref_ideal VREF 10
vinp inp_ideal vref_ideal pwl(0 0 250u 0 250.002u 1m)
rinp inp_ideal INP 10k

* The controller's outputs in TM=00 after release: chop at CLK/2, INP selected, divider off.
* No start-up and no hold, so the run starts from the operating point with chop low.
vchop chop_ideal 0 pulse(0 {dvdd} {1/fclk} 2n 2n {1/fclk - 2n} {2/fclk})
rchop chop_ideal chop 100
vsel_inp sel_inp 0 {dvdd}
vsel_vref sel_vref 0 0
vsel_tap sel_tap 0 0
vdiv_en div_en 0 0
vpd pd 0 0
vhold amp_hold 0 0

xinmux AVDD 0 INP VREF tap amp_in sel_inp sel_vref sel_tap groca_inmux
xdivider VREF tap div_en 0 groca_divider
xamp AVDD 0 amp_in VREF OUT chop pd amp_hold bias_ok groca_amp
cload OUT 0 2p

.tran 20n 520u
.control
run
let sig = v(inp_ideal) - v(vref_ideal)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(vref) sig iavdd
.endc
.end

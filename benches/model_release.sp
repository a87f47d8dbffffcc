* groca model block: groca_amp released from its hold with the chopper running, at 1 mV and at 0 V

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include ../build/xschem/groca_inmux.spice
.include ../spice/groca_amp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The kit cells stand for the controller's output cells on DVDD, so AVDD carries only the
* two amplifiers. PD falls at 2 us and the hold is released at 40 us, after the bias has
* settled at every corner. The chopper starts one CLK period after release, as the
* controller's does.
.param vdd=1.8 dvdd=1.8 fclk=240k release=40u
.param period={1/fclk}

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref_source vref_ideal 0 0.9
rvref vref_ideal VREF 10
xtie 0 0 DVDD DVDD tie_high tie_low sky130_fd_sc_hd__conb_1

vpd pd_ideal 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
vselect select_ideal 0 pwl(0 0 2u 0 2.002u {dvdd})
vhold hold_ideal 0 pwl(0 {dvdd} {release} {dvdd} {release + 2n} 0)
vchop chop_ideal 0 pulse(0 {dvdd} {release + period} 2n 2n {period - 2n} {2 * period})
xbuf_pd pd_ideal 0 0 DVDD DVDD pd sky130_fd_sc_hd__buf_2
xbuf_hold hold_ideal 0 0 DVDD DVDD amp_hold sky130_fd_sc_hd__buf_2
xbuf_chop chop_ideal 0 0 DVDD DVDD chop sky130_fd_sc_hd__buf_2
xbuf_select select_ideal 0 0 DVDD DVDD select sky130_fd_sc_hd__buf_2

* One amplifier at 1 mV, one at 0 V, each behind its own input mux. The mux is open in
* power-down and closes as PD falls, as the controller drives it.
vsignal inp_ideal vref_ideal 1m
rinp_signal inp_ideal inp_signal 10k
xmux_signal AVDD 0 inp_signal VREF VREF in_signal select tie_low tie_low groca_inmux
xamp_signal AVDD 0 in_signal VREF out_signal chop pd amp_hold ok_signal groca_amp
cload_signal out_signal 0 2p

rinp_zero vref_ideal inp_zero 10k
xmux_zero AVDD 0 inp_zero VREF VREF in_zero select tie_low tie_low groca_inmux
xamp_zero AVDD 0 in_zero VREF out_zero chop pd amp_hold ok_zero groca_amp
cload_zero out_zero 0 2p

.tran 20n 240u
.control
run
set wr_singlescale
set wr_vecnames
let iavdd = -i(vavdd)
wrdata release.txt v(out_signal) v(out_zero) v(VREF) v(ok_signal) v(pd) v(amp_hold) v(AVDD) iavdd
.endc
.end

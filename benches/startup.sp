* groca start-up: bias with the core, stage 2 and gain network it feeds, PD falling and AVDD ramp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.include ../build/xschem/groca_core.spice
.include ../build/xschem/groca_stage2.spice
.include ../build/xschem/groca_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
* trapezoidal integration rings on the 0 V meter currents, so use gear
.options method=gear

vref_source vref_ideal 0 0.9

* case pd: supply up from t = 0, PD falls at 20 us
vavdd_pd avdd_pd 0 {vdd}
vpd_pd pd_pd_ideal 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rpd_pd pd_pd_ideal pd_pd 100
xpd avdd_pd vref_ideal pd_pd startup_amp

* case ramp: PD low, AVDD ramps from 0 to vdd between 5 us and 15 us
vavdd_ramp avdd_ramp 0 pwl(0 0 5u 0 15u {vdd})
vpd_ramp pd_ramp_ideal 0 0
rpd_ramp pd_ramp_ideal pd_ramp 100
xramp avdd_ramp vref_ideal pd_ramp startup_amp

* groca_amp's blocks, each on its own AVDD meter, chop parked low by a tie cell
.subckt startup_amp avdd vref_ideal pd
rvref vref_ideal vref 10
vmeter_bias avdd avdd_bias 0
vmeter_core avdd avdd_core 0
vmeter_stage2 avdd avdd_stage2 0
xbias avdd_bias 0 pd vbn vbp vcasp vcasn bias_ok groca_bias
xtie 0 0 avdd avdd chop_high chop_low sky130_fd_sc_hd__conb_1
rsource vref in 10k
xcore avdd_core 0 in fb out1 chop_low vbn vbp vcasp vcasn groca_core
xstage2 avdd_stage2 0 out1 out vref pd amp_hold vbp groca_stage2
xfeedback out fb vref 0 groca_feedback
cload out 0 2p

* Sensors for one core tail unit and one vbp unit at stage 2's output. A drawn block's devices
* are renumbered, so their currents cannot be read by name. Each sensor copies its unit's gate
* and drain voltages through ideal buffers, so it loads neither block. The vbp sensor takes vbp
* as the bias delivers it: stage 2 filters its own load's gate (500 kOhm, 6 pF), and that
* lag is stage 2's, which the wake bench covers.
esense_vbn sense_vbn 0 vbn 0 1
esense_tail sense_tail 0 xcore.tail 0 1
vmeter_tail sense_tail sense_tail_drain 0
xsense_tail sense_tail_drain sense_vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
esense_avdd sense_avdd 0 avdd 0 1
esense_vbp sense_vbp 0 vbp 0 1
esense_out sense_out 0 out 0 1
vmeter_load sense_avdd sense_load_source 0
xsense_load sense_out sense_vbp sense_load_source sense_avdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Controller stand-in. amp_hold is high while PD is high and falls two CLK periods (8.3 us)
* after bias_ok rises, the latest release of the controller's two-edge synchroniser, so the
* release step on vbp falls inside the window that is judged.
eok ok_copy 0 bias_ok 0 1
rdelay ok_copy ok_delayed 1meg
cdelay ok_delayed 0 12p
bhold hold_ideal 0 v = v(avdd) * (1 - 1 / (1 + exp((v(avdd) / 2 - v(ok_delayed)) / 0.02)) / (1 + exp((v(pd) - v(avdd) / 2) / 0.02)))
rhold hold_ideal amp_hold 1k
chold amp_hold 0 1p
.ends

.control
set num_threads=1
tran 5n 80u 0 10n

* unit currents: the core's 16 top sources on its meter, and the tail and stage-2 load sensors,
* since stage 2's meter also carries its replica
let top_pd = i(v.xpd.vmeter_core) / 16
let top_ramp = i(v.xramp.vmeter_core) / 16
let tail_pd = i(v.xpd.vmeter_tail)
let tail_ramp = i(v.xramp.vmeter_tail)
let load_pd = i(v.xpd.vmeter_load)
let load_ramp = i(v.xramp.vmeter_load)
let block_pd = i(v.xpd.vmeter_bias)
let stage2_pd = i(v.xpd.vmeter_stage2)

* uniform 5 ns grid, so index = time / 5 ns
linearize v(pd_pd) v(avdd_ramp) v(xpd.bias_ok) v(xramp.bias_ok) v(xpd.amp_hold) v(xramp.amp_hold) v(xpd.vbn) v(xpd.vbp) v(xpd.vcasp) v(xpd.vcasn) top_pd top_ramp tail_pd tail_ramp load_pd load_ramp block_pd stage2_pd
let npt = length(time)
let k0 = npt - 2001
let k1 = npt - 1
let vd = v(avdd_ramp)[k1]

* final = mean of the last 10 us
let ftop_pd = mean(top_pd[k0,k1])
let ftail_pd = mean(tail_pd[k0,k1])
let fload_pd = mean(load_pd[k0,k1])
let ftop_ramp = mean(top_ramp[k0,k1])
let ftail_ramp = mean(tail_ramp[k0,k1])
let fload_ramp = mean(load_ramp[k0,k1])

* last time outside 5 % of final
let ttop_pd = vecmax(time * (abs(top_pd - ftop_pd) gt 0.05 * ftop_pd))
let ttail_pd = vecmax(time * (abs(tail_pd - ftail_pd) gt 0.05 * ftail_pd))
let tload_pd = vecmax(time * (abs(load_pd - fload_pd) gt 0.05 * fload_pd))
let ttop_ramp = vecmax(time * (abs(top_ramp - ftop_ramp) gt 0.05 * ftop_ramp))
let ttail_ramp = vecmax(time * (abs(tail_ramp - ftail_ramp) gt 0.05 * ftail_ramp))
let tload_ramp = vecmax(time * (abs(load_ramp - fload_ramp) gt 0.05 * fload_ramp))
let ts_pd = ttop_pd
if ttail_pd > ts_pd
  let ts_pd = ttail_pd
end
if tload_pd > ts_pd
  let ts_pd = tload_pd
end
let ts_ramp = ttop_ramp
if ttail_ramp > ts_ramp
  let ts_ramp = ttail_ramp
end
if tload_ramp > ts_ramp
  let ts_ramp = tload_ramp
end

* PD falls at 20 us; the ramp case counts from the start of the ramp (5 us),
* not its end, so it includes the 10 us of the ramp itself
let start_pd = (ts_pd - 20e-6) * 1e6
let start_ramp = (ts_ramp - 5e-6) * 1e6
let start_us = start_pd
if start_ramp > start_pd
  let start_us = start_ramp
end
let ibias_ua = ftop_pd * 1e6

* bias_ok: low before PD falls, first high only after the currents have settled, high at the end
let hi_pd = v(xpd.bias_ok) gt (vd / 2)
let hi_ramp = v(xramp.bias_ok) gt (vd / 2)
let tok_pd = vecmin(time * hi_pd + (1 - hi_pd))
let tok_ramp = vecmin(time * hi_ramp + (1 - hi_ramp))
let kpre = 19.5e-6 / 5e-9
let okpre = v(xpd.bias_ok)[kpre] lt (vd / 2)
let okend = hi_pd[k1] * hi_ramp[k1]
let okorder = (tok_pd ge ts_pd) * (tok_ramp ge ts_ramp)

* release: amp_hold's last fall
let held_pd = v(xpd.amp_hold) gt (vd / 2)
let held_ramp = v(xramp.amp_hold) gt (vd / 2)
let trel_pd = vecmax(time * held_pd)
let trel_ramp = vecmax(time * held_ramp)

* design window for a live bias: 0.6 to 1.6 uA per unit
let alive = (ftop_pd gt 0.6e-6) * (ftop_pd lt 1.6e-6) * (ftail_pd gt 0.6e-6) * (ftail_pd lt 1.6e-6)
let alive = alive * (fload_pd gt 0.6e-6) * (fload_pd lt 1.6e-6)
let alive = alive * (ftop_ramp gt 0.6e-6) * (ftop_ramp lt 1.6e-6) * (ftail_ramp gt 0.6e-6) * (ftail_ramp lt 1.6e-6)
let alive = alive * (fload_ramp gt 0.6e-6) * (fload_ramp lt 1.6e-6)

* largest excursion of the top current after release, share of final
let dip_pd = vecmax(abs(top_pd - ftop_pd) * (time gt trel_pd)) / ftop_pd * 100
let dip_ramp = vecmax(abs(top_ramp - ftop_ramp) * (time gt trel_ramp)) / ftop_ramp * 100

let rtop_pd = (ttop_pd - 20e-6) * 1e6
let rtail_pd = (ttail_pd - 20e-6) * 1e6
let rload_pd = (tload_pd - 20e-6) * 1e6
let rtop_ramp = (ttop_ramp - 5e-6) * 1e6
let rtail_ramp = (ttail_ramp - 5e-6) * 1e6
let rload_ramp = (tload_ramp - 5e-6) * 1e6
let okpd = (tok_pd - 20e-6) * 1e6
let okramp = (tok_ramp - 5e-6) * 1e6
let relpd = (trel_pd - 20e-6) * 1e6
let relramp = (trel_ramp - 5e-6) * 1e6
echo "units pd: top $&ftop_pd A, tail $&ftail_pd A, stage-2 load $&fload_pd A"
echo "units ramp: top $&ftop_ramp A, tail $&ftail_ramp A, stage-2 load $&fload_ramp A"
echo "settled after PD: top $&rtop_pd us, tail $&rtail_pd us, load $&rload_pd us; bias_ok $&okpd us, release $&relpd us"
echo "settled after ramp start: top $&rtop_ramp us, tail $&rtail_ramp us, load $&rload_ramp us; bias_ok $&okramp us, release $&relramp us"
echo "after release the top current moves by up to $&dip_pd % (pd) and $&dip_ramp % (ramp) of final"
let iblock = mean(block_pd[k0,k1]) * 1e6
let ipd = mean(block_pd[2000,kpre]) * 1e9
let istage2 = mean(stage2_pd[k0,k1]) * 1e6
echo "bias block current $&iblock uA, in power-down $&ipd nA; stage 2 $&istage2 uA"
let n_vbn = v(xpd.vbn)[k1]
let n_vbp = v(xpd.vbp)[k1]
let n_vcasp = v(xpd.vcasp)[k1]
let n_vcasn = v(xpd.vcasn)[k1]
echo "nodes vbn $&n_vbn vbp $&n_vbp vcasp $&n_vcasp vcasn $&n_vcasn V"
echo "checks: alive $&alive, bias_ok low before PD $&okpre, high at end $&okend, after settling $&okorder"

if alive > 0.5
  print ibias_ua
end
if alive * okpre * okend * okorder > 0.5
  print start_us
end
.endc
.end

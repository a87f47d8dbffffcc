* groca_bias start-up: PD falling and AVDD ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/groca_bias.spice
.param vdd=1.8
* trapezoidal integration rings on the 0 V meter currents, so use gear
.options method=gear

* case pd: supply up from t = 0, PD falls at 20 us
VDD1 avdd1 0 {vdd}
VPD1 pd1s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
RPD1 pd1s pd1 100
X1 avdd1 0 pd1 vbn1 vbp1 vcasp1 vcasn1 ok1 groca_bias
VM1 avdd1 am1 0
XL1 am1 vbn1 vbp1 vcasp1 vcasn1 ok1 load

* case ramp: PD low, supply ramps 0 to vdd from 5 us to 15 us
VDD2 avdd2 0 pwl(0 0 5u 0 15u {vdd})
VPD2 pd2s 0 0
RPD2 pd2s pd2 100
X2 avdd2 0 pd2 vbn2 vbp2 vcasp2 vcasn2 ok2 groca_bias
VM2 avdd2 am2 0
XL2 am2 vbn2 vbp2 vcasp2 vcasn2 ok2 load

* macro loads: 26 vbp units, 10 vbn units, two folded cascodes on vcasp;
* the measured units sit in the core's folding node
.subckt load vdd vbn vbp vcasp vcasn ok
* stage-2 load, 10 vbp units
XPS mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=10 m=10
* core top sources (8 units each), cascodes and the pair's half of the 10-unit tail
XPU ipu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
VPU ipu foldp 0
XPA foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=7 m=7
XPB foldm vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8
XCA mid vcasp foldp vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCB mid vcasp foldm vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XNU inu vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
VNU foldp inu 0
XNA foldp vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
XNB foldm vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
EMID mid 0 vdd 0 0.5
CBOK ok 0 10f
.ends

.control
set num_threads=1
tran 5n 80u 0 10n
* uniform 5 ns grid, so index = time / 5 ns
linearize v(pd1) v(ok1) v(ok2) v(avdd2) v(vbn1) v(vbp1) v(vcasp1) v(vcasn1) v(xl1.foldp) i(v.xl1.vpu) i(v.xl1.vnu) i(v.xl2.vpu) i(v.xl2.vnu) i(vdd1) i(vm1)
let npt = length(time)
let k0 = npt - 2001
let k1 = npt - 1
let vd = v(avdd2)[k1]

* unit currents, final = mean of the last 10 us
let ip1 = i(v.xl1.vpu)
let in1 = i(v.xl1.vnu)
let ip2 = i(v.xl2.vpu)
let in2 = i(v.xl2.vnu)
let fp1 = mean(ip1[k0,k1])
let fn1 = mean(in1[k0,k1])
let fp2 = mean(ip2[k0,k1])
let fn2 = mean(in2[k0,k1])

* last time outside 5 % of final
let tp1 = vecmax(time * (abs(ip1 - fp1) gt 0.05 * fp1))
let tn1 = vecmax(time * (abs(in1 - fn1) gt 0.05 * fn1))
let tp2 = vecmax(time * (abs(ip2 - fp2) gt 0.05 * fp2))
let tn2 = vecmax(time * (abs(in2 - fn2) gt 0.05 * fn2))
let ts1 = tp1
if tn1 > tp1
  let ts1 = tn1
end
let ts2 = tp2
if tn2 > tp2
  let ts2 = tn2
end

* PD falls at 20 us; the ramp case counts from the start of the ramp (5 us),
* not its end, so it includes the 10 us of the ramp itself
let start1 = (ts1 - 20e-6) * 1e6
let start2 = (ts2 - 5e-6) * 1e6
let start_us = start1
if start2 > start1
  let start_us = start2
end
let ibias_ua = fp1 * 1e6

* bias_ok: low before PD falls, first high only after the current has settled, high at the end
let hi1 = v(ok1) gt (vd / 2)
let hi2 = v(ok2) gt (vd / 2)
let tok1 = vecmin(time * hi1 + (1 - hi1))
let tok2 = vecmin(time * hi2 + (1 - hi2))
let kpre = 19.5e-6 / 5e-9
let okpre = v(ok1)[kpre] lt (vd / 2)
let okend = hi1[k1] * hi2[k1]
let okorder = (tok1 ge ts1) * (tok2 ge ts2)

* design window for a live bias: 0.6 to 1.6 uA per unit
let alive = (fp1 gt 0.6e-6) * (fp1 lt 1.6e-6) * (fn1 gt 0.6e-6) * (fn1 lt 1.6e-6)
let alive = alive * (fp2 gt 0.6e-6) * (fp2 lt 1.6e-6) * (fn2 gt 0.6e-6) * (fn2 lt 1.6e-6)

let iblock = -mean(i(vdd1)[k0,k1] + i(vm1)[k0,k1]) * 1e6
let okpd = (tok1 - 20e-6) * 1e6
let okramp = (tok2 - 5e-6) * 1e6
echo "units pd: vbp $&fp1 A, vbn $&fn1 A; ramp: vbp $&fp2 A, vbn $&fn2 A"
echo "settled after PD $&start1 us, after ramp start $&start2 us; bias_ok after PD $&okpd us, after ramp start $&okramp us"
let ipd = -mean(i(vdd1)[2000,kpre] + i(vm1)[2000,kpre]) * 1e9
echo "block current $&iblock uA, in power-down $&ipd nA"
let n_vbn = v(vbn1)[k1]
let n_vbp = v(vbp1)[k1]
let n_vcasp = v(vcasp1)[k1]
let n_vcasn = v(vcasn1)[k1]
let h_top = vd - v(xl1.foldp)[k1]
echo "nodes vbn $&n_vbn vbp $&n_vbp vcasp $&n_vcasp vcasn $&n_vcasn V, top-source headroom $&h_top V"
echo "checks: alive $&alive, bias_ok low before PD $&okpre, high at end $&okend, after settling $&okorder"

if alive > 0.5
  print ibias_ua
end
if alive * okpre * okend * okorder > 0.5
  print start_us
end
.endc
.end

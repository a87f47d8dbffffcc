v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=out1}
C {opin.sym} -300 -110 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=PD}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=vbp}
T {Common source: 10 uA at W/L = 15 puts out1 near 0.55 V, gm2 about 200 uS} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=out1}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {Load: 10 bias units of 1 uA, long for output resistance} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=4 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=AVDD}
T {Power-down clamp: out1 to VSS, so stage 2 is off and Cc starts from a known state} 240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=out1}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=VSS}
T {Zero resistor near 1/gm2} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R1 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=out1}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=zero}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=VSS}
T {Miller Cc about 22 pF: both MIM layers stacked, 6 + 6 units of 30 x 30 um. f_u near 850 kHz at tt keeps wake at ss, -20 C inside READY} 440 180 0 0 0.2 0.2 {}
T {Metal 3 and 5 (the plates nearer the substrate and the top) go to OUT, the shared metal 4 to the zero resistor.} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l16 lab=zero}
C {lab_pin.sym} 400 180 0 0 {name=l17 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 150 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 500 180 0 0 {name=l19 lab=zero}
C {capa.sym} 600 150 0 0 {name=cw_out1 m=1 value=30f}
C {lab_pin.sym} 600 120 0 0 {name=l20 lab=out1}
C {lab_pin.sym} 600 180 0 0 {name=l21 lab=VSS}
C {capa.sym} 700 150 0 0 {name=cw_out m=1 value=60f}
C {lab_pin.sym} 700 120 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 700 180 0 0 {name=l23 lab=VSS}

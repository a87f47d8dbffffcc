v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=out1}
C {opin.sym} -300 -170 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VREF}
C {ipin.sym} -300 -110 0 0 {name=p6 lab=PD}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=amp_hold}
C {ipin.sym} -300 -50 0 0 {name=p8 lab=vbp}
T {Common source: 10 uA at W/L = 15 puts out1 near 0.6 V at tt, gm2 about 200 uS} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=out1}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {Load: 10 bias units of 1 uA, long for output resistance} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=4 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbp2}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=AVDD}
T {Zero resistor near 1/gm2} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R1 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=out1}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=zero}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VSS}
T {Miller Cc about 22 pF: both MIM layers stacked, 6 + 6 units of 30 x 30 um. f_u near 1 MHz at tt keeps wake at ss, -20 C well inside READY} 440 180 0 0 0.2 0.2 {}
T {Metal 3 and 5 (the plates nearer the substrate and the top) go to OUT, the shared metal 4 to the zero resistor.} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l12 lab=zero}
C {lab_pin.sym} 400 180 0 0 {name=l13 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 150 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 500 180 0 0 {name=l15 lab=zero}
T {hold = PD or amp_hold, decoded here so that PD rising holds OUT at once} 0 300 0 0 0.2 0.2 {}
T {pfets at L = 0.25: at L = 0.15 an off pfet leaks 57 nA/um at ff, 85 C} 0 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l16 lab=holdm}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=AVDD}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M11 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l20 lab=holdb}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=amp_hold}
C {lab_pin.sym} 20 470 0 1 {name=l22 lab=holdm}
C {lab_pin.sym} 20 500 0 1 {name=l23 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l24 lab=holdb}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l28 lab=holdb}
C {lab_pin.sym} 180 600 0 0 {name=l29 lab=amp_hold}
C {lab_pin.sym} 220 630 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M14 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l32 lab=hold}
C {lab_pin.sym} 380 400 0 0 {name=l33 lab=holdb}
C {lab_pin.sym} 420 370 0 1 {name=l34 lab=AVDD}
C {lab_pin.sym} 420 400 0 1 {name=l35 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l36 lab=hold}
C {lab_pin.sym} 380 600 0 0 {name=l37 lab=holdb}
C {lab_pin.sym} 420 630 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l39 lab=VSS}
T {OUT held at VREF: lvt gate, Ron 0.49 kOhm at ss, -20 C, 1.62 V, for the 11 uA peak of load and Cc} 700 300 0 0 0.2 0.2 {}
T {current while out1 rises after PD falls (OUT within 6 mV). Four times the mux's gate.} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M20 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 680 400 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 720 430 0 1 {name=l42 lab=VREF}
C {lab_pin.sym} 720 400 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 550 0 0 {name=M21 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 680 550 0 0 {name=l45 lab=holdb}
C {lab_pin.sym} 720 520 0 1 {name=l46 lab=VREF}
C {lab_pin.sym} 720 550 0 1 {name=l47 lab=AVDD}
T {Replica of M1 at its current density (4 uA, W = 12), holding out1 at its operating point until release} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M30 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l48 lab=rep}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1020 370 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} 1020 400 0 1 {name=l51 lab=AVDD}
T {Always on: cutting it at release kicks vbp as the feed leaves saturation, and the core's currents dip by 9 %} 1040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=M32 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l56 lab=rep}
C {lab_pin.sym} 980 680 0 0 {name=l57 lab=rep}
C {lab_pin.sym} 1020 710 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1020 680 0 1 {name=l59 lab=VSS}
T {Join switch, Vgs near 1 V at 1.62 V} 1300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l60 lab=out1}
C {lab_pin.sym} 1280 520 0 0 {name=l61 lab=hold}
C {lab_pin.sym} 1320 550 0 1 {name=l62 lab=rep}
C {lab_pin.sym} 1320 520 0 1 {name=l63 lab=VSS}
T {Power-down clamp, weak on purpose: at PD rising a hard clamp} 1300 620 0 0 0.2 0.2 {}
T {drags OUT below 0.4 V through Cc before the hold gate closes} 1300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=M3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l64 lab=out1}
C {lab_pin.sym} 1280 720 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 1320 750 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1320 720 0 1 {name=l67 lab=VSS}
T {Load bias filter: the beta multiplier's vbp noise at 120 kHz reaches OUT through the load, so the load gates} 1600 300 0 0 0.2 0.2 {}
T {(1.3 pF) see vbp through 4 MOhm, a corner near 30 kHz. No capacitor of its own: 5 pF on vbp at PD falling makes the bias overshoot} 1600 320 0 0 0.2 0.2 {}
T {Bypassed while holding, so the load starts with the bias} 1600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 420 0 0 {name=R2 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 390 0 0 {name=l701 lab=vbp}
C {lab_pin.sym} 1600 450 0 0 {name=l702 lab=vf1}
C {lab_pin.sym} 1580 420 0 0 {name=l703 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 420 0 0 {name=R3 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 390 0 0 {name=l704 lab=vf1}
C {lab_pin.sym} 1680 450 0 0 {name=l705 lab=vf2}
C {lab_pin.sym} 1660 420 0 0 {name=l706 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 420 0 0 {name=R4 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 390 0 0 {name=l707 lab=vf2}
C {lab_pin.sym} 1760 450 0 0 {name=l708 lab=vf3}
C {lab_pin.sym} 1740 420 0 0 {name=l709 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 420 0 0 {name=R5 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 390 0 0 {name=l710 lab=vf3}
C {lab_pin.sym} 1840 450 0 0 {name=l711 lab=vf4}
C {lab_pin.sym} 1820 420 0 0 {name=l712 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 420 0 0 {name=R6 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 390 0 0 {name=l713 lab=vf4}
C {lab_pin.sym} 1920 450 0 0 {name=l714 lab=vf5}
C {lab_pin.sym} 1900 420 0 0 {name=l715 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 420 0 0 {name=R7 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 390 0 0 {name=l716 lab=vf5}
C {lab_pin.sym} 2000 450 0 0 {name=l717 lab=vf6}
C {lab_pin.sym} 1980 420 0 0 {name=l718 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 420 0 0 {name=R8 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 390 0 0 {name=l719 lab=vf6}
C {lab_pin.sym} 2080 450 0 0 {name=l720 lab=vf7}
C {lab_pin.sym} 2060 420 0 0 {name=l721 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 420 0 0 {name=R9 L=537 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 390 0 0 {name=l722 lab=vf7}
C {lab_pin.sym} 2160 450 0 0 {name=l723 lab=vbp2}
C {lab_pin.sym} 2140 420 0 0 {name=l724 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l613 lab=vbp2}
C {lab_pin.sym} 2180 420 0 0 {name=l614 lab=hold}
C {lab_pin.sym} 2220 450 0 1 {name=l615 lab=vbp}
C {lab_pin.sym} 2220 420 0 1 {name=l616 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 570 0 0 {name=M41 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 600 0 1 {name=l617 lab=vbp2}
C {lab_pin.sym} 2180 570 0 0 {name=l618 lab=holdb}
C {lab_pin.sym} 2220 540 0 1 {name=l619 lab=vbp}
C {lab_pin.sym} 2220 570 0 1 {name=l620 lab=AVDD}




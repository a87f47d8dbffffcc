v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=amp_in}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -640 0 0 {name=p5 lab=out1}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=chop}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=vcasp}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=vcasn}
T {vcasn is not used, the mirror is not cascoded} -400 -380 0 0 0.2 0.2 {}
T {CH1 input chopper} 0 -900 0 0 0.3 0.3 {}
T {Wide TGs, since at 1.62 V and -20 C a 4/8 um pair} 0 -870 0 0 0.2 0.2 {}
T {adds 20 nV/rtHz of thermal noise to the input} 0 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=MS1N1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l11 sig_type=std_logic lab=amp_in}
C {lab_pin.sym} -20 -800 0 0 {name=l12 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 -770 0 1 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -800 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=MS1P1 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 -680 0 0 {name=l16 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 -650 0 1 {name=l17 sig_type=std_logic lab=amp_in}
C {lab_pin.sym} 20 -680 0 1 {name=l18 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -560 0 0 {name=MS1N2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l19 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 -560 0 0 {name=l20 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 -530 0 1 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -560 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MS1P2 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 -440 0 0 {name=l24 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 -410 0 1 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 -440 0 1 {name=l26 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -320 0 0 {name=MS1N3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l27 sig_type=std_logic lab=amp_in}
C {lab_pin.sym} -20 -320 0 0 {name=l28 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 -290 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -320 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MS1P3 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 -200 0 0 {name=l32 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 -170 0 1 {name=l33 sig_type=std_logic lab=amp_in}
C {lab_pin.sym} 20 -200 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MS1N4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l35 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 -80 0 0 {name=l36 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 -50 0 1 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -80 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MS1P4 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 40 0 0 {name=l40 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 70 0 1 {name=l41 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 40 0 1 {name=l42 sig_type=std_logic lab=AVDD}
T {input pair, 4 fingers a side for ABBA} 400 -900 0 0 0.3 0.3 {}
T {288 um2 a side keeps its sigma(Vos) near 0.5 mV} 400 -850 0 0 0.2 0.2 {}
T {weak inversion, gm about 130 uS at 5 uA} 400 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -800 0 0 {name=MINA1 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l43 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 -800 0 0 {name=l44 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -770 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -800 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -800 0 0 {name=MINB1 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l47 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 -800 0 0 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -770 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -800 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -680 0 0 {name=MINA2 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -710 0 1 {name=l51 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 -680 0 0 {name=l52 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -650 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -680 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -680 0 0 {name=MINB2 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -710 0 1 {name=l55 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 -680 0 0 {name=l56 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -650 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -680 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -560 0 0 {name=MINA3 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=l59 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 -560 0 0 {name=l60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -530 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -560 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -560 0 0 {name=MINB3 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l63 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 -560 0 0 {name=l64 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -530 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -560 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -440 0 0 {name=MINA4 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l67 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 -440 0 0 {name=l68 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -410 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -440 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -440 0 0 {name=MINB4 L=1.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l71 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 -440 0 0 {name=l72 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -410 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -440 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {tail, 10 vbn units, 10 uA} 1000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MTAIL1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -800 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -770 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -800 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -680 0 0 {name=MTAIL2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -710 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -680 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -650 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -680 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -560 0 0 {name=MTAIL3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 1 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -560 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -530 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -560 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=MTAIL4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -440 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -410 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -440 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=MTAIL5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -320 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -290 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -320 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MTAIL6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l95 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -800 0 0 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -770 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -800 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MTAIL7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 1 {name=l99 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -680 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -650 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -680 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MTAIL8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -560 0 0 {name=l104 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -530 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -560 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=MTAIL9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -440 0 0 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -410 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -440 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MTAIL10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -320 0 0 {name=l112 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -290 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -320 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {top sources, 8 vbp units a side, 8 uA} 1600 -900 0 0 0.3 0.3 {}
T {5 uA to the pair, 3 uA to the cascode} 1600 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MTOPA1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l115 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -770 0 1 {name=l117 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1620 -800 0 1 {name=l118 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=MTOPB1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -800 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -770 0 1 {name=l121 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 -800 0 1 {name=l122 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -680 0 0 {name=MTOPA2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -710 0 1 {name=l123 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 -680 0 0 {name=l124 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -650 0 1 {name=l125 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1620 -680 0 1 {name=l126 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -680 0 0 {name=MTOPB2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -710 0 1 {name=l127 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -680 0 0 {name=l128 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -650 0 1 {name=l129 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 -680 0 1 {name=l130 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=MTOPA3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -590 0 1 {name=l131 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 -560 0 0 {name=l132 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -530 0 1 {name=l133 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1620 -560 0 1 {name=l134 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -560 0 0 {name=MTOPB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -590 0 1 {name=l135 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -560 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -530 0 1 {name=l137 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 -560 0 1 {name=l138 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -440 0 0 {name=MTOPA4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 1 {name=l139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 -440 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -410 0 1 {name=l141 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1620 -440 0 1 {name=l142 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -440 0 0 {name=MTOPB4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -470 0 1 {name=l143 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 -440 0 0 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -410 0 1 {name=l145 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 -440 0 1 {name=l146 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MTOPA5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l147 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -800 0 0 {name=l148 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -770 0 1 {name=l149 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 -800 0 1 {name=l150 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MTOPB5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 1 {name=l151 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -800 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -770 0 1 {name=l153 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2220 -800 0 1 {name=l154 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -680 0 0 {name=MTOPA6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 1 {name=l155 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -680 0 0 {name=l156 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -650 0 1 {name=l157 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 -680 0 1 {name=l158 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -680 0 0 {name=MTOPB6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -710 0 1 {name=l159 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -680 0 0 {name=l160 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -650 0 1 {name=l161 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2220 -680 0 1 {name=l162 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=MTOPA7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -590 0 1 {name=l163 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -560 0 0 {name=l164 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -530 0 1 {name=l165 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 -560 0 1 {name=l166 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MTOPB7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l167 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -560 0 0 {name=l168 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -530 0 1 {name=l169 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2220 -560 0 1 {name=l170 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=MTOPA8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l171 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 -440 0 0 {name=l172 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -410 0 1 {name=l173 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 -440 0 1 {name=l174 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -440 0 0 {name=MTOPB8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -470 0 1 {name=l175 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -440 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -410 0 1 {name=l177 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2220 -440 0 1 {name=l178 sig_type=std_logic lab=AVDD}
T {CH2 at the folding nodes} 2600 -900 0 0 0.3 0.3 {}
T {Gated by the opposite phase, so both paths conduct in the gap} 2600 -870 0 0 0.2 0.2 {}
T {and the folding nodes never float.} 2600 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -800 0 0 {name=MS2P1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -830 0 1 {name=l179 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2580 -800 0 0 {name=l180 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2620 -770 0 1 {name=l181 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2620 -800 0 1 {name=l182 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -680 0 0 {name=MS2P2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -710 0 1 {name=l183 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2580 -680 0 0 {name=l184 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2620 -650 0 1 {name=l185 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2620 -680 0 1 {name=l186 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -560 0 0 {name=MS2P3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -590 0 1 {name=l187 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2580 -560 0 0 {name=l188 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2620 -530 0 1 {name=l189 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2620 -560 0 1 {name=l190 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -440 0 0 {name=MS2P4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -470 0 1 {name=l191 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2580 -440 0 0 {name=l192 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2620 -410 0 1 {name=l193 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2620 -440 0 1 {name=l194 sig_type=std_logic lab=AVDD}
T {PMOS cascodes, 3 uA, 576 um2 each} 3000 -900 0 0 0.3 0.3 {}
T {Unchopped, so their Vt mismatch reaches the input} 3000 -870 0 0 0.2 0.2 {}
T {as (gds_top + gds_pair) / gm1} 3000 -850 0 0 0.2 0.2 {}
T {Nine times the area of W16 L4 cuts that by three.} 3000 -620 0 0 0.2 0.2 {}
T {W/L = 16 drops Vsg by about 60 mV, which the} 3000 -600 0 0 0.2 0.2 {}
T {top sources gain as Vsd, so their gds falls too} 3000 -580 0 0 0.2 0.2 {}
T {At L = 6 the models give a third of the gm/gds of L = 4,} 3000 -550 0 0 0.2 0.2 {}
T {so ng and out1 hold ca and cb 0.5 mV apart (-5 uV offset)} 3000 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=MCASA L=6 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l195 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2980 -800 0 0 {name=l196 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3020 -770 0 1 {name=l197 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3020 -800 0 1 {name=l198 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -680 0 0 {name=MCASB L=6 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -710 0 1 {name=l199 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2980 -680 0 0 {name=l200 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3020 -650 0 1 {name=l201 sig_type=std_logic lab=out1}
C {lab_pin.sym} 3020 -680 0 1 {name=l202 sig_type=std_logic lab=AVDD}
T {lower mirror, 3 uA} 3400 -900 0 0 0.3 0.3 {}
T {W/L = 1/5 puts gm near 15 uS} 3400 -830 0 0 0.2 0.2 {}
T {L = 10 keeps its flicker at 120 kHz} 3400 -870 0 0 0.2 0.2 {}
T {out of the baseband after CH3} 3400 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -800 0 0 {name=MMIRA L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l203 sig_type=std_logic lab=na}
C {lab_pin.sym} 3380 -800 0 0 {name=l204 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3420 -770 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -800 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -680 0 0 {name=MMIRB L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -710 0 1 {name=l207 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3380 -680 0 0 {name=l208 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3420 -650 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -680 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3420 -440 0 0 {name=RSHIFT L=220 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3420 -470 0 1 {name=l211 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3420 -410 0 1 {name=l212 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3400 -440 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {level shift in the diode leg, 3 uA x 100 kOhm} 3340 -380 0 0 0.2 0.2 {}
T {Brings the diode drain near out1, so the mirror} 3340 -360 0 0 0.2 0.2 {}
T {Vds error that CH3 cannot chop stays small} 3340 -340 0 0 0.2 0.2 {}
T {CH3 swaps the diode} 3600 -900 0 0 0.3 0.3 {}
T {Break before make: an overlap shorts out1 to the diode leg} 3600 -870 0 0 0.2 0.2 {}
T {and pulls out1 up by about 0.2 pC an edge} 3600 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -800 0 0 {name=MS3N1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 1 {name=l214 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3580 -800 0 0 {name=l215 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 3620 -770 0 1 {name=l216 sig_type=std_logic lab=na}
C {lab_pin.sym} 3620 -800 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -680 0 0 {name=MS3N2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -710 0 1 {name=l218 sig_type=std_logic lab=out1}
C {lab_pin.sym} 3580 -680 0 0 {name=l219 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 3620 -650 0 1 {name=l220 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 -680 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -560 0 0 {name=MS3N3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -590 0 1 {name=l222 sig_type=std_logic lab=out1}
C {lab_pin.sym} 3580 -560 0 0 {name=l223 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3620 -530 0 1 {name=l224 sig_type=std_logic lab=na}
C {lab_pin.sym} 3620 -560 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -440 0 0 {name=MS3N4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -470 0 1 {name=l226 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3580 -440 0 0 {name=l227 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3620 -410 0 1 {name=l228 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 -440 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {nonoverlap drivers} 0 180 0 0 0.3 0.3 {}
T {Each feedback path is a slow L = 9 inverter and a fast one,} 0 210 0 0 0.2 0.2 {}
T {for a gap of 9.3 ns at tt, 16 ns at ss cold, 5.9 ns at ff hot} 0 230 0 0 0.2 0.2 {}
T {Driver pfets at L = 0.25, since at L = 0.15 an off pfet leaks 57 nA/um at ff, 85 C} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MDP1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l230 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 280 0 0 {name=l231 sig_type=std_logic lab=chop}
C {lab_pin.sym} 20 310 0 1 {name=l232 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 280 0 1 {name=l233 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l234 sig_type=std_logic lab=chopb}
C {lab_pin.sym} -20 400 0 0 {name=l235 sig_type=std_logic lab=chop}
C {lab_pin.sym} 20 430 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=MDP2 L=9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l238 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 280 0 0 {name=l239 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 310 0 1 {name=l240 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 280 0 1 {name=l241 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MDN2 L=9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l242 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 400 0 0 {name=l243 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 430 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=MDP3 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l246 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 280 0 0 {name=l247 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 310 0 1 {name=l248 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 280 0 1 {name=l249 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l250 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 400 0 0 {name=l251 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 430 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 280 0 0 {name=MDP4 L=9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l254 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 280 0 0 {name=l255 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 310 0 1 {name=l256 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 280 0 1 {name=l257 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MDN4 L=9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l258 sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 400 0 0 {name=l259 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 430 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 280 0 0 {name=MDP5 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l262 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 780 280 0 0 {name=l263 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 310 0 1 {name=l264 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 280 0 1 {name=l265 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MDN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l266 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 400 0 0 {name=l267 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 430 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MDP6 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l270 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 280 0 0 {name=l271 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 310 0 1 {name=l272 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1020 280 0 1 {name=l273 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MDN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l274 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 980 400 0 0 {name=l275 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 430 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MDP7 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l278 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 280 0 0 {name=l279 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1220 310 0 1 {name=l280 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1220 280 0 1 {name=l281 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MDN7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l282 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1180 400 0 0 {name=l283 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1220 430 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 280 0 0 {name=MDP8 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l286 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1380 280 0 0 {name=l287 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 310 0 1 {name=l288 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1420 280 0 1 {name=l289 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MDN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l290 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1380 400 0 0 {name=l291 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 430 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MDP9 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l294 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 280 0 0 {name=l295 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1620 310 0 1 {name=l296 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1620 280 0 1 {name=l297 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MDN9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l298 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1580 400 0 0 {name=l299 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1620 430 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=MNORP1 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l302 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 280 0 0 {name=l303 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1820 310 0 1 {name=l304 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1820 280 0 1 {name=l305 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MNORP2 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l306 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1780 400 0 0 {name=l307 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 430 0 1 {name=l308 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 400 0 1 {name=l309 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MNORN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l310 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 280 0 0 {name=l311 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 2020 310 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 280 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNORN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l314 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 400 0 0 {name=l315 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2020 430 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 280 0 0 {name=MNORP3 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l318 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 280 0 0 {name=l319 sig_type=std_logic lab=chop}
C {lab_pin.sym} 2220 310 0 1 {name=l320 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 2220 280 0 1 {name=l321 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MNORP4 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l322 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 2180 400 0 0 {name=l323 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2220 430 0 1 {name=l324 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2220 400 0 1 {name=l325 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=MNORN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l326 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2380 280 0 0 {name=l327 sig_type=std_logic lab=chop}
C {lab_pin.sym} 2420 310 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 280 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNORN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l330 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2380 400 0 0 {name=l331 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2420 430 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l333 sig_type=std_logic lab=VSS}

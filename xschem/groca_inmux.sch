v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=VREF}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=tap}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=amp_in}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=sel_inp}
C {ipin.sym} -300 -50 0 0 {name=p8 lab=sel_vref}
C {ipin.sym} -300 -20 0 0 {name=p9 lab=sel_tap}
T {Transmission gates of lvt devices: Ron under 2 kOhm at mid-rail even at ss, -20 C, 1.62 V} 0 -300 0 0 0.25 0.25 {}
T {Series poly in the VREF (10 kOhm) and tap (8 kOhm) legs, so every leg shows the core about 10 kOhm, as INP does} 0 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lnd1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=lng1 lab=sel_inp}
C {lab_pin.sym} 20 30 0 1 {name=lns1 lab=amp_in}
C {lab_pin.sym} 20 0 0 1 {name=lnb1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP1 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=lpd1 lab=INP}
C {lab_pin.sym} -20 150 0 0 {name=lpg1 lab=sel_inp_b}
C {lab_pin.sym} 20 120 0 1 {name=lps1 lab=amp_in}
C {lab_pin.sym} 20 150 0 1 {name=lpb1 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=lipd1 lab=sel_inp_b}
C {lab_pin.sym} -20 300 0 0 {name=lipg1 lab=sel_inp}
C {lab_pin.sym} 20 270 0 1 {name=lips1 lab=AVDD}
C {lab_pin.sym} 20 300 0 1 {name=lipb1 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lind1 lab=sel_inp_b}
C {lab_pin.sym} -20 400 0 0 {name=ling1 lab=sel_inp}
C {lab_pin.sym} 20 430 0 1 {name=lins1 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=linb1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lnd2 lab=vr}
C {lab_pin.sym} 280 0 0 0 {name=lng2 lab=sel_vref}
C {lab_pin.sym} 320 30 0 1 {name=lns2 lab=amp_in}
C {lab_pin.sym} 320 0 0 1 {name=lnb2 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=MP2 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=lpd2 lab=vr}
C {lab_pin.sym} 280 150 0 0 {name=lpg2 lab=sel_vref_b}
C {lab_pin.sym} 320 120 0 1 {name=lps2 lab=amp_in}
C {lab_pin.sym} 320 150 0 1 {name=lpb2 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=lipd2 lab=sel_vref_b}
C {lab_pin.sym} 280 300 0 0 {name=lipg2 lab=sel_vref}
C {lab_pin.sym} 320 270 0 1 {name=lips2 lab=AVDD}
C {lab_pin.sym} 320 300 0 1 {name=lipb2 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=lind2 lab=sel_vref_b}
C {lab_pin.sym} 280 400 0 0 {name=ling2 lab=sel_vref}
C {lab_pin.sym} 320 430 0 1 {name=lins2 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=linb2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lnd3 lab=vt}
C {lab_pin.sym} 580 0 0 0 {name=lng3 lab=sel_tap}
C {lab_pin.sym} 620 30 0 1 {name=lns3 lab=amp_in}
C {lab_pin.sym} 620 0 0 1 {name=lnb3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=MP3 L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=lpd3 lab=vt}
C {lab_pin.sym} 580 150 0 0 {name=lpg3 lab=sel_tap_b}
C {lab_pin.sym} 620 120 0 1 {name=lps3 lab=amp_in}
C {lab_pin.sym} 620 150 0 1 {name=lpb3 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=lipd3 lab=sel_tap_b}
C {lab_pin.sym} 580 300 0 0 {name=lipg3 lab=sel_tap}
C {lab_pin.sym} 620 270 0 1 {name=lips3 lab=AVDD}
C {lab_pin.sym} 620 300 0 1 {name=lipb3 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lind3 lab=sel_tap_b}
C {lab_pin.sym} 580 400 0 0 {name=ling3 lab=sel_tap}
C {lab_pin.sym} 620 430 0 1 {name=lins3 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=linb3 lab=VSS}
T {Local inverters make each select's complement} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R1 L=20 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lr1t lab=VREF}
C {lab_pin.sym} 1000 30 0 0 {name=lr1b lab=vr}
C {lab_pin.sym} 980 0 0 0 {name=lr1w lab=VSS}
T {10 kOhm} 1030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 0 0 0 {name=R2 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=lr2t lab=tap}
C {lab_pin.sym} 1100 30 0 0 {name=lr2b lab=vt}
C {lab_pin.sym} 1080 0 0 0 {name=lr2w lab=VSS}
T {8 kOhm, plus the divider's own 2 kOhm} 1130 0 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=PD}
C {opin.sym} -400 -110 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -80 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 -50 0 0 {name=p6 lab=vcasp}
C {opin.sym} -400 -20 0 0 {name=p7 lab=vcasn}
C {opin.sym} -400 10 0 0 {name=p8 lab=bias_ok}
T {beta multiplier} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit diode, the vbn reference} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN2a L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 0 2 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 16 units (MN2a to MN2p): twice the ln K of K = 4 halves the current spread} 120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2b L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 0 2 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=nr}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN2c L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 0 2 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=nr}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2d L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 160 2 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 160 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 190 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 140 160 2 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 130 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 160 0 1 {name=l24 sig_type=std_logic lab=AVDD}
T {unit} 120 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 160 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 160 2 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 130 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 160 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {unit diode, the vbp reference} 280 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 160 0 0 {name=R1 L=125 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 130 0 1 {name=l29 sig_type=std_logic lab=nr}
C {lab_pin.sym} 480 190 0 1 {name=l30 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 460 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {2 x 62 kOhm, 1 uA at tt} 440 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 320 0 0 {name=R2 L=125 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l32 sig_type=std_logic lab=nrm}
C {lab_pin.sym} 0 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {start-up} 640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS1 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 0 2 0 {name=l42 sig_type=std_logic lab=st}
C {lab_pin.sym} 720 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {kick, 3.6 x the st diode: units peak under 1.1 x final} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l45 sig_type=std_logic lab=st}
C {lab_pin.sym} 840 0 2 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {unit sink, pulls st low once vbn is up} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MS3a L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l49 sig_type=std_logic lab=stm}
C {lab_pin.sym} 1000 0 2 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 -30 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1040 0 0 1 {name=l52 sig_type=std_logic lab=AVDD}
T {weak pull-up, 80 nA once vbn is up} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=MS3b L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 1 {name=l53 sig_type=std_logic lab=st}
C {lab_pin.sym} 1160 0 2 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1200 -30 0 1 {name=l55 sig_type=std_logic lab=stm}
C {lab_pin.sym} 1200 0 0 1 {name=l56 sig_type=std_logic lab=AVDD}
T {off in PD} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l57 sig_type=std_logic lab=st}
C {lab_pin.sym} 680 160 2 0 {name=l58 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 190 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {st held low in PD} 660 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=MS5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 1 {name=l173 sig_type=std_logic lab=st}
C {lab_pin.sym} 1000 160 2 0 {name=l174 sig_type=std_logic lab=st}
C {lab_pin.sym} 1040 190 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 160 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {st diode: MS1 mirrors the pull-up current instead of switching vbp to VSS} 980 205 0 0 0.2 0.2 {}
T {A hard pull-down sent every vbp unit to 10 x its final current at PD falling.} 980 225 0 0 0.2 0.2 {}
T {power-down} 1340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MI1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l63 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1380 0 2 0 {name=l64 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 0 0 1 {name=l66 sig_type=std_logic lab=AVDD}
T {local PD inverter} 1360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MI2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l67 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1540 0 2 0 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 30 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=MC1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 30 0 1 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 0 2 0 {name=l72 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1740 -30 0 1 {name=l73 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 0 0 1 {name=l74 sig_type=std_logic lab=AVDD}
T {PD clamps, standard Vt for leakage} 1680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=MC2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l75 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1860 0 2 0 {name=l76 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1900 -30 0 1 {name=l77 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 0 0 1 {name=l78 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MC3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 160 2 0 {name=l80 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 190 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MC4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l83 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1540 160 2 0 {name=l84 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 190 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 160 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {cascode gates} 2040 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MA1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l87 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2080 0 2 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {one-unit feed: slews the cascodes' 6 pF of gate after PD} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 0 0 0 {name=MA2a L=10 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 30 0 1 {name=l91 sig_type=std_logic lab=casp}
C {lab_pin.sym} 2240 0 2 0 {name=l92 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2280 -30 0 1 {name=l93 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2280 0 0 1 {name=l94 sig_type=std_logic lab=AVDD}
T {W/L 1/12 diode in two halves at the feed's density, 0.3 V top headroom at tt} 2220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 0 0 0 {name=MA2b L=10 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 30 0 1 {name=l95 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2400 0 2 0 {name=l96 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2440 -30 0 1 {name=l97 sig_type=std_logic lab=casp}
C {lab_pin.sym} 2440 0 0 1 {name=l98 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2580 0 0 0 {name=MA3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 30 0 1 {name=l99 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2560 0 2 0 {name=l100 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2600 -30 0 1 {name=l101 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2600 0 0 1 {name=l102 sig_type=std_logic lab=AVDD}
T {quarter-unit feed} 2540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MA4a L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l103 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2080 160 2 0 {name=l104 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2120 190 0 1 {name=l105 sig_type=std_logic lab=casm}
C {lab_pin.sym} 2120 160 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {W/L 1/32 diode in two halves} 2060 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 160 0 0 {name=MA4b L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 130 0 1 {name=l107 sig_type=std_logic lab=casm}
C {lab_pin.sym} 2240 160 2 0 {name=l108 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2280 190 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 160 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {bias_ok timer and Schmitt buffer} -60 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT0 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l115 sig_type=std_logic lab=tm}
C {lab_pin.sym} -20 600 2 0 {name=l116 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {0.1 uA timer feed from vbn, which the kick does not overdrive} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=MT1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l119 sig_type=std_logic lab=tm}
C {lab_pin.sym} 140 600 2 0 {name=l120 sig_type=std_logic lab=tm}
C {lab_pin.sym} 180 570 0 1 {name=l121 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 600 0 1 {name=l122 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l123 sig_type=std_logic lab=tc}
C {lab_pin.sym} 300 600 2 0 {name=l124 sig_type=std_logic lab=tm}
C {lab_pin.sym} 340 570 0 1 {name=l125 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 600 0 1 {name=l126 sig_type=std_logic lab=AVDD}
T {charges CT1 to the Schmitt threshold once the sensor shows ok: 11 us at tt, 18 us at ss cold, 7 us at ff hot} 280 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MT3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l127 sig_type=std_logic lab=tm}
C {lab_pin.sym} 460 600 2 0 {name=l128 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 500 570 0 1 {name=l129 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 600 0 1 {name=l130 sig_type=std_logic lab=AVDD}
T {off in PD} 440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MT4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l131 sig_type=std_logic lab=tc}
C {lab_pin.sym} -20 760 2 0 {name=l132 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 790 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 760 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {timer reset in PD} -40 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 760 0 0 {name=CT1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l135 sig_type=std_logic lab=tc}
C {lab_pin.sym} 160 790 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {0.97 pF} 120 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 760 0 0 {name=MH1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 790 0 1 {name=l137 sig_type=std_logic lab=hp}
C {lab_pin.sym} 300 760 2 0 {name=l138 sig_type=std_logic lab=tc}
C {lab_pin.sym} 340 730 0 1 {name=l139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 760 0 1 {name=l140 sig_type=std_logic lab=AVDD}
T {6T Schmitt, one clean edge on a slow ramp} 280 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 760 0 0 {name=MH2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 790 0 1 {name=l141 sig_type=std_logic lab=sb}
C {lab_pin.sym} 460 760 2 0 {name=l142 sig_type=std_logic lab=tc}
C {lab_pin.sym} 500 730 0 1 {name=l143 sig_type=std_logic lab=hp}
C {lab_pin.sym} 500 760 0 1 {name=l144 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MH3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 920 2 0 {name=l146 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 890 0 1 {name=l147 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 920 0 1 {name=l148 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 920 0 0 {name=MH4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 890 0 1 {name=l149 sig_type=std_logic lab=sb}
C {lab_pin.sym} 140 920 2 0 {name=l150 sig_type=std_logic lab=tc}
C {lab_pin.sym} 180 950 0 1 {name=l151 sig_type=std_logic lab=hn}
C {lab_pin.sym} 180 920 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 920 0 0 {name=MH5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 890 0 1 {name=l153 sig_type=std_logic lab=hn}
C {lab_pin.sym} 300 920 2 0 {name=l154 sig_type=std_logic lab=tc}
C {lab_pin.sym} 340 950 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 920 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 920 0 0 {name=MH6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 890 0 1 {name=l157 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 920 2 0 {name=l158 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 950 0 1 {name=l159 sig_type=std_logic lab=hn}
C {lab_pin.sym} 500 920 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MO1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l161 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} -20 1080 2 0 {name=l162 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 1050 0 1 {name=l163 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1080 0 1 {name=l164 sig_type=std_logic lab=AVDD}
T {output inverter} -40 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1080 0 0 {name=MO2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1050 0 1 {name=l165 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 140 1080 2 0 {name=l166 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 1110 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1080 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {headroom sensor for bias_ok} -60 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MR1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l177 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 1400 2 0 {name=l178 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1430 0 1 {name=l179 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 1400 0 1 {name=l180 sig_type=std_logic lab=AVDD}
T {vbp unit, replica top source; W8 L8 and MR5 alike for matching} -40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1400 0 0 {name=MR2 L=12 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1370 0 1 {name=l181 sig_type=std_logic lab=rs}
C {lab_pin.sym} 140 1400 2 0 {name=l182 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 180 1430 0 1 {name=l183 sig_type=std_logic lab=rd}
C {lab_pin.sym} 180 1400 0 1 {name=l184 sig_type=std_logic lab=AVDD}
T {narrow replica cascode: its larger Vsg leaves MR1} 120 1445 0 0 0.2 0.2 {}
T {less Vsd than the core's top sources, so it starves first} 120 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=MR3a L=15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l185 sig_type=std_logic lab=rd}
C {lab_pin.sym} 300 1400 2 0 {name=l186 sig_type=std_logic lab=rd}
C {lab_pin.sym} 340 1430 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1400 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {replica diode, two W1.5 L15 units (MR3a, MR3b)} 280 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=MR4a L=15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l189 sig_type=std_logic lab=sn}
C {lab_pin.sym} 460 1400 2 0 {name=l190 sig_type=std_logic lab=rd}
C {lab_pin.sym} 500 1430 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1400 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {three units (MR4a to MR4c) pull sn down with 1.5 x the replica} 440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=MR5 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l193 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 1400 2 0 {name=l194 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 1430 0 1 {name=l195 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 1400 0 1 {name=l196 sig_type=std_logic lab=AVDD}
T {one unit pulls sn up: trips where the replica is starved to 0.67,} 600 1445 0 0 0.2 0.2 {}
T {where its current falls 6 mV of AVDD per percent, not 17 as at 0.93} 600 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MR6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l197 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 780 1400 2 0 {name=l198 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 1430 0 1 {name=l199 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 1400 0 1 {name=l200 sig_type=std_logic lab=AVDD}
T {sn high (not ok) in PD} 760 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MR7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l201 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 1560 2 0 {name=l202 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 1590 0 1 {name=l203 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 1560 0 1 {name=l204 sig_type=std_logic lab=AVDD}
T {6T Schmitt: sn moves about 100 V/V with AVDD,} -40 1605 0 0 0.2 0.2 {}
T {so its window is 10 to 15 mV of AVDD} -40 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1560 0 0 {name=MR8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1530 0 1 {name=l205 sig_type=std_logic lab=rp}
C {lab_pin.sym} 140 1560 2 0 {name=l206 sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 1590 0 1 {name=l207 sig_type=std_logic lab=ok}
C {lab_pin.sym} 180 1560 0 1 {name=l208 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 1560 0 0 {name=MR9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l209 sig_type=std_logic lab=rp}
C {lab_pin.sym} 300 1560 2 0 {name=l210 sig_type=std_logic lab=ok}
C {lab_pin.sym} 340 1590 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1560 0 1 {name=l212 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 1560 0 0 {name=MR10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l213 sig_type=std_logic lab=ok}
C {lab_pin.sym} 460 1560 2 0 {name=l214 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 1590 0 1 {name=l215 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 1560 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1560 0 0 {name=MR11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l217 sig_type=std_logic lab=rn}
C {lab_pin.sym} 620 1560 2 0 {name=l218 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 1590 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1560 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MR12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l221 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 780 1560 2 0 {name=l222 sig_type=std_logic lab=ok}
C {lab_pin.sym} 820 1590 0 1 {name=l223 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 1560 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=MR13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l225 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 1720 2 0 {name=l226 sig_type=std_logic lab=ok}
C {lab_pin.sym} 20 1750 0 1 {name=l227 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1720 0 1 {name=l228 sig_type=std_logic lab=AVDD}
T {clear driver} -40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1720 0 0 {name=MR14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1690 0 1 {name=l229 sig_type=std_logic lab=clr}
C {lab_pin.sym} 140 1720 2 0 {name=l230 sig_type=std_logic lab=ok}
C {lab_pin.sym} 180 1750 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1720 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1720 0 0 {name=MT5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1690 0 1 {name=l233 sig_type=std_logic lab=tc}
C {lab_pin.sym} 300 1720 2 0 {name=l234 sig_type=std_logic lab=clr}
C {lab_pin.sym} 340 1750 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1720 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {empties CT1 within a few ns} 280 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1720 0 0 {name=MT6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1690 0 1 {name=l237 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 1720 2 0 {name=l238 sig_type=std_logic lab=ok}
C {lab_pin.sym} 500 1750 0 1 {name=l239 sig_type=std_logic lab=tm}
C {lab_pin.sym} 500 1720 0 1 {name=l240 sig_type=std_logic lab=AVDD}
T {stops the timer feed while not ok} 440 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MN2e L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1001 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -480 2 0 {name=l1002 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -450 0 1 {name=l1003 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 -480 0 1 {name=l1004 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -480 0 0 {name=MN2f L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -510 0 1 {name=l1005 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 -480 2 0 {name=l1006 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 -450 0 1 {name=l1007 sig_type=std_logic lab=nr}
C {lab_pin.sym} 180 -480 0 1 {name=l1008 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -480 0 0 {name=MN2g L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -510 0 1 {name=l1009 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -480 2 0 {name=l1010 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 -450 0 1 {name=l1011 sig_type=std_logic lab=nr}
C {lab_pin.sym} 340 -480 0 1 {name=l1012 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -480 0 0 {name=MN2h L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l1013 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -480 2 0 {name=l1014 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 -450 0 1 {name=l1015 sig_type=std_logic lab=nr}
C {lab_pin.sym} 500 -480 0 1 {name=l1016 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -480 0 0 {name=MN2i L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -510 0 1 {name=l1017 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -480 2 0 {name=l1018 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 -450 0 1 {name=l1019 sig_type=std_logic lab=nr}
C {lab_pin.sym} 660 -480 0 1 {name=l1020 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MN2j L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l1021 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -480 2 0 {name=l1022 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -450 0 1 {name=l1023 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 -480 0 1 {name=l1024 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MN2k L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l1025 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -320 2 0 {name=l1026 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -290 0 1 {name=l1027 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 -320 0 1 {name=l1028 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -320 0 0 {name=MN2l L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -350 0 1 {name=l1029 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 -320 2 0 {name=l1030 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 -290 0 1 {name=l1031 sig_type=std_logic lab=nr}
C {lab_pin.sym} 180 -320 0 1 {name=l1032 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -320 0 0 {name=MN2m L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -350 0 1 {name=l1033 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -320 2 0 {name=l1034 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 -290 0 1 {name=l1035 sig_type=std_logic lab=nr}
C {lab_pin.sym} 340 -320 0 1 {name=l1036 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -320 0 0 {name=MN2n L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -350 0 1 {name=l1037 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -320 2 0 {name=l1038 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 -290 0 1 {name=l1039 sig_type=std_logic lab=nr}
C {lab_pin.sym} 500 -320 0 1 {name=l1040 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -320 0 0 {name=MN2o L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -350 0 1 {name=l1041 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -320 2 0 {name=l1042 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 -290 0 1 {name=l1043 sig_type=std_logic lab=nr}
C {lab_pin.sym} 660 -320 0 1 {name=l1044 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -320 0 0 {name=MN2p L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l1045 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -320 2 0 {name=l1046 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -290 0 1 {name=l1047 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 -320 0 1 {name=l1048 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=MR3b L=15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l1049 sig_type=std_logic lab=rd}
C {lab_pin.sym} 940 1400 2 0 {name=l1050 sig_type=std_logic lab=rd}
C {lab_pin.sym} 980 1430 0 1 {name=l1051 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1400 0 1 {name=l1052 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1400 0 0 {name=MR4b L=15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1370 0 1 {name=l1053 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 1400 2 0 {name=l1054 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1140 1430 0 1 {name=l1055 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1400 0 1 {name=l1056 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=MR4c L=15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l1057 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 1400 2 0 {name=l1058 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1300 1430 0 1 {name=l1059 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1400 0 1 {name=l1060 sig_type=std_logic lab=VSS}

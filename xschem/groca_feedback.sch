v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 equal 180 kOhm units, w = 0.69 um: 11 in series (1.98 MOhm) over 9 in parallel (20 kOhm), ratio 99} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=OUT}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=fb}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R0 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=lt0 lab=OUT}
C {lab_pin.sym} 0 30 0 0 {name=lb0 lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=lw0 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 0 0 0 {name=R1 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=lt1 lab=s1}
C {lab_pin.sym} 100 30 0 0 {name=lb1 lab=s2}
C {lab_pin.sym} 80 0 0 0 {name=lw1 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R2 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=lt2 lab=s2}
C {lab_pin.sym} 200 30 0 0 {name=lb2 lab=s3}
C {lab_pin.sym} 180 0 0 0 {name=lw2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=R3 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=lt3 lab=s3}
C {lab_pin.sym} 300 30 0 0 {name=lb3 lab=s4}
C {lab_pin.sym} 280 0 0 0 {name=lw3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R4 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=lt4 lab=s4}
C {lab_pin.sym} 400 30 0 0 {name=lb4 lab=s5}
C {lab_pin.sym} 380 0 0 0 {name=lw4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 0 0 0 {name=R5 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lt5 lab=s5}
C {lab_pin.sym} 500 30 0 0 {name=lb5 lab=s6}
C {lab_pin.sym} 480 0 0 0 {name=lw5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R6 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=lt6 lab=s6}
C {lab_pin.sym} 600 30 0 0 {name=lb6 lab=s7}
C {lab_pin.sym} 580 0 0 0 {name=lw6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 0 0 0 {name=R7 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=lt7 lab=s7}
C {lab_pin.sym} 700 30 0 0 {name=lb7 lab=s8}
C {lab_pin.sym} 680 0 0 0 {name=lw7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=R8 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=lt8 lab=s8}
C {lab_pin.sym} 800 30 0 0 {name=lb8 lab=s9}
C {lab_pin.sym} 780 0 0 0 {name=lw8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R9 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=lt9 lab=s9}
C {lab_pin.sym} 900 30 0 0 {name=lb9 lab=s10}
C {lab_pin.sym} 880 0 0 0 {name=lw9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R10 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lt10 lab=s10}
C {lab_pin.sym} 1000 30 0 0 {name=lb10 lab=fb}
C {lab_pin.sym} 980 0 0 0 {name=lw10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R11 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=lt11 lab=fb}
C {lab_pin.sym} 0 330 0 0 {name=lb11 lab=VREF}
C {lab_pin.sym} -20 300 0 0 {name=lw11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 300 0 0 {name=R12 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=lt12 lab=fb}
C {lab_pin.sym} 100 330 0 0 {name=lb12 lab=VREF}
C {lab_pin.sym} 80 300 0 0 {name=lw12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 300 0 0 {name=R13 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=lt13 lab=fb}
C {lab_pin.sym} 200 330 0 0 {name=lb13 lab=VREF}
C {lab_pin.sym} 180 300 0 0 {name=lw13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=R14 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=lt14 lab=fb}
C {lab_pin.sym} 300 330 0 0 {name=lb14 lab=VREF}
C {lab_pin.sym} 280 300 0 0 {name=lw14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 300 0 0 {name=R15 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=lt15 lab=fb}
C {lab_pin.sym} 400 330 0 0 {name=lb15 lab=VREF}
C {lab_pin.sym} 380 300 0 0 {name=lw15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 300 0 0 {name=R16 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=lt16 lab=fb}
C {lab_pin.sym} 500 330 0 0 {name=lb16 lab=VREF}
C {lab_pin.sym} 480 300 0 0 {name=lw16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=R17 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=lt17 lab=fb}
C {lab_pin.sym} 600 330 0 0 {name=lb17 lab=VREF}
C {lab_pin.sym} 580 300 0 0 {name=lw17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 300 0 0 {name=R18 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=lt18 lab=fb}
C {lab_pin.sym} 700 330 0 0 {name=lb18 lab=VREF}
C {lab_pin.sym} 680 300 0 0 {name=lw18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=R19 L=381 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=lt19 lab=fb}
C {lab_pin.sym} 800 330 0 0 {name=lb19 lab=VREF}
C {lab_pin.sym} 780 300 0 0 {name=lw19 lab=VSS}

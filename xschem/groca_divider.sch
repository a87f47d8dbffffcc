v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {60 equal 58 kOhm units, w = 0.69 um: 29 in parallel (2 kOhm) over 31 in series (1.798 MOhm), tap at VREF - VREF/900} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=tap}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=div_en}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R0 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=lt0 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=lb0 lab=tap}
C {lab_pin.sym} -20 0 0 0 {name=lw0 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 0 0 0 {name=R1 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=lt1 lab=VREF}
C {lab_pin.sym} 100 30 0 0 {name=lb1 lab=tap}
C {lab_pin.sym} 80 0 0 0 {name=lw1 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R2 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=lt2 lab=VREF}
C {lab_pin.sym} 200 30 0 0 {name=lb2 lab=tap}
C {lab_pin.sym} 180 0 0 0 {name=lw2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=R3 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=lt3 lab=VREF}
C {lab_pin.sym} 300 30 0 0 {name=lb3 lab=tap}
C {lab_pin.sym} 280 0 0 0 {name=lw3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R4 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=lt4 lab=VREF}
C {lab_pin.sym} 400 30 0 0 {name=lb4 lab=tap}
C {lab_pin.sym} 380 0 0 0 {name=lw4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 0 0 0 {name=R5 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lt5 lab=VREF}
C {lab_pin.sym} 500 30 0 0 {name=lb5 lab=tap}
C {lab_pin.sym} 480 0 0 0 {name=lw5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R6 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=lt6 lab=VREF}
C {lab_pin.sym} 600 30 0 0 {name=lb6 lab=tap}
C {lab_pin.sym} 580 0 0 0 {name=lw6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 0 0 0 {name=R7 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=lt7 lab=VREF}
C {lab_pin.sym} 700 30 0 0 {name=lb7 lab=tap}
C {lab_pin.sym} 680 0 0 0 {name=lw7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=R8 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=lt8 lab=VREF}
C {lab_pin.sym} 800 30 0 0 {name=lb8 lab=tap}
C {lab_pin.sym} 780 0 0 0 {name=lw8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R9 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=lt9 lab=VREF}
C {lab_pin.sym} 900 30 0 0 {name=lb9 lab=tap}
C {lab_pin.sym} 880 0 0 0 {name=lw9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R10 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lt10 lab=VREF}
C {lab_pin.sym} 1000 30 0 0 {name=lb10 lab=tap}
C {lab_pin.sym} 980 0 0 0 {name=lw10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 0 0 0 {name=R11 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=lt11 lab=VREF}
C {lab_pin.sym} 1100 30 0 0 {name=lb11 lab=tap}
C {lab_pin.sym} 1080 0 0 0 {name=lw11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R12 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lt12 lab=VREF}
C {lab_pin.sym} 1200 30 0 0 {name=lb12 lab=tap}
C {lab_pin.sym} 1180 0 0 0 {name=lw12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 0 0 0 {name=R13 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=lt13 lab=VREF}
C {lab_pin.sym} 1300 30 0 0 {name=lb13 lab=tap}
C {lab_pin.sym} 1280 0 0 0 {name=lw13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 0 0 0 {name=R14 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lt14 lab=VREF}
C {lab_pin.sym} 1400 30 0 0 {name=lb14 lab=tap}
C {lab_pin.sym} 1380 0 0 0 {name=lw14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 0 0 0 {name=R15 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=lt15 lab=VREF}
C {lab_pin.sym} 1500 30 0 0 {name=lb15 lab=tap}
C {lab_pin.sym} 1480 0 0 0 {name=lw15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=R16 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=lt16 lab=VREF}
C {lab_pin.sym} 1600 30 0 0 {name=lb16 lab=tap}
C {lab_pin.sym} 1580 0 0 0 {name=lw16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 0 0 0 {name=R17 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=lt17 lab=VREF}
C {lab_pin.sym} 1700 30 0 0 {name=lb17 lab=tap}
C {lab_pin.sym} 1680 0 0 0 {name=lw17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=R18 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lt18 lab=VREF}
C {lab_pin.sym} 1800 30 0 0 {name=lb18 lab=tap}
C {lab_pin.sym} 1780 0 0 0 {name=lw18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 0 0 0 {name=R19 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=lt19 lab=VREF}
C {lab_pin.sym} 1900 30 0 0 {name=lb19 lab=tap}
C {lab_pin.sym} 1880 0 0 0 {name=lw19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=R20 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=lt20 lab=VREF}
C {lab_pin.sym} 2000 30 0 0 {name=lb20 lab=tap}
C {lab_pin.sym} 1980 0 0 0 {name=lw20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 0 0 0 {name=R21 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=lt21 lab=VREF}
C {lab_pin.sym} 2100 30 0 0 {name=lb21 lab=tap}
C {lab_pin.sym} 2080 0 0 0 {name=lw21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 0 0 0 {name=R22 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=lt22 lab=VREF}
C {lab_pin.sym} 2200 30 0 0 {name=lb22 lab=tap}
C {lab_pin.sym} 2180 0 0 0 {name=lw22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 0 0 0 {name=R23 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -30 0 0 {name=lt23 lab=VREF}
C {lab_pin.sym} 2300 30 0 0 {name=lb23 lab=tap}
C {lab_pin.sym} 2280 0 0 0 {name=lw23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=R24 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=lt24 lab=VREF}
C {lab_pin.sym} 2400 30 0 0 {name=lb24 lab=tap}
C {lab_pin.sym} 2380 0 0 0 {name=lw24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 0 0 0 {name=R25 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=lt25 lab=VREF}
C {lab_pin.sym} 2500 30 0 0 {name=lb25 lab=tap}
C {lab_pin.sym} 2480 0 0 0 {name=lw25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 0 0 0 {name=R26 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=lt26 lab=VREF}
C {lab_pin.sym} 2600 30 0 0 {name=lb26 lab=tap}
C {lab_pin.sym} 2580 0 0 0 {name=lw26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 0 0 0 {name=R27 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=lt27 lab=VREF}
C {lab_pin.sym} 2700 30 0 0 {name=lb27 lab=tap}
C {lab_pin.sym} 2680 0 0 0 {name=lw27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 0 0 0 {name=R28 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=lt28 lab=VREF}
C {lab_pin.sym} 2800 30 0 0 {name=lb28 lab=tap}
C {lab_pin.sym} 2780 0 0 0 {name=lw28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R29 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=lt29 lab=tap}
C {lab_pin.sym} 0 330 0 0 {name=lb29 lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=lw29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 300 0 0 {name=R30 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=lt30 lab=d1}
C {lab_pin.sym} 100 330 0 0 {name=lb30 lab=d2}
C {lab_pin.sym} 80 300 0 0 {name=lw30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 300 0 0 {name=R31 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=lt31 lab=d2}
C {lab_pin.sym} 200 330 0 0 {name=lb31 lab=d3}
C {lab_pin.sym} 180 300 0 0 {name=lw31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=R32 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=lt32 lab=d3}
C {lab_pin.sym} 300 330 0 0 {name=lb32 lab=d4}
C {lab_pin.sym} 280 300 0 0 {name=lw32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 300 0 0 {name=R33 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=lt33 lab=d4}
C {lab_pin.sym} 400 330 0 0 {name=lb33 lab=d5}
C {lab_pin.sym} 380 300 0 0 {name=lw33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 300 0 0 {name=R34 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=lt34 lab=d5}
C {lab_pin.sym} 500 330 0 0 {name=lb34 lab=d6}
C {lab_pin.sym} 480 300 0 0 {name=lw34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=R35 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=lt35 lab=d6}
C {lab_pin.sym} 600 330 0 0 {name=lb35 lab=d7}
C {lab_pin.sym} 580 300 0 0 {name=lw35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 300 0 0 {name=R36 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=lt36 lab=d7}
C {lab_pin.sym} 700 330 0 0 {name=lb36 lab=d8}
C {lab_pin.sym} 680 300 0 0 {name=lw36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=R37 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=lt37 lab=d8}
C {lab_pin.sym} 800 330 0 0 {name=lb37 lab=d9}
C {lab_pin.sym} 780 300 0 0 {name=lw37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 300 0 0 {name=R38 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=lt38 lab=d9}
C {lab_pin.sym} 900 330 0 0 {name=lb38 lab=d10}
C {lab_pin.sym} 880 300 0 0 {name=lw38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 300 0 0 {name=R39 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=lt39 lab=d10}
C {lab_pin.sym} 1000 330 0 0 {name=lb39 lab=d11}
C {lab_pin.sym} 980 300 0 0 {name=lw39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 300 0 0 {name=R40 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 270 0 0 {name=lt40 lab=d11}
C {lab_pin.sym} 1100 330 0 0 {name=lb40 lab=d12}
C {lab_pin.sym} 1080 300 0 0 {name=lw40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=R41 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=lt41 lab=d12}
C {lab_pin.sym} 1200 330 0 0 {name=lb41 lab=d13}
C {lab_pin.sym} 1180 300 0 0 {name=lw41 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 300 0 0 {name=R42 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 270 0 0 {name=lt42 lab=d13}
C {lab_pin.sym} 1300 330 0 0 {name=lb42 lab=d14}
C {lab_pin.sym} 1280 300 0 0 {name=lw42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 300 0 0 {name=R43 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=lt43 lab=d14}
C {lab_pin.sym} 1400 330 0 0 {name=lb43 lab=d15}
C {lab_pin.sym} 1380 300 0 0 {name=lw43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 300 0 0 {name=R44 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=lt44 lab=d15}
C {lab_pin.sym} 1500 330 0 0 {name=lb44 lab=d16}
C {lab_pin.sym} 1480 300 0 0 {name=lw44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 300 0 0 {name=R45 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=lt45 lab=d16}
C {lab_pin.sym} 1600 330 0 0 {name=lb45 lab=d17}
C {lab_pin.sym} 1580 300 0 0 {name=lw45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 300 0 0 {name=R46 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 0 {name=lt46 lab=d17}
C {lab_pin.sym} 1700 330 0 0 {name=lb46 lab=d18}
C {lab_pin.sym} 1680 300 0 0 {name=lw46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 300 0 0 {name=R47 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=lt47 lab=d18}
C {lab_pin.sym} 1800 330 0 0 {name=lb47 lab=d19}
C {lab_pin.sym} 1780 300 0 0 {name=lw47 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 300 0 0 {name=R48 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 270 0 0 {name=lt48 lab=d19}
C {lab_pin.sym} 1900 330 0 0 {name=lb48 lab=d20}
C {lab_pin.sym} 1880 300 0 0 {name=lw48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 300 0 0 {name=R49 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=lt49 lab=d20}
C {lab_pin.sym} 2000 330 0 0 {name=lb49 lab=d21}
C {lab_pin.sym} 1980 300 0 0 {name=lw49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 300 0 0 {name=R50 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 270 0 0 {name=lt50 lab=d21}
C {lab_pin.sym} 2100 330 0 0 {name=lb50 lab=d22}
C {lab_pin.sym} 2080 300 0 0 {name=lw50 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 300 0 0 {name=R51 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 270 0 0 {name=lt51 lab=d22}
C {lab_pin.sym} 2200 330 0 0 {name=lb51 lab=d23}
C {lab_pin.sym} 2180 300 0 0 {name=lw51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 300 0 0 {name=R52 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 270 0 0 {name=lt52 lab=d23}
C {lab_pin.sym} 2300 330 0 0 {name=lb52 lab=d24}
C {lab_pin.sym} 2280 300 0 0 {name=lw52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 300 0 0 {name=R53 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=lt53 lab=d24}
C {lab_pin.sym} 2400 330 0 0 {name=lb53 lab=d25}
C {lab_pin.sym} 2380 300 0 0 {name=lw53 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 300 0 0 {name=R54 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 270 0 0 {name=lt54 lab=d25}
C {lab_pin.sym} 2500 330 0 0 {name=lb54 lab=d26}
C {lab_pin.sym} 2480 300 0 0 {name=lw54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 300 0 0 {name=R55 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 270 0 0 {name=lt55 lab=d26}
C {lab_pin.sym} 2600 330 0 0 {name=lb55 lab=d27}
C {lab_pin.sym} 2580 300 0 0 {name=lw55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 300 0 0 {name=R56 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 270 0 0 {name=lt56 lab=d27}
C {lab_pin.sym} 2700 330 0 0 {name=lb56 lab=d28}
C {lab_pin.sym} 2680 300 0 0 {name=lw56 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 300 0 0 {name=R57 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 0 {name=lt57 lab=d28}
C {lab_pin.sym} 2800 330 0 0 {name=lb57 lab=d29}
C {lab_pin.sym} 2780 300 0 0 {name=lw57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 300 0 0 {name=R58 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 270 0 0 {name=lt58 lab=d29}
C {lab_pin.sym} 2900 330 0 0 {name=lb58 lab=d30}
C {lab_pin.sym} 2880 300 0 0 {name=lw58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 300 0 0 {name=R59 L=122 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 270 0 0 {name=lt59 lab=d30}
C {lab_pin.sym} 3000 330 0 0 {name=lb59 lab=foot}
C {lab_pin.sym} 2980 300 0 0 {name=lw59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Enable switch, Ron near 0.5 kOhm against 1.8 MOhm} 60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=lsd lab=foot}
C {lab_pin.sym} -20 600 0 0 {name=lsg lab=div_en}
C {lab_pin.sym} 20 630 0 0 {name=lss lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=lsb lab=VSS}

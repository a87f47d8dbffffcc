** a small bias for the headroom tests
.subckt groca_bias AVDD VSS PD vbn vbp vcasp vcasn bias_ok
*.PININFO AVDD:B VSS:B PD:I vbn:O vbp:O vcasp:O vcasn:O bias_ok:O
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 vbn vbp AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XR1 vbp VSS VSS sky130_fd_pr__res_high_po_0p69 L=70 mult=1 m=1
cw_vbn vbn VSS 10f m=1
XMA1 vcasp vbn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XMA2a casp vcasp AVDD AVDD sky130_fd_pr__pfet_01v8 L=10 W=1.68 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XMA2b vcasp vcasp casp AVDD sky130_fd_pr__pfet_01v8 L=10 W=1.68 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XMC2 vcasp pdb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 sa=0 sb=0 sd=0 mult=1 m=2
xinv PD pdb AVDD VSS groca_inverter
.ends

.subckt groca_inverter in out AVDD VSS
XMI1 out in AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XMI2 out in VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=2 reltol=1e-4
xdut AVDD DVDD 0 INP VREF CLK PD TM1 TM0 OUT READY groca
vtm0 tm0_ideal 0 pwl(0 0 651u 0 651.002u {dvdd})
.tran 20n 980u
.end

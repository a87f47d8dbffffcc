* Whole-circuit harness: the sources, the macro with its controller under d_cosim, and the OUT load

.include ../spice/groca.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sources.spice

xdut AVDD DVDD 0 INP VREF CLK PD TM1 TM0 OUT READY groca
cload OUT 0 2p
cready READY 0 50f

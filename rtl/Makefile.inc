# controller compiled for d_cosim (Icarus)
.PHONY: rtl
rtl: build/rtl/groca_ctrl.vvp

build/rtl/groca_ctrl.vvp: rtl/groca_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

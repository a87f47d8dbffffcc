# groca controller on sky130hd
GROCA_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = groca_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(GROCA_FLOW)/../rtl/groca_ctrl.sv
export SDC_FILE      = $(GROCA_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the hook runs, so the hook finds the SDC here
export GROCA_SDC = $(GROCA_FLOW)/constraint.sdc

# Repair at both Liberty corners that the timing is judged at
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan, the core about half full, wide and low to sit between the core and the digital pins
export DIE_AREA  = 0 0 90 41.2
export CORE_AREA = 5.52 5.44 84.64 35.36
export IO_CONSTRAINTS = $(GROCA_FLOW)/pins.tcl

# Timing is repaired after the tree in our own hook, with the port budgets taken
# from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GROCA_FLOW)/post_cts.tcl

# Magic's full rules find too little poly round a contact (licon.8a) in the kit's
# clkdlybuf4s cells, which the port buffering and the hold repair would otherwise use
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*

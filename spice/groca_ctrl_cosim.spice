* groca_ctrl under d_cosim (Icarus), met through kit cells on both sides
* the including deck gives .param dvdd and the kit's sky130_fd_sc_hd.spice

.subckt groca_ctrl_cosim DVDD VSS CLK PD bias_ok TM1 TM0 chop sel_inp sel_vref sel_tap div_en amp_hold READY

* input cells
Xin_clk     CLK     VSS VSS DVDD DVDD clk_b     sky130_fd_sc_hd__buf_1
Xin_pd      PD      VSS VSS DVDD DVDD pd_b      sky130_fd_sc_hd__buf_1
Xin_bias_ok bias_ok VSS VSS DVDD DVDD bias_ok_b sky130_fd_sc_hd__buf_1
Xin_tm1     TM1     VSS VSS DVDD DVDD tm1_b     sky130_fd_sc_hd__buf_1
Xin_tm0     TM0     VSS VSS DVDD DVDD tm0_b     sky130_fd_sc_hd__buf_1

* analog to digital, threshold at half of dvdd
Ain [clk_b pd_b bias_ok_b tm1_b tm0_b] [clk_d pd_d bias_ok_d tm1_d tm0_d] ctrl_in
.model ctrl_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p)

* one input and one output vector in the RTL's port order (tm[1] before tm[0]).
* A delay under about 300 ps puts outputs behind the analog step and the shim
* reports time reversal, so it stays at 1 ns.
Actrl [clk_d pd_d bias_ok_d tm1_d tm0_d] [chop_d sel_inp_d sel_vref_d sel_tap_d div_en_d amp_hold_d ready_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/groca_ctrl.vvp"] delay=1n

* digital to analog
Aout [chop_d sel_inp_d sel_vref_d sel_tap_d div_en_d amp_hold_d ready_d] [chop_a sel_inp_a sel_vref_a sel_tap_a div_en_a amp_hold_a ready_a] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p)

* output cells
Xout_chop     chop_a     VSS VSS DVDD DVDD chop     sky130_fd_sc_hd__buf_2
Xout_sel_inp  sel_inp_a  VSS VSS DVDD DVDD sel_inp  sky130_fd_sc_hd__buf_2
Xout_sel_vref sel_vref_a VSS VSS DVDD DVDD sel_vref sky130_fd_sc_hd__buf_2
Xout_sel_tap  sel_tap_a  VSS VSS DVDD DVDD sel_tap  sky130_fd_sc_hd__buf_2
Xout_div_en   div_en_a   VSS VSS DVDD DVDD div_en   sky130_fd_sc_hd__buf_2
Xout_amp_hold amp_hold_a VSS VSS DVDD DVDD amp_hold sky130_fd_sc_hd__buf_2
Xout_ready    ready_a    VSS VSS DVDD DVDD READY    sky130_fd_sc_hd__buf_2

.ends
